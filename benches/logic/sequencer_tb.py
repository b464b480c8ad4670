import json
import os
import random
from dataclasses import replace

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from benches.logic import state_table as table
from benches.logic.state_table import Pulse

PERIOD_NS = 1000
SEED = 4177
RANDOM_PULSES = 300
MESSAGES_KEPT = 40
SETTLE_CYCLES = 8000

STANDBY = table.pattern("STANDBY")
IDLE = table.pattern("IDLE")
INDEX = {name: position for position, name in enumerate(table.OUTPUTS)}
VECTORS = ("dac_code", "param_error")
NOMINAL = Pulse(code=63, cath=50, gap=10, anod=50, short=20)
SMALL = Pulse(code=21, cath=12, gap=9, anod=12, short=7)
ASYMMETRIC = Pulse(code=63, cath=50, gap=10, anod=126, short=20, code_b=25, anodic_first=True)
TRIPHASIC = Pulse(code=30, cath=10, gap=7, anod=20, short=5, triphasic=True)
TRAIN = Pulse(code=21, cath=12, gap=9, anod=12, short=7, pulse_count=3, alternate=True,
              period=table.pulse_length(SMALL) + 6)

CASES = []


def case(function):
    CASES.append(function.__name__)
    return cocotb.test(timeout_time=300, timeout_unit="ms")(function)


def switches_on(outputs):
    return frozenset(name for name in table.SWITCHES if outputs[INDEX[name]])


HELD_AT_PHASE_START = ("bot_w", "bot_r", "short_w", "short_r", "dac_code")
PHASE_SWITCHES = {cathodic: frozenset(table.POLARITY[("PHASE", cathodic)]) for cathodic in (True, False)}
WAKE_SWITCHES = {cathodic: frozenset(table.POLARITY[("WAKE", cathodic)]) for cathodic in (True, False)}


def program_inputs(pulse):
    return {"code": pulse.code, "cath_cycles": pulse.cath, "gap_cycles": pulse.gap,
            "anod_cycles": pulse.anod, "short_cycles": pulse.short, "anodic_first": int(pulse.anodic_first),
            "code_b": pulse.code_b, "triphasic": int(pulse.triphasic), "alternate": int(pulse.alternate),
            "pulse_count": pulse.pulse_count, "period_cycles": pulse.period}


def trigger_inputs(pulse):
    return {"trigger": 1, **program_inputs(pulse)}


def program_of(edge):
    return Pulse(edge["code"], edge["cath_cycles"], edge["gap_cycles"], edge["anod_cycles"],
                 edge["short_cycles"], edge["code_b"], bool(edge["anodic_first"]), bool(edge["triphasic"]),
                 bool(edge["alternate"]), edge["pulse_count"], edge["period_cycles"])


def phase_of(outputs):
    """True in a cathodic phase, False in an anodic one, None elsewhere."""
    on = switches_on(outputs)
    for cathodic, switches in PHASE_SWITCHES.items():
        if on == switches:
            return cathodic
    return None


