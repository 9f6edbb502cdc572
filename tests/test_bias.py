# ----------------------------------------------------------------------------
# test_bias.py: bias start-up and output current measurements
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from sscg.bias import (BOX_SUPPLIES, BOX_TEMPS, crossing_time, departure_pct, read_box,  # noqa: E402
                       settle_time)
from sscg.spice import SimulationError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
FINAL = 2.5e-6


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------
def test_crossing_rising_and_falling_are_apart():
    t = np.linspace(0, 4e-6, 401)
    v = np.interp(t, [0, 1e-6, 2e-6, 3e-6, 4e-6], [0, 1.2, 1.2, 0, 0])
    assert crossing_time(t, v, 0.6, rising=True) == pytest.approx(0.5e-6, rel=1e-9)
    assert crossing_time(t, v, 0.6, rising=False) == pytest.approx(2.5e-6, rel=1e-9)


def test_crossing_missing_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        crossing_time(t, np.zeros(11), 0.6)


def test_crossing_rejects_garbled_input():
    t = np.linspace(0, 1e-6, 11)
    v = np.linspace(0, 1.2, 11)
    with pytest.raises(ValueError):
        crossing_time(t[::-1], v, 0.6)
    with pytest.raises(ValueError):
        crossing_time(t, v[:5], 0.6)
    v[3] = np.nan
    with pytest.raises(ValueError):
        crossing_time(t, v, 0.6)


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------
def test_settle_of_an_exponential():
    tau = 100e-9
    t = np.linspace(0, 2e-6, 20001)
    y = FINAL * (1 - np.exp(-t / tau))
    assert settle_time(t, y, FINAL) == pytest.approx(tau * math.log(20), rel=1e-4)


def test_settle_counts_from_start():
    tau = 100e-9
    t = np.linspace(0, 2e-6, 20001)
    y = np.where(t < 0.5e-6, 0.0, FINAL * (1 - np.exp(-(t - 0.5e-6) / tau)))
    assert settle_time(t, y, FINAL, start=0.5e-6) == pytest.approx(tau * math.log(20), rel=1e-4)


def test_settle_waits_out_an_overshoot():
    # reaches 95 % at 0.19 us, peaks 20 % high at 0.3 us, back inside 105 % at 0.375 us
    t = np.linspace(0, 1e-6, 1001)
    y = np.interp(t, [0, 0.2e-6, 0.3e-6, 0.4e-6, 1e-6],
                  [0, FINAL, 1.2 * FINAL, FINAL, FINAL])
    assert settle_time(t, y, FINAL) == pytest.approx(0.375e-6, rel=1e-9)


def test_settle_from_above():
    t = np.linspace(0, 1e-6, 1001)
    y = np.interp(t, [0, 0.4e-6, 1e-6], [2 * FINAL, FINAL, FINAL])
    assert settle_time(t, y, FINAL) == pytest.approx(0.38e-6, rel=1e-9)


def test_settle_fails_when_unsettled_or_already_settled():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        settle_time(t, FINAL * t / 1e-6 * 0.5, FINAL)
    with pytest.raises(ValueError):
        settle_time(t, np.full(101, FINAL), FINAL)
    with pytest.raises(ValueError):
        settle_time(t, np.full(101, FINAL), 0.0)


def test_settle_of_the_start_case_file():
    wave = read_wrdata(CASES / "bias_start.dat")
    t_en = crossing_time(wave["time"], wave["v(en)"], 0.6)
    assert t_en == pytest.approx(0.2e-6, rel=1e-9)
    start = settle_time(wave["time"], wave["i(vmcp)"], FINAL, start=t_en)
    assert start == pytest.approx(0.29e-6, rel=1e-9)


def test_garbled_wrdata_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "cp3_garbled.dat")


# ----------------------------------------------------------------------------
# temperature and supply box
# ----------------------------------------------------------------------------
def box_log(points, logged=None):
    """A sweep log: each box_point line after the analysis that ran it."""
    lines = ["Circuit: * bias_op"]
    for k, (temp, supply) in enumerate(points):
        shown = temp if logged is None else logged[k]
        lines += [f"Doing analysis at TEMP = {shown:f} and TNOM = 27.000000",
                  "Note: Dynamic gmin stepping completed",
                  f"box_point {temp:g} {supply:.2f} {2.5e-6 * (1 + temp / 1e4):.6E} "
                  f"{1.0e-6 * (1 - supply / 100):.6E} 1.1E-05"]
    return "\n".join(lines) + "\n"


EVERY = [(t, v) for t in BOX_TEMPS for v in BOX_SUPPLIES]


def test_read_box_every_point():
    box = read_box(box_log(EVERY))
    assert len(box) == len(BOX_TEMPS) * len(BOX_SUPPLIES)
    assert box[(125.0, 1.14)]["ibias_cp"] == pytest.approx(2.5e-6 * 1.0125, rel=1e-6)
    assert box[(-40.0, 1.26)]["iref3"] == pytest.approx(1.0e-6 * (1 - 0.0126), rel=1e-6)
    assert box[(27.0, 1.2)]["ibias_vco"] == pytest.approx(1.1e-5)


def test_read_box_wrong_temperature_fails():
    logged = [t for t, _ in EVERY]
    logged[4] = 27.0
    with pytest.raises(SimulationError):
        read_box(box_log(EVERY, logged))


def test_read_box_missing_or_repeated_point_fails():
    with pytest.raises(SimulationError):
        read_box(box_log(EVERY[:-1]))
    with pytest.raises(SimulationError):
        read_box(box_log(EVERY + EVERY[:1]))


def test_read_box_garbled_line_fails():
    log = box_log(EVERY).replace("box_point 60 1.20", "box_point 60 1.20 nan", 1)
    with pytest.raises(SimulationError):
        read_box(log)
    with pytest.raises(SimulationError):
        read_box(box_log(EVERY).replace("Doing analysis", "Doing", 1))


def test_departure_both_orders():
    assert departure_pct([2.4e-6, 2.6e-6], 2.5e-6) == pytest.approx(4.0)
    assert departure_pct([2.6e-6, 2.4e-6], 2.5e-6) == pytest.approx(4.0)
    assert departure_pct([2.45e-6, 2.7e-6], 2.5e-6) == pytest.approx(8.0)
    assert departure_pct([2.7e-6, 2.45e-6], 2.5e-6) == pytest.approx(8.0)
    assert departure_pct([5.0e-6], 2.5e-6) == pytest.approx(100.0)


def test_departure_bad_input_fails():
    with pytest.raises(SimulationError):
        departure_pct([], 2.5e-6)
    with pytest.raises(SimulationError):
        departure_pct([2.5e-6, np.nan], 2.5e-6)
    with pytest.raises(SimulationError):
        departure_pct([2.5e-6], 0.0)


def test_ragged_wrdata_fails(tmp_path):
    # a row cut short mid-write
    path = tmp_path / "ragged.dat"
    path.write_text(" time  v(a)\n 0.0 1.0\n 1e-9\n 2e-9 3.0\n")
    with pytest.raises(SimulationError, match="unreadable"):
        read_wrdata(path)
