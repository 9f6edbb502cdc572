# ----------------------------------------------------------------------------
# cases.py: the logic bench's cases, by name
# ----------------------------------------------------------------------------
from plant import CORNERS

N_RANGE = range(12, 25)

SWEEP = [(corner, shift, n) for corner in CORNERS for shift in (-0.5, 0.0, 0.5) for n in N_RANGE]
BAND_STEPS = [(gain, shift, n) for gain in (0.45, 0.9) for shift in (0.25, 0.5, 0.75, 1.0)
              for n in N_RANGE]
UNTUNABLE = [("slow", 0.4, 24), ("fast", 2.5, 12)]
TURNS = ["off before the bottom turn", "off before the top turn",
         "off and on again within a half period", "depth 50 to 20 before the bottom turn",
         "depth 20 to 50 before the top turn", "off before the top turn at N 13 depth 47",
         "off before the top turn at N 13 depth 47, Kvco/f 0.9"]
DEPTH_WRITES = ["calibration", "force", "lock wait"]
N_WRITES = ["after the top turn", "after the bottom turn", "bias wait"]
OVERRIDES = {"lo": 0.5, "hi": 0.7}
OTHERS = ["registers"] + [f"band override near {level}" for level in OVERRIDES] \
    + ["band override while locked", "loss of lock", "lock wait retry", "word crossing"]


def sweep_name(corner, shift, n):
    return f"sweep {corner} shift {shift:+.1f} N {n}"


def band_step_name(gain, shift, n):
    return f"band step Kvco/f {gain} shift {shift:.2f} N {n}"


def names():
    """Every case the bench must report, in the order it runs them."""
    found = ["registers"]
    found += [sweep_name(*case) for case in SWEEP]
    found += [band_step_name(*case) for case in BAND_STEPS]
    found += [f"untunable {kind} N {n}" for kind, _, n in UNTUNABLE]
    found += [f"N write {when}" for when in N_WRITES]
    found += [f"turn: {what}" for what in TURNS]
    found += [f"depth write in {when}" for when in DEPTH_WRITES]
    found += [name for name in OTHERS if name != "registers"]
    return found
