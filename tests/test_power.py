# ----------------------------------------------------------------------------
# test_power.py: deck with a supply source per block
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

from sscg import loop  # noqa: E402
from sscg.spice import SimulationError  # noqa: E402

TOP = ROOT / "tests" / "cases" / "power_top.spice"
DECK = """* loop cycles
xtop ref out vdd 0 sscg_analog
vdd vdd 0 1.2
save v(out) i(vdd)
wrdata out.txt v(out) i(vdd)
.end
"""


def test_each_block_gets_its_own_source():
    deck, blocks = loop.split_deck(DECK, TOP)
    assert blocks == ["pfd", "vco"]
    assert "xtop ref out vdd_pfd vdd_vco 0 sscg_analog_split" in deck
    assert "vpower_pfd vdd vdd_pfd 0" in deck and "vpower_vco vdd vdd_vco 0" in deck
    assert "xpfd ref up vdd_pfd vss pfd" in deck and "xvco up out vdd_vco vss vco" in deck
    assert "save v(out) i(vdd) i(vpower_pfd) i(vpower_vco)" in deck
    assert "wrdata out.txt v(out) i(vdd) i(vpower_pfd) i(vpower_vco)" in deck


def test_deck_without_the_top_fails():
    with pytest.raises(SimulationError, match="no xtop"):
        loop.split_deck(DECK.replace("xtop", "xother"), TOP)


def test_deck_without_the_supply_current_fails():
    with pytest.raises(SimulationError, match="no save line"):
        loop.split_deck(DECK.replace("save v(out) i(vdd)", "save v(out)"), TOP)


def test_top_with_a_wrong_port_count_fails():
    with pytest.raises(SimulationError, match="3 nodes for 4 ports"):
        loop.split_deck(DECK.replace("xtop ref out vdd 0", "xtop ref out vdd"), TOP)
