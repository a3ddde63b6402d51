"""cocotb tests of rtl/march_bist.sv around the macro model (model/macro.py); benches/bist_sim.py
runs them. Each test appends its checks and failures to bist_tally.jsonl in the run folder."""

import json
import random
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

from model.macro import (
    T_ACCESS_FAST, T_ACCESS_LOW, AddressAlias, CouplingIdempotent, CouplingInversion,
    CouplingState, Macro, Memory, StuckAt, Transition, first_failure)

TALLY = "bist_tally.jsonl"
MARCH_OPERATIONS = 2 * 10 * 16
DONE_LIMIT = 3000


async def wait_ns(delay):
    await Timer(round(delay * 1000), unit="ps")


class Tally:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.checks = 0
        self.failures = 0
        self.march = ""

    def check(self, what, ok):
        self.checks += 1
        if not ok:
            self.failures += 1
            self.dut._log.error("%s%s: %s failed", self.case, self.march, what)

    def write(self):
        with open(TALLY, "a") as tally:
            tally.write(json.dumps({"case": self.case, "checks": self.checks,
                                    "failures": self.failures}) + "\n")


@dataclass(frozen=True)
class Pulse:
    """RET high for `width` ns from `offset` ns after the CLK rise of the count-th access to
    `address`, `train` times with RET low for `gap` ns between. `rise` and `fall` say how each
    change meets a CLK rise:

    ""            off an edge; the controller and the macro both take it at the next edge
    "before"      on an edge, driven before it; both take it at that edge
    "after"       on an edge, driven after it; both take it at the next edge
    "controller"  the controller's flops take it at the edge at or after it, the macro only after
                  that edge, with EN, WE, A and D as they stood before the change
    "macro"       the macro takes it at the edge at or before it, the controller's flops later

    Off an edge, "macro" is a macro that cancels an access whose edge comes shortly before RET
    rises (doc/datasheet.md, RET against CLK), and "controller" one whose RET and EN lag the
    controller's."""
    address: int
    count: int
    offset: float
    width: float
    rise: str = ""
    fall: str = ""
    train: int = 1
    gap: float = 0.0


ORDERS = ("", "before", "after", "controller", "macro")


