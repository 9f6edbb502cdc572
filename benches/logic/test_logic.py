# ----------------------------------------------------------------------------
# test_logic.py: self-checking bench of sscg_ctrl around the model
# ----------------------------------------------------------------------------
import os
import random
import re
import traceback

import cocotb
import numpy as np

import cases
from bench import Bench, us
from plant import CORNERS, F_REF, VDD, Plant, lock_points, nearest_level, oscillator, \
    force_levels, smoothed_peak, supply

ONLY = os.environ.get("LOGIC_ONLY", "")
LOCK_LIMIT_US = 150
LEVEL_NAMES = {0b01: "lo", 0b10: "mid", 0b11: "hi"}
ADDR_N, ADDR_DEPTH, ADDR_CONTROL, ADDR_BAND = range(4)
PEAK_LIMIT = 1.0005
# four lock windows from lock to the open gate
GATE_WAIT = 256
GAIN_MATCH = (0.7, 1.3)
# placement reads a straight line through the lo and hi counts, so the level
# may be one step off the nearest where the lock point sits near a threshold
LEVEL_SLACK = 0.06


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
async def case(bench, name, body):
    # outside signoff a pattern may pick cases while working on them
    if ONLY and not re.search(ONLY, name):
        return True
    bench.open_case(name)
    mixed = int(bench.dut.mixed_words.value)
    detail = ""
    try:
        detail = await body() or ""
    except Exception as exc:
        bench.problem(f"bench error: {exc!r}")
        traceback.print_exc()
    if int(bench.dut.mixed_words.value) != mixed:
        bench.problem("the divided-clock domain took a mixed word")
    return bench.close_case(detail)


async def cold_start(bench, osc, n=24, depth=None, control=None, plant=None, vdd=VDD):
    """Reset, set N (and depth or control) in the bias wait, run to lock.
    Returns the lock time in us from reset, or None."""
    await bench.reset(osc, vdd=vdd)
    if plant is not None:
        bench.plant = plant
    # writes while the reset synchroniser still holds the logic are lost
    await bench.run(4)
    if n != 24:
        bench.write(ADDR_N, n)
    if depth is not None:
        bench.write(ADDR_DEPTH, depth)
    if control is not None:
        bench.write(ADDR_CONTROL, control)
    locked = await bench.run(until=lambda b: b.status.locked, limit=int(LOCK_LIMIT_US * F_REF / 1e6))
    return us(bench.cycle) if locked else None


def check_placement(bench, osc, n, depth=50):
    """Lock, no cal_error, lock points inside the window, force level at release."""
    s = bench.status
    if s.cal_error:
        bench.problem("cal_error set")
    if not bench.events["release"]:
        bench.problem("the loop was never released")
        return ""
    _, force, band = bench.events["release"][-1]
    if band != s.band:
        bench.problem(f"band {band} at release, {s.band} in lock")
    top, bottom = lock_points(osc, band, n, depth)
    if not (0.4 <= bottom and top <= 0.8):
        bench.problem(f"lock points {bottom:.3f} to {top:.3f} V outside 0.4 to 0.8 V")
    levels = bench.plant.levels
    level = LEVEL_NAMES.get(force)
    if level is None:
        bench.problem("no force level before release")
    elif level != nearest_level(top, levels) and abs(levels[level] - top) > LEVEL_SLACK:
        bench.problem(f"released from {level} for a lock point at {top:.3f} V")
    return f"band {band} vc {top:.3f} V from {level}"


def open_peak(bench, trace, n):
    """Highest 1 us average of the clock over N x fref while the gate was
    open, in %, from (clk_en, frequency) of each cycle."""
    peak, run = None, []
    for gate, f in trace:
        if not gate:
            run = []
            continue
        run.append(f)
        if len(run) >= 25:
            mean = float(np.mean(run[-25:]))
            peak = mean if peak is None else max(peak, mean)
    if peak is None:
        bench.problem("the gate never stayed open for 1 us")
        return float("nan")
    if peak > n * F_REF * PEAK_LIMIT:
        bench.problem(f"smoothed peak {100 * (peak / (n * F_REF) - 1):+.4f} % with the gate open")
    return 100 * (peak / (n * F_REF) - 1)


