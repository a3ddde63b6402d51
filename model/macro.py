"""Behavioural model of the westandby_sram macro at its pins, with injectable memory faults.

The bench calls `edge` at every rising edge of CLK and `set_ret` at every change of RET, and
drives Q as the model says. A cell is (address, bit). A coupling fault's aggressor acts after the
write of its own word, so a victim in that word sees the written value first.
"""

import random
from dataclasses import dataclass

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

# pin timing in ns (FAST; LOW has 12 ns access)
T_ACCESS_FAST = 3.5
T_ACCESS_LOW = 12.0
T_WAKE = 150.0


@dataclass(frozen=True)
class StuckAt:
    cell: tuple
    value: int


@dataclass(frozen=True)
class Transition:
    """The cell cannot make one transition (rising: 0 to 1, else 1 to 0)."""
    cell: tuple
    rising: bool


@dataclass(frozen=True)
class CouplingInversion:
    aggressor: tuple
    victim: tuple
    rising: bool


@dataclass(frozen=True)
class CouplingIdempotent:
    aggressor: tuple
    victim: tuple
    rising: bool
    value: int


@dataclass(frozen=True)
class CouplingState:
    """While the aggressor holds `state`, the victim is forced to `value`."""
    aggressor: tuple
    victim: tuple
    state: int
    value: int


@dataclass(frozen=True)
class AddressAlias:
    """Address `address` selects row `row` instead of its own."""
    address: int
    row: int


class Memory:
    """The 16 x 16 array with its faults, one operation at a time."""

    def __init__(self, faults=(), seed=1):
        self.faults = tuple(faults)
        # power-up contents: fixed-seed noise
        generator = random.Random(seed)
        self.words = [generator.getrandbits(BITS) for _ in range(WORDS)]
        self._hold()

    def bit(self, cell):
        address, index = cell
        return (self.words[address] >> index) & 1

    def _set(self, cell, value):
        address, index = cell
        self.words[address] = (self.words[address] & ~(1 << index)) | (value << index)

    def _row(self, address):
        for fault in self.faults:
            if isinstance(fault, AddressAlias) and fault.address == address:
                return fault.row
        return address

    def _hold(self):
        for fault in self.faults:
            if isinstance(fault, StuckAt):
                self._set(fault.cell, fault.value)
            elif isinstance(fault, CouplingState) and self.bit(fault.aggressor) == fault.state:
                self._set(fault.victim, fault.value)

    def write(self, address, data):
        row = self._row(address)
        old = self.words[row]
        new = data & MASK
        for fault in self.faults:
            if isinstance(fault, Transition) and fault.cell[0] == row:
                index = fault.cell[1]
                before, after = (old >> index) & 1, (new >> index) & 1
                if (before, after) == ((0, 1) if fault.rising else (1, 0)):
                    new ^= 1 << index
        self.words[row] = new

        # aggressors that made their transition in this write
        for fault in self.faults:
            if isinstance(fault, (CouplingInversion, CouplingIdempotent)) and fault.aggressor[0] == row:
                index = fault.aggressor[1]
                before, after = (old >> index) & 1, (new >> index) & 1
                if (before, after) != ((0, 1) if fault.rising else (1, 0)):
                    continue
                if isinstance(fault, CouplingInversion):
                    self._set(fault.victim, 1 - self.bit(fault.victim))
                else:
                    self._set(fault.victim, fault.value)
        self._hold()

    def read(self, address):
        return self.words[self._row(address)]


class Macro:
    """Pin-level timing around Memory: Q valid t_access after the edge, held until the next read,
    0 in retention and undefined (None) after waking until the first read."""

    def __init__(self, memory, t_access=T_ACCESS_FAST, t_wake=T_WAKE):
        self.memory = memory
        self.t_access = t_access
        self.t_wake = t_wake
        self.ret = 1
        self.ret_fell = None
        self.q = None
        self.accesses = 0
        self.early = []

    def set_ret(self, now, level):
        """RET changed at `now` (ns); returns the new Q level, or False for no change."""
        if level == self.ret:
            return False
        self.ret = level
        if level:
            self.q = 0
            return 0
        self.ret_fell = now
        self.q = None
        return None

    def edge(self, now, en, we, address, data):
        """A rising edge of CLK at `now` (ns). Returns (time, Q) for a read, else None. The
        macro ignores EN in retention; an access sooner than t_wake after RET fell is recorded
        in `early`."""
        if not en or self.ret:
            return None
        if self.ret_fell is not None and now - self.ret_fell < self.t_wake:
            self.early.append(now)
        self.accesses += 1
        if we:
            self.memory.write(address, data)
            return None
        self.q = self.memory.read(address)
        return now + self.t_access, self.q


def march_c_minus():
    """The operations of march C- over a solid and a checkerboard background, in order:
    (write, address, data)."""
    elements = [
        (False, [(True, 0)]),
        (False, [(False, 0), (True, 1)]),
        (False, [(False, 1), (True, 0)]),
        (True, [(False, 0), (True, 1)]),
        (True, [(False, 1), (True, 0)]),
        (False, [(False, 0)]),
    ]
    for checkerboard in (False, True):
        for down, operations in elements:
            for address in (reversed(range(WORDS)) if down else range(WORDS)):
                background = (0xAAAA if address & 1 else 0x5555) if checkerboard else 0
                for write, inverted in operations:
                    yield write, address, background ^ (MASK if inverted else 0)


def first_failure(memory):
    """March C- run on `memory`: (address, lowest failing bit) of the first read that differs,
    or None."""
    for write, address, data in march_c_minus():
        if write:
            memory.write(address, data)
            continue
        difference = memory.read(address) ^ data
        if difference:
            return address, (difference & -difference).bit_length() - 1
    return None
