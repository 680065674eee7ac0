"""Each worst, least or greatest value that ucurve judges, reports or writes, on unequal inputs in
both orders: a swap of min and max fails these."""
import math

import pytest

from ucurve import charz, surfaces


def test_pin_caps_largest_over_arcs_both_orders():
    a = {"rise": 0.0046, "fall": 0.0041}
    b = {"rise": 0.0044, "fall": 0.0043}
    for caps in ([a, b], [b, a]):
        got = charz.pin_caps(caps)
        assert got["rise_capacitance"] == 0.0046
        assert got["fall_capacitance"] == 0.0043
    with pytest.raises(charz.CharError):
        charz.pin_caps([])


def test_worst_ln_largest_both_orders():
    meas = [1.0, 1.0]
    small, large = 1.02, math.exp(0.3)
    assert surfaces.worst_ln([small, large], meas) == pytest.approx(0.3)
    assert surfaces.worst_ln([large, small], meas) == pytest.approx(0.3)
    # below as well as above the measurement
    assert surfaces.worst_ln([math.exp(-0.3), small], meas) == pytest.approx(0.3)
    assert surfaces.worst_ln([0.0, 1.0], meas) == math.inf
    with pytest.raises(ValueError):
        surfaces.worst_ln([], [])

