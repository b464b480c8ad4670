"""Long-train model of the channel, built from block simulations at one corner.

python3 -m gorvane.model train PARAMETERS.json PNG [--pulses N]
"""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .measure import FULL_SCALE_CHARGE

# LOAD AND SEQUENCER
LOAD_RESISTANCE = 5e3
DOUBLE_LAYER = 100e-9
CLOCK = 1e-6
BIAS_CYCLES = 32
WAKE_CYCLES = 5
CATHODIC = -1  # sign of the load current, as the benches' ammeter reads it
ANODIC = 1

# LIMITS
REFERENCE_HEADROOM = 1.0  # the mirror's operating points and the normalised curve
COMPLIANCE_DROP = 0.01
# Excess of the far electrode over vdda at the start of a phase (Q1/C - I2 R) at which the off top
# switch passes 1% of that phase's current I2 at fast_hot, from the recorded bridge_reverse run and
# rounded down to 10 mV. Beyond it the model's current is not the load's.
LONG_PHASE_LIMITS = ((32e-6, 0.19), (100e-6, 0.22), (128e-6, 0.23), (224e-6, 0.25), (252e-6, 0.25))


def long_phase_limit(current):
    """The long-phase limit at a phase current, interpolated in current and held beyond the table."""
    currents, limits = zip(*LONG_PHASE_LIMITS)
    return float(np.interp(current, currents, limits))

STEP = 1e-6  # longest integration step within a phase
TABLE_STEP = 1e-3  # headroom grid of the output curve lookup
NOISE_SEED = 1


class ParameterError(ValueError):
    """A parameter file that is missing, incomplete or garbled."""


# PARAMETERS
def _number(data, key, positive=False):
    if key not in data:
        raise ParameterError(f"parameter {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"parameter {key} must be positive: {value!r}")
    return float(value)


def _array(data, key, length=None):
    if key not in data:
        raise ParameterError(f"parameter {key} is missing")
    value = data[key]
    if not isinstance(value, list) or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value):
        raise ParameterError(f"parameter {key} is not a list of numbers")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"parameter {key} holds a non-finite value")
    if length is not None and len(array) != length:
        raise ParameterError(f"parameter {key} has {len(array)} values, not {length}")
    return array


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdda: float
    dac_groups: tuple  # bit 0 first, A
    dac_zero: float
    mirror_gain: float
    mirror_offset: float  # output at code 0, eight times the keep-alive
    headroom: np.ndarray
    shape: np.ndarray  # output current over its value at the reference headroom
    shorting_resistance: float
    noise_frequency: np.ndarray
    noise_density: np.ndarray  # A per root Hz at full scale, an estimate from .noise

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters are not a JSON object")
        if not isinstance(data.get("corner"), str):
            raise ParameterError("parameter corner is missing or not a name")
        groups = _array(data, "dac_groups_a", 6)
        if np.any(groups <= 0):
            raise ParameterError("a DAC group current is not positive")
        headroom = _array(data, "headroom_v")
        shape = _array(data, "shape", len(headroom))
        if len(headroom) < 2 or np.any(np.diff(headroom) <= 0):
            raise ParameterError("headroom_v must rise through at least two points")
        if not headroom[0] <= REFERENCE_HEADROOM <= headroom[-1]:
            raise ParameterError("the output curve does not span the reference headroom")
        if abs(np.interp(REFERENCE_HEADROOM, headroom, shape) - 1) > 1e-6:
            raise ParameterError("the output curve is not normalised to 1 at the reference headroom")
        if np.any(shape < 0) or np.any(shape > 2):
            raise ParameterError("the output curve leaves 0 to 2")
        frequency = _array(data, "noise_frequency_hz")
        density = _array(data, "noise_density_a_rthz", len(frequency))
        if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ParameterError("noise_frequency_hz must rise from above zero")
        if np.any(density < 0):
            raise ParameterError("a noise density is negative")
        if data.get("noise_is_estimate") is not True:
            raise ParameterError("the noise density must be marked as an estimate")
        return cls(
            corner=data["corner"],
            vdda=_number(data, "vdda_v", positive=True),
            dac_groups=tuple(float(group) for group in groups),
            dac_zero=_number(data, "dac_zero_a"),
            mirror_gain=_number(data, "mirror_gain", positive=True),
            mirror_offset=_number(data, "mirror_offset_a"),
            headroom=headroom,
            shape=shape,
            shorting_resistance=_number(data, "shorting_ohm", positive=True),
            noise_frequency=frequency,
            noise_density=density,
        )

    def to_dict(self):
        return {
            "corner": self.corner,
            "vdda_v": self.vdda,
            "dac_groups_a": list(self.dac_groups),
            "dac_zero_a": self.dac_zero,
            "mirror_gain": self.mirror_gain,
            "mirror_offset_a": self.mirror_offset,
            "headroom_v": self.headroom.tolist(),
            "shape": self.shape.tolist(),
            "shorting_ohm": self.shorting_resistance,
            "noise_frequency_hz": self.noise_frequency.tolist(),
            "noise_density_a_rthz": self.noise_density.tolist(),
            "noise_is_estimate": True,
        }

    @property
    def gain_error(self):
        return self.mirror_gain / 8 - 1

    def dac_current(self, code):
        if not 0 <= code <= 63:
            raise ValueError(f"code {code} is outside 0 to 63")
        return self.dac_zero + sum(group for bit, group in enumerate(self.dac_groups) if code >> bit & 1)

    def set_current(self, code):
        """Output current at the reference headroom."""
        return self.mirror_gain * self.dac_current(code) + self.mirror_offset