async def watch_gate(bench, n, after=600):
    """From lock, run to the gate's opening and AFTER cycles more. Returns
    the cycles from lock to the open gate and the open_peak."""
    trace = []
    await bench.run(GATE_WAIT + after,
                    hook=lambda b: trace.append((b.status.clk_en, b.plant.freq[-1])))
    opened = next((k + 1 for k, (gate, _) in enumerate(trace) if gate), None)
    if opened is None or not GATE_WAIT <= opened <= GATE_WAIT + 2:
        bench.problem(f"gate opened {opened} cycles after lock, {GATE_WAIT} expected")
    return opened, open_peak(bench, trace, n)


async def lock_case(bench, osc, n, depth=50, vdd=VDD):
    locked_us = await cold_start(bench, osc, n, vdd=vdd)
    if locked_us is None:
        bench.problem(f"no lock within {LOCK_LIMIT_US} us")
        return check_placement(bench, osc, n, depth)
    detail = check_placement(bench, osc, n, depth)
    opened, peak = await watch_gate(bench, n)
    return f"{detail}, lock {locked_us:.2f} us, gate {opened} cycles later, peak {peak:+.4f} %"


async def wait_turn(bench, top, limit=1200):
    """Run to the next top (or bottom) turn of the slicer; its cycle or None."""
    def turned(b):
        prev, s = b.prev, b.status
        return prev is not None and s.cp3_en and prev.cp3_en and prev.cp3_up == top \
            and s.cp3_up != top
    return bench.cycle if await bench.run(until=turned, limit=limit) else None


def mean_frequency(bench, cycles):
    return float(np.mean(bench.plant.freq[-cycles:]))


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------
@cocotb.test()
async def registers(dut):
    bench = Bench(dut)

    async def body():
        await bench.reset(oscillator())
        await bench.run(4)
        expect = {ADDR_N: 24, ADDR_DEPTH: 50, ADDR_CONTROL: 0x01}
        for addr, value in expect.items():
            got = await bench.read(addr)
            if got != value:
                bench.problem(f"address {addr} reads {got:#04x} after reset, {value:#04x} expected")
        if await bench.read(ADDR_BAND) != 16:
            bench.problem("band register does not read band 16 after reset")

        # refused writes keep the setting and set the error bit
        for addr, value, keep in ((ADDR_N, 25, 24), (ADDR_N, 11, 24), (ADDR_DEPTH, 51, 50),
                                  (ADDR_DEPTH, 255, 50)):
            bench.write(addr, value)
            await bench.run(2)
            got = await bench.read(addr)
            control = await bench.read(ADDR_CONTROL)
            if got != keep or not control & 0x80:
                bench.problem(f"write of {value} to address {addr}: reads {got}, error bit "
                              f"{control >> 7}")
            bench.write(ADDR_CONTROL, 0x81)
            await bench.run(2)
            if await bench.read(ADDR_CONTROL) & 0x80:
                bench.problem("error bit not cleared by writing 1")
        for addr, value in ((ADDR_CONTROL, 0x03), (ADDR_BAND, 0x25)):
            bench.write(addr, value)
            await bench.run(2)
            if not await bench.read(ADDR_CONTROL) & 0x80:
                bench.problem(f"write of {value:#04x} to address {addr} not refused")
            bench.write(ADDR_CONTROL, 0x81)
            await bench.run(2)

        # accepted writes
        for addr, value in ((ADDR_N, 12), (ADDR_N, 24), (ADDR_DEPTH, 0), (ADDR_DEPTH, 50),
                            (ADDR_CONTROL, 0x00), (ADDR_CONTROL, 0x01)):
            bench.write(addr, value)
            await bench.run(2)
            got = await bench.read(addr)
            if got & 0x0F != value & 0x0F or (await bench.read(ADDR_CONTROL)) & 0x80:
                bench.problem(f"write of {value} to address {addr} reads {got}")
        return "reset values, refusals and read-back"

    await case(bench, "registers", body)


