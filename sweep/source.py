# ----------------------------------------------------------------------------
# source.py: the commit that a sweep ran on
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ["circuits", "benches", "model", "rtl", "layout", "sweep", "signoff"]


def source_line():
    """'# run on commit X', with the files that differed from it."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout.rstrip("\n")

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--", *DESIGN).splitlines()
    if changed:
        files = ", ".join(line[3:] for line in changed)
        return f"# run on commit {commit} with changes to {files}"
    return f"# run on commit {commit}"