def load_parameters(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no parameter file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    try:
        return Parameters.from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save_parameters(parameters, path, records=None):
    """Write the parameters, with the bench figures they came from under records, which loading ignores."""
    data = parameters.to_dict() | {"records": records or {}}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# TRANSFER OVER MISMATCH
@dataclass(frozen=True)
class Transfer:
    """Static output of one mismatch sample at every code, at the reference headroom.

    The DAC gives I_dac(c) = I_z + sum over set bits b of I_b, with node A held. The sink is read as
    its output O_k against its input D_k at points k (the first at code 0), and its ratio there is
    G_k = (O_k - O_0) / (D_k - D_0). Then I_out(c) = O_0 + G(I_dac(c)) x (I_dac(c) - I_z), with G
    interpolated linearly in the input current and held beyond the points. M1 leaves triode at low
    codes, so G moves with the code, and one ratio for every code would hide that bow as a gain
    error that the endpoint line removes.
    """
    dac_zero: float
    dac_groups: tuple  # bit 0 first, A
    sink_input: np.ndarray  # D_k, A
    sink_output: np.ndarray  # O_k, A

    @classmethod
    def from_runs(cls, dac_zero, dac_groups, sink_input, sink_output):
        groups = np.asarray(dac_groups, dtype=float)
        if groups.shape != (6,) or not np.all(np.isfinite(groups)) or np.any(groups <= 0):
            raise ParameterError(f"DAC group currents {list(dac_groups)} are not six positive numbers")
        if not math.isfinite(dac_zero):
            raise ParameterError(f"DAC current at code 0 is not finite: {dac_zero!r}")
        inputs, outputs = np.asarray(sink_input, dtype=float), np.asarray(sink_output, dtype=float)
        if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 2:
            raise ParameterError("the sink needs an output for each of at least two inputs")
        if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)):
            raise ParameterError("a sink point is not finite")
        if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
            raise ParameterError("the sink's output does not rise with its input")
        full_scale = dac_zero + groups.sum()
        if inputs[-1] < full_scale:
            raise ParameterError(f"the sink points end at {inputs[-1]:.4g} A, below the DAC's {full_scale:.4g} A")
        return cls(float(dac_zero), tuple(groups), inputs, outputs)

    def dac_current(self, code):
        if not 0 <= code <= 63:
            raise ValueError(f"code {code} is outside 0 to 63")
        return self.dac_zero + sum(group for bit, group in enumerate(self.dac_groups) if code >> bit & 1)

    @property
    def ratios(self):
        """G_k at each sink point after the first."""
        return (self.sink_output[1:] - self.sink_output[0]) / (self.sink_input[1:] - self.sink_input[0])

    def ratio(self, current):
        return float(np.interp(current, self.sink_input[1:], self.ratios))

    def output(self, code):
        current = self.dac_current(code)
        return self.sink_output[0] + self.ratio(current) * (current - self.dac_zero)

    def curve(self):
        return np.array([self.output(code) for code in range(64)])

    def figures(self):
        curve = self.curve()
        return {"full_scale_ua": curve[63] * 1e6, "zero_code_ua": curve[0] * 1e6,
                "inl_lsb": measure.inl_lsb(curve), "dnl_lsb": measure.dnl_lsb(curve)}


