## cell8t

- **The first-cut cell leaked 2.35 nA at ff, 1.32 V, 85 C, against a budget of 1.6 nA.**
  - Cause: the cell took the kit's rule that minimum length is least leaky for every device. That
    holds only for the lv NMOS. The lv PMOS at L = 0.13 um is the leakiest in the sweep
    (4.3 nA/um, against 0.33 nA/um at L = 0.5). The 0.15 um NMOS also leak more per device than
    0.2 um ones (a narrow-width effect: 0.53 against 0.43 nA).
  - Fix: both PMOS at 0.15/0.50, and NR, AR and AW at 0.20/0.13. The cell now leaks 1.54 nA
    (`make ioff`, doc/ioff.md).
- **With NL = 0.40 um, Q rose 182 mV in a read at ff, 1.32 V, 85 C (limit 200 mV).**
  - This was the static rise with BLL held at VDD.
  - Cause: a beta ratio of 2 with the 0.2 um access device. The rise grows with supply.
  - Fix: NL = 0.50 um (ratio 2.5). The rise is now 151 mV; the cost is 0.03 nA in the Q = 0
    state.
- **The kit's .spiceinit, copied into a run folder, loaded no OSDI models.**
  - The simulations stopped with "Unknown model type psp103va".
  - Cause: that .spiceinit builds its paths from $PDK, and the shell's PDK named another of the machine's kits.
  - Fix: benches and make targets write their own .spiceinit with the ihp-sg13g2 OSDI paths
    spelled out.

## rowdec and sae_delay

- **In the first rowdec_check run 12 of the 16 WL1 rose on every access, and the addressed row's WL1 did not.**
  - Cause: wl_driver named its NAND2 output `selb` beside the input port `SELB`. SPICE names are
    case-insensitive, so the NAND2 output was shorted to one of its own inputs and pulled the
    predecoded lines to mid-rail.
  - Fix: the internal net is `nsel`. rowdec_check now counts the WL1 and WL2 that rise in each
    access; it finds exactly the addressed row at every corner run, with WL2 only in writes.
- **In the first sae_delay draft, DONE rose 57 ps before SAE (tt, 1.2 V), and the FAST tap took 0.91 ns.**
  - That order would end the access before the sense amp had fired.
  - Cause: SAE went through o21ai_1 into inv_8. The o21ai's weak output and the inv_8's large
    input took 0.28 ns. DONE went through dlygate4sd1_1, which is only 0.14 ns.
  - Fix: tap = nand2_1 of the two stage nodes. SAE = nand2_2(tap, RD) into inv_8. DONE =
    dlygate4sd3_1 and buf_1 after tap. SAE -> DONE is now 0.26 ns at tt 1.2 V.

- **The read access at ss 1.08 V 85 C was 4.38 ns against a 3.5 ns limit.**
  - Split from a probed macro_access_fast run (gear, default trtol, the first-cut design): CLK to
    P 0.34 ns, P to BUSY 0.64, BUSY to ACT 0.92, ACT to WL1 0.37, DWL to SAE 1.16, SAE to the
    amplifier's output 0.72, output to Q 0.20. BLL had swung 1.04 V of 1.08 V at SAE.
  - Cause: the FAST tap's 25 fF capacitor gave four times the swing that a read needs, and the
    dummy decode held ACT 0.8 ns past the settled row select (a delay gate and an extra AND2).
  - Fix: no capacitor on the FAST stage (DWL to SAE 0.47 ns at ss, BLL swing 0.7 V, read_mc),
    and a dummy decode of a NAND2 and an inverter. With the new sense amplifier the access is
    3.31 ns at ss 1.08 V 0 C (macro_access_fast, trapezoidal, trtol=1).

## whole macro (benches and simulation)

- **A whole-macro run stopped with 'timestep too small' during the VDD ramp.**
  - Seen with the largest step at 1, 2 and 5 ns (tt, macro_access_fast deck): at 55-64 ns into
    the ramp, or at the header's second-stage turn-on about 130 ns after RET falls; ngspice named
    the bench's CLK buffer node, and raising itl4 to 100 did not help.
  - Cause: not found; the failures sit where the always-on sequencer and the VDDP domain settle
    while the step has grown after a quiet stretch.
  - Fix: the largest step is 0.5 ns in every whole-macro bench (every such run so far completed);
    macro_ret keeps 0.5 ns only through its ramp, wake-ups and accesses (a bench-only PWL with a
    corner every 0.5 ns, connected to nothing in the macro) and lets the step grow to 200 ns in
    the RET holds.
