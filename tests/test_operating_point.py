# ----------------------------------------------------------------------------
# test_operating_point.py: operating points handed from one ngspice run to the next
# ----------------------------------------------------------------------------
import pytest

from sscg.spice import SimulationError, initial_solution, nodeset_lines, read_print_all

TABLE = """Circuit: * loop_cycles

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
ref                                6.83467e-08
xtop.xbias.nt                         0.581734
xtop.vc                               0.573458
vdd#branch                         -0.00164343
alogic_out#branch_1_0              4.01849e-11

 Reference value :  0.00000e+00
"""


def test_initial_solution_reads_nodes_and_leaves_branches():
    values = initial_solution(TABLE)
    assert values == {"vdd": 1.2, "ref": 6.83467e-08, "xtop.xbias.nt": 0.581734,
                      "xtop.vc": 0.573458}


def test_initial_solution_missing_table_fails():
    with pytest.raises(SimulationError):
        initial_solution("Circuit: * no transient here\n")


def test_initial_solution_garbled_row_fails():
    with pytest.raises(SimulationError):
        initial_solution(TABLE.replace("0.581734", "0.58x1734"))


def test_initial_solution_empty_table_fails():
    head = TABLE[:TABLE.index("vdd  ")]
    with pytest.raises(SimulationError):
        initial_solution(head + "\n\n")


def test_nodeset_lines_leave_out_the_ic_nodes():
    text = nodeset_lines({"xtop.vc": 0.5, "xtop.xbias.nt": 0.581734, "0": 0.0},
                         exclude=["XTOP.VC"])
    assert text == ".nodeset v(xtop.xbias.nt)=0.581734"


def test_print_all_reads_nodes_only(tmp_path):
    path = tmp_path / "bias_nodes.txt"
    path.write_text("ibias_cp = 5.792594324957e-01\n"
                    "n.xben.xn0.nsg13_lv_nmos#gp = 1.199999997347e+00\n"
                    "vdd#branch = -1.0e-05\n"
                    "xbias.nt = 2.5e-01\n")
    assert read_print_all(path) == {"ibias_cp": 0.5792594324957, "xbias.nt": 0.25}


def test_print_all_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_print_all(tmp_path / "absent.txt")
    path = tmp_path / "bias_nodes.txt"
    path.write_text("xbias.nt = 0.25\nxbias.pg is high\n")
    with pytest.raises(SimulationError):
        read_print_all(path)
    path.write_text("\n")
    with pytest.raises(SimulationError):
        read_print_all(path)


# ----------------------------------------------------------------------------
# singular matrix on a first Newton attempt
# ----------------------------------------------------------------------------
def test_singular_matrix_then_stepping_stands():
    from sscg.spice import recovered
    log = ("Note: ven: dc value used for op\n"
           "Warning: singular matrix:  check node xcp3.xref.v2\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert recovered(log, log.index("singular"))


def test_singular_matrix_without_stepping_fails():
    from sscg.spice import recovered
    bare = "Warning: singular matrix:  check node a\nop failed\n"
    assert not recovered(bare, bare.index("singular"))
    failed = ("Warning: singular matrix:  check node a\n"
              "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert not recovered(failed, failed.index("singular"))


# ----------------------------------------------------------------------------
# ngspice runs: log and CPU time
# ----------------------------------------------------------------------------
def fake_ngspice(tmp_path, body):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    return tool


def test_ngspice_run_gives_log_and_cpu_time(tmp_path, monkeypatch):
    from sscg.spice import _ngspice
    tool = fake_ngspice(tmp_path, "i=0\nwhile [ $i -lt 20000 ]; do i=$((i+1)); done\n"
                                  "echo run of $2\necho warning here >&2\nexit 3\n")
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    folder = tmp_path / "run"
    folder.mkdir()
    code, log, cpu, wall = _ngspice(folder, "deck.spice", dict(PATH=f"{tool.parent}:/usr/bin:/bin"))
    assert code == 3
    assert "run of deck.spice" in log and "warning here" in log
    assert 0 < cpu <= wall + 0.5
    assert not any(folder.iterdir())


def test_slow_ngspice_run_ends_by_itself(tmp_path):
    # no clock ends a run: a slow machine gives the same log, later
    from sscg.spice import _ngspice
    tool = fake_ngspice(tmp_path, "sleep 2\necho done after the wait\n")
    folder = tmp_path / "run"
    folder.mkdir()
    code, log, cpu, wall = _ngspice(folder, "deck.spice", dict(PATH=f"{tool.parent}:/usr/bin:/bin"))
    assert code == 0 and "done after the wait" in log
    assert wall >= 2