# ELECTRODE AND SINK
@dataclass
class Phase:
    charge: float  # signed as the load current
    voltage: float  # double layer at the end
    excess: float  # headroom beyond vdda at the start, I x (t/C - R) of the datasheet
    least_headroom: float
    compliance_limited: bool
    beyond_long_phase_limit: bool


class Channel:
    """The sink and bridge into the 5 kOhm and 100 nF load.

    The double-layer voltage follows the load current's sign (cathodic current drives it
    negative), so a phase of sign s sees headroom vdda - I R - s v. The output curve was swept at
    full scale and is applied to every code as a ratio to its value at 1.0 V. Above the knee this is
    the output resistance, a tiny slope at any code. Below the knee it is pessimistic for lower
    codes, whose switch and cascode drops are smaller.
    """

    def __init__(self, parameters, resistance=LOAD_RESISTANCE, capacitance=DOUBLE_LAYER):
        self.parameters = parameters
        self.resistance = resistance
        self.capacitance = capacitance
        self.vdda = parameters.vdda
        self.first = float(parameters.headroom[0])
        count = int(math.ceil((parameters.headroom[-1] - self.first) / TABLE_STEP)) + 1
        grid = self.first + TABLE_STEP * np.arange(count)
        self.table = np.interp(grid, parameters.headroom, parameters.shape).tolist()
        self.reference = self.shape(REFERENCE_HEADROOM)

    def shape(self, headroom):
        """Output curve at a headroom, held at its end values outside the sweep."""
        return self._shape_slope(headroom)[0]

    def _shape_slope(self, headroom):
        table = self.table
        place = (headroom - self.first) / TABLE_STEP
        if place <= 0:
            return table[0], 0.0
        index = int(place)
        if index >= len(table) - 1:
            return table[-1], 0.0
        low, high = table[index], table[index + 1]
        return low + (place - index) * (high - low), (high - low) / TABLE_STEP

    def current(self, target, sign, voltage, guess=None):
        """Current I that solves I = target x shape(vdda - I R - sign x voltage)."""
        if target <= 0:
            return 0.0
        resistance, base = self.resistance, self.vdda - sign * voltage
        current = target if guess is None else guess
        for _ in range(30):
            value, slope = self._shape_slope(base - current * resistance)
            error = current - target * value
            step = error / (1 + target * resistance * slope)
            current -= step
            if abs(step) <= 1e-13 * target:
                return max(current, 0.0)
        # Newton can cycle between two segments of the piecewise-linear curve; I - target x shape
        # rises with I, so bisection always closes in
        low, high = 0.0, target * max(self.table)
        for _ in range(80):
            middle = 0.5 * (low + high)
            if middle - target * self.shape(base - middle * resistance) > 0:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def phase(self, code, width, sign, voltage):
        """One phase of the given width from a double-layer voltage, by the midpoint rule."""
        target = self.parameters.set_current(code)
        capacitance, resistance = self.capacitance, self.resistance
        current = self.current(target, sign, voltage)
        start_headroom = self.vdda - current * resistance - sign * voltage
        least = start_headroom
        steps = max(1, int(math.ceil(width / STEP - 1e-9)))
        step = width / steps
        charge = 0.0
        for _ in range(steps):
            middle = voltage + sign * current * step / (2 * capacitance)
            current = self.current(target, sign, middle, current)
            voltage += sign * current * step / capacitance
            charge += sign * current * step
            least = min(least, self.vdda - current * resistance - sign * middle)
        end_headroom = self.vdda - current * resistance - sign * voltage
        least = min(least, end_headroom)
        excess = start_headroom - self.vdda
        limited = self.shape(least) < (1 - COMPLIANCE_DROP) * self.reference
        return Phase(charge, voltage, excess, least, limited, excess > long_phase_limit(target))

    def shorted(self, voltage, duration):
        """Double layer after shorting through the access resistance and both shorting switches."""
        tau = (self.resistance + self.parameters.shorting_resistance) * self.capacitance
        return voltage * math.exp(-duration / tau)