- **The first whole-macro runs were far too slow for CI.**
  - macro_access_fast (8 accesses after a 1.2 us ramp and wake) took 18.7 min single-threaded at
    tt; macro_fast and macro_low (64 accesses) had not finished after 40 min and were stopped by
    signoff's time-out.
  - Cause: 4,235 PSP devices (about 30 ms per Newton iteration), about 300 time points and four
    iterations per access, reltol = 1e-4 (1.55 times the iterations of the default on the same
    deck: 456 s against 295 s for 1.2 us), and a 1.2 us ramp and wake stepped at 0.5 ns.
  - Fix: the default reltol (1e-3) with gear; the ramp and wake cut to 0.55 us (RET falls at
    150 ns, t_wake 0.4 us); the reference column's sixteen dummy cells reduced to the two access
    devices of each that touch DBL (128 devices to 2 multi-finger ones). The remaining levers
    are in README.md (CI time).
- **The bench decks took their figures from measures that print nothing in a .control block.**
  - .meas lines outside .control with {vdd} in them printed their values but left no vectors, so
    the control block's arithmetic failed.
  - Fix: the decks measure inside .control, take the supply from v(vdd) and compare vectors
    there (`let ok = ok + (x gt 0.7*vddv)`).
- **macro_fast at ss, 1.08 V stopped with 'timestep too small' at 338 ns, with the 0.5 ns step.**
  - Seen in CI's run: the same node named (the bench's CLK buffer), about 190 ns after RET falls,
    where the header's second stage turns on at the slow corner.
  - Cause: not found yet. Not mended: the row func_fast stands in signoff/pending with this
    reason. Next: a slower, staged turn-on of the large header (its gate ramped through a
    resistive pull-down), and a run with the step halved around the turn-on to see whether the
    stop is numerical or a real fast event.

- **Every whole-macro deck stopped with 'timestep too small' at 75.2 ns, in the VDD ramp.**
  - Seen at ss 1.08 V 0 C on macro_access_fast once the largest step was stated as
    `tran 0.5n T 0 0.5n` and the decks took KLU; then on the first-cut design too, and with the
    sparse solver, gmin = 1e-10, itl4 = 50, looser abstol and vntol, reltol = 1e-4 and rshunt. A
    200 ns ramp moved the stop to 143 ns, the same VDD (0.77-0.81 V). ngspice named the bench's
    CLK buffer node each time.
  - Cause: the 256 cells settle together at that supply (every Q falling, every QB rising, at the
    same instant), and ngspice's gear method fails to converge there.
  - Fix: every whole-macro deck integrates with the trapezoidal method. With trtol=1 its access
    time moved 0.42% when trtol and the largest step were halved (1.9327 against 1.9247 ns at tt
    1.2 V), and the run at ss 1.08 V 0 C completes.
- **A larger trtol did not pay.** With trtol=20 on macro_fast at tt, ngspice took 10.8 Newton
  iterations a time point (3.7 at the default) and stopped with 'timestep too small' in the
  twentieth access. The march benches keep the default trtol.
- **A looser charge tolerance did not pay either (CI time, third attempt).**
  - Run alone at tt on the decks as committed, one thread: macro_access_fast at 1.2 V, 0 C took
    255 s for 2,994 time points and 11,088 Newton iterations (757 points and 64 s of them before
    the first CLK, so about 280 points an access). With chgtol = 1e-13 (ten times the default) it
    took 150 s and 6,472 iterations, but t_access read 2.042 against 1.923 ns (6.2% long); with
    1e-12, 32 of its 64 bits read wrong. macro_fast at 1.08 V and macro_low at 0.95 V with 1e-13
    stopped with 'timestep too small' at 174 ns, in the wake.
  - Cause: the error control that sets the step in each access is what keeps the reads right;
    loosening it trades accuracy, not just time.
  - Not mended: the decks keep the default chgtol. What is left is fewer devices (the periphery
    is about half of them) and fewer events an access.
