# ----------------------------------------------------------------------------
# test_periods.py: whole spread periods of the fitted loop
# ----------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sscg import loop
from sscg.measure import emission
from sscg.spice import SimulationError
from sweep import spread as sweep

CASES = Path(__file__).parent / "cases"
OSCILLATOR = dict(vc0=0.6, f0=loop.F_OUT, f1=420e6, f2=-4e9)
STEP = 2e-9                                      # the reference edges fall on samples
TOP = loop.REF_DELAY + 25 / loop.F_REF          # first reference edge with CP3 enabled
PERIOD = 1 / loop.F_MOD


# ----------------------------------------------------------------------------
# synthesised runs
# ----------------------------------------------------------------------------
def triangle_integral(x):
    """Integral over x periods of the 0-1-0 triangle, in periods."""
    whole = np.floor(x)
    p = x - whole
    return whole * 0.5 + np.where(p < 0.5, p * p, 0.25 + 2 * (p - 0.5) - (p * p - 0.25))


def lead(t, depth=loop.DEPTH, sign=-1.0, locked=0.0):
    """Time (s) by which the oscillator of run() leads one at N x fref."""
    x = np.clip(t - TOP, 0, None) * loop.F_MOD
    return np.where(t < TOP, locked * t, locked * TOP + sign * depth * triangle_integral(x) / loop.F_MOD)


def run(depth=loop.DEPTH, sign=-1.0, locked=0.0, stop=loop.PERIODS_STOP, flat_phase=False):
    """Times, vc and ph (ns) of a loop whose oscillator holds N x fref (1 + LOCKED)
    up to TOP and then follows a triangle of DEPTH down from N x fref (up with
    sign +1), and its reference edges."""
    t = np.arange(int(round(stop / STEP)) + 1) * STEP
    x = np.clip(t - TOP, 0, None) * loop.F_MOD
    position = np.mod(x, 1.0)
    triangle = np.where(position < 0.5, 2 * position, 2 - 2 * position)
    relative = np.where(t < TOP, locked, sign * depth * triangle)
    f = loop.F_OUT * (1 + relative)
    c2, c1 = OSCILLATOR["f2"], OSCILLATOR["f1"]
    dv = (-c1 + np.sqrt(c1 * c1 + 4 * c2 * (f - OSCILLATOR["f0"]))) / (2 * c2)
    vc = OSCILLATOR["vc0"] + dv
    ph = np.zeros_like(t) if flat_phase else 1e9 * lead(t, depth, sign, locked)
    edges = loop.REF_DELAY + np.arange(int((stop - loop.REF_DELAY) * loop.F_REF) + 1) / loop.F_REF
    return t, vc, ph, edges


def read(**shape):
    t, vc, ph, edges = run(**shape)
    return loop.read_periods(t, vc, ph, edges, OSCILLATOR, TOP)


# ----------------------------------------------------------------------------
# spread and emission over the periods
# ----------------------------------------------------------------------------
def test_ideal_triangle_reads_its_depth_and_emission():
    found = read()
    assert found["spread"]["spread_pp_pct"] == pytest.approx(0.5, abs=0.005)
    assert found["spread"]["spread_top_pct"] == pytest.approx(0.0, abs=0.005)
    assert found["emission"]["reduction_db"] == pytest.approx(12.7, abs=0.3)
    assert found["emission"]["peak_hold_db"] == pytest.approx(4.9, abs=0.3)
    assert found["emission"]["band_low_pct"] == pytest.approx(-0.5, abs=0.03)
    assert found["emission"]["band_high_pct"] == pytest.approx(0.0, abs=0.03)
    start, end = found["window"]
    assert (start, end) == pytest.approx((TOP, TOP + 2 * PERIOD))
    assert found["profile"][0][0] >= start and found["profile"][0][-1] <= end


def test_half_depth_and_inversion_are_caught():
    half = read(depth=loop.DEPTH / 2)
    assert half["spread"]["spread_pp_pct"] == pytest.approx(0.25, abs=0.005)
    assert half["emission"]["reduction_db"] < 12.7 - 2
    inverted = read(sign=+1.0)
    assert inverted["spread"]["spread_top_pct"] == pytest.approx(0.5, abs=0.005)
    assert inverted["spread"]["spread_pp_pct"] == pytest.approx(0.5, abs=0.005)
    assert inverted["emission"]["band_high_pct"] == pytest.approx(0.5, abs=0.03)


