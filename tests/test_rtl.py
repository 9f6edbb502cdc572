# ----------------------------------------------------------------------------
# test_rtl.py: modulation logic bench and d_cosim hook-up
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sscg import logic
from sscg.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "rtl" / "tb_sscg_mod.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# ----------------------------------------------------------------------------
# Icarus testbench and synthesis
# ----------------------------------------------------------------------------
def test_testbench_passes(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_sscg_mod", "-o", str(image),
                    str(RTL / "sscg_mod.sv"), str(BENCH)], check=True)
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=600)
    log = done.stdout + done.stderr
    (tmp_path / "tb.log").write_text(log)
    assert done.returncode == 0, log[-2000:]

    def value(name):
        match = re.search(rf"^{name} = (\d+)$", log, re.M)
        assert match, f"no {name} in the bench log"
        return int(match.group(1))

    assert value("failures") == 0, log[-3000:]
    assert value("unknown_outputs") == 0
    assert value("checks") > 50000
    # every case reached its checks: 6 cases of 4 periods, 8 stops of 1
    assert len(re.findall(r"period from edge", log)) == 32
    assert set(re.findall(r"latency (\d+),", log)) == {"2"}


def test_synthesises(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp")
    script = (f"read_slang --top sscg_mod {RTL / 'sscg_mod.sv'} {RTL / 'sscg_mod_cosim.sv'}; "
              f"synth -top sscg_mod; tee -o {tmp_path / 'stat.txt'} stat")
    subprocess.run([tool("yosys"), "-q", "-p", script], check=True, env=env,
                   capture_output=True, timeout=300)
    stat = (tmp_path / "stat.txt").read_text()
    cells = int(re.search(r"^\s+(\d+) cells$", stat, re.M).group(1))
    assert 500 < cells < 3000
    assert "$_DFF" in stat


# ----------------------------------------------------------------------------
# d_cosim hook-up
# ----------------------------------------------------------------------------
NODES = dict(clk_div="fdiv", rst_n="rst_n", spread_en="spread_en",
             n=[f"n{k}" for k in reversed(range(5))],
             depth=[f"depth{k}" for k in reversed(range(8))],
             div_p=[f"p{k}" for k in reversed(range(5))], cp3_up="cp3_up", cp3_en="cp3_en")


def context(tmp_path):
    return SimpleNamespace(workdir=tmp_path, vdd=1.2)


def test_build_compiles_the_wrapper(tmp_path):
    path = logic.build(context(tmp_path))
    assert path.exists()
    assert "sscg_mod_cosim" in path.read_text(errors="replace")


def test_netlist_lines_order_and_levels(tmp_path):
    lines = logic.netlist_lines(context(tmp_path), NODES, 1.14).splitlines()
    first = lines[0]
    inputs = first[first.index("[") + 1:first.index("]")].split()
    assert inputs[:4] == ["fdiv", "rst_n", "spread_en", "n4"]
    assert inputs[-1] == "depth0" and len(inputs) == 16
    last = lines[2]
    outputs = last[last.rindex("[") + 1:last.rindex("]")].split()
    assert outputs == ["p4", "p3", "p2", "p1", "p0", "cp3_up", "cp3_en"]
    text = "\n".join(lines)
    assert "in_low=0.57 in_high=0.57" in text
    assert "out_high=1.14" in text
    assert 'simulation="ivlng"' in text
    assert text.count("1e-11") == 5


def test_netlist_lines_name_the_image_in_lower_case(tmp_path):
    # ngspice lowercases the deck, so an absolute path with capitals breaks
    workdir = tmp_path / "Run_SS_125C"
    workdir.mkdir()
    text = logic.netlist_lines(context(workdir), NODES, 1.2)
    assert 'sim_args=["../logic/sscg_mod.vvp"]' in text
    assert (workdir / "logic" / "sscg_mod.vvp").exists()


def test_check_log_catches_an_unloaded_logic():
    logic.check_log("Total analysis time (seconds) = 1\n", "deck")
    for line in ("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 16/0.",
                 "/x/logic/sscg_mod.vvp: Unable to open input file."):
        with pytest.raises(SimulationError, match="not loaded"):
            logic.check_log("ok\n" + line + "\nmore\n", "deck")


def test_netlist_lines_refuse_bad_nodes(tmp_path):
    short = dict(NODES, n=NODES["n"][:4])
    with pytest.raises(SimulationError):
        logic.netlist_lines(context(tmp_path), short, 1.2)
    missing = {key: value for key, value in NODES.items() if key != "cp3_en"}
    with pytest.raises(SimulationError):
        logic.netlist_lines(context(tmp_path), missing, 1.2)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
VDD = 1.2
PERIOD = 40e-9


def bit_waves(words, width):
    """Bit columns that change 1 ns after each edge, with 50 ps edges."""
    t = [0.0]
    columns = [[0.0] for _ in range(width)]
    for index, word in enumerate(words):
        change = index * PERIOD + 1e-9
        for bit, column in zip(reversed(range(width)), columns):
            level = VDD * ((word >> bit) & 1)
            column += [column[-1], level]
        t += [change, change + 50e-12]
    t.append(len(words) * PERIOD)
    for column in columns:
        column.append(column[-1])
    return np.array(t), [np.array(column) for column in columns]


def test_sample_words_reads_msb_first():
    words = [24, 23, 25, 22, 24, 1]
    t, columns = bit_waves(words, 5)
    edges = np.arange(len(words)) * PERIOD
    assert logic.sample_words(t, columns, edges, PERIOD / 2, VDD).tolist() == words
    # reversed columns give other words
    assert logic.sample_words(t, columns[::-1], edges, PERIOD / 2, VDD).tolist() != words


def test_sample_words_refuses_garbled_input():
    t, columns = bit_waves([24, 23], 5)
    edges = np.array([0.0, PERIOD])
    with pytest.raises(ValueError):
        logic.sample_words(t, columns, edges, 1.025e-9, VDD)       # mid-edge
    with pytest.raises(ValueError):
        logic.sample_words(t, columns, edges, 2 * PERIOD, VDD)     # past the end
    with pytest.raises(ValueError):
        logic.sample_words(t, [columns[0][:-1]], edges, PERIOD / 2, VDD)
    with pytest.raises(ValueError):
        logic.sample_words(t, [], edges, PERIOD / 2, VDD)
    with pytest.raises(ValueError):
        logic.sample_words(t[::-1], columns, edges, PERIOD / 2, VDD)


def test_moving_average():
    assert logic.moving_average([1, 2, 3, 4], 2).tolist() == [1.5, 2.5, 3.5]
    with pytest.raises(ValueError):
        logic.moving_average([1, 2], 3)


def slicer(periods, lead=5, tail=5):
    """cp3_up and cp3_en of whole spread periods after an idle lead."""
    up = [0] * lead
    en = [0] * lead
    for _ in range(periods):
        up += [0] * logic.HALF + [1] * logic.HALF
        en += [1] * (2 * logic.HALF)
    up += [0] * tail
    en += [0] * tail
    return np.array(up), np.array(en)


def shaped(ideal, n):
    """Ratios from a MASH-1-1 on the ideal, so sums track it as in the logic."""
    one = 1 << 24
    acc1 = acc2 = carry2_last = 0
    out = np.zeros(ideal.size)
    for k, value in enumerate(ideal):
        total1 = acc1 + round((value - n + 1) * one)
        carry1, acc1 = divmod(total1, one)
        carry2, acc2 = divmod(acc2 + acc1, one)
        out[k] = n - 1 + carry1 + carry2 - carry2_last
        carry2_last = carry2
    return out


def test_ideal_ratio_traces_the_triangle():
    up, en = slicer(1)
    ideal, count = logic.ideal_ratio(up, en, 24, 50)
    assert count.max() == 400 and count[5] == 0 and count[405] == 400
    assert ideal.min() == pytest.approx(24 * (1 - 0.005))
    with pytest.raises(ValueError):
        logic.ideal_ratio(1 - up, en, 24, 50)          # inverted slicer
    with pytest.raises(ValueError):
        logic.ideal_ratio(up[:-1], en, 24, 50)


def test_triangle_figures_of_a_shaped_triangle():
    up, en = slicer(2)
    ideal, _ = logic.ideal_ratio(up, en, 24, 50)
    found = logic.triangle_figures(shaped(ideal, 24), up, en, 24, 50)
    logic.judge_triangle(found, 24)
    assert found["mean_ratio"] == pytest.approx(24 * (1 - 0.0025), abs=2 / 1600)
    assert found["ideal_spread_pct"] == pytest.approx(0.4734, abs=1e-3)
    assert found["spread_pct"] == pytest.approx(found["ideal_spread_pct"], abs=0.02)
    assert [half["up"] for half in found["halves"]] == [0, 1, 0, 1]


def test_triangle_figures_catch_half_depth_and_flipped_slicer():
    up, en = slicer(2)
    half_depth, _ = logic.ideal_ratio(up, en, 24, 25)
    found = logic.triangle_figures(shaped(half_depth, 24), up, en, 24, 50)
    assert found["spread_pct"] == pytest.approx(found["ideal_spread_pct"] / 2, rel=0.05)
    with pytest.raises(ValueError):
        logic.judge_triangle(found, 24)

    # cp3_up turned against the divider: rising halves where it says falling
    ideal, _ = logic.ideal_ratio(up, en, 24, 50)
    found = logic.triangle_figures(shaped(ideal, 24), up, en, 24, 50)
    for half in found["halves"]:
        half["up"] = 1 - half["up"]
    with pytest.raises(ValueError, match="against"):
        logic.judge_triangle(found, 24)


def test_triangle_figures_refuse_short_or_broken_runs():
    up, en = slicer(1)
    ideal, _ = logic.ideal_ratio(up, en, 24, 50)
    with pytest.raises(ValueError, match="whole spread periods"):
        logic.triangle_figures(ideal, up, en, 24, 50)
    up, en = slicer(2)
    with pytest.raises(ValueError, match="never starts"):
        logic.triangle_figures(np.full(up.size, 24.0), up, 0 * en, 24, 50)
    ideal, _ = logic.ideal_ratio(up, en, 24, 50)
    early = up.copy()
    early[5 + 399] = 1                                  # turn one cycle early
    with pytest.raises(ValueError):
        logic.triangle_figures(ideal, early, en, 24, 50)


def test_netlist_lines_give_reset_levels_before_the_first_event(tmp_path):
    text = logic.netlist_lines(context(tmp_path), NODES, 1.2,
                               reset={"div_p": 24, "cp3_up": 0, "cp3_en": 1})
    lines = text.splitlines()
    high = next(line for line in lines if line.startswith("alogic_out1 "))
    low = next(line for line in lines if line.startswith("alogic_out0 "))
    assert high.split("] [")[1].split("]")[0].split() == ["p4", "p3", "cp3_en"]
    assert low.split("] [")[1].split("]")[0].split() == ["p2", "p1", "p0", "cp3_up"]
    assert "logic_dac1 dac_bridge" in text and "out_undef=1.2" in text
    assert "logic_dac0 dac_bridge" in text and "out_undef=0" in text
    assert "out_undef=0.6" not in text


def test_netlist_lines_refuse_bad_reset_values(tmp_path):
    for reset in ({"div_p": 32, "cp3_up": 0, "cp3_en": 0},
                  {"div_p": 24, "cp3_up": 0},
                  {"div_p": 24, "cp3_up": 0, "cp3_en": 0, "spare": 1}):
        with pytest.raises(SimulationError):
            logic.netlist_lines(context(tmp_path), NODES, 1.2, reset=reset)
