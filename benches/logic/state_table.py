from dataclasses import dataclass
from typing import NamedTuple, Optional

BIAS_CYCLES = 32
WAKE_CYCLES = 5
BLANK_CYCLES = 4
SPREAD_MAX = 84
WIDTH_MAX = 1023
CODE_MAX = 63
COUNT_MAX = 255
PERIOD_MAX = 65535

OUTPUTS = ("bias_en", "mirror_en", "bridge_en", "top_w", "top_r", "bot_w", "bot_r",
           "short_w", "short_r", "busy", "dac_code")
STATUS = ("param_error", "compliance_flag")
SWITCHES = ("top_w", "top_r", "bot_w", "bot_r", "short_w", "short_r")

# REFUSALS
ACCEPTED = 0
UNEQUAL_CHARGE = 1
UNEQUAL_SHAPE = 2
PERIOD_SHORT = 3

# STATE TABLE
# Bias and DAC gate line, sink (mirror, amplifier and DAC bits), switches on. A wake and its
# phase take their switches from the phase's polarity, so they are listed apart.
STATES = {
    "STANDBY": (False, False, ()),
    "IDLE":    (False, False, ("short_w", "short_r")),
    "BIAS":    (True, False, ()),
    "WAKE":    (True, True, None),
    "PHASE":   (True, True, None),
    "GAP":     (True, False, ()),
    "DEAD":    (False, False, ()),
    "SHORT":   (False, False, ("short_w", "short_r")),
    "REST":    (False, False, ("short_w", "short_r")),
}
# A cathodic phase sinks from elec_w, an anodic one from elec_r, and each wake bypasses
# through the electrode that its phase sinks from.
POLARITY = {
    ("WAKE", True):   ("top_w", "bot_w"),
    ("PHASE", True):  ("top_r", "bot_w"),
    ("WAKE", False):  ("top_r", "bot_r"),
    ("PHASE", False): ("top_w", "bot_r"),
}
PULSE_STATES = ("BIAS", "WAKE_1", "PHASE_1", "GAP_1", "WAKE_2", "PHASE_2", "GAP_2", "WAKE_3", "PHASE_3",
                "DEAD", "SHORT")
BUSY_STATES = PULSE_STATES + ("REST",)


@dataclass(frozen=True)
class Pulse:
    """A trigger's program: the specification's symmetric pulse unless told otherwise."""
    code: int
    cath: int
    gap: int
    anod: int
    short: int
    code_b: Optional[int] = None
    anodic_first: bool = False
    triphasic: bool = False
    alternate: bool = False
    pulse_count: int = 0
    period: int = 0

    def __post_init__(self):
        if self.code_b is None:
            object.__setattr__(self, "code_b", self.code)

    def __str__(self):
        text = f"code {self.code}/{self.code_b}, {self.cath}/{self.gap}/{self.anod}/{self.short}"
        if self.anodic_first:
            text += ", anodic first"
        if self.triphasic:
            text += ", triphasic"
        if self.pulse_count >= 2:
            text += f", {self.pulse_count} pulses every {self.period} cycles"
            text += ", alternating" if self.alternate else ""
        return f"pulse ({text})"


class Cycle(NamedTuple):
    state: str
    values: tuple
    pulse: int
    qualified: bool


def kind(state):
    return state.split("_")[0]


def pattern(state, code=0, cathodic=True):
    """Output values of a state, in the order of OUTPUTS."""
    bias, sink, switches = STATES[kind(state)]
    if switches is None:
        switches = POLARITY[(kind(state), cathodic)]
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


# SHAPE
def widths(pulse):
    """Width of the three phases; the third is the first again in a triphasic pulse."""
    return pulse.cath, pulse.anod, pulse.cath if pulse.triphasic else 0


def short_gap(leaving, gap):
    return leaving != 0 and gap < WAKE_CYCLES


def gap_length(leaving, coming, gap):
    # The gap lies between two phases, so it runs only when both do. The wake counts towards
    # the gap, and a gap shorter than the wake is spent wholly in the wake.
    if leaving == 0 or coming == 0 or short_gap(leaving, gap):
        return 0
    return gap - WAKE_CYCLES


