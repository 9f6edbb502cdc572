# ----------------------------------------------------------------------------
# modulator.py: triangle, MASH-1-1 and slicer, bit for bit
# ----------------------------------------------------------------------------
"""The fdiv-domain modulation logic with the register arithmetic of sscg_mod.

An up/down count of 400 steps a half period forms the triangle, and the
modulator's input is u = 1 - count x step with a 24-bit fraction, where
step = round(depth x 1e-4 x N / 400 x 2^24). The extended-range MASH-1-1 of
"A Low-Power and High-Precision Spread Spectrum Clock Generator for Serial
Advanced Technology Attachment Applications Using Two-Point Modulation",
section II-C (Fig. 5), adds u in a first stage with two carry bits and the
first stage's residue in a second stage with one, and gives
y = c1(n-1) + c2(n) - c2(n-1) of -1 to +2, so the divider sees N - 1 + y.
The slicer is the count's direction delayed by the modulator's two cycles.
Every register of the logic is an integer here and changes exactly as the
logic's does on each rising edge of fdiv.

When spreading stops, the modulator still owes the phase c2 - acc1. With
bleed (sscg_ctrl sets sscg_mod's BLEED), u first runs 1/1024 above or below
1 until the stage-1 residue reaches a whole period, so that this phase
reaches the loop as a ramp of at most 512 cycles. The state is then cleared
on the first cycle where the phase left is at most half a VCO period.
"""

HALF     = 400
FRAC     = 24
STEP_W   = 16
DEV_W    = 24
PIPE     = 2
BLEED_STEP = 1 << (FRAC - 10)
N_RANGE  = (12, 24)
MAX_DEPTH = 50


def step_of(n, depth):
    """Triangle step for N and a depth in 0.01 %, as the logic's constant multiply."""
    depth_n = (depth * n) & 0x1FFF
    scaled = ((depth_n << 17) + (depth_n << 13) - (depth_n << 11) + (depth_n << 8)
              - (depth_n << 5) - depth_n + (1 << 14)) & ((1 << 31) - 1)
    return (scaled >> 15) & ((1 << STEP_W) - 1)