# ASYMMETRIC PULSE
@dataclass(frozen=True)
class Residual:
    """Net charge of a pulse before shorting, signed as the load current, and its three parts."""
    total: float
    keep_alive: float  # output at code 0 over the width difference
    dac: float  # code x width balanced, left by the DAC groups and the mirror ratio
    load: float  # what the output curve takes from either phase against the double layer


def asymmetric_pulse(channel, first_code, first_width, second_code, second_width, first_sign=ANODIC, voltage=0.0):
    """Both phases of a pulse whose second phase has its own code and width, and its residual."""
    first = channel.phase(first_code, first_width, first_sign, voltage)
    second = channel.phase(second_code, second_width, -first_sign, first.voltage)
    parameters = channel.parameters
    keep_alive = first_sign * parameters.set_current(0) * (first_width - second_width)
    above_zero = [parameters.mirror_gain * (parameters.dac_current(code) - parameters.dac_current(0))
                  for code in (first_code, second_code)]
    dac = first_sign * (above_zero[0] * first_width - above_zero[1] * second_width)
    total = first.charge + second.charge
    return first, second, Residual(total, keep_alive, dac, total - keep_alive - dac)


# NOISE
def charge_noise(parameters, width, points=50000):
    """RMS charge of the output noise over one phase of the given width (an estimate).

    The .noise density is weighted by the phase's rectangular window, |sin(pi f T) / (pi f)|^2,
    over the frequencies of the run. ngspice devices are silent in transient, and a clocked
    circuit has no periodic noise analysis here, so the figure is an estimate. Flicker noise below
    the run's lowest frequency is left out.
    """
    low, high = parameters.noise_frequency[0], parameters.noise_frequency[-1]
    frequency = np.geomspace(low, high, points)
    density = np.exp(np.interp(np.log(frequency), np.log(parameters.noise_frequency),
                               np.log(np.maximum(parameters.noise_density, 1e-30))))
    window = (np.sin(np.pi * frequency * width) / (np.pi * frequency)) ** 2
    integrand = density**2 * window
    return float(math.sqrt(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(frequency))))


# PULSES
@dataclass(frozen=True)
class Pulse:
    code: int
    cathodic: int  # clock cycles, as the sequencer takes them
    gap: int
    anodic: int
    period: int  # cycles from one trigger to the next

    def states(self):
        """(state, cycles, bridge) in the sequencer's order, bridge one of float, phase or short."""
        short_gap = self.cathodic != 0 and self.gap < WAKE_CYCLES
        gap = 0 if (self.cathodic == 0 or self.anodic == 0 or short_gap) else self.gap - WAKE_CYCLES
        wake_anodic = 0 if self.anodic == 0 else (self.gap if short_gap else WAKE_CYCLES)
        states = [("BIAS", BIAS_CYCLES, "float"),
                  ("WAKE_C", WAKE_CYCLES if self.cathodic else 0, "float"),
                  ("CATHODIC", self.cathodic, "phase"),
                  ("GAP", gap, "float"),
                  ("WAKE_A", wake_anodic, "float"),
                  ("ANODIC", self.anodic, "phase"),
                  ("DEAD", 1, "float")]
        rest = self.period - sum(cycles for _, cycles, _ in states)
        if rest < 0:
            raise ValueError(f"period of {self.period} cycles is shorter than the pulse")
        return [state for state in states if state[1]] + [("SHORT", rest, "short")]


