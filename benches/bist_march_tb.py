"""cocotb tests of rtl/march_bist.sv around the macro model (model/macro.py); benches/bist_sim.py
runs them. Each test appends its checks and failures to bist_tally.jsonl in the run folder."""

import json
import random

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

    def check(self, what, ok):
        self.checks += 1
        if not ok:
            self.failures += 1
            self.dut._log.error("%s: %s failed", self.case, what)

    def write(self):
        with open(TALLY, "a") as tally:
            tally.write(json.dumps({"case": self.case, "checks": self.checks,
                                    "failures": self.failures}) + "\n")


class Pins:
    """Drives Q from the model; counts EN seen high with RET high. A RET pulse (address, count,
    offset, width) starts `offset` ns after the edge of the count-th access to that address."""

    def __init__(self, dut, macro, ret_pulses=()):
        self.dut = dut
        self.macro = macro
        self.generation = 0
        self.read_ends = 0.0
        self.en_in_ret = 0
        self.pulses = {(address, count): (offset, width) for address, count, offset, width in ret_pulses}
        self.per_address = [0] * 16
        self.pulsing = None
        self.pulses_raised = 0
        self.unknown = 0
        self.noise = random.Random(7)
        dut.q.value = LogicArray("X" * 16)

    async def drive_q(self, when, value):
        self.generation += 1
        mine = self.generation
        delay = when - get_sim_time("ns")
        if delay > 0:
            await wait_ns(delay)
        if mine == self.generation:
            # Q after waking is undefined: a defined wrong word shows any use of it as a failure
            self.dut.q.value = self.noise.getrandbits(16) if value is None else value

    async def clock(self):
        while True:
            await RisingEdge(self.dut.clk)
            now = get_sim_time("ns")
            en, ret = self.dut.en.value, self.dut.ret.value
            if not (en.is_resolvable and ret.is_resolvable):
                self.en_in_ret += 1
                continue
            if int(en) and int(ret):
                self.en_in_ret += 1
            outputs = ("we", "a", "d", "busy", "done", "pass", "fail_addr", "fail_bit")
            self.unknown += sum(not getattr(self.dut, name).value.is_resolvable for name in outputs)
            address = self.dut.a.value.to_unsigned()
            accesses = self.macro.accesses
            result = self.macro.edge(now, int(en), int(self.dut.we.value), address,
                                     self.dut.d.value.to_unsigned())
            if self.macro.accesses > accesses:
                self.per_address[address] += 1
                pulse = self.pulses.get((address, self.per_address[address]))
                if pulse is not None and self.pulsing is None:
                    self.pulsing = cocotb.start_soon(self.pulse(*pulse))
            if result is not None:
                self.read_ends = result[0]
                cocotb.start_soon(self.drive_q(*result))

    async def pulse(self, offset, width):
        await wait_ns(offset)
        await self.set_ret(1)
        self.pulses_raised += 1
        await wait_ns(width)
        await self.set_ret(0)
        self.pulsing = None

    async def set_ret(self, level):
        self.dut.ret.value = level
        await ReadOnly()
        if level and int(self.dut.en.value):
            self.en_in_ret += 1
        await Timer(1, unit="ps")
        now = get_sim_time("ns")
        change = self.macro.set_ret(now, level)
        if change is not False:
            # isolation waits for a running access to end
            cocotb.start_soon(self.drive_q(max(now, self.read_ends) if level else now, change))


async def run_march(dut, case, faults, period=10, t_access=T_ACCESS_FAST, ret_pulses=()):
    """One march from reset, with RET pulses as Pins takes them. Writes its tally."""
    tally = Tally(dut, case)
    macro = Macro(Memory(faults), t_access=t_access)
    pins = Pins(dut, macro, ret_pulses)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.ret.value = 1
    cocotb.start_soon(Clock(dut.clk, period, unit="ns").start())

    # power-up: reset, then RET falls
    await ClockCycles(dut.clk, 3)
    cocotb.start_soon(pins.clock())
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
    dut._log.info("%s: %d accesses", case, macro.accesses)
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