class Pins:
    """Drives Q from the model and gives the model the controller's outputs as they stood 1 ps
    before each CLK rise; counts EN seen high with RET high."""

    OUTPUTS = ("we", "a", "d", "busy", "done", "pass", "fail_addr", "fail_bit")

    def __init__(self, dut, macro, period, ret_pulses=()):
        self.dut = dut
        self.macro = macro
        self.period = round(period * 1000)
        self.generation = 0
        self.read_ends = 0.0
        self.en_in_ret = 0
        self.pulses = {}
        for pulse in ret_pulses:
            pulse = pulse if isinstance(pulse, Pulse) else Pulse(*pulse)
            assert pulse.rise in ORDERS and pulse.fall in ORDERS, pulse
            assert (pulse.address, pulse.count) not in self.pulses, "two pulses on one access"
            self.pulses[(pulse.address, pulse.count)] = pulse
        self.per_address = [0] * 16
        self.pulsing = None
        self.pulses_raised = 0
        self.unknown = 0
        self.held = None
        self.noise = random.Random(7)
        dut.q.value = LogicArray("X" * 16)

    def put_q(self, value):
        self.generation += 1
        # Q after waking is undefined: a defined wrong word shows any use of it as a failure
        self.dut.q.value = self.noise.getrandbits(16) if value is None else value

    async def drive_q(self, when, value):
        self.generation += 1
        mine = self.generation
        delay = when - get_sim_time("ns")
        if delay > 0:
            await wait_ns(delay)
        if mine == self.generation:
            self.put_q(value)

    def sample(self):
        dut = self.dut
        unknown = sum(not getattr(dut, name).value.is_resolvable for name in self.OUTPUTS)
        return dut.en.value, dut.ret.value, dut.we.value, dut.a.value, dut.d.value, unknown

    async def clock(self):
        await RisingEdge(self.dut.clk)
        while True:
            await Timer(self.period - 1, unit="ps")
            pins = self.sample()
            await RisingEdge(self.dut.clk)
            if self.held is not None:
                pins, self.held = self.held, None
            en, ret, we, a, d, unknown = pins
            now = get_sim_time("ns")
            if not (en.is_resolvable and ret.is_resolvable):
                self.en_in_ret += 1
                continue
            if int(en) and int(ret):
                self.en_in_ret += 1
            self.unknown += unknown
            address = a.to_unsigned()
            accesses = self.macro.accesses
            result = self.macro.edge(now, int(en), int(we), address, d.to_unsigned())
            if self.macro.accesses > accesses:
                self.per_address[address] += 1
                pulse = self.pulses.get((address, self.per_address[address]))
                if pulse is not None and self.pulsing is None:
                    self.pulsing = cocotb.start_soon(self.pulse(get_sim_time("ps"), pulse))
            if result is not None:
                self.read_ends = result[0]
                cocotb.start_soon(self.drive_q(*result))

    async def pulse(self, origin, pulse):
        rise = origin + round(pulse.offset * 1000)
        for _ in range(pulse.train):
            await self.change(origin, rise, 1, pulse.rise)
            fall = rise + round(pulse.width * 1000)
            await self.change(origin, fall, 0, pulse.fall)
            rise = fall + round(pulse.gap * 1000)
        self.pulses_raised += 1
        self.pulsing = None

    async def until(self, when):
        delay = when - get_sim_time("ps")
        if delay > 0:
            await Timer(delay, unit="ps")

    async def change(self, origin, when, level, order):
        """RET to `level` at `when` (ps); the CLK rises fall on `origin` plus whole periods. A
        timer that ends on a CLK rise runs before the edge's writes are applied, so RET driven
        there is seen by the controller's flops at that edge."""
        edge = when - (when - origin) % self.period
        on_edge = edge == when
        assert on_edge or order in ("", "controller", "macro"), "order %r off a CLK edge" % order
        assert not on_edge or order, "RET on a CLK edge needs an order"
        if order == "macro":
            assert edge > get_sim_time("ps"), "the macro cannot take RET at an edge already passed"
            await self.until(edge)
            self.model_ret(level)
        await self.until(when)
        if order == "controller":
            self.held = self.sample()
        elif on_edge and order in ("after", "macro"):
            await RisingEdge(self.dut.clk)
        if order == "before":
            self.model_ret(level)
        await self.set_ret(level, model=order == "")
        if order in ("after", "controller"):
            if order == "controller" and not on_edge:
                await RisingEdge(self.dut.clk)
                await Timer(1, unit="ps")
            self.model_ret(level)

    async def set_ret(self, level, model=True):
        self.dut.ret.value = level
        await ReadOnly()
        if level and int(self.dut.en.value):
            self.en_in_ret += 1
        await Timer(1, unit="ps")
        if model:
            self.model_ret(level)

    def model_ret(self, level):
        now = get_sim_time("ns")
        change = self.macro.set_ret(now, level)
        if change is False:
            return
        # isolation waits for a running access to end
        when = max(now, self.read_ends) if level else now
        if when > now:
            cocotb.start_soon(self.drive_q(when, change))
        else:
            self.put_q(change)


