# March C- self-test controller

`march_bist` (rtl/march_bist.sv) tests the macro through its own pins. It runs march C- over a
solid background (0x0000) and then a checkerboard (0x5555 on even words, 0xAAAA on odd words):

    up w0; up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up r0

where 0 is the background and 1 its complement. That is 160 operations a background, 320 in all,
one a clock cycle. The controller runs on the macro's CLK and reports done, pass, and the address
and lowest bit of the first read that differed.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | the macro's CLK |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a march when high and the controller is idle |
| ret | input | the macro's RET, asynchronous |
| q[15:0] | input | the macro's Q |
| en, we, a[3:0], d[15:0] | output | the macro's EN, WE, A and D |
| busy | output | a march is running |
| done | output | the march has ended; held until start falls |
| pass | output | with done: every read matched |
| fail_addr[3:0], fail_bit[3:0] | output | with done and not pass: the first failing read's address and its lowest failing bit |
| WAKE_CYCLES | parameter | cycles to wait after RET falls (default 12) |

## Operation

The operation is issued from an output register (stage 0), which the macro samples at the next
CLK rise (stage 1). Q of a read is taken at the edge after that (stage 2) and compared at stage 3.
Q is captured only from a read in flight, so nothing depends on Q before the first read after
reset or waking, when the macro's Q is undefined.

## Retention

RET passes a three-flop synchroniser that resets to 1, so the controller leaves reset as if in
retention. EN is also gated by RET as it arrives, so EN is never high while RET is high. An
operation is lost if RET was high at the edge that sampled it, and a read is also lost if RET was
high at the edge that took its Q, because isolation forces Q to 0. At stage 3 a lost operation
sends the march back to it, and the later operations in flight are issued again. The cells keep
their data through retention, so the march resumes where it stopped. After RET falls the
controller waits WAKE_CYCLES cycles, so the first EN sampled by the macro comes WAKE_CYCLES + 3
periods after RET falls: 150 ns (t_wake) at 100 MHz and more in LOW. RET must stay high for at
least three cycles. Shorter pulses and RET changing right at a CLK edge are not covered
(signoff/pending: bist_ret_timing).

## Verification

| bench | what it runs | figures |
|---|---|---|
| bist_sim (benches/bist_sim.py, benches/bist_march_tb.py) | cocotb in Icarus around the macro model (model/macro.py) with Q after t_access, Q at 0 in retention and undefined after waking | failures, checks |
| bist_reset (benches/bist_reset.py, benches/bist_reset.sv) | reset held with every input at x, RET falling after reset, the march started; every output bit sampled for 400 cycles | unknown_bits, checked_bits |
| bist_flow (flow/run.sh) | the kit's stock OpenROAD flow, slow and fast Liberty corners, 10 ns clock; timing at each corner alone with a 5% derate | setup_slack_ns, hold_slack_ns, violations |

bist_sim's cases are a clean memory in FAST and in LOW, one case each of stuck-at 0 and 1, rising
and falling transition, inversion, idempotent and state coupling, and an address alias, each
found at the address and bit that a Python march C- over the faulty model gives, and RET pulses
in the middle of a march on a clean memory and on a coupling fault (no EN while RET is high, no
access sooner than t_wake after it falls, the march still passes or still finds the fault).

The flow constrains Q as valid 3.5 ns after the edge and the macro's input hold as 0.6 ns after
the edge, an estimate from the latch pulse (doc/control.md) that no simulation backs
(signoff/pending: pin_hold). Most of the hold-repair buffers serve that constraint.

## Figures

From `signoff sim signoff/westandby.toml BENCH --corner tt` (development runs, the committed RTL):

| figure | value |
|---|---|
| bist_sim | 13 cases, 111 checks, 0 failures |
| bist_reset | 0 unknown of 13200 output bits sampled |
| setup slack, slow / fast corner | 2.901 / 4.635 ns |
| hold slack, slow / fast corner | 0.121 / 0.063 ns |
| violations after detailed routing | 0 |
| cells after synthesis | 430, 8397 um2 |
| cells after the flow | 598 in 11151 um2 (103 flops, 170 repair buffers, 30 clock-tree cells), 55% of a 20207 um2 core |
| flow wall time | 98-121 s on two cores |

The planted fault tests/faults/bist_read_lost_in_ret.patch drops the second condition for a lost
read. bist_sim then reports one failure (the retention case on a clean memory).
