import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from benches.logic import state_table as table
from benches.logic.state_table import Pulse

PERIOD_NS = 1000
SEED = 4177
RANDOM_PULSES = 300
MESSAGES_KEPT = 40

STANDBY = table.pattern("STANDBY")
IDLE = table.pattern("IDLE")
INDEX = {name: position for position, name in enumerate(table.OUTPUTS)}
NOMINAL = Pulse(code=63, cath=50, gap=10, anod=50, short=20)
SMALL = Pulse(code=21, cath=12, gap=9, anod=12, short=7)

CASES = []


def case(function):
    CASES.append(function.__name__)
    return cocotb.test(timeout_time=300, timeout_unit="ms")(function)


def switches_on(outputs):
    return frozenset(name for name in table.SWITCHES if outputs[INDEX[name]])


WAKES = {"CATHODIC": "WAKE_C", "ANODIC": "WAKE_A"}
HELD_AT_PHASE_START = ("bot_w", "bot_r", "short_w", "short_r", "dac_code")
PHASE_SWITCHES = {phase: frozenset(table.STATES[phase][2]) for phase in WAKES}
WAKE_SWITCHES = {phase: frozenset(table.STATES[wake][2]) for phase, wake in WAKES.items()}


def trigger_inputs(pulse):
    return {"trigger": 1, "code": pulse.code, "cath_cycles": pulse.cath, "gap_cycles": pulse.gap,
            "anod_cycles": pulse.anod, "short_cycles": pulse.short}


