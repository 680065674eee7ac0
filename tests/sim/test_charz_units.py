"""Small parts of the characterisation that need no simulator."""
import pytest

from ucurve.kit import cells
from ucurve.sim import charz, shifts


def test_refine_index():
    assert charz.refine_index([0.0, 1.0, 3.0], 1) == [0.0, 1.0, 3.0]
    assert charz.refine_index([0.0, 1.0, 3.0], 2) == [0.0, 0.5, 1.0, 2.0, 3.0]
    with pytest.raises(charz.CharError):
        charz.refine_index([0.0, 1.0], 0)


def test_arcs_of_xor_nand_inv_buf_from_their_functions():
    arcs = cells.derive_arcs(["A", "B"], "X", "(A&!B) | (!A&B)")
    got = {(a.pin, a.when, a.sense) for a in arcs}
    assert got == {("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
                   ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")}
    assert all(a.conditional for a in arcs)
    nand = cells.derive_arcs(["A", "B"], "Y", "(!A) | (!B)")
    assert {(a.pin, a.sense, a.conditional) for a in nand} == {("A", "negative_unate", False), ("B", "negative_unate", False)}
    assert [(a.sense, a.conditional) for a in cells.derive_arcs(["A"], "Y", "(!A)")] == [("negative_unate", False)]
    assert [(a.sense, a.conditional) for a in cells.derive_arcs(["A"], "X", "(A)")] == [("positive_unate", False)]
    assert cells.sdf_cond_string({"B": 0}) == "B == 1'b0"


def test_function_parser_refuses_garbage():
    for bad in ("(A&", "A&Q", "A $ B", ""):
        with pytest.raises(cells.CellError):
            cells.eval_function(bad, {"A": 1, "B": 0})


def test_shift_convention_signs():
    sig = shifts.Sigmas(0.9, 0.6)
    assert sig.dvth("p", 3) == pytest.approx(0.42 * 0.9)
    assert sig.dvth("n", -3) == pytest.approx(-0.42 * 0.6)
    assert sig.dl(3, 0.15e-6) == pytest.approx(0.12 * 0.15e-6)

    class D:
        def __init__(self, kind):
            self.kind, self.path, self.model, self.l_um = kind, f"m.x.{kind}", f"x:{kind}.1", 0.15
    devs = [D("p"), D("n")]
    nominal = {"m.x.p": (-0.014, 0.0), "m.x.n": (0.0, 0.0)}
    text = shifts.lines(devs, nominal, {"dvth_p": 3, "dvth_n": 3, "dl_p": 0, "dl_n": -3}, sig)
    # a higher |Vth|: PMOS delvto goes down from its kit value, NMOS delvto goes up
    assert f"alter @m.x.p[delvto] = {-0.014 - 0.42 * 0.9:.9g}" in text
    assert f"alter @m.x.n[delvto] = {0.42 * 0.6:.9g}" in text
    assert f"altermod x:n.1 xl = {-0.12 * 0.15e-6:.9g}" in text
    with pytest.raises(ValueError):
        shifts.check({"dvth_q": 1})
