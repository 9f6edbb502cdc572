# ----------------------------------------------------------------------------
# rtl_cal.py: the logic's calibration arithmetic, run in Icarus
# ----------------------------------------------------------------------------
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "rtl" / "sscg_cal_code.sv"

LIMITS = {"n": 31, "depth": 255, "diff": 4095, "count_lo": 4095}
LEVELS = {1: "lo", 2: "mid", 3: "hi"}

BENCH = """`timescale 1ns / 1ps
module tb_cal_code;
    logic [4:0]  n;
    logic [7:0]  depth;
    logic [11:0] diff, count_lo;
    logic [5:0]  code;
    logic        range_error, place_ok;
    logic [1:0]  place_level;
    integer      vectors, results, got, a, b, c, d;

    sscg_cal_code dut (.*);

    initial begin
        vectors = $fopen("vectors.txt", "r");
        results = $fopen("results.txt", "w");
        got = $fscanf(vectors, "%d %d %d %d\\n", a, b, c, d);
        while (got == 4) begin
            n = a; depth = b; diff = c; count_lo = d;
            #1 $fdisplay(results, "%0d %0d %0d %0d", code, range_error, place_ok, place_level);
            got = $fscanf(vectors, "%d %d %d %d\\n", a, b, c, d);
        end
        $fclose(results);
        $finish;
    end
endmodule
"""


def _checked(vectors, names):
    rows = []
    for row in vectors:
        if len(row) != len(names):
            raise ValueError(f"vector {row!r} is not ({', '.join(names)})")
        for name, value in zip(names, row):
            if isinstance(value, bool) or int(value) != value or not 0 <= value <= LIMITS[name]:
                raise ValueError(f"vector {row!r}: {name} must be an integer of 0 to {LIMITS[name]}")
        rows.append(tuple(int(value) for value in row))
    if not rows:
        raise ValueError("no vectors")
    return rows


def _run(rows):
    """sscg_cal_code's outputs for each (n, depth, D, count_lo), from Icarus."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not on PATH")
    if not SOURCE.exists():
        raise RuntimeError(f"missing {SOURCE}")

    with tempfile.TemporaryDirectory(prefix="rtl_cal_") as folder:
        folder = Path(folder)
        (folder / "tb.sv").write_text(BENCH)
        (folder / "vectors.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in rows))
        subprocess.run([tools["iverilog"], "-g2012", "-o", "cal.vvp", "-s", "tb_cal_code",
                        str(SOURCE), "tb.sv"], cwd=folder, check=True, capture_output=True, text=True)
        subprocess.run([tools["vvp"], "-n", "cal.vvp"], cwd=folder, check=True,
                       capture_output=True, text=True)
        lines = (folder / "results.txt").read_text().split("\n")[:-1]

    if len(lines) != len(rows):
        raise RuntimeError(f"Icarus gave {len(lines)} results for {len(rows)} vectors")
    found = []
    for line in lines:
        code, error, accepted, level = (int(word) for word in line.split())
        if level not in LEVELS:
            raise RuntimeError(f"Icarus gave force level {level}")
        found.append((code, bool(error), bool(accepted), LEVELS[level]))
    return found


def codes(vectors):
    """(code, range_error) of sscg_cal_code for each (n, depth, D)."""
    rows = _checked(vectors, ("n", "depth", "diff"))
    return [found[:2] for found in _run([row + (0,) for row in rows])]


def placements(vectors):
    """(accepted, level) of sscg_cal_code for each (n, depth, count_lo, D)."""
    rows = _checked(vectors, ("n", "depth", "count_lo", "diff"))
    return [found[2:] for found in _run([(n, depth, diff, lo) for n, depth, lo, diff in rows])]
