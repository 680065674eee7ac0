"""The specification: ucurve/spec.toml, the machine-readable twin of docs/SPEC.md."""
from __future__ import annotations

import os
import tomllib
from functools import lru_cache
from pathlib import Path

SPEC_FILE = Path(__file__).with_name("spec.toml")


class SpecError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def load(path: str | None = None) -> dict:
    p = Path(path) if path else SPEC_FILE
    with open(p, "rb") as f:
        return tomllib.load(f)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpecError("PDK_ROOT is not set: ucurve needs $PDK_ROOT/sky130A")
    p = Path(root)
    if not (p / "sky130A").is_dir():
        raise SpecError(f"$PDK_ROOT ({root}) holds no sky130A")
    return p


def kit_path(key: str) -> Path:
    """A path of the [process] table, resolved below $PDK_ROOT; it must exist."""
    rel = load()["process"][key]
    p = pdk_root() / rel
    if not p.exists():
        raise SpecError(f"{key}: {p} does not exist")
    return p


def cell_name(short: str) -> str:
    lib = load()["process"]["library"]
    if short.startswith(lib + "__"):
        return short
    return f"{lib}__{short}"


def short_name(full: str) -> str:
    return full.split("__", 1)[1] if "__" in full else full


def check_library(name: str) -> None:
    """A kit or library name other than the specification's is refused by name."""
    want = load()["process"]["library"]
    if name != want:
        raise SpecError(f"unknown library {name!r}: this project characterises {want} only")
