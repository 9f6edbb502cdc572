# ----------------------------------------------------------------------------
# test_rtl.py: modulation logic bench and d_cosim hook-up
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sscg import logic, rtl_cal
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
                          cwd=tmp_path)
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
                   capture_output=True)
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


# ----------------------------------------------------------------------------
# Calibration code
# ----------------------------------------------------------------------------
def reference_code(n, depth, diff):
    if diff == 0:
        return 63, True
    code = (24 * n * depth + 5 * diff) // (10 * diff)
    return (63, True) if code > 63 else (code, False)


def test_cal_code_known_answers():
    vectors = [(24, 50, 107),    # 26.92 -> 27
               (12, 10, 64),     # 4.5 rounds up -> 5
               (12, 10, 65),     # 4.43 -> 4
               (24, 50, 46),     # 62.6 -> 63
               (24, 50, 45),     # 64 -> range error
               (24, 50, 0),      # no gain
               (12, 0, 90)]      # no spread -> 0
    assert rtl_cal.codes(vectors) == [(27, False), (5, False), (4, False), (63, False),
                                      (63, True), (63, True), (0, False)]


def test_cal_code_matches_the_integer_rule():
    rng = np.random.default_rng(7)
    vectors = [(int(n), int(d), int(c)) for n, d, c in
               zip(rng.integers(12, 25, 300), rng.integers(0, 51, 300), rng.integers(0, 4096, 300))]
    vectors += [(31, 255, 4095), (31, 255, 1), (12, 50, 4095), (24, 1, 20)]
    assert rtl_cal.codes(vectors) == [reference_code(*v) for v in vectors]


def test_cal_code_refuses_bad_vectors():
    for bad in ([(24, 50)], [(24, 50, -1)], [(32, 50, 100)], [(24, 256, 100)],
                [(24, 50.5, 100)], []):
        with pytest.raises(ValueError):
            rtl_cal.codes(bad)


# ----------------------------------------------------------------------------
# Control logic: reset test and synthesis
# ----------------------------------------------------------------------------
CTRL_SOURCES = [RTL / name for name in ("sscg_ctrl.sv", "sscg_mod.sv", "sscg_sync.sv",
                                        "sscg_cal_code.sv")]


def test_ctrl_reset_leaves_no_unknown_output(tmp_path):
    image = tmp_path / "reset.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_sscg_ctrl_reset", "-o", str(image)]
                   + [str(p) for p in CTRL_SOURCES]
                   + [str(ROOT / "tests" / "rtl" / "tb_sscg_ctrl_reset.sv")], check=True)
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert re.search(r"^unknown_outputs = 0$", done.stdout, re.M), done.stdout[-2000:]
    assert int(re.search(r"^samples = (\d+)$", done.stdout, re.M).group(1)) > 5000


