"""Words for the verdicts of checks.json: the check runner (run), the report and the list of unmet
figures all speak of a missed group in these words, and import them from here."""
from __future__ import annotations

import json

from .. import spec


def unseen_words(v: dict) -> str:
    """A group of an unseen-point verdict in words: the judged figure at the point where it is worst."""
    return (f"{v['worst_ratio']:.2f} times its limit at {v['worst_row']}: {v['worst_abs'] * 1e3:.2f} ps "
            f"({v['worst_rel'] * 100:.1f} %) against a limit of {v['worst_limit'] * 1e3:.2f} ps")


def interior_words(v: dict) -> str:
    """A group of the leak_interior verdict in words: the chosen model's worst error between the
    grid's levels, where it is, and the other candidates' figures."""
    others = ", ".join(f"{k} {x:.3f} ln" for k, x in v["others"].items())
    return (f"the {v['chosen']} model (chosen on the training points) is {v['worst_ln']:.3f} ln off at "
            f"{v['at']}, the worst of the {v['n']} interior shifts, against the bound of "
            f"{spec.load()['bounds']['leak_ln']:g} ln (the others, not chosen: {others})")


def group_words(v: dict) -> str:
    """A group of any check's verdict in words, for the list of excluded cells."""
    if "error" in v:
        return f"not measured: {v['error']}"
    if "worst_ratio" in v:
        return unseen_words(v)
    if "median" in v:
        return f"median {v['median'] * 100:.1f} % against {v['bound'] * 100:g} % ({v['class']})"
    if "written" in v:
        return f"written {v['written']}, the kit's function gives {v['derived']}"
    if "worst_rel" in v:
        return f"off by {v['worst_rel'] * 100:.2f} %"
    return json.dumps(v, default=str)
