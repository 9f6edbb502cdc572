# ----------------------------------------------------------------------------
# startup.py: cold start, calibration and spreading on the cycle loop
# ----------------------------------------------------------------------------
"""The sequencer's start-up and the spreading loop, run on the fitted blocks.

Every wait is counted in reference cycles of 40 ns, as the sequencer does.
After the bias wait the loop is opened (pumps off, vc forced to mid, divider
at N) and the band is searched by bisection, five steps of 25 settling
cycles and a 64-cycle count of fdiv; the chosen band and its neighbour on the
target's side are then counted over 256 cycles each and the nearer is kept.
The gain calibration counts fdiv at a divider ratio of 8 over 256 cycles at
force lo and again at force hi, and model.calibration turns the counts into
CP3's code and the level nearest the target. That level is forced for 25
cycles, the loop is released with the pumps on, and lock is four windows of
64 cycles in a row whose fdiv count is within one of 64. The output gate
opens four windows after lock, once the loop's settling has passed.

The filter is discharged at power-up and the force is off during the bias
wait. Spreading starts at lock, with the modulator of model.modulator clocked
by every fdiv edge and CP3 at the calibrated code in the slicer's direction.
"""
import copy
from dataclasses import dataclass, field, replace

import numpy as np

from .calibration import CAL_RATIO, CAL_WINDOW, cp3_code, placement
from .modulator import HALF, Modulator

BIAS_CYCLES   = 200
SETTLE        = 25
SEARCH_WINDOW = 64
PAIR_WINDOW   = 256
FORCE_CYCLES  = 25
LOCK_WINDOW   = 64
LOCK_WINDOWS  = 4
GATE_WINDOWS  = 4
LOCK_WAIT     = 2500
FIRST_BAND    = 16
SEARCH_STEPS  = 5
BANDS         = 32
DEPTH         = 50
# the divider's ratio takes effect one period after the logic gives it
DIVIDER_LATENCY = 1


@dataclass
class StartUp:
    """What one start-up did; times are reference cycles from reset."""
    n: int
    depth: int
    band: int = -1
    count_lo: int = 0
    count_hi: int = 0
    diff: int = 0
    code: int = 0
    code_error: bool = False
    accepted: bool = False
    level: str = ""
    x: float = float("nan")
    cal_error: bool = False
    attempts: int = 0
    release: int = 0
    lock: int = -1
    cycles: int = 0
    events: list = field(default_factory=list)
    loop: object = None

    @property
    def locked(self):
        return self.lock >= 0

    @property
    def gate_delay(self):
        """Reference cycles from lock to the open output gate."""
        return GATE_WINDOWS * LOCK_WINDOW


class _Plant:
    """The cycle loop with the sequencer's counters around it."""

    def __init__(self, blocks, n):
        self.blocks = blocks
        self.n = n
        self.loop = blocks.loop(vc=0.0, band=FIRST_BAND, remaining=n)
        self.cycle = 0

    def run(self, cycles, ratio, band, pumps=False, force=None, cp3=0.0):
        """fdiv edges counted over the cycles."""
        count = 0
        for _ in range(cycles):
            count += self.loop.step(ratio, band=band, pumps=pumps, force=force, cp3=cp3).edges.size
            self.cycle += 1
        return count

    def count(self, cycles, ratio, band, force):
        self.run(SETTLE, ratio, band, force=force)
        return self.run(cycles, ratio, band, force=force)


def _search(plant, n, held=None):
    """Bisection and the final pair; the band kept. held keeps one band throughout."""
    band, chosen = FIRST_BAND, 0
    for bit in reversed(range(SEARCH_STEPS)):
        count = plant.count(SEARCH_WINDOW, n, held if held is not None else band, "mid")
        kept = band if count >= SEARCH_WINDOW else chosen
        chosen = kept
        band = kept | (1 << (bit - 1)) if bit > 0 else kept
    if held is not None:
        band = chosen = held

    first = plant.count(PAIR_WINDOW, n, band, "mid")
    if first > PAIR_WINDOW and band != BANDS - 1:
        neighbour = band + 1
    elif first < PAIR_WINDOW and band != 0:
        neighbour = band - 1
    else:
        return band
    second = plant.count(PAIR_WINDOW, n, held if held is not None else neighbour, "mid")
    if held is not None or abs(second - PAIR_WINDOW) >= abs(first - PAIR_WINDOW):
        return chosen
    return neighbour


