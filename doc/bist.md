# March C- self-test controller

`march_bist` (rtl/march_bist.sv) tests the macro through its own pins. It runs march C- over a
solid background (0x0000) and then a checkerboard (0x5555 on even words, 0xAAAA on odd words):

    up w0; up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up r0

where 0 is the background and 1 its complement. That is 160 operations a background, 320 in all,
one a clock cycle except that a write waits three cycles after a read, so a march takes 578
cycles. The controller runs on the macro's CLK and reports done, pass, and the address and lowest
bit of the first read that differed.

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
CLK rise (stage 1). Q of a read is taken at the edge after that (stage 2) and compared at stage 3,
and the operation retires at stage 4, where a read that differed is recorded. Q is captured only
from a read in flight, so nothing depends on Q before the first read after reset or waking, when
the macro's Q is undefined.

## Retention

RET is caught by a flop that RET or reset sets at once and that the first CLK rise finding RET
low clears, followed by two synchroniser flops (ret_s2 and ret_s3). A pulse that no CLK rise finds
high is therefore seen as well. All three flops are set in reset, so the controller leaves reset
as if in retention. EN is low while RET is high and while any of the three flops is set. It is
therefore never high in retention, and no operation that was in flight when RET rose reaches the
macro after RET falls.

While ret_s3 is high, any operation in flight may have been cut. The march then goes back to the
oldest one, the pipeline is emptied, and nothing is issued until RET has been low for
WAKE_CYCLES cycles. The first EN sampled by the macro comes at least WAKE_CYCLES + 4 periods
after RET falls, which is 160 ns at 100 MHz against t_wake (150 ns), and more in LOW. The cells
keep their data through retention, so the march resumes where it stopped.

At stages 2, 3 and 4 of an operation, ret_s3 tells whether RET came in the cycle before its
sampling edge, in the cycle before its Q edge and in the cycle after that edge. A read retires
only when all three were clear. A read whose Q isolation forced to 0 is thus replayed and not
compared, even when RET rose at the very edge that took Q.

Near a CLK rise the macro and the catcher can take RET at different edges. The macro cancels an
access whose edge comes up to about 1 ns before RET rises (doc/datasheet.md, RET against CLK),
and clock skew can move either one. The macro may then have run up to two operations beyond the
oldest one in flight, and these run again in the replay. A repeated write stores the same data
and a repeated read changes nothing, but a replayed read must not find a word that one of those
operations wrote. A write is therefore issued no sooner than three cycles after a read. With
this the controller needs no assumption on where in the cycle RET changes.

The RET timing covered is a RET high time of at least one CLK period, rising and falling at any
point of the cycle, on a CLK rise included, with RET low between pulses for one cycle or more, in
FAST and in LOW. Shorter pulses (down to 0.3 ns) pass bist_sim around the macro model too. They
are not part of the rating, because neither the catcher's minimum pulse width nor the macro's
own response to them is checked.

## Verification

| bench | what it runs | figures |
|---|---|---|
| bist_sim (benches/bist_sim.py, benches/bist_march_tb.py) | cocotb in Icarus around the macro model (model/macro.py) with Q after t_access, Q at 0 in retention and undefined after waking | failures, checks |
| bist_reset (benches/bist_reset.py, benches/bist_reset.sv) | reset held with every input at x, RET falling after reset, the march started and run to its end; every output bit sampled for 700 cycles | unknown_bits, checked_bits |
| bist_flow (flow/run.sh) | the kit's stock OpenROAD flow, slow and fast Liberty corners, 10 ns clock; timing at each corner alone with a 5% derate | setup_slack_ns, hold_slack_ns, violations |

bist_sim's cases are a clean memory in FAST and in LOW, one case each of stuck-at 0 and 1, rising
and falling transition, inversion, idempotent and state coupling, and an address alias, each
found at the address and bit that a Python march C- over the faulty model gives, and marches
with RET pulses. In each of these no EN may be high while RET is high and no access may come
sooner than t_wake after RET falls, and the march must still pass or still find the fault at its
address and bit. The RET cases are listed below.

| case | RET pulses during the march |
|---|---|
| ret_clean, ret_coupling, low_stuck_at | four pulses of 25 to 100 cycles (one of 15 cycles in LOW), clean memory, coupling fault, stuck-at fault |
| ret_one_cycle, ret_two_cycles | six pulses of one cycle, six of two, rising 0.2 to 9.8 ns after an edge |
| ret_three_to_six | pulses of three, four, five and six cycles |
| ret_at_edge | rise and fall on CLK rises, driven before the edge (the edge sees the new level) or after it, in all four pairings |
| ret_disagree | the macro and the controller's flops take a change on a CLK rise at different edges, either way round, and the macro cancels an access whose edge came 0.5 ns before RET rose, or runs one although RET rose 0.2 ns before its edge |
| ret_shorter | pulses of 5, 1, 9.6 and 0.3 ns, all but one between two edges |
| ret_trains | pulses of one and two cycles with RET low between them for one, two or three cycles, or for 15 and 16 cycles, near the end of the wake count |
| low_ret_one_cycle, low_ret_two_cycles, low_ret_at_edge, low_ret_disagree, low_ret_trains | the same in LOW, times scaled to the 40 ns period |
| ret_short_stuck_at, ret_short_coupling | short pulses around the reads of a stuck-at cell and on a coupling fault, each still found at its address and bit |
| ret_sweep, low_ret_sweep | one pulse a march, 126 marches each in FAST and LOW, rising on each of the seven edges after a read in the four orders above and between them, one and two cycles wide |

The flow constrains Q as valid 3.5 ns after the edge and the macro's input hold as 0.6 ns after
the edge, the latches' window at tt. At the slow corner an input change made later than 0.6 ns
after the edge is still taken, so the controller's output hold is shown against the macro at tt
only (signoff/pending: pin_hold). Most of the hold-repair buffers serve that constraint.

## Figures

From `signoff sim signoff/westandby.toml BENCH --corner tt --out build/bs` on branch bist-ret at
0e6451e (development runs):

| figure | value |
|---|---|
| bist_sim | 29 cases, 1979 checks, 0 failures |
| bist_reset | 0 unknown of 23100 output bits sampled |
| setup slack, slow / fast corner | 2.833 / 4.601 ns |
| hold slack, slow / fast corner | 0.216 / 0.085 ns |
| violations after detailed routing | 0 |
| cells after synthesis | 498, 9287 um2 |
| cells after the flow | 646 in 11843 um2 (109 flops, 173 repair buffers, 24 clock-tree cells), 53% of a 22361 um2 core |
| flow wall time | 112 s on two cores |

The planted fault tests/faults/bist_read_lost_in_ret.patch retires a read whether or not ret_s3
is high at stage 4, so a read whose Q was forced to 0 at the edge that took it is compared.
bist_sim then reports 28 failures, in ret_at_edge, ret_disagree, their LOW cases and both sweeps
(the same bist_sim run on a clone of 0e6451e with the patch applied).