def wake_length(leaving, coming, gap):
    if coming == 0:
        return 0
    return gap if short_gap(leaving, gap) else WAKE_CYCLES


def lengths(pulse):
    """Length of each pulse state in cycles, from the widths captured at the trigger."""
    first, second, third = widths(pulse)
    return {
        "BIAS": BIAS_CYCLES,
        "WAKE_1": wake_length(0, first, pulse.gap),
        "PHASE_1": first,
        "GAP_1": gap_length(first, second, pulse.gap),
        "WAKE_2": wake_length(first, second, pulse.gap),
        "PHASE_2": second,
        "GAP_2": gap_length(second, third, pulse.gap),
        "WAKE_3": wake_length(second, third, pulse.gap),
        "PHASE_3": third,
        "DEAD": 1,
        "SHORT": pulse.short,
    }


def pulse_length(pulse):
    return sum(lengths(pulse).values())


def pulses_of(pulse):
    return max(pulse.pulse_count, 1)


def refusal(pulse):
    """Reason that the trigger is refused, ACCEPTED if it is not."""
    first, second, _ = widths(pulse)
    charge = pulse.code * pulse.cath * (2 if pulse.triphasic else 1)
    if charge != pulse.code_b * pulse.anod:
        return UNEQUAL_CHARGE
    spread = abs((2 * first if pulse.triphasic else first) - second)
    code_step = pulse.code != pulse.code_b and first != 0 and second != 0 and pulse.gap < WAKE_CYCLES
    if spread > SPREAD_MAX or code_step:
        return UNEQUAL_SHAPE
    if pulse.pulse_count >= 2 and pulse.period < pulse_length(pulse):
        return PERIOD_SHORT
    return ACCEPTED


def setting(state, pulse, anodic):
    """Code and polarity of a state's phase, for a pulse whose first phase is anodic or not."""
    second = state.endswith("_2")
    code = pulse.code_b if second else pulse.code
    cathodic = anodic if second else not anodic
    return code, cathodic


# SCHEDULE
def schedule(pulse):
    """Expected outputs of every cycle from the trigger to the end of the train."""
    entries = []
    anodic = pulse.anodic_first
    period = pulse_length(pulse)
    for index in range(pulses_of(pulse)):
        if index:
            anodic ^= pulse.alternate
            entries += [Cycle("REST", pattern("REST"), index - 1, False)] * (pulse.period - period)
        for state, count in lengths(pulse).items():
            code, cathodic = setting(state, pulse, anodic)
            values = pattern(state, code, cathodic)
            for age in range(count):
                entries.append(Cycle(state, values, index, kind(state) == "PHASE" and age >= BLANK_CYCLES))
    return entries


def cycles(pulse):
    return [entry.values for entry in schedule(pulse)]


def segments(entries):
    """Runs of one state in one pulse: (label, values, cycles)."""
    runs = []
    for entry in entries:
        label = entry.state
        if runs and runs[-1][0] == label and runs[-1][3] == entry.pulse:
            runs[-1][2] += 1
        else:
            runs.append([label, entry.values, 1, entry.pulse])
    return [tuple(run[:3]) for run in runs]


def net_charge(samples):
    """Sum of dac_code over the cycles with the cathodic switches closed, less the anodic ones."""
    index = {name: position for position, name in enumerate(OUTPUTS)}
    total = 0
    for values in samples:
        if values[index["top_r"]] and values[index["bot_w"]]:
            total += values[index["dac_code"]]
        if values[index["top_w"]] and values[index["bot_r"]]:
            total -= values[index["dac_code"]]
    return total


def name_of(values):
    """State whose pattern matches, for messages."""
    code = values[OUTPUTS.index("dac_code")]
    for state in STATES:
        for cathodic in (True, False):
            for value in (code, 0):
                if pattern(state, value, cathodic) == values:
                    suffix = "" if STATES[state][2] is not None else (" cathodic" if cathodic else " anodic")
                    return state + suffix
    return "unknown " + ",".join(f"{name}={value}" for name, value in zip(OUTPUTS, values))
