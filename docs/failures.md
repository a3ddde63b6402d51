## cell8t

- **The first-cut cell leaked 2.35 nA at ff, 1.32 V, 85 C, against a budget of 1.6 nA.**
  - Cause: the cell took the kit's rule that minimum length is least leaky for every device. That
    holds only for the lv NMOS. The lv PMOS at L = 0.13 um is the leakiest in the sweep
    (4.3 nA/um, against 0.33 nA/um at L = 0.5). The 0.15 um NMOS also leak more per device than
    0.2 um ones (a narrow-width effect: 0.53 against 0.43 nA).
  - Fix: both PMOS at 0.15/0.50, and NR, AR and AW at 0.20/0.13. The cell now leaks 1.54 nA
    (`make ioff`, docs/ioff.md).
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