# ----------------------------------------------------------------------------
# Band search and placement over N, corners and shifted tables
# ----------------------------------------------------------------------------
@cocotb.test()
async def sweep(dut):
    bench = Bench(dut)
    for corner, shift, n in cases.SWEEP:
        osc = oscillator(corner, shift=shift)
        await case(bench, cases.sweep_name(corner, shift, n),
                   lambda: lock_case(bench, osc, n, vdd=supply(corner)))


@cocotb.test()
async def band_steps(dut):
    bench = Bench(dut)
    for gain, shift, n in cases.BAND_STEPS:
        osc = oscillator(CORNERS[0], shift=shift, gain=gain)
        await case(bench, cases.band_step_name(gain, shift, n), lambda: lock_case(bench, osc, n))


@cocotb.test()
async def untunable(dut):
    bench = Bench(dut)
    for kind, scale, n in cases.UNTUNABLE:
        osc = oscillator(CORNERS[0], scale=scale)

        async def body():
            await bench.reset(osc)
            await bench.run(4)
            if n != 24:
                bench.write(ADDR_N, n)
            spread = []
            released = await bench.run(until=lambda b: b.events["release"], limit=3000,
                                       hook=lambda b: spread.append(b.status.cp3_en))
            await bench.run(625, hook=lambda b: spread.append(b.status.cp3_en))
            s = bench.status
            nearest = 0 if scale < 1 else 31
            if not released:
                bench.problem("the loop was never closed")
            if not s.cal_error:
                bench.problem("no cal_error")
            if s.band != nearest:
                bench.problem(f"band {s.band}, nearest is {nearest}")
            if not s.cp_en or s.force != 0:
                bench.problem("loop not closed")
            if any(spread):
                bench.problem("spreading started")
            if s.clk_en:
                bench.problem("output gate open")
            return f"band {s.band}, code {s.code}"

        await case(bench, f"untunable {kind} N {n}", body)


# ----------------------------------------------------------------------------
# Writes of N
# ----------------------------------------------------------------------------
@cocotb.test()
async def n_writes(dut):
    bench = Bench(dut)
    osc = oscillator()

    for when, top, new in (("after the top turn", True, 12), ("after the bottom turn", False, 18)):
        async def body():
            if await cold_start(bench, osc) is None:
                bench.problem("no first lock")
                return ""
            if await wait_turn(bench, top) is None:
                bench.problem("no turn while spreading")
                return ""
            bench.write(ADDR_N, new)
            start = bench.cycle
            locks = len(bench.events["lock"])
            relocked = await bench.run(until=lambda b: len(b.events["lock"]) > locks and
                                       b.status.locked, limit=int(LOCK_LIMIT_US * 25))
            if not relocked:
                bench.problem(f"no lock at N = {new} within {LOCK_LIMIT_US} us of the write")
                return ""
            took = us(bench.cycle - start)
            await bench.run(128)
            f = mean_frequency(bench, 100)
            if abs(f / (new * F_REF) - 1) > 0.006:
                bench.problem(f"locked at {f / 1e6:.2f} MHz for N = {new}")
            return f"locked at N = {new} {took:.1f} us after the write"

        await case(bench, f"N write {when}", body)

    async def bias_wait():
        await bench.reset(osc)
        en_cycle = []
        await bench.run(100, hook=lambda b: en_cycle.append(b.cycle) if b.status.en and not en_cycle
                        else None)
        bench.write(ADDR_N, 13)
        start = bench.cycle
        locked = await bench.run(until=lambda b: b.status.locked, limit=int(LOCK_LIMIT_US * 25))
        searches = bench.events["search"]
        if not en_cycle or not searches or searches[0] - en_cycle[0] != 200:
            bench.problem(f"band search began at {searches[:1]}, en at {en_cycle[:1]}: "
                          "not 200 cycles")
        if len(searches) != 1:
            bench.problem(f"{len(searches)} band searches")
        if not locked:
            bench.problem(f"no lock within {LOCK_LIMIT_US} us of the write")
            return ""
        took = us(bench.cycle - start)
        await bench.run(128)
        f = mean_frequency(bench, 100)
        if abs(f / (13 * F_REF) - 1) > 0.006:
            bench.problem(f"locked at {f / 1e6:.2f} MHz for N = 13")
        return f"search after {searches[0] - en_cycle[0]} cycles, locked {took:.1f} us after the write"

    await case(bench, "N write bias wait", bias_wait)


