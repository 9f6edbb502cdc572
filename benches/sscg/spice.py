# ----------------------------------------------------------------------------
# spice.py: corner context and ngspice runs
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CIRCUITS = ROOT / "circuits"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
STDCELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

LEAF_BLOCKS = ["pfd", "cp12", "cp3", "lf", "vco", "mmd", "bias", "outbuf"]
# Drawn blocks are simulated from their extraction, as under signoff; make
# builds it from the layout.
DRAWN = {"vco": ROOT / "build" / "layout" / "vco_merged.spice"}

# corners of the locked limits, for runs outside signoff
CORNERS = {
    "tt_1v20_27C":  dict(process="tt", vdd=1.20, temp=27,  res="typ", cap="typ"),
    "ss_1v14_125C": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs"),
    "ff_1v26_m40C": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs"),
}


class SimulationError(RuntimeError):
    pass


EXTRACTED = re.compile(r"^\* vco, extracted by", re.M)


def oscillator_view(ctx):
    """'extracted' where the netlist holds the drawn oscillator's extraction
    (signoff heads it so, and so does the merged netlist), else 'schematic'."""
    return "extracted" if EXTRACTED.search(ctx.netlist.read_text()) else "schematic"


def views(ctx):
    """The views of a run of the oscillator with other blocks."""
    return "schematic, oscillator extracted" if oscillator_view(ctx) == "extracted" else "schematic"


@dataclass
class Context:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path
    seed: str = ""
    log: list = field(default_factory=list)
    cpu: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    extra: list = field(default_factory=list)

    @classmethod
    def from_signoff(cls):
        env = os.environ
        return cls(corner=env["SIGNOFF_CORNER"], vdd=float(env["SIGNOFF_VDD"]),
                   temp=float(env["SIGNOFF_TEMP"]), header=Path(env["SIGNOFF_HEADER"]),
                   netlist=Path(env["SIGNOFF_NETLIST"]), workdir=Path(env["SIGNOFF_DIR"]),
                   seed=env.get("SIGNOFF_SEED", ""))

    @classmethod
    def standalone(cls, corner, workdir):
        """Header and netlist written here, for block work outside signoff."""
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
        spec = CORNERS[corner]
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        process = spec["process"]
        header = workdir / "header.spice"
        header.write_text(
            f"* {corner}\n"
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n"
            f".lib {MODELS}/cornerMOShv.lib mos_{process}\n"
            f".lib {MODELS}/cornerRES.lib res_{spec['res']}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{spec['cap']}\n"
            f".lib {MODELS}/cornerHBT.lib hbt_{spec['res']}\n"
            f".lib {MODELS}/cornerDIO.lib dio_{process}\n"
            f".temp {spec['temp']}\n.param vdd={spec['vdd']}\n")
        netlist = workdir / "cells.spice"
        parts = []
        for block in LEAF_BLOCKS:
            path = DRAWN.get(block, CIRCUITS / f"{block}.spice")
            if block in DRAWN and not path.exists():
                raise SystemExit(f"{path.relative_to(ROOT)} is missing: the drawn {block} is simulated "
                                 f"from its extraction; run make {path.relative_to(ROOT)}")
            if path.exists():
                parts.append(path.read_text())
        netlist.write_text("\n".join(parts))
        return cls(corner=corner, vdd=spec["vdd"], temp=spec["temp"], header=header,
                   netlist=netlist, workdir=workdir)

    def includes(self):
        # the kit's cells that only the benches use (drivers, loads) come last;
        # cells the netlist already holds keep its copy
        blocks = "".join(f".include {path}\n" for path in self.extra)
        return f".include {self.header}\n.include {self.netlist}\n{blocks}.include {STDCELLS}\n"


SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""

# ngspice prints these for conditions that void a run
ERROR_PATTERNS = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"measure .* failed", re.I),
    # a co-simulation that failed to load leaves its outputs low and goes on
    re.compile(r"mismatched XSPICE/co-simulator", re.I),
    re.compile(r"unable to open", re.I),
    re.compile(r"^\s*error", re.I | re.M),
]


# ngspice processes that may run at once, across the threads of one bench
RUN_SLOTS = threading.BoundedSemaphore(int(os.environ.get("SSCG_NGSPICE_SLOTS", "3")))

# niceness of runs by name prefix, for runs off a bench's longest chain
NICE = {}


def niceness(name):
    """The niceness that the run NAME takes: the longest matching prefix's, else 0."""
    found = [prefix for prefix in NICE if name.startswith(prefix)]
    return NICE[max(found, key=len)] if found else 0


