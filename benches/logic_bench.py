#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py: the logic's self-checking bench and reset test
# ----------------------------------------------------------------------------
import argparse
import copy
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic"
sys.path.insert(0, str(LOGIC))
sys.path.insert(0, str(ROOT))

RTL = [ROOT / "rtl" / name for name in ("sscg_ctrl.sv", "sscg_mod.sv", "sscg_sync.sv",
                                        "sscg_cal_code.sv")]
RESET_BENCH = ROOT / "tests" / "rtl" / "tb_sscg_ctrl_reset.sv"
RUN_BENCH = "logic bench (cocotb and Icarus, loops closed around the model)"
RUN_RESET = "reset test (Icarus)"
# another seed for the synchroniser model, outside signoff only
SEED = {"SSCG_META_SEED": int(os.environ["LOGIC_SEED"])} if os.environ.get("LOGIC_SEED") else {}


def emit(name, value, run):
    print(f"{name} = {value}")
    print(f"  made by: {run}")
    sys.stdout.flush()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SystemExit(f"{name} is not on PATH")
    return path


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def reset_test(folder):
    image = folder / "reset.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_sscg_ctrl_reset", "-o", str(image)]
                   + [str(p) for p in RTL] + [str(RESET_BENCH)], check=True)
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("unknown output "):
            print(line)
    match = re.search(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or match is None:
        raise SystemExit(f"reset test did not finish; see {folder / 'reset.log'}")
    return int(match.group(1))


# ----------------------------------------------------------------------------
# cocotb bench
# ----------------------------------------------------------------------------
# The cocotb tests in groups, each in an Icarus run of its own side by side:
# the sweep and the band steps take most of the time.
GROUPS = [["sweep"], ["band_steps"],
          ["registers", "untunable", "n_writes", "turns", "depth_writes", "others"]]


def cocotb_group(runner, folder, part, tests):
    """One Icarus run of TESTS in its own folder, on a copy of the built
    runner (a test run keeps its settings in the runner); the path of its
    results."""
    where = folder / f"group_{part}"
    where.mkdir(exist_ok=True)
    results = where / "results.jsonl"
    if results.exists():
        results.unlink()
    env = {"LOGIC_RESULTS": str(results), "LOGIC_ONLY": os.environ.get("LOGIC_ONLY", ""),
           "PYTHONPATH": os.pathsep.join(
        [str(LOGIC), str(ROOT)] + os.environ.get("PYTHONPATH", "").split(os.pathsep))}
    copy.copy(runner).test(test_module="test_logic", hdl_toplevel="tb_logic",
                           build_dir=str(folder / "sim"), test_dir=str(where),
                           results_xml=str(where / "results.xml"), extra_env=env,
                           testcase=tests, seed=1)
    return results


def cocotb_bench(folder, tests=None):
    from concurrent.futures import ThreadPoolExecutor

    import cases
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[str(p) for p in RTL] + [str(LOGIC / "tb_logic.sv")],
                 hdl_toplevel="tb_logic", build_args=["-g2012"],
                 defines={"SSCG_SYNC_MODEL": 1, **SEED}, build_dir=str(folder / "sim"), always=True)
    listed = [name for group in GROUPS for name in group]
    groups = [tests] if tests else GROUPS
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        paths = list(pool.map(lambda k: cocotb_group(runner, folder, k, groups[k]),
                              range(len(groups))))

    found = {}
    for path in paths:
        if path.exists():
            for line in path.read_text().splitlines():
                row = json.loads(line)
                found[row["case"]] = row
    # a partial run outside signoff judges only the cases it ran
    expected = [name for name in cases.names() if not tests or name in found]
    failures = 0
    if not tests:
        defined = re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)",
                             (LOGIC / "test_logic.py").read_text(), re.M)
        if not defined:
            raise SystemExit("no cocotb test found in test_logic.py")
        for name in sorted(set(defined) ^ set(listed)):
            print(f"cocotb test {name}: FAIL {'in no group' if name in defined else 'not defined'}")
            failures += 1
    for name in expected:
        row = found.get(name)
        if row is None:
            print(f"case {name}: FAIL not run")
            failures += 1
        elif not row["pass"]:
            failures += 1
    for name in found:
        if name not in expected:
            print(f"case {name}: FAIL not in the case list")
            failures += 1
    print(f"{len(found)} cases run, {failures} failed")
    return failures


def main():
    parser = argparse.ArgumentParser(description="logic bench and reset test")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--tests", nargs="*", help="cocotb tests to run (outside signoff)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or "build/dev/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    began = time.process_time(), time.monotonic()
    unknown = reset_test(folder)
    failures = cocotb_bench(folder, args.tests)
    emit("failures", failures, RUN_BENCH)
    emit("unknown_outputs", unknown, RUN_RESET)
    print(f"logic bench took {time.monotonic() - began[1]:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