# ----------------------------------------------------------------------------
# Spread changes just before the turns
# ----------------------------------------------------------------------------
@cocotb.test()
async def turns(dut):
    bench = Bench(dut)
    osc = oscillator()
    lead = 6
    # (N, first depth, writes as (before a top turn, address, value), spreading at the end)
    plans = {
        "off before the bottom turn": (24, 50, [(False, ADDR_CONTROL, 0x00)], False),
        "off before the top turn": (24, 50, [(True, ADDR_CONTROL, 0x00)], False),
        "off and on again within a half period": (24, 50, [(False, ADDR_CONTROL, 0x00),
                                                           (True, ADDR_CONTROL, 0x01)], True),
        "depth 50 to 20 before the bottom turn": (24, 50, [(False, ADDR_DEPTH, 20)], True),
        "depth 20 to 50 before the top turn": (24, 20, [(True, ADDR_DEPTH, 50)], True),
        # 13 x 47 x 0.04 leaves 0.44 of a VCO period in the modulator at the stop
        "off before the top turn at N 13 depth 47": (13, 47, [(True, ADDR_CONTROL, 0x00)], False),
        "off before the top turn at N 13 depth 47, Kvco/f 0.9": (13, 47, [(True, ADDR_CONTROL, 0x00)],
                                                                 False),
    }
    for what in cases.TURNS:
        n, depth, writes, spreading = plans[what]
        table = oscillator(gain=0.9) if "0.9" in what else osc

        async def body():
            if await cold_start(bench, table, n=n, depth=depth) is None:
                bench.problem("no lock")
                return ""
            first = await wait_turn(bench, True)
            if first is None:
                bench.problem("no top turn")
                return ""
            watch = bench.cycle
            # turns come every 400 cycles in lock; each write goes LEAD cycles
            # ahead of the next turn of its kind
            half = 400
            for top, addr, value in writes:
                offset = 0 if top else half
                periods = -(-(bench.cycle + lead + 2 - first - offset) // (2 * half))
                target = first + offset + periods * 2 * half
                await bench.run(target - lead - bench.cycle)
                bench.write(addr, value)
            await bench.run(1700)
            s = bench.status
            if bool(s.cp3_en) != spreading:
                bench.problem(f"spreading {'on' if s.cp3_en else 'off'} at the end")
            peak = smoothed_peak(bench.frequency_since(watch)) / (n * F_REF)
            if peak > PEAK_LIMIT:
                bench.problem(f"smoothed peak {100 * (peak - 1):+.4f} % above N x fref")
            return f"smoothed peak {100 * (peak - 1):+.4f} %"

        await case(bench, f"turn: {what}", body)


# ----------------------------------------------------------------------------
# Depth writes from the end of calibration on
# ----------------------------------------------------------------------------
@cocotb.test()
async def depth_writes(dut):
    bench = Bench(dut)
    osc = oscillator()

    def cal_start(b):
        return b.status.force == 0b01 and not b.status.cp_en

    for when in cases.DEPTH_WRITES:
        async def body():
            await bench.reset(osc)
            await bench.run(4)
            if when == "lock wait":
                await bench.run(until=lambda b: b.events["release"], limit=3000)
                await bench.run(50)
            else:
                await bench.run(until=cal_start, limit=3000)
                await bench.run(300 if when == "calibration" else 575)
            bench.write(ADDR_DEPTH, 25)
            if not await bench.run(until=lambda b: b.status.locked, limit=4000):
                bench.problem("no lock")
                return ""
            if await wait_turn(bench, True) is None:
                bench.problem("no top turn")
                return ""
            s = bench.status
            vc = float(np.mean(bench.plant.vc[-800:]))
            match = bench.plant.gain_match(s.band, vc, s.code, 24, 25)
            if not GAIN_MATCH[0] <= match <= GAIN_MATCH[1]:
                bench.problem(f"G_m {match:.3f} with code {s.code}")
            return f"code {s.code}, G_m {match:.3f}"

        await case(bench, f"depth write in {when}", body)


# ----------------------------------------------------------------------------
# Band override, loss of lock, retry and the word crossing
# ----------------------------------------------------------------------------
@cocotb.test()
async def others(dut):
    bench = Bench(dut)
    osc = oscillator()

    def override(level, target):
        # the band whose lock point for N = 24 lies nearest the force level
        points = [abs(lock_points(osc, band, 24, 50)[0] - target) for band in range(osc.bands)]
        band = int(np.argmin(points))

        async def body():
            await bench.reset(osc)
            await bench.run(4)
            bench.write(ADDR_BAND, 0x80 | band)
            if not await bench.run(until=lambda b: b.status.locked,
                                   limit=int(LOCK_LIMIT_US * 25)):
                bench.problem("no lock")
            if bench.events["search"]:
                bench.problem("band search ran with the override set")
            if bench.status.band != band:
                bench.problem(f"band {bench.status.band}, override {band}")
            detail = check_placement(bench, osc, 24)
            if f"from {level}" not in detail:
                bench.problem(f"released from another level than {level}")
            return detail
        return body

    async def override_locked():
        # Band 3's lock point is placed just under the lo to mid threshold,
        # so it is released from lo 0.048 V below it. The loop then starts
        # slow and overshoots most after the release. The search keeps a
        # band nearer mid.
        levels = force_levels()
        band = 3
        under = levels["lo"] + 0.24 * (levels["hi"] - levels["lo"])
        table = osc.scaled(24 * F_REF / float(osc.frequency(band, under)))
        if await cold_start(bench, table) is None:
            bench.problem("no first lock")
            return ""
        if await wait_turn(bench, True) is None:
            bench.problem("no top turn")
            return ""
        await bench.run(200)
        old = bench.status.band
        if old == band:
            bench.problem(f"the search chose band {band} itself")

        trace = []
        bench.write(ADDR_BAND, 0x80 | band)
        start = bench.cycle
        searches = len(bench.events["search"])
        locks = len(bench.events["lock"])

        def record(b):
            s = b.status
            trace.append((b.cycle, s.clk_en, s.band, s.force, s.cp_en, b.plant.freq[-1]))
        relocked = await bench.run(until=lambda b: len(b.events["lock"]) > locks,
                                   hook=record, limit=int(LOCK_LIMIT_US * 25))
        await bench.run(900, hook=record)
        if not relocked:
            bench.problem(f"no lock within {LOCK_LIMIT_US} us of the write")
            return ""

        # gate before band, then lo and hi counted on the override band
        closed = next((c for c, gate, *_ in trace if not gate), None)
        moved = next((c for c, _, b, *_ in trace if b != old), None)
        if closed is None or moved is None or closed >= moved:
            bench.problem(f"gate closed at cycle {closed}, band left {old} at cycle {moved}")
        forced = [(f, b) for c, _, b, f, cp_en, _ in trace if not cp_en and f in (0b01, 0b11)]
        if {f for f, _ in forced} != {0b01, 0b11} or {b for _, b in forced} != {band}:
            bench.problem(f"calibration not on band {band}: {sorted(set(forced))}")
        if len(bench.events["search"]) != searches:
            bench.problem("band search ran with the override set")
        s = bench.status
        if s.band != band or s.cal_error or not s.clk_en:
            bench.problem(f"band {s.band}, cal_error {s.cal_error}, gate {s.clk_en} after relock")

        peak = open_peak(bench, [(gate, f) for _, gate, *_, f in trace], 24)

        vc = float(np.mean(bench.plant.vc[-800:]))
        match = bench.plant.gain_match(s.band, vc, s.code, 24, 50)
        if not GAIN_MATCH[0] <= match <= GAIN_MATCH[1]:
            bench.problem(f"G_m {match:.3f} with code {s.code} on band {band}")
        if abs(vc - under) > 0.01:
            bench.problem(f"vc {vc:.3f} V in lock where band {band} locks at {under:.3f} V")
        return (f"band {old} to {band}, gate shut {closed - start} and band moved "
                f"{moved - start} cycles after the write, relocked "
                f"{us(bench.events['lock'][-1] - start):.1f} us after it, code {s.code}, "
                f"G_m {match:.3f}, smoothed peak {peak:+.4f} % with the gate open")

    async def loss():
        if await cold_start(bench, osc) is None:
            bench.problem("no first lock")
            return ""
        await bench.run(200)
        bench.plant.loop.oscillator = osc.scaled(1.06)
        start = bench.cycle
        if not await bench.run(until=lambda b: b.events["loss"], limit=200):
            bench.problem("loss of lock not seen")
            return ""
        if not bench.status.lost_lock:
            bench.problem("lost_lock not set")
        locks = len(bench.events["lock"])
        if not await bench.run(until=lambda b: len(b.events["lock"]) > locks,
                               limit=int(LOCK_LIMIT_US * 25)):
            bench.problem("no lock after the loss")
            return ""
        if not await bench.read(ADDR_CONTROL) & 0x20:
            bench.problem("lost_lock status bit not set")
        return f"relocked {us(bench.cycle - start):.1f} us after the step, band {bench.status.band}"

    async def retry():
        await bench.reset(osc)
        bench.plant = Plant(osc, pumps=False, leak_vx=1e-6)
        await bench.run(9000, hook=None)
        s = bench.status
        if len(bench.events["search"]) != 2:
            bench.problem(f"{len(bench.events['search'])} band searches, 2 expected")
        if len(bench.events["release"]) != 2:
            bench.problem(f"{len(bench.events['release'])} releases, 2 expected")
        else:
            gap = bench.events["search"][1] - bench.events["release"][0][0]
            if gap > 2510:
                bench.problem(f"retry {gap} cycles after release")
        if not s.cal_error:
            bench.problem("no cal_error after the second lock wait")
        if not s.cp_en or s.clk_en:
            bench.problem("loop not left closed with the gate shut")
        return f"searches at cycles {bench.events['search']}"

    async def crossing():
        if await cold_start(bench, osc) is None:
            bench.problem("no lock")
            return ""
        rng = random.Random(7)
        taken = int(dut.words_taken.value)
        upsets = int(dut.upsets.value)

        def hook(b):
            if not b.queue and rng.random() < 0.3:
                if rng.random() < 0.7:
                    b.write(ADDR_DEPTH, rng.randrange(0, 51))
                else:
                    b.write(ADDR_CONTROL, rng.randrange(2))
        await bench.run(4000, hook=hook)
        taken = int(dut.words_taken.value) - taken
        upsets = int(dut.upsets.value) - upsets
        if taken < 200:
            bench.problem(f"only {taken} words taken")
        if upsets == 0:
            bench.problem("the synchroniser model never resolved at random")
        return f"{taken} words taken, {upsets} random resolutions"

    runs = [(f"band override near {level}", override(level, target))
            for level, target in cases.OVERRIDES.items()]
    runs += [("band override while locked", override_locked), ("loss of lock", loss),
             ("lock wait retry", retry), ("word crossing", crossing)]
    for name, body in runs:
        await case(bench, name, body)
