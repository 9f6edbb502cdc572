# ----------------------------------------------------------------------------
# test_run_counts.py: ngspice's rusage counts in the benches' logs
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from sscg import spice
from sscg.spice import Context, SimulationError, counted_deck, count_text, read_rusage, run_deck

CASES = Path(__file__).resolve().parent / "cases"
TRIM_LOG = (CASES / "rusage_loop_trim0.log").read_text()


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_counts_of_a_full_chip_trim_run():
    counts = read_rusage(TRIM_LOG)
    assert counts == {"iterations": 36867, "time_points": 8519, "accepted": 6239,
                      "rejected": 2280, "analysis_s": pytest.approx(388.357)}
    assert count_text(counts) == ("8519 time points, 2280 rejected, 36867 iterations, "
                                  "388 s of analysis")


def test_last_block_counts():
    first = TRIM_LOG.replace("= 36867", "= 100").replace("= 2280", "= 7")
    counts = read_rusage(first + "wrdata\n" + TRIM_LOG)
    assert counts["iterations"] == 36867 and counts["rejected"] == 2280
    counts = read_rusage(TRIM_LOG + "wrdata\n" + first)
    assert counts["iterations"] == 100 and counts["rejected"] == 7


def test_log_without_rusage_fails():
    head = TRIM_LOG[:TRIM_LOG.index("Total iterations")]
    with pytest.raises(SimulationError, match="no rusage block"):
        read_rusage(head)


@pytest.mark.parametrize("line", ["Rejected timepoints = 2280", "Transient timepoints = 8519",
                                  "Total analysis time (seconds) = 388.357"])
def test_block_without_a_line_fails(line):
    with pytest.raises(SimulationError, match="without"):
        read_rusage(TRIM_LOG.replace(line + "\n", ""))


@pytest.mark.parametrize("old, new", [("= 2280", "= 2x80"), ("= 6239", "= "),
                                      ("= 388.357", "= nan"), ("= 36867", "= -36867")])
def test_garbled_count_fails(old, new):
    with pytest.raises(SimulationError, match="reads"):
        read_rusage(TRIM_LOG.replace(old, new))


# ----------------------------------------------------------------------------
# Decks as they run
# ----------------------------------------------------------------------------
def test_rusage_goes_at_the_end_of_the_control_block():
    deck = "* a\nr1 a 0 1\n.control\nrun\nwrdata a.dat v(a)\n.endc\n.end\n"
    assert counted_deck(deck, "a") == ("* a\nr1 a 0 1\n.control\nrun\nwrdata a.dat v(a)\n"
                                       "rusage all\n.endc\n.end\n")


def test_rusage_goes_ahead_of_quit():
    deck = "* a\n.control\nrun\n  quit\n.endc\n.end\n"
    assert counted_deck(deck, "a") == "* a\n.control\nrun\nrusage all\n  quit\n.endc\n.end\n"


def test_deck_with_rusage_is_left_alone():
    deck = "* a\n.control\nrun\nrusage all\nwrdata a.dat v(a)\n.endc\n.end\n"
    assert counted_deck(deck, "a") == deck


def test_deck_without_control_runs_once_and_quits():
    deck = "* a\nr1 a 0 1\n.tran 1n 2n\n.meas tran top max v(a)\n.end\n"
    assert counted_deck(deck, "a") == ("* a\nr1 a 0 1\n.tran 1n 2n\n.meas tran top max v(a)\n"
                                       ".control\nrun\nrusage all\nquit\n.endc\n.end\n")


def test_deck_that_prints_without_control_is_refused():
    with pytest.raises(SimulationError, match=".print"):
        counted_deck("* a\n.tran 1n 2n\n.print tran v(a)\n.end\n", "a")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def fake_run(tmp_path, monkeypatch, log):
    monkeypatch.setattr(spice, "_ngspice", lambda folder, deck, env, nice=0: (0, log, 12.4, 13.0))
    return Context(corner="tt_1v20_27C", vdd=1.2, temp=27, header=tmp_path / "h.spice",
                   netlist=tmp_path / "n.spice", workdir=tmp_path)


def test_run_prints_its_counts(tmp_path, monkeypatch, capsys):
    ctx = fake_run(tmp_path, monkeypatch, TRIM_LOG)
    run_deck(ctx, "loop_trim0", "* a\n.control\nrun\n.endc\n.end\n")
    assert capsys.readouterr().err == ("loop_trim0: ngspice took 12 s of CPU in 13 s; 8519 time "
                                       "points, 2280 rejected, 36867 iterations, 388 s of analysis\n")
    assert ctx.counts["loop_trim0"]["accepted"] == 6239
    assert "rusage all" in (tmp_path / "loop_trim0" / "loop_trim0.spice").read_text()


def test_run_without_counts_fails(tmp_path, monkeypatch, capsys):
    ctx = fake_run(tmp_path, monkeypatch, TRIM_LOG[:TRIM_LOG.index("Total iterations")])
    with pytest.raises(SimulationError, match="no rusage block"):
        run_deck(ctx, "loop_trim0", "* a\n.control\nrun\n.endc\n.end\n")
    assert "no rusage counts" in capsys.readouterr().err
    assert "loop_trim0" not in ctx.counts


def test_niceness_takes_the_longest_prefix(monkeypatch):
    monkeypatch.setattr(spice, "NICE", {"loop_": 1, "loop_settle": 2})
    assert spice.niceness("loop_settle") == 2
    assert spice.niceness("loop_spread") == 1
    assert spice.niceness("vco_tuning_0") == 0