@dataclass
class Train:
    pulse: Pulse
    cathodic: np.ndarray  # charge of each phase, signed
    anodic: np.ndarray
    start_voltage: np.ndarray  # double layer at each trigger
    residual_voltage: np.ndarray  # double layer before shorting
    excess: np.ndarray  # larger of the two phases' I x (t/C - R)
    compliance_limited: int
    beyond_long_phase_limit: int
    charge_noise: float  # RMS over the cathodic phase


def run_train(channel, pulse, count, voltage=0.0, noise_seed=NOISE_SEED):
    """count pulses from a double-layer voltage. noise_seed None leaves the noise out.

    Noise enters as an independent charge on each phase, drawn from a fixed seed, with the density
    of full scale at every code. Flicker noise is in fact common to both phases of a pulse and
    cancels partly in their sum, so the drift that it gives is an upper estimate. Charge that the
    switch edges inject, and what an off top switch passes while a floating electrode sits above
    vdda in the gap, are not modelled.
    """
    states = pulse.states()
    width = {"CATHODIC": pulse.cathodic * CLOCK, "ANODIC": pulse.anodic * CLOCK}
    sigma = {name: charge_noise(channel.parameters, value) if noise_seed is not None and value > 0 else 0.0
             for name, value in width.items()}
    draws = np.zeros((count, 2))
    if noise_seed is not None:
        draws = np.random.default_rng(noise_seed).standard_normal((count, 2))
    code_on = pulse.code != 0  # code 0 keeps the bridge open and the sink asleep
    result = {name: np.zeros(count) for name in ("cathodic", "anodic", "start", "residual", "excess")}
    limited = beyond = 0
    for index in range(count):
        result["start"][index] = voltage
        worst = -math.inf
        for name, cycles, bridge in states:
            if bridge == "short":
                result["residual"][index] = voltage
                voltage = channel.shorted(voltage, cycles * CLOCK)
            elif bridge == "phase" and code_on:
                sign = CATHODIC if name == "CATHODIC" else ANODIC
                phase = channel.phase(pulse.code, width[name], sign, voltage)
                noise = sigma[name] * draws[index, 0 if sign == CATHODIC else 1]
                voltage = phase.voltage + noise / channel.capacitance
                result["cathodic" if sign == CATHODIC else "anodic"][index] = phase.charge + noise
                worst = max(worst, phase.excess)
                limited += phase.compliance_limited
                beyond += phase.beyond_long_phase_limit
        result["excess"][index] = worst
    return Train(pulse, result["cathodic"], result["anodic"], result["start"], result["residual"],
                 result["excess"], limited, beyond, sigma["CATHODIC"])


def trace_pulse(channel, pulse, voltage=0.0):
    """Double-layer voltage and load current through one pulse, sampled each cycle, without noise."""
    times, voltages, currents = [0.0], [voltage], [0.0]
    moment = 0.0
    for name, cycles, bridge in pulse.states():
        for _ in range(cycles):
            current = 0.0
            if bridge == "short":
                voltage = channel.shorted(voltage, CLOCK)
                current = -voltage / (channel.resistance + channel.parameters.shorting_resistance)
            elif bridge == "phase" and pulse.code:
                sign = CATHODIC if name == "CATHODIC" else ANODIC
                phase = channel.phase(pulse.code, CLOCK, sign, voltage)
                current = phase.charge / CLOCK
                voltage = phase.voltage
            moment += CLOCK
            times.append(moment)
            voltages.append(voltage)
            currents.append(current)
    return np.array(times), np.array(voltages), np.array(currents)


# LONG TRAIN
TRAIN_PULSES = 10000
TRAIN_CODES = (63, 32)
TRAIN_TIMING = {"cathodic": 50, "gap": 10, "anodic": 50, "period": 1000}


