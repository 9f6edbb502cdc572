# ----------------------------------------------------------------------------
# test_vco_netlist.py: merging the extracted oscillator's fingers
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "vco_netlist.py"
spec = importlib.util.spec_from_file_location("vco_netlist", SCRIPT)
vco_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco_netlist)

EXTRACTED = """* vco, extracted by Magic
.subckt vco q0 q1 vbn vss
X0 q1 q0 x0n vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.26u pre_layout=0
X1 x0n q0 q1 vss sg13_lv_nmos ad=0.6p pd=4u as=0.2p ps=1u w=2u l=0.26u pre_layout=0
X2 x0n vbn vss vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=3u l=0.26u pre_layout=0
X3 q0 q0b0 cap_cmim l=2.65u w=2.65u
X4 q0 q0b0 cap_cmim l=2.65u w=2.65u
X5 q0 q0b1 cap_cmim l=2.65u w=2.65u
Cw0 q0 q1 1.5e-15
.ends vco
"""


def devices(lines):
    return [line.split() for line in lines if line[:1] in "xX"]


def test_fingers_merge_with_their_junctions_on_their_own_nets():
    merged = devices(vco_netlist.merge(EXTRACTED.splitlines()))
    inverter = [d for d in merged if d[2] == "q0" and d[5] == "sg13_lv_nmos"]
    assert len(inverter) == 1
    drain, source = inverter[0][1], inverter[0][3]
    given = vco_netlist.params(inverter[0][6:])
    assert (drain, source) == ("q1", "x0n")
    assert vco_netlist.value(given["w"]) == pytest.approx(4e-6)
    assert given["ng"] == "2"
    # q1 holds 0.3p + 0.2p and x0n 0.5p + 0.6p, whichever way each finger was written
    assert vco_netlist.value(given["ad"]) == pytest.approx(0.5e-12)
    assert vco_netlist.value(given["as"]) == pytest.approx(1.1e-12)
    assert vco_netlist.value(given["pd"]) == pytest.approx(3e-6)
    assert vco_netlist.value(given["ps"]) == pytest.approx(7e-6)


def test_mim_units_merge_by_their_nets_and_wiring_stays():
    lines = vco_netlist.merge(EXTRACTED.splitlines())
    mims = sorted((d[2], d[-1]) for d in devices(lines) if d[3] == "cap_cmim")
    assert mims == [("q0b0", "m=2"), ("q0b1", "m=1")]
    assert "Cw0 q0 q1 1.5e-15" in lines
    assert lines[-1] == ".ends vco"


def test_fingers_of_unequal_width_fail():
    text = EXTRACTED.replace("w=2u l=0.26u pre_layout=0\nX1", "w=1u l=0.26u pre_layout=0\nX1")
    with pytest.raises(ValueError, match="unequal width"):
        vco_netlist.merge(text.splitlines())


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        vco_netlist.merge(EXTRACTED.replace("w=3u", "w=3x").splitlines())


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "out.spice").exists()