def test_locked_span_before_the_top_turn_is_left_out():
    found = read(locked=0.002)
    assert found["spread"]["spread_top_pct"] == pytest.approx(0.0, abs=0.005)
    assert found["emission"]["reduction_db"] == pytest.approx(12.7, abs=0.3)
    assert found["emission"]["band_high_pct"] == pytest.approx(0.0, abs=0.03)
    # the phase is read from the top turn on, exactly
    samples = TOP + np.arange(1601) / loop.F_REF
    exact = emission(samples, loop.F_OUT * (samples + lead(samples, locked=0.002)), loop.F_OUT,
                     loop.F_MOD)
    assert found["emission"]["reduction_db"] == pytest.approx(exact["reduction_db"], abs=1e-6)
    assert found["emission"]["peak_hold_db"] == pytest.approx(exact["peak_hold_db"], abs=1e-6)


def test_emission_comes_from_the_phase_and_spread_from_vc():
    found = read(flat_phase=True)
    assert found["spread"]["spread_pp_pct"] == pytest.approx(0.5, abs=0.005)
    assert found["emission"]["reduction_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("garble, message", [
    (lambda t, vc, ph, e: (t, vc, ph, e, 1.5), "whole number"),
    (lambda t, vc, ph, e: (t[:-500], vc[:-500], ph[:-500], e, 2), "spans"),
    (lambda t, vc, ph, e: (t, np.where(np.arange(vc.size) == 900, np.nan, vc), ph, e, 2), "NaN"),
    (lambda t, vc, ph, e: (t, vc, ph[:-1], e, 2), "samples"),
    (lambda t, vc, ph, e: (t, vc, ph, e[:800], 2), "reference edges"),
    (lambda t, vc, ph, e: (t, vc, ph, e[::-1], 2), "increasing"),
])
def test_garbled_run_fails(garble, message):
    t, vc, ph, edges, periods = garble(*run())
    with pytest.raises(ValueError, match=message):
        loop.read_periods(t, vc, ph, edges, OSCILLATOR, TOP, periods)