def train_figures(train):
    """Figures of a train without noise, as (name, value)."""
    net = train.cathodic + train.anodic
    return [
        ("cathodic_charge_nc", float(np.mean(train.cathodic)) * 1e9),
        ("anodic_charge_nc", float(np.mean(train.anodic)) * 1e9),
        ("net_charge_pc", float(np.mean(net)) * 1e12),
        ("residual_pct", float(np.mean(net)) / FULL_SCALE_CHARGE * 100),
        ("drift_final_uv", float(train.start_voltage[-1]) * 1e6),
        ("drift_worst_uv", _worst(train.start_voltage) * 1e6),
        ("before_shorting_worst_mv", _worst(train.residual_voltage) * 1e3),
        ("long_phase_excess_worst_v", float(np.max(train.excess))),
        ("compliance_limited_phases", train.compliance_limited),
        ("long_phase_flagged", train.beyond_long_phase_limit),
    ]


def noise_figures(train):
    """Figures of a train with the noise estimate, as (name, value)."""
    return [
        ("charge_noise_estimate_pc", train.charge_noise * 1e12),
        ("drift_noise_estimate_rms_uv", float(np.sqrt(np.mean(train.start_voltage**2))) * 1e6),
        ("drift_noise_estimate_worst_uv", _worst(train.start_voltage) * 1e6),
    ]


def _worst(values):
    return float(values[np.argmax(np.abs(values))])


def plot_trains(quiet, noisy, channel, path):
    """Drift at each trigger without and with the noise estimate, and the last pulse's waveform."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (quiet_axis, noisy_axis, pulse_axis) = plt.subplots(3, 1, figsize=(7, 7), dpi=75)
    # every code takes the noise density of full scale and the same draws, so one trace stands for all
    for axis, trains, title in ((quiet_axis, quiet, "without noise"),
                                (noisy_axis, noisy[:1], "with the noise estimate, the same at every code")):
        for train in trains:
            pulses = np.arange(1, len(train.start_voltage) + 1)
            axis.plot(pulses, train.start_voltage * 1e6, linewidth=0.6, label=f"code {train.pulse.code}")
        axis.set_xscale("log")
        axis.set_ylabel("at trigger (uV)")
        axis.set_title(f"double layer before each pulse, {title}", fontsize=9)
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left", fontsize=8)
    noisy_axis.set_xlabel("pulse")

    for train in quiet:
        time, voltage, _ = trace_pulse(channel, train.pulse, train.start_voltage[-1])
        pulse_axis.plot(time * 1e6, voltage * 1e3, label=f"code {train.pulse.code}")
    pulse_axis.set_xlabel("time from trigger (us)")
    pulse_axis.set_ylabel("double layer (mV)")
    pulse_axis.set_title("last pulse without noise", fontsize=9)
    pulse_axis.set_xlim(0, 300)
    pulse_axis.grid(alpha=0.3)
    pulse_axis.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Model, {len(quiet[0].start_voltage)} pulses of 50/10/50 us every 1 ms, "
                    f"parameters from the model bench at {channel.parameters.corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def train_main(arguments):
    if len(arguments) not in (2, 4) or (len(arguments) == 4 and arguments[2] != "--pulses"):
        print("usage: python3 -m gorvane.model train PARAMETERS.json PNG [--pulses N]", file=sys.stderr)
        return 2
    count = int(arguments[3]) if len(arguments) == 4 else TRAIN_PULSES
    channel = Channel(load_parameters(arguments[0]))
    quiet, noisy = [], []
    for code in TRAIN_CODES:
        pulse = Pulse(code, **TRAIN_TIMING)
        quiet.append(run_train(channel, pulse, count, noise_seed=None))
        noisy.append(run_train(channel, pulse, count))
        for name, value in train_figures(quiet[-1]) + noise_figures(noisy[-1]):
            print(f"code{code}_{name} = {value:.6g}")
    plot_trains(quiet, noisy, channel, arguments[1])
    return 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "train":
        try:
            return train_main(argv[2:])
        except ParameterError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    print("usage: python3 -m gorvane.model train PARAMETERS.json PNG [--pulses N]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