def phase_of(outputs):
    on = switches_on(outputs)
    for phase, switches in PHASE_SWITCHES.items():
        if on == switches:
            return phase
    return None


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.failures = 0
        self.messages = []
        self.cycle = 0
        self.pulses = 0
        self.interrupted = 0
        self.states = {}
        self.inputs = {"rst_n": 0, "chan_en": 0, "trigger": 0, "code": 0, "cath_cycles": 0,
                       "gap_cycles": 0, "anod_cycles": 0, "short_cycles": 0}

        # SCOREBOARD
        self.mode = "reset"
        self.pulse = None
        self.expected = []
        self.record = []

        # EVERY-CYCLE CHECKS
        self.previous = None
        self.since_short = None
        self.top_since_short = False
        self.since_switch = None
        self.standby_since_switch = False

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures += 1
            text = f"cycle {self.cycle}: {message}"
            if len(self.messages) < MESSAGES_KEPT:
                self.messages.append(text)
                self.dut._log.error(text)
        return condition

    # PINS
    def drive(self):
        for name, value in self.inputs.items():
            getattr(self.dut, name).value = value

    def read(self):
        values = []
        for name in table.OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                return None
            values.append(value.to_unsigned() if name == "dac_code" else int(value))
        return tuple(values)

    async def start(self):
        # Reset is asserted from time 0 and checked before the clock has made an edge.
        self.drive()
        await Timer(1, "ns")
        self.check(self.read() == STANDBY, "outputs not off in reset before the first clock edge")
        Clock(self.dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        await self.step(3)
        await self.step(rst_n=1)
        await self.step(chan_en=1)

    async def step(self, count=1, **inputs):
        self.inputs.update(inputs)
        for _ in range(count):
            self.drive()
            await RisingEdge(self.dut.clk)
            edge = dict(self.inputs)
            await FallingEdge(self.dut.clk)
            self.observe(edge, self.read())

    async def reset(self, cycles=2):
        """Asserts rst_n between clock edges, holds it for some edges and releases it."""
        await Timer(PERIOD_NS // 10, "ns")
        self.inputs["rst_n"] = 0
        self.drive()
        await Timer(1, "ns")
        self.check(self.read() == STANDBY, "outputs not all off at once on reset")
        await self.step(cycles)
        await self.step(rst_n=1)

    async def drop_chan_en(self, cycles):
        await self.step(cycles, chan_en=0)
        await self.step(2, chan_en=1)

    async def restart(self, cycles):
        await self.reset(cycles)
        await self.step(2)

    def observe(self, edge, outputs):
        self.cycle += 1
        if not self.check(outputs is not None, "output unknown"):
            self.previous = None
            self.mode = "lost"
            return
        self.expect(edge, outputs)
        self.invariants(outputs)
        self.previous = outputs

    # REFERENCE
    def expect(self, edge, outputs):
        if not edge["rst_n"] or not edge["chan_en"]:
            self.interrupt()
            low = "rst_n" if not edge["rst_n"] else "chan_en"
            self.check(outputs == STANDBY, f"not STANDBY while {low} is low")
            self.mode = "standby"
        elif self.mode == "standby":
            self.check(outputs == IDLE, "STANDBY did not leave for IDLE with chan_en high")
            self.mode = "idle"
        elif self.mode == "idle":
            if edge["trigger"]:
                self.pulse = Pulse(edge["code"], edge["cath_cycles"], edge["gap_cycles"],
                                   edge["anod_cycles"], edge["short_cycles"])
                self.expected = table.cycles(self.pulse)
                self.record = [outputs]
                self.mode = "pulse"
            else:
                self.check(outputs == IDLE, f"left IDLE without a trigger, shows {table.name_of(outputs)}")
        elif self.mode == "pulse":
            if not outputs[INDEX["busy"]]:
                self.finish(outputs)
                self.mode = "idle"
            else:
                self.record.append(outputs)
                if len(self.record) > len(self.expected) + 8:
                    self.check(False, f"pulse {self.pulse} did not end")
                    self.mode = "lost"
        elif self.mode == "lost":
            # The checks already failed: wait for IDLE before judging again.
            if outputs == IDLE:
                self.mode = "idle"

    def finish(self, outputs):
        self.pulses += 1
        expected = table.segments(self.pulse)
        measured = table.runs_of(self.record)
        order = [values for _, values, _ in expected] == [values for values, _ in measured]
        seen = " ".join(table.name_of(values, self.pulse.code) for values, _ in measured)
        wanted = " ".join("+".join(states) for states, _, _ in expected)
        if self.check(order, f"pulse {self.pulse}: states {seen}, expected {wanted}"):
            for (states, _, cycles), (_, count) in zip(expected, measured):
                label = "+".join(states)
                self.states[label] = self.states.get(label, 0) + 1
                self.check(count == cycles,
                           f"pulse {self.pulse}: {label} lasted {count} cycles, expected {cycles}")
        self.check(outputs == IDLE, f"pulse {self.pulse} ended in {table.name_of(outputs)}, not IDLE")
        self.record = []

    def interrupt(self):
        if self.mode != "pulse":
            return
        self.interrupted += 1
        self.check(self.record == self.expected[:len(self.record)],
                   f"pulse {self.pulse}: outputs before the interruption differ from the state table")
        self.record = []

    # EVERY CYCLE
    def invariants(self, outputs):
        out = dict(zip(table.OUTPUTS, outputs))
        before = dict(zip(table.OUTPUTS, self.previous)) if self.previous else None
        shorting = out["short_w"] or out["short_r"]
        tops = out["top_w"] or out["top_r"]
        bottoms = out["bot_w"] or out["bot_r"]

        self.check(not (out["top_w"] and out["short_w"]), "top_w on with short_w")
        self.check(not (out["top_r"] and out["short_r"]), "top_r on with short_r")
        self.check(not out["mirror_en"] or (out["bridge_en"] and tops and bottoms),
                   "sink awake with the bridge open")

        # Phase starts
        phase = phase_of(outputs)
        if phase and (self.previous is None or phase_of(self.previous) != phase):
            # A zero gap leaves no wake before the anodic phase: the state table skips WAKE_A.
            direct = (phase == "ANODIC" and self.previous is not None
                      and phase_of(self.previous) == "CATHODIC"
                      and self.pulse is not None and self.pulse.gap == 0)
            if not direct:
                from_wake = self.previous is not None and switches_on(self.previous) == WAKE_SWITCHES[phase]
                steady = before is not None and all(before[name] == out[name] for name in HELD_AT_PHASE_START)
                self.check(from_wake and steady, f"{phase} did not start from its wake by a top switch alone")

        # Bias cycles between shorting and the first top switch
        if shorting:
            self.since_short = 0
            self.top_since_short = False
        elif self.since_short is not None:
            self.since_short += 1
        if tops and not self.top_since_short:
            between = None if self.since_short is None else self.since_short - 1
            self.check(between == table.BIAS_CYCLES, f"{between} cycles between shorting and the first "
                                                     f"top switch, expected {table.BIAS_CYCLES}")
            self.top_since_short = True

        # Dead cycle between the last phase and shorting
        if tops or bottoms:
            self.since_switch = 0
            self.standby_since_switch = False
        elif self.since_switch is not None:
            self.since_switch += 1
            self.standby_since_switch |= not out["bridge_en"]
        started = shorting and not (before and (before["short_w"] or before["short_r"]))
        if started and self.since_switch is not None:
            between = self.since_switch - 1
            if self.standby_since_switch:
                self.check(between >= 1, f"{between} cycles between the last phase and shorting")
            else:
                self.check(between == 1, f"{between} cycles between the last phase and shorting, expected 1")
            self.since_switch = None

    # PULSES
    async def run(self, pulse, idle=2, noise=None):
        """Triggers one pulse from IDLE and runs until IDLE returns.

        With noise (a random generator), trigger and the widths change during the pulse, which
        must ignore them.
        """
        await self.step(**trigger_inputs(pulse))
        total = len(table.cycles(pulse))
        for index in range(1, total + idle):
            if noise and index < total - 1:
                scramble(self.inputs, noise)
            else:
                self.inputs["trigger"] = 0
            await self.step()

    async def advance_into(self, pulse, state, depth):
        """Triggers a pulse and stops with the outputs showing its state, depth cycles in."""
        lengths = table.lengths(pulse)
        offset = sum(lengths[name] for name in table.PULSE_STATES[:table.PULSE_STATES.index(state)])
        await self.step(**trigger_inputs(pulse))
        await self.step(offset + depth, trigger=0)
        self.check(self.previous == table.pattern(state, pulse.code),
                   f"pulse {pulse}: expected {state} {depth} cycles in")

    def close(self):
        record = {"case": self.name, "checks": self.checks, "failures": self.failures,
                  "pulses": self.pulses, "interrupted": self.interrupted, "cycles": self.cycle,
                  "states": self.states, "messages": self.messages}
        with open(os.environ["LOGIC_RECORDS"], "a") as stream:
            stream.write(json.dumps(record) + "\n")
        assert self.failures == 0, f"{self.failures} failed checks"


def scramble(inputs, rng):
    if rng.random() < 0.3:
        inputs["trigger"] = rng.randint(0, 1)
        inputs["code"] = rng.randint(0, table.CODE_MAX)
        for name in ("cath_cycles", "gap_cycles", "anod_cycles", "short_cycles"):
            inputs[name] = rng.randint(0, table.WIDTH_MAX)


def random_width(rng):
    draw = rng.random()
    if draw < 0.12:
        return 0
    if draw < 0.42:
        return rng.randint(1, 8)
    if draw < 0.90:
        return rng.randint(9, 40)
    if draw < 0.98:
        return rng.randint(41, 300)
    return rng.randint(301, table.WIDTH_MAX)


def random_pulse(rng):
    draw = rng.random()
    code = 0 if draw < 0.1 else table.CODE_MAX if draw < 0.25 else rng.randint(1, table.CODE_MAX - 1)
    gap = rng.randint(0, 7) if rng.random() < 0.4 else random_width(rng)
    return Pulse(code, random_width(rng), gap, random_width(rng), random_width(rng))


# CASES
@case
async def reset_and_idle(dut):
    bench = Bench(dut, "reset_and_idle")
    await bench.start()
    await bench.step(20)
    await bench.step(3, chan_en=0)
    await bench.step(5, chan_en=1)
    bench.close()


@case
async def nominal_pulses(dut):
    bench = Bench(dut, "nominal_pulses")
    await bench.start()
    for pulse in (NOMINAL, SMALL, Pulse(1, 3, 6, 3, 1)):
        await bench.run(pulse)
    bench.close()


@case
async def zero_widths(dut):
    bench = Bench(dut, "zero_widths")
    await bench.start()
    for code in (table.CODE_MAX, SMALL.code):
        base = Pulse(code, SMALL.cath, SMALL.gap, SMALL.anod, SMALL.short)
        for pulse in (Pulse(code, 0, base.gap, base.anod, base.short),
                      Pulse(code, base.cath, 0, base.anod, base.short),
                      Pulse(code, base.cath, base.gap, 0, base.short),
                      Pulse(code, base.cath, base.gap, base.anod, 0),
                      Pulse(code, 0, 0, 0, 0),
                      Pulse(code, 0, base.gap, 0, base.short)):
            await bench.run(pulse)
    bench.close()


@case
async def code_zero(dut):
    bench = Bench(dut, "code_zero")
    await bench.start()
    for pulse in (Pulse(0, NOMINAL.cath, NOMINAL.gap, NOMINAL.anod, NOMINAL.short),
                  Pulse(0, SMALL.cath, 2, SMALL.anod, SMALL.short),
                  Pulse(0, 0, 0, 0, 0)):
        await bench.run(pulse)
    bench.close()


@case
async def short_gaps(dut):
    bench = Bench(dut, "short_gaps")
    await bench.start()
    for gap in range(table.WAKE_CYCLES + 2):
        await bench.run(Pulse(SMALL.code, SMALL.cath, gap, SMALL.anod, SMALL.short))
    for gap in (0, 3, table.WAKE_CYCLES):
        await bench.run(Pulse(SMALL.code, 0, gap, SMALL.anod, SMALL.short))
        await bench.run(Pulse(SMALL.code, SMALL.cath, gap, 0, SMALL.short))
    bench.close()


@case
async def longest_widths(dut):
    bench = Bench(dut, "longest_widths")
    await bench.start()
    top = table.WIDTH_MAX
    await bench.run(Pulse(table.CODE_MAX, top, top, top, top))
    await bench.run(Pulse(1, top, 1, top, 1))
    bench.close()


@case
async def trigger_while_busy(dut):
    bench = Bench(dut, "trigger_while_busy")
    await bench.start()

    # Trigger pulsed through the pulse
    pulse = SMALL
    await bench.step(**trigger_inputs(pulse))
    total = len(table.cycles(pulse))
    for index in range(1, total - 1):
        await bench.step(trigger=int(index % 3 == 0))
    await bench.step(4, trigger=0)

    # Trigger held high: pulses follow each other from IDLE
    await bench.step(trigger=1)
    await bench.step(3 * (total + 1) - 1)
    await bench.step(4, trigger=0)
    bench.check(bench.pulses == 4, f"{bench.pulses} pulses finished, expected 4")

    # Widths and code changed right after the trigger
    await bench.step(**trigger_inputs(pulse))
    await bench.step(trigger=0, code=5, cath_cycles=1, gap_cycles=0, anod_cycles=900, short_cycles=0)
    await bench.step(total + 2)
    bench.check(bench.pulses == 5, f"{bench.pulses} pulses finished, expected 5")
    bench.close()


async def interrupt_each_state(bench, interrupt):
    """One pulse interrupted in each of its states, each followed by a whole pulse."""
    await bench.start()
    for index, state in enumerate(table.PULSE_STATES):
        depth = min(index % 3, table.lengths(SMALL)[state] - 1)
        await bench.advance_into(SMALL, state, depth)
        await interrupt(1 + index % 3)
        await bench.run(SMALL)
    bench.check(bench.interrupted == len(table.PULSE_STATES),
                f"{bench.interrupted} pulses interrupted, expected {len(table.PULSE_STATES)}")
    bench.close()


@case
async def chan_en_dropped(dut):
    bench = Bench(dut, "chan_en_dropped")
    await interrupt_each_state(bench, bench.drop_chan_en)


@case
async def reset_mid_pulse(dut):
    bench = Bench(dut, "reset_mid_pulse")
    await interrupt_each_state(bench, bench.restart)


@case
async def random_pulses(dut):
    bench = Bench(dut, "random_pulses")
    rng = random.Random(SEED)
    await bench.start()
    for _ in range(RANDOM_PULSES):
        await bench.step(rng.randint(0, 3), trigger=0)
        pulse = random_pulse(rng)
        draw = rng.random()
        if draw < 0.04:
            total = len(table.cycles(pulse))
            await bench.step(**trigger_inputs(pulse))
            await bench.step(rng.randint(0, total - 1), trigger=0)
            if draw < 0.02:
                await bench.drop_chan_en(rng.randint(1, 3))
            else:
                await bench.restart(rng.randint(1, 3))
        else:
            await bench.run(pulse, noise=rng)
    bench.close()