class Modulator:
    """sscg_mod's registers, clocked once for every rising edge of fdiv."""

    def __init__(self, n, depth, spread_en=True, bleed=True):
        self.set(n, depth, spread_en)
        self.bleed = bool(bleed)
        self.count = 0
        self.falling = False
        self.active = False
        self.step = 0
        self.dev = 0
        self.acc1 = 0
        self.acc2 = 0
        self.carry1 = 1
        self.carry2 = 0
        self.y = 1
        self.ratio = 0
        self.from_ratio = False
        self.running = False
        self.up_pipe = [False] * PIPE
        self.en_pipe = [False] * PIPE

    def set(self, n, depth, spread_en):
        """Register inputs; the logic takes them only at the top turn."""
        if int(n) != n or not N_RANGE[0] <= n <= N_RANGE[1]:
            raise ValueError(f"N = {n} outside {N_RANGE[0]} to {N_RANGE[1]}")
        if int(depth) != depth or not 0 <= depth <= MAX_DEPTH:
            raise ValueError(f"depth = {depth} outside 0 to {MAX_DEPTH} (0.01 %)")
        self.n, self.depth, self.spread_en = int(n), int(depth), bool(spread_en)

    # ------------------------------------------------------------------------
    # Outputs
    # ------------------------------------------------------------------------
    @property
    def div_p(self):
        """The ratio register while the modulator runs, else N itself."""
        return self.ratio if self.from_ratio else self.n

    @property
    def cp3_up(self):
        return self.up_pipe[-1]

    @property
    def cp3_en(self):
        return self.en_pipe[-1]

    @property
    def u(self):
        """Modulator input as a fraction, 1 - count x step / 2^24."""
        return ((1 << FRAC) - self.dev) / (1 << FRAC)

    # ------------------------------------------------------------------------
    # One rising edge of fdiv
    # ------------------------------------------------------------------------
    def clock(self):
        mask = (1 << FRAC) - 1

        # triangle
        at_top = not self.falling and self.count <= 1
        count, falling, active, step, dev = self.count, self.falling, self.active, self.step, self.dev
        if self.falling:
            count = (self.count + 1) & 0x1FF
            dev = (self.dev + self.step) & ((1 << DEV_W) - 1)
        elif self.count != 0:
            count = self.count - 1
            dev = (self.dev - self.step) & ((1 << DEV_W) - 1)
        if at_top:
            active = self.spread_en
            falling = self.spread_en
            step = step_of(self.n, self.depth)
        elif self.falling and self.count == HALF - 1:
            falling = False

        # MASH-1-1 from the registered state
        half_bit = (self.acc1 >> (FRAC - 1)) & 1
        drained = not self.bleed or (not half_bit and self.acc1 < BLEED_STEP)
        bleeding = self.bleed and not self.active and self.running and not drained
        u = (1 << FRAC) - self.dev
        if bleeding:
            u += BLEED_STEP if half_bit else -BLEED_STEP
        wide = (1 << (FRAC + 2)) - 1
        sum1 = (self.acc1 + (u & wide)) & wide
        sum2 = self.acc2 + self.acc1
        carry_out2 = (sum2 >> FRAC) & 1
        settled = carry_out2 == half_bit
        y, acc1, acc2 = self.y, self.acc1, self.acc2
        carry1, carry2, running = self.carry1, self.carry2, self.running
        ratio, from_ratio = self.ratio, False
        if self.active or self.running:
            y = self.carry1 + carry_out2 - self.carry2
            ratio, from_ratio = (self.n + y - 1) & 0x1F, True
            if not self.active and settled and drained:
                acc1, acc2, carry1, carry2, running = 0, 0, 1, 0, False
            else:
                acc1, acc2 = sum1 & mask, sum2 & mask
                carry1, carry2, running = (sum1 >> FRAC) & 3, carry_out2, True
        else:
            y = 1

        # slicer
        up_in = self.active and not self.falling
        self.up_pipe = [up_in] + self.up_pipe[:-1]
        self.en_pipe = [self.active] + self.en_pipe[:-1]

        self.count, self.falling, self.active, self.step, self.dev = count, falling, active, step, dev
        self.acc1, self.acc2, self.carry1, self.carry2, self.y, self.running = (
            acc1, acc2, carry1, carry2, y, running)
        self.ratio, self.from_ratio = ratio, from_ratio
        return self.div_p


# ----------------------------------------------------------------------------
# Mean ratio of a record
# ----------------------------------------------------------------------------
def mean_ratios(ratios, n, depth):
    """The divider path's mean ratio in each cycle of a record of div_p.

    RATIOS holds div_p after each rising edge of fdiv, from reset, with
    spreading enabled once. A Modulator is clocked beside the record from the
    edge that puts its first step in line with the record's first, and must
    give the record bit for bit. The mean of cycle k is N - 1 plus the input
    u that the first stage took at the edge before, so that the running sum
    of the record less its means stays within about one cycle.
    """
    try:
        record = [int(r) for r in ratios]
        whole = all(r == k for r, k in zip(ratios, record))
    except (TypeError, ValueError) as exc:
        raise ValueError("the record must hold whole ratios") from exc
    if not whole:
        raise ValueError("the record must hold whole ratios")
    stepped = [k for k, r in enumerate(record) if r != n]
    if not stepped:
        raise ValueError(f"the record never leaves N = {n}")

    probe = Modulator(n, depth)
    for lead in range(4 * HALF):
        if probe.clock() != n:
            break
    else:
        raise ValueError(f"the modulator never steps at N = {n} and depth {depth}")
    offset = stepped[0] - lead
    if offset < 0:
        raise ValueError("the record steps before the modulator could")

    modulator = Modulator(n, depth)
    means = [float(n)] * offset
    previous = 1.0
    for k in range(offset, len(record)):
        taken = modulator.u
        ratio = modulator.clock()
        if ratio != record[k]:
            raise ValueError(f"the record's ratio {record[k]} at cycle {k} is not the "
                             f"modulator's {ratio}")
        means.append(n - 1 + previous)
        previous = taken
    return means