def start_up(blocks, n, depth=DEPTH, held_band=None, extra_cycles=0):
    """Cold start at N from reset to lock, and extra_cycles after it.

    held_band keeps that band through the search (the search's timing and
    forcing are kept), to place the lock point where a case needs it.
    """
    plant = _Plant(blocks, n)
    result = StartUp(n=n, depth=depth)
    result.events.append((0, "bias wait"))
    plant.run(BIAS_CYCLES, n, FIRST_BAND)

    while True:
        result.attempts += 1
        result.events.append((plant.cycle, "band search"))
        band = _search(plant, n, held_band)

        result.events.append((plant.cycle, "calibration"))
        count_lo = plant.count(CAL_WINDOW, CAL_RATIO, band, "lo")
        count_hi = plant.count(CAL_WINDOW, CAL_RATIO, band, "hi")
        diff = max(count_hi - count_lo, 0)
        code, code_error = cp3_code(n, depth, diff)
        accepted, level, x = placement(n, depth, count_lo, diff)
        result.band, result.count_lo, result.count_hi, result.diff = band, count_lo, count_hi, diff
        result.code, result.code_error, result.accepted, result.level = code, code_error, accepted, level
        result.x = float(x) if x is not None else float("nan")
        result.cal_error = result.cal_error or code_error or not accepted

        # placing takes one cycle with the last level still forced
        plant.run(1, n, band, force="hi")
        result.events.append((plant.cycle, f"force {level}"))
        plant.run(FORCE_CYCLES, n, band, force=level)

        # the pumps' currents at the lock point
        vc_lock = blocks.oscillator.lock_point(band, n * blocks.f_ref)
        currents = blocks.pumps_at(vc_lock)
        for name, value in currents.items():
            setattr(plant.loop, name, value)

        result.release = plant.cycle
        result.events.append((plant.cycle, "release"))
        good, waited = 0, 0
        while waited < LOCK_WAIT or result.cal_error:
            count = plant.run(LOCK_WINDOW, n, band, pumps=True)
            waited += LOCK_WINDOW
            good = good + 1 if abs(count - LOCK_WINDOW) <= 1 else 0
            if good == LOCK_WINDOWS:
                result.lock = plant.cycle
                result.events.append((plant.cycle, "lock"))
                break
            if result.cal_error and waited >= LOCK_WAIT:
                break
        if result.locked or result.attempts == 2 or result.cal_error:
            break
        result.events.append((plant.cycle, "lock wait ended, retry"))
    if not result.locked and not result.cal_error:
        result.cal_error = True
    result.cycles = plant.cycle
    result.loop = plant.loop
    return result


# ----------------------------------------------------------------------------
# Spreading
# ----------------------------------------------------------------------------
@dataclass
class Spreading:
    """Reference edges and the oscillator's phase at each of them while spreading."""
    n: int
    code: int
    times: np.ndarray
    phase: np.ndarray
    vc: np.ndarray


def spread_run(blocks, result, cycles, writer=None):
    """Spreading from the lock of a start-up, for cycles reference cycles.

    The start-up's loop is left as it was. writer, if given, is called with
    the modulator before every reference cycle and returns True when it has written enable or depth; the CP3 code
    then follows the depth as the logic recomputes it from the kept count
    difference, and is applied at the top turn with the depth.
    """
    if not result.locked:
        raise ValueError(f"N = {result.n}: no lock to spread from")
    # every run starts from the lock itself, so the start-up's loop is copied
    loop = copy.deepcopy(result.loop)
    modulator = Modulator(result.n, result.depth, spread_en=not result.cal_error)
    pending = [modulator.div_p] * DIVIDER_LATENCY
    code = {"applied": result.code, "next": result.code}

    def next_ratio():
        pending.append(modulator.clock())
        if not modulator.falling and modulator.count <= 1:
            code["applied"] = code["next"]
        return pending.pop(0)

    times, phase, vc = [loop.time], [loop.cycles_run], [loop.vc]
    for _ in range(cycles):
        if writer is not None and writer(modulator):
            code["next"] = cp3_code(modulator.n, modulator.depth, result.diff)[0]
        current = 0.0
        if modulator.cp3_en:
            current = blocks.cp3_current(code["applied"], modulator.cp3_up)
        loop.step(next_ratio, pumps=True, cp3=current)
        times.append(loop.time)
        phase.append(loop.cycles_run)
        vc.append(loop.vc)
    return Spreading(result.n, result.code, np.array(times), np.array(phase), np.array(vc))


def period_cycles():
    """Reference cycles of one spread period in lock."""
    return 2 * HALF


def scaled_blocks(blocks, factor):
    return replace(blocks, oscillator=blocks.oscillator.scaled(factor))