def _ngspice(folder, deck_name, env, nice=0):
    """Run ngspice in FOLDER; returns (return code, log, CPU seconds, wall seconds).

    No clock ends a run: its analyses end it at their stop time, and ngspice
    ends one whose step falls below its minimum. A run that hangs is ended
    by its bench's time in the sign-off configuration, which fails the bench.
    """
    out_path, err_path = folder / "ngspice.out", folder / "ngspice.err"
    began = time.monotonic()
    with RUN_SLOTS, out_path.open("w") as out, err_path.open("w") as err:
        proc = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, env=env, stdout=out,
                                stderr=err, preexec_fn=(lambda: os.nice(nice)) if nice else None)
        # wait4 gives the child's own CPU time, which the waits of
        # subprocess do not
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    return proc.returncode, log, usage.ru_utime + usage.ru_stime, time.monotonic() - began


SINGULAR = re.compile(r"singular matrix", re.I)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)
NEXT_TROUBLE = re.compile(r"^\s*(warning|error)", re.I | re.M)


def recovered(log, position):
    """True where the singular matrix reported at POSITION of LOG was followed
    by a completed gmin or source stepping before any other warning or error.

    ngspice reports a singular matrix on the first Newton attempt of an
    operating point and then finds the point by stepping; that point stands.
    """
    end = log.find("\n", position)
    rest = log[end + 1:] if end >= 0 else ""
    trouble = NEXT_TROUBLE.search(rest)
    done = RECOVERED.search(rest)
    return done is not None and (trouble is None or done.start() < trouble.start())


def run_deck(ctx, name, deck, allow=()):
    """Write DECK as NAME.spice in its own folder under the run folder and run ngspice."""
    deck = counted_deck(deck, name)
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    path = folder / f"{name}.spice"
    path.write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    code, log, cpu, wall = _ngspice(folder, path.name, env, niceness(name))
    ctx.cpu[name] = ctx.cpu.get(name, 0.0) + cpu
    (folder / f"{name}.log").write_text(log)
    # run times and counts go to stderr; they gate nothing
    try:
        counts = read_rusage(log)
    except SimulationError as exc:
        counts, missing = None, exc
    line = f"{name}: ngspice took {cpu:.0f} s of CPU in {wall:.0f} s"
    print(f"{line}; {count_text(counts)}" if counts else f"{line}; no rusage counts",
          file=sys.stderr, flush=True)
    # the cause first, so that callers can tell one stop from another
    for pattern in ERROR_PATTERNS:
        for match in pattern.finditer(log):
            line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
            if any(word in line for word in allow):
                continue
            if SINGULAR.search(line) and recovered(log, match.start()):
                continue
            raise SimulationError(f"{name}: {line.strip()[-200:]}; see {folder}/{name}.log")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited {code}; see {folder}/{name}.log")
    if counts is None:
        raise SimulationError(f"{name}: {missing}; see {folder}/{name}.log")
    ctx.counts[name] = counts
    ctx.log.append(name)
    return folder, log


# ----------------------------------------------------------------------------
# Run counts
# ----------------------------------------------------------------------------
# Lines of 'rusage all' that are read. ngspice sums them over every analysis
# of the circuit, and its time points include the rejected ones. Its analysis
# time is taken on the wall clock (ngspice 45), so the CPU time comes from
# the process itself.
RUSAGE_LINES = {
    "iterations":  "Total iterations",
    "time_points": "Transient timepoints",
    "accepted":    "Accepted timepoints",
    "rejected":    "Rejected timepoints",
    "analysis_s":  "Total analysis time (seconds)",
}


def read_rusage(log):
    """Counts of the last 'rusage all' block in an ngspice log.

    A missing block, a missing line or a value that is not a number fails.
    """
    heads = [m.start() for m in re.finditer(r"^Total iterations\s*=", log, re.M)]
    if not heads:
        raise SimulationError("no rusage block in the log (Total iterations)")
    block = log[heads[-1]:]
    counts = {}
    for key, label in RUSAGE_LINES.items():
        match = re.search(rf"^{re.escape(label)}[ \t]*=[ \t]*(\S*)[ \t]*$", block, re.M)
        if not match:
            raise SimulationError(f"rusage block without '{label}'")
        text = match.group(1)
        if key == "analysis_s":
            if not re.fullmatch(_NUMBER, text):
                raise SimulationError(f"rusage: '{label}' reads {text!r}")
            counts[key] = float(text)
        else:
            if not re.fullmatch(r"\d+", text):
                raise SimulationError(f"rusage: '{label}' reads {text!r}")
            counts[key] = int(text)
    return counts


