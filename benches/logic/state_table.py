from dataclasses import dataclass

BIAS_CYCLES = 32
WAKE_CYCLES = 5
WIDTH_MAX = 1023
CODE_MAX = 63

OUTPUTS = ("bias_en", "mirror_en", "bridge_en", "top_w", "top_r", "bot_w", "bot_r",
           "short_w", "short_r", "busy", "dac_code")
SWITCHES = ("top_w", "top_r", "bot_w", "bot_r", "short_w", "short_r")

# STATE TABLE
# Bias and DAC gate line, sink (mirror, amplifier and DAC bits), switches on
STATES = {
    "STANDBY":  (False, False, ()),
    "IDLE":     (False, False, ("short_w", "short_r")),
    "BIAS":     (True, False, ()),
    "WAKE_C":   (True, True, ("top_w", "bot_w")),
    "CATHODIC": (True, True, ("top_r", "bot_w")),
    "GAP":      (True, False, ()),
    "WAKE_A":   (True, True, ("top_r", "bot_r")),
    "ANODIC":   (True, True, ("top_w", "bot_r")),
    "DEAD":     (False, False, ()),
    "SHORT":    (False, False, ("short_w", "short_r")),
}
PULSE_STATES = ("BIAS", "WAKE_C", "CATHODIC", "GAP", "WAKE_A", "ANODIC", "DEAD", "SHORT")


@dataclass(frozen=True)
class Pulse:
    code: int
    cath: int
    gap: int
    anod: int
    short: int


def pattern(state, code=0):
    """Output values of a state, in the order of OUTPUTS."""
    bias, sink, switches = STATES[state]
    live = code != 0
    values = {name: 0 for name in OUTPUTS}
    values["bias_en"] = int(bias)
    values["bridge_en"] = int(state != "STANDBY")
    values["busy"] = int(state not in ("STANDBY", "IDLE"))
    awake = sink and live
    values["mirror_en"] = int(awake)
    values["dac_code"] = code if awake else 0
    for name in switches:
        # Code 0 runs the timing with the bridge open, but shorting does not depend on the code.
        if name.startswith("short") or live:
            values[name] = 1
    return tuple(values[name] for name in OUTPUTS)


def lengths(pulse):
    """Length of each pulse state in cycles, from the widths captured at the trigger."""
    # The gap lies between the phases, so it runs only when both do. WAKE_A counts towards the
    # gap, and a gap shorter than the wake is spent wholly in WAKE_A.
    short_gap = pulse.cath != 0 and pulse.gap < WAKE_CYCLES
    both_phases = pulse.cath != 0 and pulse.anod != 0
    if pulse.anod == 0:
        wake_a = 0
    elif short_gap:
        wake_a = pulse.gap
    else:
        wake_a = WAKE_CYCLES
    return {
        "BIAS": BIAS_CYCLES,
        "WAKE_C": WAKE_CYCLES if pulse.cath != 0 else 0,
        "CATHODIC": pulse.cath,
        "GAP": pulse.gap - WAKE_CYCLES if both_phases and not short_gap else 0,
        "WAKE_A": wake_a,
        "ANODIC": pulse.anod,
        "DEAD": 1,
        "SHORT": pulse.short,
    }


def segments(pulse):
    """Runs of equal outputs from the trigger to the return to IDLE: (states, pattern, cycles).

    States of zero length are skipped, and neighbours with equal outputs merge (with code 0,
    BIAS to ANODIC look alike).
    """
    runs = []
    for state, cycles in lengths(pulse).items():
        if cycles == 0:
            continue
        values = pattern(state, pulse.code)
        if runs and runs[-1][1] == values:
            states, _, total = runs[-1]
            runs[-1] = (states + (state,), values, total + cycles)
        else:
            runs.append(((state,), values, cycles))
    return runs


def cycles(pulse):
    """Expected outputs of each cycle of the pulse."""
    return [values for _, values, count in segments(pulse) for _ in range(count)]


def runs_of(samples):
    """Run-length form of a list of output patterns: (pattern, cycles)."""
    runs = []
    for values in samples:
        if runs and runs[-1][0] == values:
            runs[-1][1] += 1
        else:
            runs.append([values, 1])
    return [tuple(run) for run in runs]


def name_of(values, code=None):
    """State whose pattern matches, for messages."""
    codes = [code] if code is not None else [values[OUTPUTS.index("dac_code")], 0]
    for state in STATES:
        if any(pattern(state, value) == values for value in codes):
            return state
    return "unknown " + ",".join(f"{name}={value}" for name, value in zip(OUTPUTS, values))
