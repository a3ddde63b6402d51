"""Tests of model/macro.py: the behavioural macro and its march C- reference, known answers."""
from model import macro as m


def test_march_has_320_operations_half_reads():
    ops = list(m.march_c_minus())
    assert len(ops) == 320
    assert sum(1 for write, _, _ in ops if not write) == 160
    # the checkerboard pass starts with 0x5555 at address 0 and 0xAAAA at address 1
    assert ops[160:162] == [(True, 0, 0x5555), (True, 1, 0xAAAA)]


def test_clean_memory_passes_and_round_trips():
    memory = m.Memory()
    memory.write(7, 0x1234)
    assert memory.read(7) == 0x1234
    assert m.first_failure(m.Memory()) is None


def test_stuck_at_found_where_march_first_reads_the_other_value():
    # stuck at 0 reads right until the first r1 (up r1 w0, address 5); stuck at 1 fails at once
    assert m.first_failure(m.Memory([m.StuckAt((5, 3), 0)])) == (5, 3)
    assert m.first_failure(m.Memory([m.StuckAt((12, 9), 1)])) == (12, 9)
    # the value held does not follow a write
    memory = m.Memory([m.StuckAt((5, 3), 0)])
    memory.write(5, 0xFFFF)
    assert memory.read(5) == 0xFFF7


def test_transition_fault_blocks_one_direction_only():
    memory = m.Memory([m.Transition((3, 14), rising=True)])
    memory.write(3, 0x0000)
    memory.write(3, 0x4000)
    assert memory.read(3) == 0x0000
    memory = m.Memory([m.Transition((3, 14), rising=False)])
    memory.write(3, 0x4000)
    memory.write(3, 0x0000)
    assert memory.read(3) == 0x4000


def test_inversion_coupling_flips_the_victim_on_the_aggressor_edge():
    memory = m.Memory([m.CouplingInversion((9, 6), (2, 1), rising=True)])
    memory.write(2, 0x0000)
    memory.write(9, 0x0000)
    memory.write(9, 0x0040)
    assert memory.read(2) == 0x0002
    memory.write(9, 0x0000)
    assert memory.read(2) == 0x0002


def test_address_alias_reads_and_writes_the_other_row():
    memory = m.Memory([m.AddressAlias(11, 10)])
    memory.write(10, 0x0F0F)
    assert memory.read(11) == 0x0F0F
    assert m.first_failure(m.Memory([m.AddressAlias(11, 10)])) is not None


def test_pins_q_in_retention_and_after_waking():
    macro = m.Macro(m.Memory())
    assert macro.edge(0.0, en=1, we=1, address=0, data=0xBEEF) is None  # RET high: ignored
    assert macro.accesses == 0
    assert macro.set_ret(10.0, 0) is None                               # Q undefined on waking
    macro.edge(100.0, en=1, we=1, address=0, data=0xBEEF)
    assert macro.early == [100.0]                                       # sooner than t_wake
    assert macro.edge(200.0, en=1, we=0, address=0, data=0) == (200.0 + m.T_ACCESS_FAST, 0xBEEF)
    assert macro.set_ret(300.0, 1) == 0                                 # forced to 0 in RET