- **Every row in CI did not fit the hour: a march is a whole-macro run that no step control
  loosens safely (CI time, fourth attempt).**
  - Seen on the decks of 7cbdf0d, the extracted column, one thread a run, four to nine runs side
    by side on the 8-core machine (development runs in build/exp/, not kept). macro_low at tt
    0.95 V with trtol=1 (as committed then) read 512 of 512 in 62.2 min beside the others. Its
    17,218 accepted points (5,263 more rejected, 88,014 Newton iterations) lie 29% in the first
    3 ns after each CLK rise (latch pulse, decode, wordlines), 30% from 5 to 10 ns (tap, decision
    or write, precharge), 10% at the CLK fall where the bench changes the inputs, and 25% in the
    idle rest of the 40 ns cycle at the 0.5 ns largest step.
  - Looser step control on the same LOW deck, each stopped with 'timestep too small' 5.5-6.0 ns
    after a CLK rise, where the LOW tap fires: the default trtol with xmu = 0.49 (at 506.0 ns),
    0.45 (785.5 ns), vntol = 1e-5 (345.7 ns), itl4 = 40 (305.7 ns), the sparse solver in place of
    KLU (305.7 ns), gear (305.6 ns), trtol=3 with xmu = 0.49 (385.6 ns), and the kit MIMs replaced
    by plain capacitors without their 55 mohm series resistor (466.0 ns, a diagnostic deck). With
    the run ending at 306 ns the same default deck passed 305.7 ns: where a run stops depends on
    the whole step sequence before it. The default trtol with the largest step at 0.25 ns, with
    reltol = 1e-4, gear with reltol = 1e-4 and trtol=2 had not finished after 31-38 min beside
    the others and were stopped.
  - macro_fast at the default trtol stopped too: at ss 1.08 V at 703.6 ns, 3.6 ns into a read,
    and at tt 1.08 V with xmu = 0.49 at 582.4 ns, 2.4 ns into a read, where SAE fires.
  - The retention data passes folded into macro_ret (96 accesses) at ff at the default trtol had
    not finished after 62 min with the step marks through every access, nor after 44 min with the
    marks only through the ramp, the isolation and the wake-ups; the one-pass macro_ret of 7cbdf0d
    at the default trtol with xmu = 0.49 read 256 bits and 0.938 uA, as CI's trtol=1 run did,
    in 24.4 min.
  - Cause: the runs stop where a node ramps slowly while the step grows and a regenerative stage
    (the tap's NAND, the amplifier) then switches within one step; once Newton fails there,
    ngspice cuts the step down to 6e-22 s without converging. Beyond that the cause is not
    found. The cost is the devices (4,224 in the macro, every one a PSP instance with its own
    model card) times the points each access needs, and runs side by side slow each other down:
    the FAST march at tt 1.08 V took 47.2 min beside four to eight others where CI of f215e51
    ran it in 31-36 min.
  - trtol=2 does not pay either. In a clean-clone CI run of 72193bc (stopped after 43 min, one
    development run beside it) five FAST marches at trtol=2 read 512 of 512 with Q held 256 of
    256 and took 39-43 min each, nine runs side by side (the sixth, ss 1.32 V, had not ended when
    the run was stopped); the same march at trtol=1 took 47 min
    beside four to eight others. Its worst read time at tt 1.08 V was 2.6700 ns against 2.6315 ns
    at trtol=1 (1.5% long), so the marches keep trtol=1.
  - The folded macro_ret at trtol=1, with marks only through the ramp, the isolation and the
    wake-ups, had not finished at tt, ss or ff after 42 min, eight runs side by side (stopped to
    free the machine), against 25-27 min for the one-pass run at tt and ss in CI.
  - Fix, as far as it goes: read_mc's largest step went from 5 to 10 ps (within 0.31% on every
    figure, doc/runs/step_check_read_mc.txt); the marches print their worst read time
    (t_read_ns). Not mended: the LOW march and the retention data passes stay out of CI
    (signoff/pending: func_low, ret_data, ci_time).
    What is left is fewer devices in the periphery (ctrl's 22 kit latches of 20 devices each,
    the 36-device write driver in the drawn slice) and runs that share less memory traffic.