def total_cycles(pulse):
    return len(table.schedule(pulse)) if table.refusal(pulse) == table.ACCEPTED else 1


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
        self.stopped = 0
        self.refused = 0
        self.balanced = 0
        self.states = {}
        self.inputs = {"rst_n": 0, "chan_en": 0, "trigger": 0, **program_inputs(Pulse(0, 0, 0, 0, 0)),
                       "comp_hit": 0}

        # SCOREBOARD
        self.mode = "reset"
        self.pulse = None
        self.expected = []
        self.position = 0
        self.stopping = False
        self.status = (0, 0)
        self.pipeline = [(0, False), (0, False)]
        self.qualified = False

        # EVERY-CYCLE CHECKS
        self.previous = None
        self.since_short = None
        self.top_since_short = False
        self.since_switch = None
        self.standby_since_switch = False
        self.charge = []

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
        for name in table.OUTPUTS + table.STATUS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                return None
            values.append(value.to_unsigned() if name in VECTORS else int(value))
        return tuple(values[:len(table.OUTPUTS)]), tuple(values[len(table.OUTPUTS):])

    async def start(self):
        # Reset is asserted from time 0 and checked before the clock has made an edge.
        self.drive()
        await Timer(1, "ns")
        self.check(self.read() == (STANDBY, (0, 0)), "outputs not off in reset before the first clock edge")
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
        self.check(self.read() == (STANDBY, (0, 0)), "outputs not all off at once on reset")
        await self.step(cycles)
        await self.step(rst_n=1)

    async def drop_chan_en(self, cycles):
        await self.step(cycles, chan_en=0)
        await self.step(2, chan_en=1)

    async def restart(self, cycles):
        await self.reset(cycles)
        await self.step(2)

    async def settle(self):
        """Runs until the scoreboard is back in IDLE."""
        for _ in range(SETTLE_CYCLES):
            if self.mode == "idle":
                return
            await self.step(trigger=0)
        self.check(False, f"no return to IDLE within {SETTLE_CYCLES} cycles")

    def observe(self, edge, sample):
        self.cycle += 1
        if not self.check(sample is not None, "output unknown"):
            self.previous = None
            self.mode = "lost"
            return
        outputs, status = sample
        self.expect(edge, outputs, status)
        self.invariants(edge, outputs)
        self.previous = outputs

    # REFERENCE
    def expect(self, edge, outputs, status):
        if not edge["rst_n"]:
            self.interrupt()
            self.check(outputs == STANDBY and status == (0, 0), "not STANDBY with a clear status while rst_n is low")
            self.mode = "standby"
            self.status = (0, 0)
            self.pipeline = [(0, False), (0, False)]
            self.qualified = False
            return

        # Compliance: comp_hit and the phase qualifier of the cycle before the edge pass two flip-flops.
        hit, qualified = self.pipeline.pop(0)
        self.pipeline.append((edge["comp_hit"], self.qualified))
        self.qualified = False
        accepted = False
        wanted, what = None, ""

        if self.mode == "lost":
            # The checks already failed: wait for IDLE before judging again.
            if outputs == IDLE:
                self.mode = "idle"
                self.status = status
            return

        if self.mode in ("reset", "standby"):
            if edge["chan_en"]:
                self.mode = "idle"
                wanted, what = IDLE, "STANDBY did not leave for IDLE with chan_en high"
            else:
                wanted, what = STANDBY, "not STANDBY while chan_en is low"
        elif self.mode == "idle":
            if not edge["chan_en"]:
                self.mode = "standby"
                wanted, what = STANDBY, "IDLE did not enter STANDBY at once with chan_en low"
            elif edge["trigger"]:
                program = program_of(edge)
                reason = table.refusal(program)
                if reason != table.ACCEPTED:
                    self.refused += 1
                    self.status = (reason, self.status[1])
                    wanted, what = IDLE, f"refused {program} left IDLE"
                else:
                    accepted = True
                    self.pulse = program
                    self.expected = table.schedule(program)
                    self.position = 0
                    self.stopping = False
                    self.status = (0, 0)
                    self.mode = "busy"
                    first = self.expected[0]
                    self.qualified = first.qualified
                    wanted, what = first.values, f"{program} did not start with {first.state}"
            else:
                wanted, what = IDLE, "left IDLE without a trigger"
        elif self.mode == "busy":
            wanted, what = self.follow(edge)

        if hit and qualified and not accepted:
            self.status = (self.status[0], 1)
        if not self.check(outputs == wanted, f"{what}, shows {table.name_of(outputs)}"):
            self.mode = "lost"
        if not self.check(status == self.status, f"param_error, compliance_flag {status}, expected {self.status}"):
            self.status = status

    def follow(self, edge):
        """The next cycle of a train, or its end."""
        entry = self.expected[self.position]
        following = self.expected[self.position + 1] if self.position + 1 < len(self.expected) else None
        pulsing = entry.state in table.PULSE_STATES
        last = pulsing and (following is None or following.state == "REST" or following.pulse != entry.pulse)
        if following is None or following.state != entry.state:
            self.states[entry.state] = self.states.get(entry.state, 0) + 1
        if last:
            self.pulses += 1
        if pulsing and not edge["chan_en"]:
            self.stopping = True

        if (entry.state == "REST" and not edge["chan_en"]) or (last and self.stopping):
            self.stopped += 1
            self.mode = "standby"
            return STANDBY, f"{self.pulse} did not enter STANDBY after its pulse {entry.pulse} with chan_en low"
        if following is None:
            self.mode = "idle"
            return IDLE, f"{self.pulse} did not end in IDLE"
        self.position += 1
        self.qualified = following.qualified
        return following.values, f"{self.pulse}: cycle {self.position} is not {following.state}"

    def interrupt(self):
        if self.mode == "busy":
            self.interrupted += 1
        self.mode = "standby"

    # EVERY CYCLE
    def invariants(self, edge, outputs):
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
        if phase is not None and (self.previous is None or phase_of(self.previous) != phase):
            # A zero gap leaves no wake between phases: the state table skips it.
            direct = (self.previous is not None and phase_of(self.previous) == (not phase)
                      and self.pulse is not None and self.pulse.gap == 0)
            if not direct:
                from_wake = self.previous is not None and switches_on(self.previous) == WAKE_SWITCHES[phase]
                steady = before is not None and all(before[name] == out[name] for name in HELD_AT_PHASE_START)
                kind = "cathodic" if phase else "anodic"
                self.check(from_wake and steady, f"{kind} phase did not start from its wake by a top switch alone")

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

        # Net charge of every pulse that was not cut by reset, from BIAS to the end of its phases
        if out["bias_en"]:
            self.charge.append(outputs)
        elif self.charge:
            if edge["rst_n"]:
                net = table.net_charge(self.charge)
                self.check(net == 0, f"pulse of {self.pulse} left a net charge of {net} code cycles")
                self.balanced += 1
            self.charge = []

    # PULSES
    async def run(self, pulse, idle=2, noise=None):
        """Triggers one program from IDLE and runs until IDLE returns.

        With noise (a random generator), trigger, comp_hit and the program change while busy,
        and the program must ignore them.
        """
        await self.step(**trigger_inputs(pulse))
        total = total_cycles(pulse)
        for index in range(1, total + idle):
            if noise and index < total - 1:
                scramble(self.inputs, noise)
            else:
                self.inputs["trigger"] = 0
            await self.step()
        self.inputs["comp_hit"] = 0

    async def advance_into(self, pulse, position):
        """Triggers a program and stops with the outputs showing cycle position of its schedule."""
        expected = table.schedule(pulse)
        await self.step(**trigger_inputs(pulse))
        await self.step(position, trigger=0)
        self.check(self.previous == expected[position].values,
                   f"{pulse}: expected {expected[position].state} at cycle {position}")

    def close(self):
        record = {"case": self.name, "checks": self.checks, "failures": self.failures,
                  "pulses": self.pulses, "interrupted": self.interrupted, "stopped": self.stopped,
                  "refused": self.refused, "balanced": self.balanced, "cycles": self.cycle,
                  "states": self.states, "messages": self.messages}
        with open(os.environ["LOGIC_RECORDS"], "a") as stream:
            stream.write(json.dumps(record) + "\n")
        assert self.failures == 0, f"{self.failures} failed checks"