async def run_march(dut, case, faults, period=10, t_access=T_ACCESS_FAST, ret_pulses=(),
                    tally=None):
    """One march from reset, with RET pulses as Pins takes them. Writes its own tally unless it
    is given one, which a case of several marches writes once."""
    own = tally is None
    if own:
        tally = Tally(dut, case)
    else:
        tally.march = " " + repr(ret_pulses)
    macro = Macro(Memory(faults), t_access=t_access)
    pins = Pins(dut, macro, period, ret_pulses)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.ret.value = 1
    clock = Clock(dut.clk, period, unit="ns")
    clock.start()

    # power-up: reset, then RET falls
    await ClockCycles(dut.clk, 3)
    watch = cocotb.start_soon(pins.clock())
    await wait_ns(period / 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    await wait_ns(period / 3)
    await pins.set_ret(0)
    await RisingEdge(dut.clk)
    dut.start.value = 1

    for _ in range(DONE_LIMIT):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.done.value.is_resolvable and int(dut.done.value):
            break

    await Timer(1, unit="ps")
    finished = dut.done.value.is_resolvable and int(dut.done.value) == 1
    tally.check("done within %d cycles" % DONE_LIMIT, finished)
    expected = first_failure(Memory(faults))
    dut._log.info("%s: reference expects %s", case, expected)
    if faults:
        tally.check("reference finds the fault", expected is not None)
    if finished:
        passed = int(getattr(dut, "pass").value)
        tally.check("pass = %d" % (expected is None), passed == (expected is None))
        if expected is not None:
            address = dut.fail_addr.value.to_unsigned()
            bit = dut.fail_bit.value.to_unsigned()
            tally.check("fail_addr %d (read %d)" % (expected[0], address), address == expected[0])
            tally.check("fail_bit %d (read %d)" % (expected[1], bit), bit == expected[1])
    tally.check("every operation reached the macro (%d)" % macro.accesses,
                macro.accesses >= MARCH_OPERATIONS if ret_pulses else macro.accesses == MARCH_OPERATIONS)
    tally.check("no access sooner than t_wake after RET fell (%s)" % macro.early, not macro.early)
    if ret_pulses:
        tally.check("RET pulses raised (%d)" % pins.pulses_raised, pins.pulses_raised == len(ret_pulses))
    tally.check("outputs never unknown at an edge (%d)" % pins.unknown, pins.unknown == 0)
    tally.check("EN never high with RET high (%d)" % pins.en_in_ret, pins.en_in_ret == 0)
    dut._log.info("%s%s: %d accesses", case, tally.march, macro.accesses)

    # leave the pins quiet for the next march
    watch.cancel()
    if pins.pulsing is not None:
        pins.pulsing.cancel()
    clock.stop()
    await Timer(period, unit="ns")
    if own:
        tally.write()
    return tally


CASES = {
    "clean": (),
    "stuck_at_0": (StuckAt((5, 3), 0),),
    "stuck_at_1": (StuckAt((12, 9), 1),),
    "transition_rising": (Transition((3, 14), rising=True),),
    "transition_falling": (Transition((10, 0), rising=False),),
    "coupling_inversion": (CouplingInversion((2, 6), (9, 6), rising=True),),
    "coupling_idempotent": (CouplingIdempotent((13, 1), (4, 11), rising=False, value=1),),
    "coupling_state": (CouplingState((7, 2), (8, 15), state=1, value=0),),
    "address_alias": (AddressAlias(6, 11),),
}


def _case_test(name, faults):
    async def case(dut):
        await run_march(dut, name, faults)
    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


for _name, _faults in CASES.items():
    globals()["test_" + _name] = _case_test(_name, _faults)


# RET raised 2 ns after the edge of a read of ones (Q forced to 0 before it is taken), just after
# a write, just before the edge after a read of the checkerboard, and in the middle of a write:
# (address, access to it, offset in ns, width in ns)
RET_PULSES = ((2, 4, 2.0, 300), (9, 7, 0.2, 400), (4, 12, 9.8, 1000), (13, 15, 5.0, 250))


@cocotb.test()
async def test_ret_clean(dut):
    await run_march(dut, "ret_clean", (), ret_pulses=RET_PULSES)


@cocotb.test()
async def test_ret_coupling(dut):
    await run_march(dut, "ret_coupling", CASES["coupling_inversion"], ret_pulses=RET_PULSES)


@cocotb.test()
async def test_low_clean(dut):
    await run_march(dut, "low_clean", (), period=40, t_access=T_ACCESS_LOW)


@cocotb.test()
async def test_low_stuck_at(dut):
    await run_march(dut, "low_stuck_at", CASES["stuck_at_1"], period=40, t_access=T_ACCESS_LOW,
                    ret_pulses=((7, 4, 20.0, 600),))


# Short RET pulses on a FAST march (times in ns at 100 MHz, four times as long for LOW): one, two
# and three to six cycles at several phases, changes on CLK edges in both orders, the macro and
# the controller's flops taking a change at different edges, and pulses shorter than a cycle.
ONE_CYCLE = ((2, 2, 2.0, 10), (9, 3, 9.8, 10), (4, 4, 5.0, 10), (13, 5, 0.2, 10),
             (6, 7, 3.7, 10), (11, 14, 7.5, 10))
TWO_CYCLES = ((3, 2, 9.8, 20), (10, 3, 2.0, 20), (5, 6, 0.2, 20), (12, 8, 5.0, 20),
              (1, 12, 3.7, 20), (8, 17, 7.5, 20))
THREE_TO_SIX = ((7, 2, 2.0, 30), (14, 4, 9.8, 40), (2, 7, 5.0, 50), (9, 13, 0.2, 60))
AT_EDGE = (Pulse(3, 2, 10, 10, "before", "before"), Pulse(10, 3, 20, 10, "after", "after"),
           Pulse(5, 6, 10, 10, "before", "after"), Pulse(12, 8, 30, 10, "after", "before"),
           Pulse(1, 12, 10, 20, "after", "before"), Pulse(8, 17, 20, 20, "before", "after"))
DISAGREE = (Pulse(3, 2, 10, 10, "controller", "controller"), Pulse(10, 3, 20, 10, "macro", "macro"),
            Pulse(5, 6, 10, 20, "controller", "macro"), Pulse(12, 8, 30, 10, "macro", "controller"),
            Pulse(1, 12, 10.5, 10, "macro"), Pulse(8, 17, 20.5, 20, "macro"),
            Pulse(14, 14, 9.8, 10, "controller"), Pulse(6, 19, 19.8, 20, "controller"))
SHORTER = ((2, 2, 2.0, 5), (9, 3, 9.5, 1), (4, 4, 0.2, 9.6), (13, 5, 5.0, 0.3))
# RET back high after one, two and three cycles low, and just before the wake count ends
TRAINS = (Pulse(2, 2, 2.0, 10, train=3, gap=10), Pulse(9, 3, 10, 10, "before", "after", 3, 20),
          Pulse(4, 4, 9.8, 20, train=2, gap=30), Pulse(13, 5, 20, 10, "after", "before", 2, 150),
          Pulse(6, 7, 5.0, 10, train=2, gap=160))
# around the reads of the stuck cell, the first failing one included
AROUND_STUCK = ((5, 2, 2.0, 10), Pulse(5, 3, 10, 10, "before", "after"), (5, 4, 9.8, 20),
                Pulse(5, 5, 10, 10, "controller", "macro"), (6, 2, 5.0, 10))

SHORT_CASES = {
    "ret_one_cycle": ((), ONE_CYCLE, False),
    "ret_two_cycles": ((), TWO_CYCLES, False),
    "ret_three_to_six": ((), THREE_TO_SIX, False),
    "ret_at_edge": ((), AT_EDGE, False),
    "ret_disagree": ((), DISAGREE, False),
    "ret_shorter": ((), SHORTER, False),
    "ret_trains": ((), TRAINS, False),
    "low_ret_one_cycle": ((), ONE_CYCLE, True),
    "low_ret_two_cycles": ((), TWO_CYCLES, True),
    "low_ret_at_edge": ((), AT_EDGE, True),
    "low_ret_disagree": ((), DISAGREE, True),
    "low_ret_trains": ((), TRAINS, True),
    "ret_short_stuck_at": (CASES["stuck_at_0"], AROUND_STUCK, False),
    "ret_short_coupling": (CASES["coupling_inversion"], ONE_CYCLE + ((9, 6, 0.2, 20),), False),
}


def pulses_of(entries, scale):
    pulses = []
    for entry in entries:
        pulse = entry if isinstance(entry, Pulse) else Pulse(*entry)
        pulses.append(Pulse(pulse.address, pulse.count, pulse.offset * scale, pulse.width * scale,
                            pulse.rise, pulse.fall, pulse.train, pulse.gap * scale))
    return tuple(pulses)


def _short_test(name, faults, entries, low):
    async def case(dut):
        if low:
            await run_march(dut, name, faults, period=40, t_access=T_ACCESS_LOW,
                            ret_pulses=pulses_of(entries, 4))
        else:
            await run_march(dut, name, faults, ret_pulses=pulses_of(entries, 1))
    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


for _name, (_faults, _entries, _low) in SHORT_CASES.items():
    globals()["test_" + _name] = _short_test(_name, _faults, _entries, _low)


def sweep(period):
    """One pulse a march, rising on or between each of the seven CLK edges after the read of a
    (read, write) pair (r1 at address 6 in up (r1, w0)), one and two periods wide."""
    pulses = []
    for edge in range(1, 8):
        at = edge * period
        rises = [(at, order) for order in ("before", "after", "controller", "macro")]
        rises += [(at - 0.98 * period, ""), (at - period / 2, ""), (at - 0.02 * period, ""),
                  (at - 0.02 * period, "controller"), (at + 0.05 * period, "macro")]
        for offset, order in rises:
            for width in (period, 2 * period):
                fall = order if offset == at else ""
                pulses.append(Pulse(6, 4, round(offset, 3), width, order, fall))
    return pulses


@cocotb.test()
async def test_ret_sweep(dut):
    tally = Tally(dut, "ret_sweep")
    for pulse in sweep(10):
        await run_march(dut, "ret_sweep", (), ret_pulses=(pulse,), tally=tally)
    tally.write()


@cocotb.test()
async def test_low_ret_sweep(dut):
    tally = Tally(dut, "low_ret_sweep")
    for pulse in sweep(40):
        await run_march(dut, "low_ret_sweep", (), period=40, t_access=T_ACCESS_LOW,
                        ret_pulses=(pulse,), tally=tally)
    tally.write()