- **Why looser step control stops the marches, and what that leaves (CI time, fifth attempt).**
  - Seen on the decks of 76fc676 (development runs in build/exp2 to build/exp4, one thread a run,
    four to nine side by side, not kept). Every stop of the marches at a looser step control has
    the same form: the step is cut to 6.25e-22 s without a converged point, and ngspice names the
    first node of the netlist, whatever switches: xbclk.net1, the inner node of the bench's CLK
    buffer, or clk once that buffer was replaced by a 300 ohm resistor. Before some stops ngspice
    warned of a singular matrix at an inner node of a kit device (the gate node of a PMOS in the
    DONE delay cell, the noise node of an NMOS in a ctrl latch) or at a write driver's node.
  - Tried, each on the LOW march at tt 0.95 V (the default trtol unless said) or the FAST march at
    ss 1.08 V (the default trtol): every pin buffer of the bench replaced by a 300 ohm resistor
    (LOW stopped at 945.5 ns, 5.5 ns after a CLK rise, against 305.7 ns before; FAST at 843.3 ns
    against 703.6 ns); the CLK buffer alone replaced (LOW 945.5 ns); the DONE delay cell
    (sg13g2_dlygate4sd3_1) replaced by two buffers, a diagnostic deck (LOW 345.7 ns, FAST
    483.4 ns); rshunt = 1e12 with the resistors (LOW at trtol=3 505.6 ns, FAST 663.4 ns); itl4 =
    3 and 5 (LOW 305.7 ns); trtol=3 with the resistors (LOW 305.5 ns). The retention data passes at the
    default trtol with xmu = 0.49 stopped at ss at 323.2 ns, in the first writes.
  - Cause, as far as the source of ngspice read here goes (imr/ngspice: src/osdi/osdiload.c,
    src/spicelib/analysis/dctran.c, src/maths/ni/niiter.c, stored versions, not checked against
    ngspice-45's): a device loaded through OSDI, as every kit MOS (PSP) and rhigh (r3_cmc) is,
    takes its terminal voltages from the last Newton iterate, and after a Newton failure the
    transient cuts the step by eight and starts the next solve from that same failed iterate;
    the built-in devices predict their voltages from the stored states instead. Once one solve
    diverges at a large step (a regenerative stage switching inside one step: the LOW tap's
    NAND, a write's end, the amplifiers), every retry starts from the diverged point, and a
    whole solution gone bad would explain why the first node in the netlist is the one named.
    No run showed the bad values themselves, and no option of ngspice (node damping acts only in
    the operating point) restarts Newton from the last accepted point.
  - Also tried, for the memory traffic of runs side by side: transparent huge pages for ngspice's
    heap (GLIBC_TUNABLES=glibc.malloc.hugetlb=1), two runs of macro_access_fast at tt each way,
    eight runs side by side: 998 and 1042 s of CPU against 1019 and 1022 s without; no gain.
  - What paid: the retention decks print no timing figure, and at trtol=2 read the same bits,
    leakage and settled levels as at trtol=1 (`make step-check-ret`, doc/runs/step_check_ret.txt;
    at tt and ff too in development runs: leak_ua 0.0998898 against 0.0998896 uA at tt, 0.938310
    against 0.938311 uA at ff, CI of 8cd8e55 the trtol=1 side).
  - Not mended: the marches keep trtol=1 (the FAST march's read time moves 1.5% at trtol=2) and
    the LOW march stays out of CI (signoff/pending: func_low, ci_time). The retention data passes
    ran in CI once as the project's own row ret_data (CI of 95110bc, twice the cores as jobs):
    256 of 256 at every corner, but signoff starts the project's rows after the locked ones, so
    they started 25 min in and ended 11 min after the last march, and CI took 6418 s (107.0 min)
    and 751.7 CPU-minutes. They are left out again (signoff/pending: ret_data); started with the
    marches, they would cost some 150 CPU-minutes of CI's.
- **What the looser runs stop on: a solution gone NaN at a latch (CI time, sixth attempt).**
  - Seen on macro_low at tt 0.95 V at the default trtol (the decks of 15240ee, development runs
    in build/x1, one thread a run, not kept). With `set ngdebug` ngspice warns that node
    xbclk.net1 is nan before it stops: the first node of the netlist is named because the whole
    solution is NaN. itl4 = 50 and 200 and the Sparse solver in place of KLU stop at the same
    305.73 ns; trtol = 3 stops at 705.6 ns, and the FAST march at ss 1.08 V at the default trtol
    with itl4 = 50 at 703.6 ns, as before.
  - Traced with a preload library of the development runs (outside the repository, not kept)
    that wraps the eval of the kit's PSP and r3_cmc OSDI models and prints the instance, time and
    node voltages of the first eval that raises an invalid operation, and of the first whose
    terminals leave 10 V. In the step from 305.73 to 306.23 ns, the largest step of 0.5 ns, the
    LOW tap has fired DONE and the busy latch is being reset. After some 17 Newton iterations at
    that time point the iterates of the busy latch's NOR gates (ctrl, Xb2 and Xc1) stand at
    -12 V, and a few iterations later nodes across the macro stand at -5e7 V, where PSP's eval
    takes the square root of a negative number (column 15's amplifier, the first instance it
    evaluates). No invalid operation came before it in the run.
  - Cause: a latch regenerates inside one large step, and Newton, with no voltage limiting in
    the kit's PSP (its Verilog-A sources in libs.tech/verilog-a/psp103 hold no $limit), runs
    away. The NaN then stays, because a rejected step restarts Newton from the last iterate
    (ngspice's dctran.c and niiter.c, read in imr/ngspice), which the OSDI devices read. Any
    latch of the macro can do this (the 22 input latches, the busy latch, the amplifiers), so
    the step control must keep every regeneration to several steps. trtol = 1 does, in every run
    made so far.
  - Not mended: ngspice has no option that limits a Newton update in a transient, and the
    kit's models are not the project's. The marches keep trtol = 1, and CI cannot hold every
    row (signoff/pending: ci_time, func_low, ret_data).
- **The FAST march reads slower than the access bench.** With its worst read time printed
  (t_read_ns), macro_fast at ss 1.08 V 0 C gives 3.525 ns CLK to Q in CI of 8cd8e55, where
  macro_access_fast, reading row 15 with solid words, gives 3.457 ns and meets 3.5 ns. Read from
  that run's measures (its run.log): the eight slowest reads, 3.501-3.525 ns, are all in the
  march's last element, reads of the inverse checkerboard at rows 7, 11, 3, 5, 6, 2, 1 and 10,
  each straight after the read of the row above, and their slowest bit is Q1 or Q0; the read of
  row 15 in the same element is not among them. Cause: not probed (the data pattern, the row or
  the bit). Not mended: signoff/pending (t_read) keeps it for the access work with wire loads.
- **In retention PCB was not clamped.** PCB comes from a buf_4 on VDDP, and the clamp on ISO sat
  one stage earlier. With VDDP collapsed the buffer holds nothing: in the VDD ramp PCB rose to
  0.24 V while VDDP sat at 0.11 V. Fix: an NMOS on ISO from PCB itself to VSS in ctrl.

- **An access ended with the precharge on before the wordlines were off (design review G2).**
  - Seen in macro_order on the decks of 15240ee at ss 1.08 V 0 C (development run, not kept):
    after a write PCB left 90% of VDD 395 ps before WEN was below 10%, and WEN left 90% 221 ps
    before the wordlines were below 10%; after a read PCB left 90% 501 ps before WL1 was below
    10%.
  - Cause: PCB and WEN were timed from BUSY two gate delays after its fall, while the wordlines
    follow ACT through the row drivers' three-stage ACTB taper and the wordline drivers.
  - Fix (1dfc759): PCBR falls only once BUSY and the dummy wordline are both low, WEN follows four
    gate delays later, and PCB falls only once WEN, delayed by two inverters, is low too.
    macro_order's three rows judge the order at every corner. Taking two inverter inputs off BUSY
    also shortened the read access at ss 1.08 V 0 C from 3.457 to 3.361 ns (development run).

## header and retseq

- **At ss 1.08 V every whole-macro run stopped where the header's large stage turned on (F1).**
  - Cause: ISO's fast edge turned 48 um of PMOS on in about 0.1 ns into a VDDP at 0.55-0.62 VDD,
    and released the control's reset at the same moment.
  - Fix: the large stage has its own gate, pulled down by a weak NMOS (0.15/2 um) against a 55 fF
    Miller capacitor to VDDP, so the inrush stays at 0.43-1.63 mA (wake, seven corners); ISO
    waits for a replica timer of that ramp.
- **The first gate logic for the header raised its off-current from 0.0248 to 0.0390 uA** (ff
  1.32 V 85 C, block level). Cause: a kit nand2_1, whose 1.12 um PMOS at L = 0.13 um sit off
  through retention. Fix: a NAND with 0.3/0.5 um PMOS and a stacked pull-down (0.0255 uA).
- **ISO was released with VDDP at only 88-93% of VDD when VDDP started high.** In retention VDDP
  floats up to 0.7 V at ss, so a timer started by the VDDP detector ran from the wrong point.
  Fix: the timer starts from the fall of S and covers the whole ramp from VDDP = 0; the detector
  stays as a second condition.
- **The first recorded ret-edge sweep gave tret in seconds.** `make ret-edge` passed the steps as
  -0.3, 0.3 and so on, which the deck takes as seconds: RET then rose long before the write or never
  within the run, and the case at -0.3 read all zeros. Fix: the steps are written in seconds
  (-3e-10 to 2e-9), as the deck expects; the sweep was run again.
- **A `.param tret=0` in ret_edge.sp overrode the run's value,** because signoff writes its
  .param lines before and after the deck. The deck now takes tret only from the run.

## column, refcol and blr_bias

- **The first sense amplifier did not decide at ss 0.95 V within 0.5 ns of SAE (read_ok 0).**
  - Seen in column_read.
  - Cause: with the input switches open, the input-pair gates hold only their own capacitance. As
    the tail pulls the common source down, the gates follow it, from about 0.95 V to 0.45 V at
    tt 0.95 V. The pair is then left near threshold, and the latch, with its 0.13 um NMOS, is
    slow at 0.95 V.
  - Fix, in two parts:
    - Latch NMOS lengthened to 0.30 um. The lv threshold falls with length: 6x the current at
      0.4 V drive at tt, 20x at ss.
    - Kit MIM "lift" capacitors from the held gates to CKD, a copy of the tail clock two stages
      later. They give the gates back what the common source takes.
  - The column now reads at every corner run. The sense time is 0.61 ns at ss 1.08 V and 0.92 ns
    at ss 0.95 V.
- **The lift capacitors driven from CK itself raised the offset to about 25 mV sigma.**
  - 6 of 40 samples fell outside +-40 mV (tt 1.2 V).
  - Cause: CK rises before the tail conducts, and the common source floats. The capacitors lifted
    the gates and the source together, 0.3-0.4 V above the sampled level, past the switches'
    threshold.
  - Fix: drive them from CKD, after the source has started to fall. The offset is now 9.45 mV
    sigma at tt 1.2 V.
- **A NAND SR latch on the StrongARM outputs made a state-dependent offset of more than 40 mV.**
  - A ramp test read 0 with IN 42 mV above REF, because the latch still held 0.
  - Cause: the NAND whose output is low holds an inverted channel under the Xp (or Xn) gate, and
    the other does not. The node of the held side carried about 0.8 fF more and discharged later.
  - Fix: inverters on Xp and Xn (equal loads whatever is held) feed an SR latch of two NOR2. The
    hysteresis is now 1-3 mV at tt and ff.
- **DBL rose 120 mV as SAE rose, leaving a reference of 42 mV (tt 0.95 V).**
  - Cause: the sixteen input switches (0.5 um wide, at first) on DBL inject their gate charge as
    SAE rises. A switch on BLL injects as much onto a seventh of the capacitance. The lifts that
    followed (CK-driven lift capacitors turning the switches back on) added to it.
  - Fix: minimum switches (0.15/0.13), CKD-driven lift, and CREF sized for the reference that the
    amplifiers take at SAE. The step before SAE is 98-147 mV; the reference at SAE is 79-124 mV.
- **Sense-amplifier offset at ff 1.32 V is 13.1 mV sigma, above the 12 mV target. Not mended.**
  - Runs: 40 samples, against 6.8-10.0 mV at the other corners run.
  - Cause: the latch NMOS dominates (15.9 mV with their mismatch alone). With the gates lifted,
    the pair's integration gain at high VDD is low.
  - Tried without success: tail 1 and 4 um, pair 3.0/0.45, pair 4.0/0.30, latch NMOS 2.0/0.5.
  - Kept as an open item. The read-1 margin there is 146 mV, which is 11 sigma.

## sense amplifier, second design

The first design above was replaced: its isolated pair gates floated through the decision (F3).

- **With the pair gates straight on the lines, REF dipped 457 mV and IN 242 mV at SAE** (tt
  1.2 V), so IN 100 mV below REF read 1. Cause: each amplifier puts the same gate charge on
  unequal capacitance, a seventh of DBL against a whole BLL. Fix: CBALANCE, a MIM of about 11 fF
  from REF to VSS in each amplifier.
- **PMOS setters straight on the latch nodes gave 15 mV of state-dependent hysteresis.** The
  setter whose drain already held its state carried more gate capacitance. Fix: inverters on
  both latch nodes drive NMOS setters.
- **A triode-input (Lewis-Gray) variant kicked under 5 mV but decided on its own latch
  asymmetry,** not on the input, at +-20 mV. Dropped.
- **The first sizing had an offset of 18-24 mV sigma** (8 samples). Cause: with BLL and DBL near
  VDD the pair runs at high overdrive and gives almost no gain before the latch NMOS switch on, so
  their mismatch reaches the input nearly one to one (9.4 mV per 10 mV at tt). A weaker tail, a
  longer pair and a short latch NMOS did not help. Fix: area, pair 8.0/0.30 and latch NMOS
  4.0/0.30: 6.4-11.2 mV sigma over 40 samples at every corner.
- **The larger pair loads DBL,** and the reference step at ss 0.95 V fell from 78 to 61 mV. Fix:
  CREF 4.2 x 4.2 um.
- **Not mended:** the decision takes 518 ps at ss 1.08 V 0 C against a 0.25 ns budget (the access
  still meets its limit), and at ss 0.95 V every offset sample shows about 60 mV of hysteresis,
  cause not found (signoff/pending).

## column slice layout

- **Magic's ntap and ptap types broke the cell's extraction.** `ntap` writes nBuLay (32/0) under
  the whole NWell: the deck flagged NBL.a and LVS read the well as a pnp area, losing both PMOS.
  `ptap` came out disconnected from the substrate. Fix: every tie is drawn as psd/psc or nsd/nsc.
- **Ties of 0.30 x 0.30 um were too small** (Act.d area, pSD.k area). Fix: 0.40 x 0.53 um
  substrate ties and 0.40 x 0.35 um well ties.
- **The mirrored cell stack failed with a Metal1 VSS rail on the cell edge.** Neighbours' via1s
  came 0.02 um apart (V1.b) and the merged rail needed M1.e space to the wordlines. Fix: VSS on a
  Metal3 line with Metal2 straps, which also made the cell 0.23 um lower (2.54 um pitch).
- **Via pads and diffusion steps near gates in the write driver** gave 56 M1.b, 2 Gat.d and one
  Cnt.e errors. Fix: 0.25 um from a gate to any contact whose strap or via crosses that gate's
  poly contact, and diffusion widened only 0.14 um or more from the next gate.
- **The amplifier's first cut had 19 DRC errors** (via1 end caps, small Metal1 and Metal2 areas,
  a short dummy), and mirrored neighbours met at the VSS vias and tie columns. Fix: end-capped
  via pads, larger pads, full-length dummies, vias and ties moved off the shared edge.
- **Magic's `save build/layout/NAME.mag` renamed the cell to its path.** Fix: each block script
  sets the cell's file path (or saves from inside build/layout).
- **The Q stage's OUT jog left a 0.165 um Metal2 notch** (M2.b) beside its via pad. Fix: the jog
  is as tall as the pad.
- **The read got 0.38-0.48 ns slower once the benches simulated the extracted column.** At ss
  1.08 V, macro_access_fast read t_access 3.791 ns at 0 C and 3.720 ns at 85 C (3.315 and 3.229 ns
  on the schematic), against 3.5 ns. Split at 0 C, reading 1: CLK to WL1 1.99 ns, DWL to SAE
  0.66 ns, SAE to OUT 0.81 ns and OUT to Q 0.29 ns; reading 0 takes 3.38 ns, its OUT falling
  through the 0.6 um reset NMOS in 0.11 ns where a rising OUT waits 0.28 ns for the 0.3 um keeper
  PMOS. Cause: the extraction's wiring, BLL 22 fF against the 8 fF estimated (27 fF before the
  amplifier's BLL track was cut short at its IN contact), the control lines 4.5-6 fF a column
  against 1.25 fF estimated, SO 4.4 fF, and the amplifier's own nodes. The estimates that the
  extraction now holds were taken out of rowdec, westandby_sram and refcol. Attempts, each on
  the extracted netlist of macro_access_fast at ss 0 C with the device sizes edited:
  - CREF 5.0 and 5.6 um: the read-1 margin at SAE rose from 79 to 119 mV but t_access moved
    only to 3.788 and 3.785 ns. The decision is not what is slow.
  - Keeper PMOS 0.8 um and setters 1.2 um, and the Q stage's devices twice as wide (as in
    sg13g2_nor2b_2): 3.570 ns.
  - As above with the FAST tap's replica stack 1.5 times wider: DWL to SAE 0.625 ns, 3.539 ns.
  - The Q stage as a NOR2 on OUTB, which falls first when reading 1: 3.581 ns (reading 0 then
    waits for OUTB to rise).
  - Fix (plan change v5, review V9-V13): the Q stage is a kit NOR2_2 on OUTB, the keeper PMOS
    0.8 um, the setters 1.2 um, the FAST tap's replica at three times the cell's widths. On the
    redrawn and extracted slice: 3.457 ns at 0 C and 3.387 ns at 85 C (dev run of
    macro_access_fast at ss 1.08 V; the emulation on the old extraction had read 3.387 ns at 0 C).
  - The amplifier's drain lanes also differed by 1.6 fF (Di 8.5 fF, 3.7 fF of it to the DIN track
    beside its lane, against Dr 6.9 fF). Fix: DIN over the amplifier on Metal4 and a VSS shield
    mirroring the VDDP track: Di 6.881 fF, Dr 6.935 fF.
- **CI on the extracted slice failed three ways** (clean clone of b3a38ef):
  - macro_ret probed the write driver's gate nodes as v(xdut.xcol0.xwd.dnl); the extracted column
    is flat, its nets named xwd_dnl, so all three runs gave no value after simulating. Fix:
    gen_macro.py writes the flat names (checked on a short run of the CI deck).
  - blr_bias stopped with 'timestep too small' at tt, 426 ns into the VDD ramp (node iso), where
    the 256 cells settle together; with the trapezoidal method alone it stopped at ss, 640 ns.
    Fix: trapezoidal at trtol=1 and bench-only step marks every 0.25 ns through the ramp, as the
    macro benches have: tt, ss and ff complete (dev).
  - The planted cell fault (NL and AR widths swapped in the schematic) no longer moved
    read_disturb: the benches simulate the drawn cell, which keeps its sizes. Fix: the fault
    moved to the column's configuration, where LVS catches it.
- **The wake bench stops at one crossing** (`make crossings`): with ss MOS and the passives at bcs
  (1.08 V, 0 C), ngspice stops with 'timestep too small' at 178 ns, 28 ns after RET falls, at the
  header's turn-on, naming the bench's CLK buffer node, as the first cut's F1 stop did. The same
  bench completes at ss with wcs passives (CI) and at sf, fs and ff_rwcs. Cause not found; not
  mended (signoff/pending: crossings).

## march C- controller and its flow

- **Yosys rejected the first RTL**: its parser stopped with a syntax error on a struct-typed
  function argument and on `return`. Fix: the march position is a flat 9-bit vector and each
  function assigns to its own name.
- **The clock tree's root broke the fanout limit**: with CTS_BUF_DISTANCE = 100 the root drove
  16 leaf buffers against Liberty's limit of 8. Fix: 50 um, with CTS_CLUSTER_SIZE = 8.
- **Routing took 194 s on the platform's tracks**, which miss the cells' grid. Fix: tracks of
  0.48 and 0.42 um on Metal1 to Metal5 and a layer adjustment of 0.3 (flow/make_tracks.tcl,
  flow/fastroute.tcl): the flow takes about 100 s.
- **Short RET pulses failed the march on a clean memory** (design review G6).
  - bist_sim's short-pulse cases on the RTL of 15240ee (`signoff sim signoff/westandby.toml
    bist_sim --corner tt`, with the bench of 0e6451e, development run) gave 446 failures in 1979
    checks. Every case with pulses of one or two cycles, with RET on a CLK edge, with pulses
    shorter than a cycle or with trains, in FAST and in LOW, reported a failing read on a clean
    memory and accesses sooner than t_wake after RET fell. With short pulses the stuck-at fault
    was reported at bit 0 instead of bit 3, and the coupling fault at address 3 bit 0 instead of
    address 9 bit 6. The sweeps failed 119 and 116 of 126 marches. Pulses of three to six cycles
    passed.
  - Cause: EN followed RET alone, so the operations issued before the synchroniser had seen RET
    reached the macro as soon as RET fell, ahead of t_wake and after the operation that RET had
    cut. The replay from that operation then read words that those later writes had changed. A
    pulse that no CLK rise found high was not seen at all.
  - Fix: a catcher flop that RET sets at once ahead of the two synchroniser flops, EN held low
    until the replay has emptied the pipeline, the replay from the oldest operation in flight,
    reads retired one stage later, and a write issued no sooner than three cycles after a read
    (doc/bist.md, Retention). The march takes 578 cycles instead of 320, and bist_sim gives 0
    failures in 1979 checks (0e6451e, development run).

## model and its records

- **The offset at ss 0.95 V did not measure** (sa_offset, 40 samples, dev run for the bit-error
  rate): one sample did not decide within +-100 mV, and the other 39 gave a mean of -12.3 mV
  against +3.8 to +5.0 mV elsewhere. Cause: the bench reads OUTB 1.1 ns after SAE, FAST's
  window, and at 0.95 V 0 C the decision takes longer. Fix: OUTB read 3.1 ns after SAE below
  1.07 V; all 40 samples then decide, sigma 5.89 mV, mean +3.7 mV, hysteresis at most 0.78 mV.
  The rows in CI, at FAST's supplies, keep 1.1 ns.
- **The model read 6.7% high in FAST at tt** in its first form, which started BLL at VDD. Cause:
  the precharge device's gate edge lifts BLL 9-12 mV above VDD as it turns off. Fix: V_pre taken
  from the C_BL run before its current starts; 4.4%.
- **DBL's line across the other columns was typed into three decks** as 65 fF (4.3 fF a column, from
  the slice as first drawn); the slice redrawn for the Q stage carries 4.402 fF, so the decks ran
  1 fF light. Cause: a figure copied from one extraction outlives the layout. Fix:
  benches/dbl_line.inc, written from the extraction by `make dbl-line`, and model_agree compares it
  with its own run's extraction; dV_ref at SAE moved by 0.2% (doc/runs/compare_runs.txt).
