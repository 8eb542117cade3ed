import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loadpull  # noqa: E402


def sweep_text(pout, pdc, vmin, vmax, index=0):
    return (f"point {index} pout = {pout}\npoint {index} pdc = {pdc}\n"
            f"point {index} vmin = {vmin}\npoint {index} vmax = {vmax}\n")


def test_parse_known_answer():
    window = 16 / loadpull.F0
    # 10 mW of load power from 1.8 V and 8 mA over the window
    text = sweep_text(10e-3 * window, -8e-3 * window, 0.1, 5.0)
    result = loadpull.parse(text, [0], window, 1.8)[0]
    assert result["pout_mw"] == pytest.approx(10.0)
    assert result["eff_pct"] == pytest.approx(100 * 10 / 14.4)
    assert result["vmin"] == 0.1 and result["vmax"] == 5.0


def test_parse_missing_field_fails():
    text = "point 0 pout = 1e-12\npoint 0 pdc = -1e-12\npoint 0 vmin = 0.1\n"
    with pytest.raises(ValueError):
        loadpull.parse(text, [0], 1e-9, 1.8)


def test_parse_garbled_number_fails():
    text = sweep_text("1.0e-1x", -1e-12, 0.1, 5.0)
    with pytest.raises(ValueError):
        loadpull.parse(text, [0], 1e-9, 1.8)


def test_parse_missing_point_fails():
    with pytest.raises(ValueError):
        loadpull.parse(sweep_text(1e-12, -1e-12, 0.1, 5.0, index=1), [0, 1, 2], 1e-9, 1.8)


def test_parse_sign_of_supply():
    # a supply current of the wrong sign means a broken deck, not a free watt
    with pytest.raises(ValueError):
        loadpull.parse(sweep_text(1e-12, 1e-12, 0.1, 5.0), [0], 1e-9, 1.8)


def test_best_in_both_orders():
    low = {"pout_mw": 15.0, "vmin": 0.05}
    high = {"pout_mw": 18.0, "vmin": 0.02}
    assert loadpull.best([low, high], 0.0) is high
    assert loadpull.best([high, low], 0.0) is high


def test_best_skips_negative_drain():
    negative = {"pout_mw": 25.0, "vmin": -0.01}
    positive = {"pout_mw": 12.0, "vmin": 0.01}
    assert loadpull.best([negative, positive], 0.0) is positive
    assert loadpull.best([positive, negative], 0.0) is positive
    with pytest.raises(ValueError):
        loadpull.best([negative], 0.0)