def scramble(inputs, rng):
    if rng.random() < 0.3:
        inputs["trigger"] = rng.randint(0, 1)
        inputs.update(program_inputs(random_pulse(rng)))
    if rng.random() < 0.1:
        inputs["comp_hit"] = rng.randint(0, 1)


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


def random_code(rng):
    draw = rng.random()
    return 0 if draw < 0.1 else table.CODE_MAX if draw < 0.25 else rng.randint(1, table.CODE_MAX - 1)


def balanced_second(rng, code, cath, triphasic):
    """A second phase whose charge equals the first's, with another code if one fits."""
    charge = code * cath * (2 if triphasic else 1)
    first = 2 * cath if triphasic else cath
    if charge == 0 and first == 0:
        return random_code(rng), 0
    if charge == 0:
        return 0, first
    fits = [(code_b, charge // code_b) for code_b in range(1, table.CODE_MAX + 1)
            if charge % code_b == 0 and charge // code_b <= table.WIDTH_MAX]
    near = [fit for fit in fits if abs(fit[1] - first) <= table.SPREAD_MAX + 2]
    return rng.choice(near if near and rng.random() < 0.8 else fits)


def random_pulse(rng):
    """A program of random shape: mostly balanced, some refused, some trains."""
    code = random_code(rng)
    triphasic = rng.random() < 0.2
    cath = random_width(rng)
    if triphasic:
        cath = min(cath, table.WIDTH_MAX // 2)
    gap = rng.randint(0, 7) if rng.random() < 0.4 else random_width(rng)
    draw = rng.random()
    if draw < 0.5:
        code_b, anod = code, 2 * cath if triphasic else cath
    elif draw < 0.85:
        code_b, anod = balanced_second(rng, code, cath, triphasic)
    else:
        code_b, anod = random_code(rng), random_width(rng)
    shape = Pulse(code, cath, gap, anod, random_width(rng), code_b, rng.random() < 0.4, triphasic)
    length = table.pulse_length(shape)
    if length > 400 or rng.random() < 0.6:
        return replace(shape, pulse_count=rng.randint(0, 1), period=rng.randint(0, table.PERIOD_MAX))
    return replace(shape, alternate=rng.random() < 0.5, pulse_count=rng.randint(2, 4),
                   period=max(0, length + rng.randint(-4, 30)))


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

        # A lone phase balances only at code 0, which runs its timing with the bridge open.
        await bench.run(Pulse(code, 0, base.gap, base.anod, base.short, code_b=0))
        await bench.run(Pulse(0, base.cath, base.gap, 0, base.short, code_b=code))
    bench.check(bench.refused == 4, f"{bench.refused} lone phases refused, expected 4")
    bench.close()


@case
async def code_zero(dut):
    bench = Bench(dut, "code_zero")
    await bench.start()
    for pulse in (Pulse(0, NOMINAL.cath, NOMINAL.gap, NOMINAL.anod, NOMINAL.short),
                  Pulse(0, SMALL.cath, 2, SMALL.anod, SMALL.short),
                  Pulse(0, 0, 0, 0, 0),
                  Pulse(0, SMALL.cath, SMALL.gap, 2 * SMALL.cath, SMALL.short, triphasic=True),
                  Pulse(0, SMALL.cath, SMALL.gap, SMALL.anod, SMALL.short, anodic_first=True)):
        await bench.run(pulse)
    bench.close()


@case
async def short_gaps(dut):
    bench = Bench(dut, "short_gaps")
    await bench.start()
    for gap in range(table.WAKE_CYCLES + 2):
        await bench.run(Pulse(SMALL.code, SMALL.cath, gap, SMALL.anod, SMALL.short))
        await bench.run(Pulse(SMALL.code, SMALL.cath, gap, 2 * SMALL.cath, SMALL.short, triphasic=True,
                              anodic_first=True))
    for gap in (0, 3, table.WAKE_CYCLES):
        await bench.run(Pulse(SMALL.code, 0, gap, SMALL.anod, SMALL.short))
        await bench.run(Pulse(SMALL.code, SMALL.cath, gap, 0, SMALL.short))
        await bench.run(Pulse(SMALL.code, 0, gap, SMALL.anod, SMALL.short, code_b=0))
        await bench.run(Pulse(0, SMALL.cath, gap, 0, SMALL.short, code_b=SMALL.code))
    bench.close()


@case
async def longest_widths(dut):
    bench = Bench(dut, "longest_widths")
    await bench.start()
    top = table.WIDTH_MAX
    await bench.run(Pulse(table.CODE_MAX, top, top, top, top))
    await bench.run(Pulse(1, top, 1, top, 1))
    await bench.run(Pulse(2, top // 2, top, 2 * (top // 2), top, triphasic=True, anodic_first=True))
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

    # Trigger pulsed through a train, its rests included, with the program changed
    total = len(table.cycles(TRAIN))
    await bench.step(**trigger_inputs(TRAIN))
    for index in range(1, total - 1):
        await bench.step(trigger=int(index % 2 == 0), anodic_first=int(index % 3 == 0), pulse_count=index % 7,
                         period_cycles=index)
    await bench.step(4, trigger=0)
    bench.check(bench.pulses == 5 + TRAIN.pulse_count, f"{bench.pulses} pulses finished, "
                                                       f"expected {5 + TRAIN.pulse_count}")
    bench.close()


def stops(pulse):
    """A cycle in each state of each pulse of a program, and in each of its rests."""
    runs, start = [], 0
    for label, _, count in table.segments(table.schedule(pulse)):
        runs.append(start + min(len(runs) % 3, count - 1))
        start += count
    return runs


async def interrupt_each_state(bench, interrupt, programs):
    """Each program interrupted in each of its states, each time followed by a whole pulse."""
    await bench.start()
    positions = 0
    for pulse in programs:
        for index, position in enumerate(stops(pulse)):
            await bench.advance_into(pulse, position)
            await interrupt(1 + index % 3)
            await bench.settle()
            await bench.run(SMALL)
            positions += 1
    return positions


INTERRUPTED = (SMALL, ASYMMETRIC, TRIPHASIC, TRAIN)


@case
async def chan_en_dropped(dut):
    bench = Bench(dut, "chan_en_dropped")
    positions = await interrupt_each_state(bench, bench.drop_chan_en, INTERRUPTED)
    bench.check(bench.stopped == positions, f"{bench.stopped} programs ended by chan_en, expected {positions}")
    bench.check(bench.interrupted == 0, f"{bench.interrupted} pulses cut short by chan_en")
    bench.check(bench.balanced == bench.pulses, f"{bench.balanced} pulses of {bench.pulses} checked for net charge")
    bench.close()


@case
async def reset_mid_pulse(dut):
    bench = Bench(dut, "reset_mid_pulse")
    positions = await interrupt_each_state(bench, bench.restart, INTERRUPTED)
    bench.check(bench.interrupted == positions, f"{bench.interrupted} programs interrupted, expected {positions}")
    bench.close()


@case
async def refusals(dut):
    bench = Bench(dut, "refusals")
    await bench.start()
    shape = dict(gap=10, short=5)
    spread_limit = Pulse(2, 84, anod=168, code_b=1, **shape)
    cases = [
        # unequal charges, with one width or one code off, or a lone phase
        (Pulse(63, 50, anod=49, **shape), table.UNEQUAL_CHARGE),
        (Pulse(63, 50, anod=50, code_b=62, **shape), table.UNEQUAL_CHARGE),
        (Pulse(30, 10, anod=10, triphasic=True, **shape), table.UNEQUAL_CHARGE),
        (Pulse(30, 10, anod=20, triphasic=True, **shape), table.ACCEPTED),
        # widths 84 apart, then 85
        (spread_limit, table.ACCEPTED),
        (Pulse(2, 85, anod=170, code_b=1, **shape), table.UNEQUAL_SHAPE),
        (Pulse(1, 100, anod=100, code_b=2, triphasic=True, **shape), table.UNEQUAL_SHAPE),
        (Pulse(2, 42, anod=168, code_b=1, triphasic=True, **shape), table.ACCEPTED),
        # a train with a period shorter than its pulse, equal to it, and a lone pulse
        (Pulse(21, 12, anod=12, pulse_count=2, period=table.pulse_length(SMALL) - 1, gap=9, short=7),
         table.PERIOD_SHORT),
        (Pulse(21, 12, anod=12, pulse_count=2, period=table.pulse_length(SMALL), gap=9, short=7), table.ACCEPTED),
        (Pulse(21, 12, anod=12, pulse_count=1, period=1, gap=9, short=7), table.ACCEPTED),
        (Pulse(21, 12, anod=12, pulse_count=255, period=0, gap=9, short=7), table.PERIOD_SHORT),
        # priority when several apply
        (Pulse(2, 85, anod=171, code_b=1, pulse_count=2, period=1, **shape), table.UNEQUAL_CHARGE),
        (Pulse(2, 85, anod=170, code_b=1, pulse_count=2, period=1, **shape), table.UNEQUAL_SHAPE),
        (Pulse(20, 30, anod=20, code_b=30, gap=4, short=5, pulse_count=3, period=2), table.UNEQUAL_SHAPE),
        (Pulse(20, 30, anod=21, code_b=30, gap=4, short=5, pulse_count=3, period=2), table.UNEQUAL_CHARGE),
    ]
    for pulse, reason in cases:
        bench.check(table.refusal(pulse) == reason, f"state table gives {table.refusal(pulse)} for {pulse}")
        await bench.run(pulse, idle=6)
        held = bench.read()[1][0]
        bench.check(held == reason, f"param_error {held} after {pulse}, expected {reason}")

    # A refusal is held through IDLE and replaced by the next refusal, then cleared by a pulse.
    await bench.run(Pulse(63, 50, anod=49, **shape), idle=40)
    await bench.run(Pulse(2, 85, anod=170, code_b=1, **shape), idle=40)
    bench.check(bench.read()[1][0] == table.UNEQUAL_SHAPE, "second refusal did not replace the first")
    await bench.run(SMALL)
    bench.check(bench.read()[1][0] == table.ACCEPTED, "accepted trigger did not clear param_error")

    # A refused trigger in the first IDLE cycle after a pulse, and a refusal while STANDBY ignores triggers
    await bench.step(**trigger_inputs(SMALL))
    await bench.step(total_cycles(SMALL), trigger=0)
    await bench.step(**trigger_inputs(Pulse(63, 50, anod=49, **shape)))
    await bench.step(3, trigger=0)
    await bench.step(3, chan_en=0, **trigger_inputs(spread_limit))
    await bench.step(3, chan_en=1, trigger=0)
    bench.check(bench.read()[1][0] == table.UNEQUAL_CHARGE, "param_error changed by a trigger in STANDBY")
    expected = sum(reason != table.ACCEPTED for _, reason in cases) + 3
    bench.check(bench.refused == expected, f"{bench.refused} triggers refused, expected {expected}")
    bench.close()


@case
async def code_steps(dut):
    bench = Bench(dut, "code_steps")
    await bench.start()
    for anodic in (False, True):
        for gap in range(0, table.WAKE_CYCLES + 3):
            await bench.run(Pulse(20, 30, gap, 20, 5, code_b=30, anodic_first=anodic))
            await bench.run(Pulse(20, 30, gap, 30, 5, code_b=40, anodic_first=anodic, triphasic=True))
        await bench.run(replace(ASYMMETRIC, anodic_first=anodic))
    expected = 2 * 2 * table.WAKE_CYCLES
    bench.check(bench.refused == expected, f"{bench.refused} code steps refused, expected {expected}")
    bench.close()


@case
async def phase_orders(dut):
    bench = Bench(dut, "phase_orders")
    await bench.start()
    for anodic in (False, True):
        for pulse in (NOMINAL, SMALL, Pulse(1, 3, 6, 3, 1), Pulse(63, 50, 10, 126, 20, code_b=25),
                      Pulse(40, 10, 0, 10, 3), Pulse(40, 10, 2, 10, 3)):
            await bench.run(replace(pulse, anodic_first=anodic))
    bench.close()


@case
async def triphasic_pulses(dut):
    bench = Bench(dut, "triphasic_pulses")
    await bench.start()
    for anodic in (False, True):
        for code, cath, gap, anod, code_b in ((30, 10, 7, 20, 30), (63, 25, 10, 50, 63), (40, 20, 5, 80, 20),
                                              (12, 7, 0, 14, 12), (12, 7, 3, 14, 12), (9, 40, 12, 45, 16)):
            await bench.run(Pulse(code, cath, gap, anod, 4, code_b=code_b, anodic_first=anodic, triphasic=True))
    bench.check(bench.refused == 0, f"{bench.refused} balanced triphasic pulses refused")
    bench.close()


@case
async def trains(dut):
    bench = Bench(dut, "trains")
    await bench.start()
    length = table.pulse_length(SMALL)
    for alternate in (False, True):
        for anodic in (False, True):
            await bench.run(Pulse(21, 12, 9, 12, 7, anodic_first=anodic, alternate=alternate, pulse_count=4,
                                  period=length + 11))
        # no rest, with and without shorting between pulses
        await bench.run(Pulse(21, 12, 9, 12, 7, alternate=alternate, pulse_count=3, period=length))
        await bench.run(Pulse(21, 12, 9, 12, 0, alternate=alternate, pulse_count=3, period=length - 7))
        # triphasic and asymmetric trains
        triphasic = Pulse(30, 10, 7, 20, 5, triphasic=True, alternate=alternate, anodic_first=True, pulse_count=3)
        await bench.run(replace(triphasic, period=table.pulse_length(triphasic) + 3))
        asymmetric = Pulse(63, 50, 10, 126, 20, code_b=25, alternate=alternate, pulse_count=2)
        await bench.run(replace(asymmetric, period=table.pulse_length(asymmetric) + 100))
    for count in (0, 1):
        await bench.run(Pulse(21, 12, 9, 12, 7, alternate=True, pulse_count=count, period=0))
    bench.check(bench.refused == 0, f"{bench.refused} trains refused")
    bench.close()


async def hit(bench, pulse, positions, hold=1):
    """Runs a program with comp_hit high for hold cycles from each schedule position."""
    starts = set(positions)
    total = total_cycles(pulse)
    await bench.step(**trigger_inputs(pulse))
    high = 0
    for index in range(1, total + 2):
        if index - 1 in starts:
            high = hold
        bench.inputs["comp_hit"] = int(high > 0)
        high = max(0, high - 1)
        await bench.step(trigger=0)
    await bench.step(comp_hit=0)


@case
async def compliance_hits(dut):
    bench = Bench(dut, "compliance_hits")
    await bench.start()
    pulse = Pulse(40, 20, 10, 20, 5)
    expected = table.schedule(pulse)
    first = {entry.state: position for position, entry in reversed(list(enumerate(expected)))}

    # One cycle of comp_hit in each cycle of the pulse: only a phase from its fifth cycle sets the flag.
    for position, entry in enumerate(expected):
        await hit(bench, pulse, [position])
        flag = bench.read()[1][1]
        age = position - first[entry.state]
        wanted = int(table.kind(entry.state) == "PHASE" and age >= table.BLANK_CYCLES)
        bench.check(flag == wanted, f"compliance_flag {flag} after a hit in {entry.state} cycle {age}")

    # Held through the blanking and one cycle more, in every phase of each phase order
    for anodic in (False, True):
        program = replace(pulse, anodic_first=anodic, anod=40, triphasic=True)
        starts = {entry.state: position for position, entry in reversed(list(enumerate(table.schedule(program))))}
        for phase in ("PHASE_1", "PHASE_2", "PHASE_3"):
            for hold, wanted in ((table.BLANK_CYCLES, 0), (table.BLANK_CYCLES + 1, 1)):
                await hit(bench, program, [starts[phase]], hold=hold)
                flag = bench.read()[1][1]
                bench.check(flag == wanted, f"compliance_flag {flag} after comp_hit held for the first {hold} "
                                            f"cycles of {phase}")

    # In the last phase of a triphasic train
    train = Pulse(30, 10, 7, 20, 5, triphasic=True, pulse_count=2, alternate=True, period=120)
    last = len(table.schedule(train)) - 1 - train.short - 1 - 2
    await hit(bench, train, [last])
    bench.check(bench.read()[1][1] == 1, "a hit in the last phase of a train did not set compliance_flag")

    # Held through IDLE and a refused trigger, cleared by the next accepted one
    await bench.step(20)
    await bench.run(Pulse(63, 50, anod=49, gap=10, short=5))
    bench.check(bench.read()[1][1] == 1, "a refused trigger cleared compliance_flag")
    await bench.step(**trigger_inputs(SMALL))
    bench.check(bench.read()[1][1] == 0, "an accepted trigger did not clear compliance_flag")
    await bench.step(total_cycles(SMALL) + 1, trigger=0)

    # Hits at random moments in random programs
    rng = random.Random(SEED + 1)
    for _ in range(30):
        program = random_pulse(rng)
        total = total_cycles(program)
        await hit(bench, program, [rng.randint(0, total) for _ in range(3)], hold=rng.randint(1, 6))
    bench.close()


@case
async def random_pulses(dut):
    bench = Bench(dut, "random_pulses")
    rng = random.Random(SEED)
    await bench.start()
    for _ in range(RANDOM_PULSES):
        await bench.step(rng.randint(0, 3), trigger=0)
        pulse = random_pulse(rng)
        draw = rng.random()
        if draw < 0.06:
            total = total_cycles(pulse)
            await bench.step(**trigger_inputs(pulse))
            await bench.step(rng.randint(0, total - 1), trigger=0)
            if draw < 0.03:
                await bench.drop_chan_en(rng.randint(1, 3))
            else:
                await bench.restart(rng.randint(1, 3))
            await bench.settle()
        else:
            await bench.run(pulse, noise=rng)
    bench.close()