# ----------------------------------------------------------------------------
# the run's waveform file
# ----------------------------------------------------------------------------
def replay_of(stop):
    edges = loop.clock_edges(stop + loop.REPLAY_MARGIN)
    index = np.arange(edges.size)
    first = int(np.flatnonzero(edges > loop.SPREAD_START)[0])
    half = round(0.5 * loop.F_REF / loop.F_MOD)
    enable = (index >= first).astype(int)
    up = np.where(index >= first, ((index - first) // half) % 2, 0)
    return dict(edges=edges, ratio=np.full(edges.size, loop.N_LOOP), up=up, enable=enable)


def write_settle(folder, vdd):
    t, vc, ph, _ = run()
    since = np.mod(t - loop.REF_DELAY + 1e-12, 1 / loop.F_REF)
    ref = np.where((t >= loop.REF_DELAY - 1e-12) & (since < 0.5 / loop.F_REF), vdd, 0.0)
    folder.mkdir()
    np.savetxt(folder / "settle.dat", np.column_stack((t, ref, vc, ph)),
               header="time v(ref) v(vc) v(ph)", comments="")


def test_run_folder_is_read_from_the_top_turn(tmp_path):
    folder = tmp_path / "loop_periods"
    write_settle(folder, 1.2)
    found = loop.periods_result(SimpleNamespace(vdd=1.2), folder, OSCILLATOR,
                                replay_of(loop.PERIODS_STOP))
    assert found["window"][0] == pytest.approx(TOP)
    assert found["spread"]["spread_pp_pct"] == pytest.approx(0.5, abs=0.005)
    profile = tmp_path / "profile.csv"
    loop.write_profile(profile, found["profile"])
    times, offsets = sweep.read_profile(profile)
    assert times[0] == pytest.approx(TOP * 1e6, abs=0.05)
    assert min(offsets) == pytest.approx(-0.5, abs=0.01)


def test_run_folder_without_the_phase_fails(tmp_path):
    folder = tmp_path / "loop_periods"
    folder.mkdir()
    (folder / "settle.dat").write_text((CASES / "periods_settle_no_ph.dat").read_text())
    with pytest.raises(SimulationError, match=r"no v\(ph\)"):
        loop.periods_result(SimpleNamespace(vdd=1.2), folder, OSCILLATOR, None)


def test_run_folder_without_a_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        loop.periods_result(SimpleNamespace(vdd=1.2), tmp_path, OSCILLATOR, None)


# ----------------------------------------------------------------------------
# the sweep's reading of signoff's log
# ----------------------------------------------------------------------------
NAMES = list(sweep.FIGURES.values())


def test_figures_and_run_are_read_from_the_log():
    found = sweep.read_figures((CASES / "periods_command.log").read_text(), NAMES)
    assert found["loop_periods_spread_pp_pct"][0] == 0.498731
    assert found["loop_periods_spread_top_pct"][0] == -0.00412
    assert found["loop_periods_emission_reduction_db"][0] == 12.6118
    assert found["loop_periods_emission_peak_hold_db"][0] == 4.87215
    assert found["loop_periods_cpu_s"][0] == 2113.4
    assert found["loop_periods_spread_pp_pct"][1].startswith("loop_periods (schematic")
    # block figures of the same names' stems are not taken for the periods'
    assert "spread_pp_pct" not in found


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("loop_periods_cpu_s = 2113.4\n", ""), "no loop_periods_cpu_s"),
    (lambda text: text.replace("= 12.6118", "= 12.6x"), "not a number"),
    (lambda text: text.replace("= 4.87215", "= nan"), "reads nan"),
    (lambda text: text + "loop_periods_read = 2\n  made by: again\n", "twice"),
    (lambda text: text.replace("loop_periods_spread_top_pct = -0.00412\n  made by",
                               "loop_periods_spread_top_pct = -0.00412\n  by"), "no run named"),
    (lambda text: "", "no loop_periods_spread_pp_pct"),
])
def test_garbled_log_fails(edit, message):
    text = edit((CASES / "periods_command.log").read_text())
    with pytest.raises(ValueError, match=message):
        sweep.read_figures(text, NAMES)


def place_log(out, corner, text):
    folder = out / corner / "spec" / sweep.BENCH / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_failed_corner_keeps_its_row_with_the_cause(tmp_path):
    log = (CASES / "periods_command.log").read_text()
    place_log(tmp_path, "tt_1v20_27C", log)
    place_log(tmp_path, "ss_1v14_125C", "bench periods at ss_1v14_125C\nsimulation failed: "
              "loop_periods: doAnalyses: TRAN:  Timestep too small\n")
    good, passed = sweep.corner_row("tt_1v20_27C", 0, tmp_path)
    bad, failed = sweep.corner_row("ss_1v14_125C", 1, tmp_path)
    missing, absent = sweep.corner_row("ff_1v26_m40C", 0, tmp_path)
    assert passed and not failed and not absent
    assert good["spread_pp_pct"] == "0.498731" and good["periods_read"] == "2"
    assert good["cpu_s"] == "2113"
    assert bad["run"].startswith("failed: simulation failed: loop_periods")
    assert all(bad[column] == "" for column in sweep.FIGURES)
    assert "missing" in missing["run"]

    table = tmp_path / "table.csv"
    sweep.write_table(table, [good, bad])
    lines = table.read_text().splitlines()
    assert lines[0] == sweep.HEADER
    assert lines[1].startswith("# run on commit ")
    assert lines[2] == ",".join(sweep.COLUMNS)
    assert len(lines) == 5


def test_garbled_profile_fails(tmp_path):
    path = tmp_path / "profile.csv"
    path.write_text("time_us,offset_pct\n1.03,0.0\n1.07,x\n")
    with pytest.raises(ValueError, match="unreadable"):
        sweep.read_profile(path)
    path.write_text("time,offset\n1.03,0.0\n")
    with pytest.raises(ValueError, match="header"):
        sweep.read_profile(path)
