# ----------------------------------------------------------------------------
# test_modulator.py: modulation logic in Python against the RTL
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.modulator import BLEED_STEP, FRAC, HALF, Modulator, mean_ratios, step_of

ROOT = Path(__file__).resolve().parents[1]

BENCH = """`timescale 1ns / 1ps
module tb_mod_vectors;
    logic       clk_div = 0, rst_n = 1, spread_en = 0;
    logic [4:0] n = 24, div_p;
    logic [7:0] depth = 0;
    logic       cp3_up, cp3_en;
    logic [15:0] step;
    integer     vectors, results, got, a, b, c;

    sscg_step gain (.n(n), .depth(depth), .step(step));
    sscg_mod #(.BLEED(1'bBLEED_BIT)) dut (.clk_div(clk_div), .rst_n(rst_n), .n(n), .step_next(step),
                  .spread_en(spread_en), .div_p(div_p), .cp3_up(cp3_up), .cp3_en(cp3_en));

    initial begin
        vectors = $fopen("vectors.txt", "r");
        results = $fopen("results.txt", "w");
        got = $fscanf(vectors, "%d %d %d\\n", a, b, c);
        n = b; depth = c; spread_en = a;
        #1 rst_n = 0;
        #4 rst_n = 1;
        while (got == 3) begin
            spread_en = a; n = b; depth = c;
            #5 clk_div = 1;
            #5 clk_div = 0;
            $fdisplay(results, "%0d %0d %0d", div_p, cp3_up, cp3_en);
            got = $fscanf(vectors, "%d %d %d\\n", a, b, c);
        end
        $fclose(results);
        $finish;
    end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_rtl(tmp_path, vectors, bleed):
    (tmp_path / "tb.sv").write_text(BENCH.replace("BLEED_BIT", str(int(bleed))))
    (tmp_path / "vectors.txt").write_text("".join(f"{e} {n} {d}\n" for e, n, d in vectors))
    subprocess.run([tool("iverilog"), "-g2012", "-o", "tb.vvp", "-s", "tb_mod_vectors",
                    str(ROOT / "rtl" / "sscg_mod.sv"), "tb.sv"], cwd=tmp_path, check=True)
    subprocess.run([tool("vvp"), "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True)
    rows = (tmp_path / "results.txt").read_text().split("\n")[:-1]
    return np.array([[int(word) for word in row.split()] for row in rows])


def run_model(vectors, bleed):
    enable, n, depth = vectors[0]
    modulator = Modulator(n, depth, enable, bleed=bleed)
    rows = []
    for enable, n, depth in vectors:
        modulator.set(n, depth, enable)
        modulator.clock()
        rows.append((modulator.div_p, int(modulator.cp3_up), int(modulator.cp3_en)))
    return np.array(rows)


@pytest.mark.parametrize("bleed", [True, False])
def test_matches_the_rtl_bit_for_bit(tmp_path, bleed):
    # spreading at N = 24, a depth change, a stop near the bottom turn, N = 13,
    # and stops that leave residues above and below half a period
    vectors = ([(1, 24, 50)] * 2000 + [(1, 24, 27)] * 1700 + [(0, 24, 27)] * 900
               + [(1, 13, 50)] * 2400 + [(0, 13, 47)] * 10 + [(1, 13, 47)] * 1700
               + [(0, 13, 47)] * 1500 + [(1, 12, 31)] * 1700 + [(0, 12, 31)] * 1500)
    expected = run_rtl(tmp_path, vectors, bleed)
    found = run_model(vectors, bleed)
    assert expected.shape == found.shape
    mismatch = np.nonzero(np.any(expected != found, axis=1))[0]
    assert mismatch.size == 0, f"first difference at clock {mismatch[:1]}"


@pytest.mark.parametrize("n", [12, 13, 14, 24])
def test_mean_ratio_follows_the_triangle(n):
    modulator = Modulator(n, 50)
    ratios = np.array([modulator.clock() for _ in range(2 * HALF * 6)])
    assert set(np.unique(ratios)) <= set(range(n - 2, n + 2))
    one = ratios[2 * HALF * 2:2 * HALF * 5]
    # mean of a down-spread triangle is half its depth below N
    assert one.mean() == pytest.approx(n * (1 - 0.0025), abs=2e-3)
    assert step_of(n, 50) == round(50e-4 * n / HALF * 2 ** 24)


def test_cp3_follows_the_direction_two_cycles_late():
    modulator = Modulator(24, 50)
    ups = []
    for _ in range(3 * 2 * HALF):
        modulator.clock()
        ups.append(modulator.cp3_up)
    ups = np.array(ups[2 * HALF:])
    # half of each period rising
    assert ups.mean() == pytest.approx(0.5, abs=0.01)


def stop_after_periods(n, depth, bleed, periods=2):
    """Residue at the stop's top turn, cycles from there to the clear, and the
    residue then, in VCO periods."""
    modulator = Modulator(n, depth, bleed=bleed)
    for _ in range(2 * HALF * periods + 2):
        modulator.clock()
    modulator.set(n, depth, False)
    for _ in range(2 * HALF):
        modulator.clock()
        if not modulator.active:
            break
    assert not modulator.active and modulator.running
    left, cycles, residue = modulator.acc1, 0, None
    while modulator.running:
        residue = modulator.acc1
        modulator.clock()
        cycles += 1
        assert cycles < 2000, "the modulator never stopped"
    return left / (1 << FRAC), cycles, residue / (1 << FRAC)


@pytest.mark.parametrize("n, depth", [(13, 47), (12, 31), (24, 13), (24, 23)])
def test_bleed_drains_the_residue_before_the_clear(n, depth):
    left, cycles, residue = stop_after_periods(n, depth, bleed=False)
    assert 0.1 < left < 0.9 and cycles <= 3
    assert residue == pytest.approx(left, abs=0.01)

    # 1/1024 a cycle towards the nearer whole period, then cleared
    left, cycles, residue = stop_after_periods(n, depth, bleed=True)
    assert residue < BLEED_STEP / (1 << FRAC)
    assert min(left, 1 - left) * 1024 - 2 <= cycles <= min(left, 1 - left) * 1024 + 4


def test_off_holds_n():
    modulator = Modulator(20, 50, spread_en=False)
    assert {modulator.clock() for _ in range(2000)} == {20}


@pytest.mark.parametrize("n, depth", [(11, 50), (25, 50), (24, 51), (24, -1), (24, 2.5)])
def test_bad_settings_fail(n, depth):
    with pytest.raises(ValueError):
        Modulator(n, depth)


# ----------------------------------------------------------------------------
# mean ratio of a record
# ----------------------------------------------------------------------------
def record(idle=25, cycles=1000, n=24, depth=50):
    modulator = Modulator(n, depth)
    return [n] * idle + [modulator.clock() for _ in range(cycles)]


def test_mean_ratios_follow_the_record_within_a_cycle():
    ratios = record()
    means = np.array(mean_ratios(ratios, 24, 50))
    assert means.size == len(ratios)
    assert np.all(means[:26] == 24)
    # running sum of the record less its means stays within a cycle
    phase = np.cumsum(np.array(ratios) - means)
    assert np.max(np.abs(phase)) < 1.05
    # down 0.5 % over 400 cycles, then up again
    assert means.min() == pytest.approx(24 * (1 - 0.005), abs=2e-3)
    assert 400 <= np.argmin(means) - 26 <= 402


def test_mean_ratios_line_up_any_idle_span():
    for idle in (0, 7, 60):
        means = mean_ratios(record(idle=idle, cycles=300), 24, 50)
        # the first step three edges after the idle span, as in the record
        assert means[idle + 3] < 24 and means[idle + 2] == 24


def test_mean_ratios_refuse_a_record_the_modulator_does_not_give():
    ratios = record()
    ratios[500] += 1
    with pytest.raises(ValueError, match="cycle 500"):
        mean_ratios(ratios, 24, 50)
    with pytest.raises(ValueError, match="not the modulator's"):
        mean_ratios(record(), 24, 27)
    with pytest.raises(ValueError, match="never"):
        mean_ratios([24] * 100, 24, 50)
    with pytest.raises(ValueError, match="before"):
        mean_ratios(record(idle=0)[2:], 24, 50)
    with pytest.raises(ValueError, match="whole"):
        mean_ratios([24, float("nan"), 23], 24, 50)
    with pytest.raises(ValueError, match="whole"):
        mean_ratios([24, 23.5, 24], 24, 50)
    with pytest.raises(ValueError, match="whole"):
        mean_ratios(None, 24, 50)