def test_ctrl_synthesises_without_latches(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp")
    script = (f"read_slang --top sscg_ctrl {' '.join(str(p) for p in CTRL_SOURCES)}; "
              f"synth -top sscg_ctrl; check -assert; tee -o {tmp_path / 'stat.txt'} stat")
    subprocess.run([tool("yosys"), "-q", "-p", script], check=True, env=env,
                   capture_output=True)
    stat = (tmp_path / "stat.txt").read_text()
    cells = int(re.search(r"^\s+(\d+) cells$", stat, re.M).group(1))
    assert 2000 < cells < 8000
    assert "LATCH" not in stat.upper()
    assert "$_DFF" in stat


# ----------------------------------------------------------------------------
# Logic bench: tuning tables and the plant's readers
# ----------------------------------------------------------------------------
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import plant                                       # noqa: E402
import tuning_tables                               # noqa: E402


def test_tuning_table_round_trip(tmp_path):
    table = np.array([[610e6, 650e6, 690e6], [580e6, 620e6, 655e6]])
    path = tmp_path / "vco_table_tt.txt"
    tuning_tables.write_table(path, "tt_1v20_27C", [0.4, 0.6, 0.8], table, "vco_tuning (schematic)")
    assert path.read_text().startswith("# generated by benches/logic/tuning_tables.py")
    vc, read = plant.read_table(path)
    assert vc.tolist() == [0.4, 0.6, 0.8]
    assert read == pytest.approx(table, rel=1e-6)


def test_tuning_table_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    tuning_tables.write_table(good, "tt_1v20_27C", [0.4, 0.6, 0.8],
                              [[610e6, 650e6, 690e6], [580e6, 620e6, 655e6]], "run")
    lines = good.read_text().splitlines()
    for name, text in (("no_generator", "\n".join(lines[1:])),
                       ("short_row", "\n".join(lines[:-1] + [" 1 580e6 620e6"])),
                       ("bad_number", "\n".join(lines[:-1] + [" 1 580e6 x 655e6"])),
                       ("band_order", "\n".join(lines[:-2] + [lines[-1]])),
                       ("no_vc", "\n".join(line for line in lines if "vc_v" not in line))):
        path = tmp_path / f"{name}.txt"
        path.write_text(text + "\n")
        with pytest.raises(ValueError):
            plant.read_table(path)
    with pytest.raises(FileNotFoundError):
        plant.read_table(tmp_path / "missing.txt")


def test_committed_tables_cover_every_corner():
    for corner in plant.CORNERS:
        vc, table = plant.read_table(plant.CASES / f"vco_table_{corner}.txt")
        assert table.shape == (32, vc.size)
        # frequency rises with vc and falls as the band code rises
        assert np.all(np.diff(table, axis=1) > 0)
        assert np.all(np.diff(table[:, 2]) < 0)


def test_oscillator_shift_and_gain():
    base = plant.oscillator()
    step = plant.band_step(base.vc_points, base.table)
    assert 1.005 < step < 1.2
    # a whole step up puts band b + 1 about where band b was
    up = plant.oscillator(shift=1.0)
    assert float(up.frequency(11, 0.6)) == pytest.approx(float(base.frequency(10, 0.6)), rel=0.02)
    half = plant.oscillator(shift=-0.5)
    assert float(half.frequency(10, 0.6)) == pytest.approx(float(base.frequency(10, 0.6))
                                                           / step ** 0.5, rel=1e-9)
    for gain in (0.45, 0.9):
        shaped = plant.oscillator(gain=gain)
        for band in (0, 16, 31):
            f = float(shaped.frequency(band, 0.6))
            assert float(shaped.gain(band, 0.6)) / f == pytest.approx(gain, rel=0.02)
            assert f == pytest.approx(float(base.frequency(band, 0.6)), rel=1e-3)


def test_smoothed_peak_of_a_known_trace():
    trace = np.full(200, 600e6)
    trace[100:110] = 600e6 * 1.01          # ten cycles 1 % high
    assert plant.smoothed_peak(trace) == pytest.approx(600e6 * (1 + 0.01 * 10 / 25))
    assert plant.smoothed_peak(trace[::-1]) == pytest.approx(plant.smoothed_peak(trace))
    with pytest.raises(ValueError):
        plant.smoothed_peak(trace[:10])


def test_nearest_level_thresholds():
    assert [plant.nearest_level(v) for v in (0.40, 0.549, 0.551, 0.649, 0.651, 0.8)] == \
        ["lo", "lo", "mid", "mid", "hi", "hi"]


def test_status_fields():
    word = (21 << 24) | (37 << 18) | (0b11 << 16) | (1 << 15) | (1 << 13) | (1 << 11) \
        | (1 << 8) | 0xA5
    s = plant.Status(word)
    assert (s.band, s.code, s.force, s.cp3_up, s.cp3_en, s.cp_en, s.clk_en, s.en, s.locked,
            s.lost_lock, s.cal_error, s.rdata) == (21, 37, 3, 1, 0, 1, 0, 1, 0, 0, 1, 0xA5)


def test_gain_match_of_the_ideal_code():
    # the code that 2.4 N depth / D gives for a linear oscillator is G_m = 1
    osc = plant.oscillator()
    n, depth, band = 24, 50, 2
    kvco = float(osc.gain(band, 0.6))
    diff = 32 * kvco * 0.2 / plant.F_REF
    code = 2.4 * n * depth / diff
    model = plant.Plant(osc)
    assert model.gain_match(band, 0.6, code, n, depth) == pytest.approx(1.0, rel=1e-9)
    assert model.gain_match(band, 0.6, 2 * code, n, depth) == pytest.approx(2.0, rel=1e-9)


def test_supply_of_a_corner_and_its_levels():
    assert plant.supply("tt_1v20_27C") == pytest.approx(1.20)
    assert plant.supply("ss_1v14_125C") == pytest.approx(1.14)
    assert plant.supply("ff_1v26_m40C") == pytest.approx(1.26)
    for garbled in ("tt_27C", "ss_1v14", "ff_1.26_m40C", ""):
        with pytest.raises(ValueError):
            plant.supply(garbled)
    levels = plant.force_levels(1.14)
    assert (levels["lo"], levels["mid"], levels["hi"]) == pytest.approx((0.475, 0.57, 0.665))
    assert plant.force_levels()["hi"] == pytest.approx(0.7)


def test_plant_follows_the_supply():
    # levels and CP3's step are shares of vdd
    osc = plant.oscillator()
    low, nominal = plant.Plant(osc, vdd=1.14), plant.Plant(osc)
    assert low.levels["hi"] - low.levels["lo"] == pytest.approx(0.19)
    assert low.gain_match(2, 0.6, 30, 24, 50) == pytest.approx(
        nominal.gain_match(2, 0.6, 30, 24, 50) * 0.95, rel=1e-9)
    # the lo to mid threshold sits halfway between the two levels at any supply
    assert plant.nearest_level(0.522, low.levels) == "lo"
    assert plant.nearest_level(0.524, low.levels) == "mid"
