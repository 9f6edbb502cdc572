# ----------------------------------------------------------------------------
# bench.py: cocotb driver of the logic around the plant
# ----------------------------------------------------------------------------
import json
import os
import zlib

from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

from plant import PERIOD, VDD, Plant, Status

FIRST_EDGE_PS = 20000
PERIOD_PS = 40000
MAX_OFFSET_PS = PERIOD_PS - 10      # leaves the bench 9 ps to record the last edge
SLOTS = 8


class Bench:
    """Steps the plant once a reference cycle, writes registers between edges
    and keeps the rules that hold in every case."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.cycle = 0
        self.queue = []
        self.writing = False
        self.last_edge_ps = None
        self.case = None
        self.clock = RisingEdge(dut.clk_ref)
        self.status_word = dut.status
        self.ratios = dut.ratios
        self.div_p = dut.div_p
        self.edge_ps = [dut.edge_ps[slot] for slot in range(SLOTS)]
        self.edge_count = dut.edge_count
        self.arm = dut.arm
        self.armed = int(dut.arm.value)
        self.prev = self.status = None

    # ------------------------------------------------------------------------
    # Cases
    # ------------------------------------------------------------------------
    def open_case(self, name):
        self.case = {"name": name, "problems": []}
        self.dut.meta_seed.value = zlib.crc32(name.encode()) | 1
        self.events = {"release": [], "lock": [], "loss": [], "search": []}

    def problem(self, text):
        if len(self.case["problems"]) < 8:
            self.case["problems"].append(f"{text} (cycle {self.cycle})")

    def close_case(self, detail=""):
        case, self.case = self.case, None
        passed = not case["problems"]
        line = {"case": case["name"], "pass": passed, "detail": detail,
                "problems": case["problems"]}
        with open(os.environ["LOGIC_RESULTS"], "a") as handle:
            handle.write(json.dumps(line) + "\n")
        verdict = "pass" if passed else "FAIL"
        print(f"case {case['name']}: {verdict} {detail} {'; '.join(case['problems'])}", flush=True)
        return passed

    # ------------------------------------------------------------------------
    # Reset and registers
    # ------------------------------------------------------------------------
    async def reset(self, osc, cycles=2, vdd=VDD):
        """Reset for CYCLES reference cycles; the plant starts once en rises."""
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        self.queue, self.writing = [], False
        self.plant = None
        for _ in range(cycles):
            await RisingEdge(self.dut.clk_ref)
            self.last_edge_ps = round(get_sim_time("ps"))
        self.dut.rst_n.value = 1
        self.plant = Plant(osc, vdd=vdd)
        self.origin_ps = self.last_edge_ps
        self.prev = self.status = None
        self.base_count = int(self.dut.p_count.value)
        self.cycle = 0

    def write(self, addr, data):
        """Queue a register write; one is taken each reference edge."""
        self.queue.append((addr, data))

    async def read(self, addr):
        self.dut.reg_addr.value = addr
        await self.run(1)
        return self.status.rdata

    # ------------------------------------------------------------------------
    # Running
    # ------------------------------------------------------------------------
    async def run(self, cycles=None, until=None, hook=None, limit=100000):
        """Run reference cycles: CYCLES of them, or until UNTIL(bench) holds,
        at most LIMIT. HOOK(bench) runs each cycle. True if UNTIL held."""
        count = 0
        while True:
            if cycles is not None and count >= cycles:
                return True
            if count >= limit:
                return False
            await self.clock
            now_ps = round(get_sim_time("ps"))
            if self.last_edge_ps is not None and now_ps - self.last_edge_ps != PERIOD_PS:
                raise RuntimeError(f"reference edge missed: {self.last_edge_ps} to {now_ps} ps")
            self.last_edge_ps = now_ps
            self.cycle += 1
            count += 1

            # a queued write is taken at the next edge
            if self.writing:
                self.dut.reg_we.value = 0
                self.writing = False
            if self.queue:
                addr, data = self.queue.pop(0)
                self.dut.reg_addr.value = addr
                self.dut.reg_wdata.value = data
                self.dut.reg_we.value = 1
                self.writing = True

            self.prev, self.status = self.status, Status(int(self.status_word.value))
            if self.case is not None:
                self.check(self.prev, self.status)
            if self.plant is not None:
                ratios = int(self.ratios.value)
                seen = ((ratios >> 40) - self.base_count) % (1 << 24)
                if seen != self.plant.edges:
                    raise RuntimeError(f"the logic saw {seen} fdiv edges, the plant made "
                                       f"{self.plant.edges}")
                self.plant.take_ratios(seen, ratios & ((1 << 40) - 1))
                first = int(self.div_p.value) if self.plant.loop is None else None
                # the plant keeps time from the case's reset, so that a case
                # repeats its own floating-point rounding wherever it runs
                edges = self.plant.cycle((now_ps - self.origin_ps) * 1e-12, self.status, first)
                self.play(now_ps - self.origin_ps, edges)
            if hook is not None:
                hook(self)
            if until is not None and until(self):
                return True

    def play(self, now_ps, edges):
        """Hand the plant's edges (s, from the case's reset) to the bench."""
        if len(edges) > SLOTS:
            raise RuntimeError(f"{len(edges)} fdiv edges in one reference cycle")
        for slot, edge in enumerate(edges):
            offset = int(round(float(edge) * 1e12)) - now_ps
            self.edge_ps[slot].value = min(max(offset, 0), MAX_OFFSET_PS)
        if edges:
            self.edge_count.value = len(edges)
            self.armed ^= 1
            self.arm.value = self.armed

    # ------------------------------------------------------------------------
    # Rules of every case
    # ------------------------------------------------------------------------
    def check(self, prev, s):
        if s.clk_en and not (s.cp_en and s.force == 0 and s.locked):
            self.problem("output gate open while the loop is open or unlocked")
        if prev is None:
            return
        opened = (prev.cp_en and not s.cp_en) or (prev.force == 0 and s.force != 0) \
            or prev.band != s.band
        if opened and (prev.clk_en or s.clk_en):
            self.problem("loop opened before the output gate closed")
        if s.clk_en and not prev.clk_en and not s.locked:
            self.problem("output gate opened before lock")

        # spread enable, depth and code change only at a top turn
        top_turn = prev.cp3_up and not s.cp3_up
        if s.cp3_en and prev.cp3_en and s.code != prev.code and not top_turn:
            self.problem(f"CP3 code {prev.code} -> {s.code} away from a top turn")
        if prev.cp3_en and not s.cp3_en and prev.clk_en and not top_turn:
            self.problem("spreading stopped away from a top turn")
        if s.cp3_en and not prev.cp3_en and s.cp3_up:
            self.problem("spreading started away from a top turn")

        # events
        if s.cp_en and not prev.cp_en:
            self.events["release"].append((self.cycle, prev.force, s.band))
        if s.locked and not prev.locked:
            self.events["lock"].append(self.cycle)
        if prev.locked and not s.locked:
            self.events["loss"].append(self.cycle)
        if s.force == 0b10 and prev.force == 0 and not s.cp_en:
            self.events["search"].append(self.cycle)

    # ------------------------------------------------------------------------
    # Plant figures
    # ------------------------------------------------------------------------
    def frequency_since(self, cycle):
        """Per-cycle oscillator frequencies from bench cycle CYCLE on."""
        plant = self.plant
        skip = len(plant.freq) - (self.cycle - cycle + 1)
        return plant.freq[max(skip, 0):]

    def vc_now(self):
        return self.plant.vc[-1]


def us(cycles):
    return cycles * PERIOD * 1e6