def count_text(counts):
    """One line of a run's counts for the bench's log."""
    return (f"{counts['time_points']} time points, {counts['rejected']} rejected, "
            f"{counts['iterations']} iterations, {counts['analysis_s']:.0f} s of analysis")


CONTROL = re.compile(r"^[ \t]*\.control\b.*?^[ \t]*\.endc\b", re.I | re.M | re.S)
RUSAGE = re.compile(r"^[ \t]*rusage[ \t]+all[ \t]*$", re.I | re.M)
QUIT = re.compile(r"^[ \t]*(quit|exit)\b", re.I | re.M)
END = re.compile(r"^[ \t]*\.end[ \t]*$", re.I | re.M)
BATCH_OUTPUT = re.compile(r"^[ \t]*\.(print|plot|four)\b", re.I | re.M)


def counted_deck(deck, name):
    """DECK with 'rusage all' after its analyses, so that its log holds the counts.

    The line goes at the end of the .control block, ahead of a quit. A deck
    without a .control block gets one that runs its analyses and quits: in
    batch mode ngspice runs the analyses again after a .control block when
    the deck holds output lines, and prints .print, .plot and .four results
    only on that pass, so a deck that reports through those is refused.
    """
    block = CONTROL.search(deck)
    if block:
        if RUSAGE.search(block.group(0)):
            return deck
        stop = QUIT.search(block.group(0))
        at = block.start() + (stop.start() if stop else block.group(0).rfind("\n") + 1)
        return deck[:at] + "rusage all\n" + deck[at:]
    if BATCH_OUTPUT.search(deck):
        raise SimulationError(f"{name}: a deck without a .control block that reports through "
                              ".print, .plot or .four cannot print its counts")
    control = ".control\nrun\nrusage all\nquit\n.endc\n"
    ends = list(END.finditer(deck))
    if not ends:
        return deck.rstrip("\n") + "\n" + control
    return deck[:ends[-1].start()] + control + deck[ends[-1].start():]


def read_wrdata(path):
    """Columns written by wrdata with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise SimulationError(f"{path}: unreadable data ({exc})") from exc
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    return {name: data[:, i] for i, name in enumerate(names)}


def read_measures(log, names):
    """Values of .meas or print lines 'name = value' in an ngspice log; a missing one fails."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise SimulationError(f"no value for {name} in the log")
        values[name] = float(match.group(1))
    return values


WRDATA_OPTIONS = "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"


DECKS = ROOT / "benches" / "decks"


def load_deck(name, **values):
    """A bench deck from benches/decks with its @KEY@ fields filled in."""
    path = DECKS / f"{name}.spice"
    if not path.exists():
        raise SimulationError(f"missing deck {path}")
    text = path.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise SimulationError(f"{path.name}: no value for {', '.join(left)}")
    return text


# ----------------------------------------------------------------------------
# Operating points handed from one run to the next
# ----------------------------------------------------------------------------
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_print_all(path):
    """Node voltages that 'print all > FILE' wrote after an op, by node name.

    Device-internal nodes (n.*, names with #) and branch currents are left
    out; any other line that is not 'name = number' fails.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({_NUMBER})\s*", line)
        if not match:
            raise SimulationError(f"{path}:{number}: not 'name = number': {line.strip()[:80]}")
        name = match.group(1)
        if name.startswith("n.") or "#" in name or name.startswith("i("):
            continue
        values[name] = float(match.group(2))
    if not values:
        raise SimulationError(f"{path}: no node voltages")
    return values


def initial_solution(log):
    """Node voltages of the 'Initial Transient Solution' table in an ngspice log."""
    head = log.find("Initial Transient Solution")
    if head < 0:
        raise SimulationError("no Initial Transient Solution in the log")
    lines = log[head:].splitlines()[1:]
    values = {}
    started = False
    for line in lines:
        parts = line.split()
        if not started:
            if parts[:2] == ["Node", "Voltage"]:
                started = True
            continue
        if not parts:
            if values:
                break
            continue
        if set(parts[0]) == {"-"}:
            continue
        if len(parts) != 2 or not re.fullmatch(_NUMBER, parts[1]):
            raise SimulationError(f"initial solution: unreadable row {line.strip()[:80]!r}")
        if "#" not in parts[0]:
            values[parts[0]] = float(parts[1])
    if not values:
        raise SimulationError("initial solution: no node voltages")
    return values


def nodeset_lines(values, exclude=()):
    """.nodeset lines for ngspice, one a node, leaving out the nodes in exclude."""
    skip = {name.lower() for name in exclude}
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in sorted(values.items())
                     if name.lower() not in skip and name != "0")
