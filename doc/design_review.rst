Design review table
===================

Every finding of the design reviews, with its failing case, severity, fix (or the reason for none),
the test or run that shows it closed, and the result. R1-R9 come from the review of the plan before
any circuit, C1-C4 from the second review of the plan, F1-F8 from the review of the first cut, S1
was found while mending F1, and V1-V8 from the review of plan v4 (the changed sense amplifier,
header turn-on, FAST tap and dummy decode), held by a reviewer given only the specification and
the changed plan. L1 and L2 were found once the drawn column went into every bench, and V9-V13
come from the review of plan change v5 (the amplifier's output and the Q stage), again by a
reviewer given only the specification and the change. P1-P7 are the lesser findings of the plan
review. G1-G10 come from the review of the landed macro (commit 7cbdf0d), which read its netlists,
benches, model and documents and reran its CI.

Each figure in the result column names its run. "CI of X" means `.ci/run` on a clean clone of
commit X (`signoff run` of signoff/column.toml and signoff/westandby.toml), and "CI" alone the
latest such run, that of f215e51, whose figures the README gives: the extracted column with the
other blocks on their schematics. CI of 665a22d ran before the column was drawn, so its figures
are from the schematic. A failing case gives the figures of the run that found it.

.. list-table::
   :header-rows: 1
   :widths: 6 16 18 6 22 18 14

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - R1
     - Sense-amp kickback on the shared DBL
     - any read of 0, tt 1.2 V: sixteen amplifiers kick DBL, one kicks BLL
     - serious
     - first cut: PMOS switches isolating IN and REF. Second design (F3): inputs straight on the pair, CBALANCE on REF so each amplifier's share of DBL equals BLL's own load, and the kick lands alike on both inputs
     - column_read (sixteen amplifiers on DBL, mixed data) at every corner; read_mc with 40 samples at ss in both modes; macro_access_fast/_low read the solid words 0x0000 and 0xFFFF; model_agree prints the BLL and DBL dips with all sixteen amplifiers firing, and the model charges the imbalance to reading 0
     - column_read reads right at every corner and supply; on the extracted column DBL dips 43-103 mV more than BLL as the amplifiers fire (model_agree, reading 1, both modes at tt, ss and ff, `make model-records`, doc/runs/ber_points.csv), which the model charges to reading 0 (doc/model.md) and signoff/pending keeps open (kick_balance); read_mc FAST 40 of 40 at ss (CI); the access benches read 0xFFFF and 0x0000 right at ss 0 and 85 C in both modes (CI)
   * - R2
     - Half-rate DBL collapses in LOW
     - LOW, ss 0.95 V, read 0 with a long tap
     - serious
     - DBL steps a fixed dV_ref by charge sharing from CREF at DWL (refcol)
     - macro_access_low at ss 0.95 V (CI); macro_low at every corner (dev, outside CI); column_read margins; read_mc LOW
     - macro_access_low at ss 0.95 V reads right at 0 and 85 C (9.119 / 8.291 ns, CI); macro_low on the extracted column 512 of 512 at tt, ss and ff, each at 0.95 and 1.05 V (dev, outside CI); read_mc LOW at ss 0.95 V 40 of 40 (worst margins 78.0 mV reading 1, 976.8 mV reading 0, CI); dV_ref at SAE is below the planned 80 mV in LOW (V2)
   * - R3
     - Write-driver gates and Q not isolated in RET
     - macro_ret at ff 1.32 V 85 C with VDDP floating
     - serious
     - ISO / ISOB clamps from VDD on every VDDP-driven gate of a device on a live net; Q = NOR(not OUT, ISO). PCB's own clamp added (finding S1)
     - macro_ret prints VDDP and the write drivers' pull-down gates beside leak_ua
     - macro_ret (CI): at ff 1.32 V 85 C VDDP settles at 56 mV, and the data read back 256 of 256 at every corner. On the schematic (CI of 665a22d) the write drivers' pull-down gates sat at 2 uV at ff, and VDDP at 0.45 and 0.71 V at tt and ss
   * - R4
     - Retention budget on the wrong blocks
     - leak_ret at ff 1.32 V 85 C
     - serious
     - off-current sweep first (make ioff, doc/ioff.md); WL drivers on VDDP with ISO clamps; header two-stacked and sized for average current
     - macro_ret prints the leakage of each block
     - macro_ret (CI of c759f04): ff 1.32 V 85 C 0.939 uA in all (columns 0.578, BLR bias 0.152, reference column 0.129, sequencer 0.055, header 0.025 uA); tt 0.0999 uA (BLR bias 0.086, columns 0.010); ss 0.0534 uA. The columns and the reference column carry the new amplifiers' pair gates on BLL and DBL
   * - R5
     - Writing 1 with a floating BLL; skewed corners
     - write 1 over 0 at sf 0.95 V 0 C
     - serious
     - CMOS write drive on BLL and BLR with the precharge off; SW-SB sized against PR at sf 0.95 V 0 C
     - make crossings-cell (cell_margins at sf, fs, ss, ff); a column write at sf and fs
     - cell: write margin 207.8 mV worst of 40 at sf 0.95 V 0 C (doc/cell.md). The column write at sf and fs is not run: open (signoff/pending: crossings)
   * - R6
     - Write margin taken in the easy direction
     - a BLL-sweep trip reports writing 0 while writing 1 binds
     - serious
     - write margin = the smaller of the BLL and BLR trips, both wordlines high; read SNM in the read condition
     - cell_margins prints both trips; tests/test_margins.py gives unequal trips in both orders
     - writing 1 binds at every corner run; tests pass (make test)
   * - R7
     - Checkerboard alone does not test three address bits
     - rows 2 and 6 aliased by a decoder fault still read 512 of 512
     - serious
     - march order: up w(P); up (r P, w not P); down r(not P)
     - make alias-run (tests/faults/decoder_alias.patch on a copy, macro_fast at tt 1.2 V), doc/runs/decoder_alias.txt
     - caught: the march read 496 of 512 bits and Q held 248 of 256 (doc/runs/decoder_alias.txt)
   * - R8
     - CI time
     - 23 whole-macro transients at 16-45 min each
     - serious
     - see F5
     - README table of bench times; .ci/run prints its wall time
     - see F5
   * - R9
     - Divider current at the fast corner
     - blr_bias at ff with rhigh at bcs and 85 C
     - serious
     - rhigh divider of at least 13.4 Mohm at typical (15.3 Mohm)
     - blr_bias at every corner (CI)
     - blr_bias (CI): 122.6 nA at ff, 67.3 at tt, 41.6 at ss
   * - C1
     - Retention bench stored only zeros
     - a macro that loses every stored 1 scores 256 of 256
     - serious
     - macro_ret holds all zeros (leakage), then the checkerboard and its inverse, each read back with the first read t_wake after RET falls; bits_ok is the worst pass
     - macro_ret at every corner (CI), row ret_hold; macro_ret_data at every corner, row ret_data, in CI of 95110bc only (`make ret-data`)
     - macro_ret (zeros, CI): 256 of 256 at tt, ss and ff; macro_ret_data (CI of 95110bc): the checkerboard and its inverse each read back 256 of 256 at tt, ss and ff; left out of the configuration since, for time (signoff/pending: ret_data)
   * - C2
     - RET rising close to a CLK edge
     - RET rises within a latch delay of a write's CLK rise
     - serious
     - START = P and EN and not RET; ISO waits for BUSYC; no access starts once RET is high
     - make ret-edge (benches/ret_edge.sp, tret swept across the CLK rise), doc/runs/ret_edge.txt
     - make ret-edge on the extracted column at tt 1.2 V 27 C, ss 1.08 V 0 C and ff 1.32 V 85 C: in the 20 write steps that completed the write either never starts (old word) or completes (new word), edge_ok 1, the four neighbouring rows unchanged, and the 21 read steps leave the data unchanged (doc/runs/ret_edge.txt, control of 66071c8). The boundary lies between 0 and 0.3 ns after the CLK rise at ff, 0.3 and 0.5 ns at tt, 0.5 and 0.7 ns at ss; no mutual-exclusion element
   * - C3
     - Sense amps firing in writes
     - DWL rises in every access; a write would overwrite Q
     - serious
     - SAE = tap AND RD
     - macro_fast row q_hold (256 of 256 bits of Q unchanged by the writes that follow a read)
     - q_hold 256 of 256 in all six macro_fast runs (CI)
   * - C4
     - Retention current averaged before VDDP collapsed
     - the header's off-current reads low while VDDP decays
     - serious
     - leak_ua printed only when C dV/dt on VDDP and BLR_BIAS is under 1% of the limit
     - macro_ret prints vddp_cdvdt_na and blr_cdvdt_na
     - macro_ret (CI): leak_ua printed at tt, ss and ff, so both nets had settled at each; ff 1.32 V 85 C 0.939 uA (R4, CI of c759f04). On the schematic (CI of 665a22d) VDDP's C dV/dt was 11.3 nA at tt and 10.1 nA at ss against the 15 nA bound, BLR_BIAS's under 0.1 nA
   * - F1
     - The slow corner stops at the header's turn-on
     - macro_fast at ss 1.08 V: 'timestep too small' at 338 ns
     - serious
     - the large header stage gets its own gate, pulled down by a weak NMOS against a 55 fF Miller capacitor to VDDP; ISO waits for a replica timer of that ramp (doc/control.md). A second stop at the array's power-up (gear) is mended by the trapezoidal method
     - wake at every corner (CI: wake_ok, t_wake, wake_inrush); the whole-macro runs at ss
     - every whole-macro run at ss completes (CI); wake (CI): right at every corner, t_wake 45.9 / 65.1 / 40.4 ns and peak current 1.40 / 0.91 / 1.63 mA at tt / ss 0 C / ff
   * - F2
     - Read access misses at ss
     - t_access_fast 4.27 ns at ss 1.08 V 85 C
     - serious
     - FAST tap without a capacitor (DWL to SAE 0.47 ns at ss); dummy decode of a NAND2 and an inverter; faster sense amplifier
     - macro_access_fast and macro_access_low at ss 0 and 85 C (CI); the access split from a probed run
     - t_access_fast 3.189 ns (0 C) and 3.135 ns (85 C) at ss 1.08 V; t_access_low 8.792 / 7.959 ns at ss 0.95 V (CI of c759f04; 3.457 / 3.387 and 9.119 / 8.291 ns before the control's changes of 1dfc759 and 66071c8; on the schematic 3.315 / 3.229 and 8.844 / 8.022 ns, CI of 665a22d). No target splits the access along its path yet (G1)
   * - F3
     - The sense amplifier's pair gates float
     - pair gates follow the common source from 0.95 to 0.45 V at tt 0.95 V
     - serious
     - StrongARM with BLL and DBL straight on the pair gates; pair 8.0/0.30 and latch NMOS 4.0/0.30 for the offset; CBALANCE for the kick
     - sa_offset, 40 samples at every corner (CI row sa_offset_sigma); column_read sense_ps; read_mc
     - sa_offset sigma of 40 samples 7.78 mV at tt, 6.36 mV at ss and 11.22 mV at ff (CI); column_read prints the decision time (sense_ps) at every corner (CI, column configuration)
   * - F4
     - Mismatch only on the cell
     - amplifier offset, tap spread and the read under mismatch outside the configuration
     - serious
     - rows of the project's own: sa_offset_sigma (40 samples, every corner) and read_mc_fast / read_mc_low (40 samples, cell, amplifier, DBL and tap together, ss)
     - those rows in CI
     - read_mc_fast 40 of 40 (CI); read_mc_low 40 of 40 (worst margins 78.0 mV reading 1, 976.8 mV reading 0, CI); sa_offset_sigma met at tt, ss and ff (CI)
   * - F5
     - CI does not fit
     - CI took 82 min without the LOW march
     - serious
     - KLU; start-up cut from 550 to 300 ns (t_wake 150 ns); a lighter FAST tap; the retention decks at trtol=2 (`make step-check-ret`); CI starts twice the cores as jobs
     - .ci/run prints its wall and CPU time and each whole-macro run's wall and CPU time; README table of bench times
     - missed: CI of 95110bc with the retention data passes took 6418 s (107.0 min) and 751.7 CPU-minutes; the configuration leaves them out again, as in CI of 8cd8e55 (72.5 min, 555.8 CPU-minutes), over the 60 min budget either way, and the LOW march would add some 430 CPU-minutes (signoff/pending: func_low, ret_data, ci_time)
   * - F6
     - Retention data and RET against CLK untested
     - macro_ret stored only zeros; no bench moved RET across a write's CLK edge
     - serious
     - see C1 and C2
     - macro_ret (CI); make ret-edge
     - see C1 and C2
   * - F7
     - Two document folders
     - doc/ and docs/ both held review material
     - lesser
     - one folder, doc/, with this table in doc/design_review.rst
     - README links
     - docs/ removed; README and Makefile name doc/
   * - F8
     - Design files open with summaries
     - column, ctrl, refcol and the top level began with paragraphs
     - lesser
     - short labels and size reasons in the netlists; the explanations moved to doc/ (control.md, column.md, rowdec.md)
     - none by script; read at the next review
     - column, ctrl, refcol, sae_delay, header, retseq, rowdec and the top level rewritten; the explanations are in doc/column.md, doc/control.md and doc/rowdec.md
   * - S1
     - PCB not clamped in retention (found in this step)
     - VDD ramp at ss 1.08 V: PCB at 0.24 V while VDDP sat at 0.11 V; its clamp was one stage before a VDDP buffer
     - serious
     - an NMOS on ISO from PCB itself to VSS in ctrl
     - macro_ret (CI): data and leakage at every corner
     - macro_ret (CI): data read back right after retention, 256 of 256 at tt, ss and ff
   * - V1
     - Offset referred to the floating lines (review of plan v4)
     - reading 1, LOW at ss 0.95 V: the pair's gate capacitance divides the line signal, so 5 sigma at the line may exceed dV_ref
     - serious
     - none yet: the offset is measured at the amplifier's inputs; read_mc samples the whole chain with real lines
     - read_mc_fast and read_mc_low, 40 samples each (CI)
     - read_mc FAST 40 of 40 at ss 1.08 V (worst margin at SAE 88.7 mV reading 1); LOW 40 of 40 (worst margins 78.0 mV reading 1, 976.8 mV reading 0) (CI); the line-referred offset is not extracted (signoff/pending: sa_line_offset)
   * - V2
     - dV_ref below 80 mV in LOW and scaling with VDD (review of plan v4)
     - LOW, ss 0.95 V: dvref 57-68 mV against the planned 80-120 mV
     - serious
     - none yet: CREF was raised to 4.2 um for the larger pair; a reference that does not scale with VDD is the next lever
     - column_read dvref_mv; read_mc
     - open (signoff/pending: dvref_range)
   * - V3
     - Data-dependent kick on DBL (review of plan v4)
     - reading the solid words 0xFFFF and 0x0000, where all sixteen amplifiers kick alike
     - serious
     - none needed so far: the access benches read exactly those words
     - macro_access_fast and macro_access_low read 0xFFFF and 0x0000 on row 15 at ss, 0 and 85 C (CI)
     - the solid words read right at ss 0 and 85 C in FAST and LOW (CI)
   * - V4
     - Gate current of the pair in retention (review of plan v4)
     - RET at ff 1.32 V 85 C: BLL and DBL at VDD on 32 thin-oxide pair gates with their channels near VDDP
     - serious
     - none: macro_ret meters the columns' current with the kit's models, gate current included where the model has it
     - macro_ret at ff (CI), leak_col_ua
     - the columns' share of the retention current 0.010 uA at tt, and at ff 1.32 V 85 C 0.578 uA of 0.939 uA in all (CI of c759f04); at ss 0.0008 uA on the schematic (CI of 665a22d)
   * - V5
     - Race margin of the trimmed dummy decode (review of plan v4)
     - ACTB falling against the old row's select rising at ff and at the sf/fs crossings; an address at the latch's setup limit
     - lesser
     - none yet (WRB is NAND(ACT, WR), so WL2 is timed by ACT too)
     - the march at ff in CI; the crossings are not run
     - open (signoff/pending: crossings)
   * - V6
     - FAST tap without a capacitor no longer tracks the cell (review of plan v4)
     - sf 1.08 V cold with a 5-sigma weak cell
     - lesser
     - none yet: at ss the swing at SAE is 0.7 V, about three times the need
     - read_mc at ss (40 samples); sf not run
     - open (signoff/pending: crossings)
   * - V7
     - Trapezoidal integration undamped (review of plan v4)
     - long RET holds with large steps; the leakage and settling reading
     - lesser
     - leakage averaged over 99 us and settling judged over the same window; a comparison with gear at the leakage corner is not run
     - macro_ret (CI); make step-check
     - open (signoff/pending: step_check)
   * - V8
     - PCB driven by a VDDP PMOS; stale plan text (review of plan v4)
     - PCB is a live net in RET and its buffer's PMOS sits on VDDP
     - lesser
     - as with the wordline drivers, the VDDP PMOS can only pull toward a collapsed VDDP, and the NMOS clamp on ISO holds the net; PCB's reset value is 0, the clamp's own value, so the two never fight. The plan text on input isolation is superseded by doc/column.md
     - macro_ret (CI)
     - macro_ret (CI): data read back right after retention, 256 of 256 at tt, ss and ff
   * - L1
     - The read slows on the extracted slice (found when the drawn column went into every bench)
     - macro_access_fast at ss 1.08 V: 3.791 ns at 0 C and 3.720 ns at 85 C, against 3.5 ns; reading 1, a rising OUT waited 0.28 ns for the 0.3 um keeper PMOS, then the NOR2B's inverter
     - serious
     - estimates that the extraction now holds taken out of rowdec, westandby_sram and refcol; the amplifier's BLL track cut at its IN contact; plan change v5 (review V9-V13): keeper PMOS 0.8 um, setters 1.2 um, OUTB into a kit NOR2_2 as the Q stage, the FAST tap's replica at three times the cell's widths (doc/failures.md lists the attempts)
     - macro_access_fast at ss 0 and 85 C on the extracted slice (CI)
     - t_access_fast 3.189 ns (0 C) and 3.135 ns (85 C) at ss 1.08 V; t_access_low 8.792 / 7.959 ns at ss 0.95 V (CI of c759f04, extracted column)
   * - L2
     - The drawn amplifier's drain lanes unequal
     - extraction: Di 8.5 fF of wiring (3.7 fF of it to the DIN track beside its lane) against Dr 6.9 fF
     - lesser
     - DIN taken over the amplifier on Metal4; a VSS shield mirrors the VDDP track beside the Di lane
     - signoff extract signoff/column.toml column (`make dbl-line` runs it)
     - Di 6.881 fF, Dr 6.935 fF of wiring in the extraction of this layout
   * - V9
     - Read access not shown at 85 C on the redrawn slice (review of plan change v5)
     - ss 1.08 V 85 C, after redrawing the output stage and the Q stage
     - serious
     - the access benches run at both temperatures on the new extraction
     - macro_access_fast at ss 0 and 85 C (CI)
     - see L1
   * - V10
     - Read-0 margin with a weak cell and the shorter tap (review of plan change v5)
     - sf or ss 1.08 V 0 C, a cell at the low end of its read current
     - serious until shown
     - none in the circuit: the tap is 30 ps shorter and BLL swings about 0.4 V by SAE at ss; read_mc samples the cell, amplifier, DBL and tap together
     - read_mc_fast, 40 samples at ss (CI); read_mc at sf in make crossings
     - read_mc_fast 40 of 40 at ss 1.08 V 0 C, BLL swing reading 0 at least 319.6 mV against dV_ref 69.1-70.1 mV, worst margin0 251.4 mV (CI); the crossings' read_mc at sf and fs is in doc/crossings.md
   * - V11
     - Sixteen amplifiers kick the shared DBL (review of plan change v5)
     - any read of 0; the reviewer was not given CBALANCE
     - lesser
     - no change: CBALANCE (R1) gives each amplifier's share of DBL what BLL carries, so the kick is common mode
     - column_read bll_dip_mv and dbl_dip_mv (CI, column configuration)
     - on the extracted column DBL dips 37-95 mV more than BLL (CBALANCE sized for the schematic's BLL); margin0 at least 278.4 mV (CI of b3a38ef, column configuration); open (signoff/pending: kick_balance)
   * - V12
     - dV_ref can fall to 60 mV (review of plan change v5)
     - ss 0.95 V, ff 85 C bitline leakage while reading 1
     - lesser
     - CREF from 4.2 to 4.6 um for the extracted DBL load; the range stays open (signoff/pending: dvref_range)
     - column_read dvref_mv at every corner (CI, column configuration)
     - dV_ref at SAE 70.7 mV (ss 0.95 V) to 129.8 mV (ff 1.32 V) on the extracted column (CI, column configuration), with margin1 printed beside it at every corner
   * - V13
     - Q after waking is undefined until the first read (review of plan change v5)
     - any corner: RET falls, no read yet; the output latch powered up with VDDP and may hold either value
     - lesser
     - no change: Q is defined only after the first read, as it was before the change; the datasheet says so, and the self-test controller takes Q only from a read in flight
     - doc/datasheet.md (Operation); bist_sim drives a defined wrong word on Q after waking; bist_reset holds Q at x
     - closed: the datasheet states it; bist_sim 0 failures in 1979 checks and bist_reset 0 unknown of 23100 output bits (CI of c759f04)
   * - P1
     - BLR bias: the follower alone gives 0.3-0.45 V at ss 0 C, and only the sink pulls BLR down after writes of 1 (lesser finding of the plan review)
     - ss 0 C after writes of 1
     - lesser
     - BLR_BIAS kept within 0.3-0.7 VDD, a sink above the worst leakage into BLR, settling judged by dV/dt
     - blr_bias at every corner (v_blr_ratio, i_load_na, settle_us)
     - BLR_BIAS / VDD 0.509 (ss) to 0.609 (ff); settling 3.6-7.2 us (CI of d6f4e9d)
   * - P2
     - Power-up: latches left to an operating point (lesser finding)
     - any bench that starts from .op
     - lesser
     - RET held at 1 while VDD ramps; benches start from a ramp, never from an .op of latches
     - every whole-macro deck (benches/gen_macro.py) and blr_bias start from a VDD ramp with RET high
     - all whole-macro runs in CI start from the ramp
   * - P3
     - RET asynchronous: isolation must wait for a running access; SPEED sampled at CLK; datasheet timing (lesser finding)
     - RET rising during an access
     - lesser
     - ISO waits for BUSYC (C2); SPEED latched at CLK; the datasheet gives RET entry and exit
     - make ret-edge at tt, ss and ff; doc/datasheet.md (Timing)
     - every completed step at every corner either leaves the old word or completes the write, and every read leaves the data unchanged (doc/runs/ret_edge.txt; one write step at tt ended by signoff's time limit, G8)
   * - P4
     - Decode glitch on the wordlines (lesser finding)
     - a row select settling after ACT
     - lesser
     - ACT only after the decode settles, through the dummy decode (V5)
     - make rowdec-check; make crossings (rowdec_check at the crossings)
     - DWL after WL1 by 9-18 ps at the crossings (doc/crossings.md); no wordline glitch seen
   * - P5
     - macro_access and macro_power stimulus (lesser finding)
     - a timed read after a read of the same word; power metered with the bench's drivers
     - lesser
     - each timed read follows a read of the opposite word, all 16 Q timed, writes leave Q alone (row q_hold); macro_power meters the macro's VDD over whole cycles with toggling data
     - macro_access_fast, macro_access_low, macro_fast (q_hold), macro_power (CI)
     - q_hold 256 of 256 at every corner; p_active 412.9 uW (CI of c759f04; 446.1 uW in CI of d6f4e9d, before the end of an access was reordered)
   * - P6
     - refcol stays schematic while the slice is extracted (lesser finding)
     - DBL load off by 30%
     - lesser
     - dV_ref sized for the drawn DBL load (CREF 4.6 um, DBLW from the extraction, L1)
     - column_read and model_agree print dV_ref at SAE
     - dV_ref 70.7-129.8 mV on the extracted column (CI, column configuration), outside the planned 80-120 mV (signoff/pending: dvref_range)
   * - P7
     - Header inrush, and the BER model without the cell's read-current spread (lesser finding)
     - wake at every corner; BER from the mean swing alone
     - lesser
     - the header's gate ramped (F1); the model's swing spread is t_tap I_rd / C_BL x sigma_I/I, with sigma_I/I from 40 mismatch samples of the cell (model/swing.py)
     - wake (CI); make model-records (cell_iread, doc/runs/ber_points.csv)
     - i_peak 0.91-1.63 mA (CI of d6f4e9d); sigma_I/I in ber_points.csv
   * - G1
     - The read access passes because the control nets carry no wire (review of the landed macro)
     - t_access_fast 3.457 ns at ss 1.08 V 0 C against 3.5 ns (CI) with no wire load on P, BUSY, ACT, AL0-AL3, SPD, RD, DONE or the Q pins, and the comment on P's buffer counts wire that is not placed; with wire estimates on those nets the control path is slower and the access goes past the limit (the review's deck of ctrl, rowdec and sae_delay)
     - serious
     - open: next work. A floorplan gives every net between blocks its wire estimate, and the control path and the amplifier are made faster until the access meets 3.15 ns (10% margin)
     - macro_access_fast at ss 0 and 85 C with the wire loads; the access split along its path in the README
     - open: t_access_fast 3.189 / 3.135 ns at ss 1.08 V 0 / 85 C (CI of c759f04), still without the floorplan's wire loads (signoff/pending: wire_loads); the busy latch's nor3_2 (66071c8) and two inverter inputs fewer on BUSY (1dfc759) took 0.27 ns off the 3.457 ns of CI of 95110bc
   * - G2
     - A write ends in the wrong order (review of the landed macro)
     - after a write the precharge turns on before the wordlines fall and before the write driver is off, so it fights the driver and then drives BLL alone while both wordlines still connect it to the cell (the review's probe of macro_access_fast at ss 1.08 V 0 C); writing 0 where the cell is slow (sf, low supply, mismatch) this can undo the write. No data was lost in the runs made, all nominal
     - serious
     - ctrl times the end from the dummy wordline: PCBR falls only once BUSY and DWL are both low, WEN follows PCBR four gate delays later, and PCB falls only once WEN, delayed by two inverters, is low too (doc/control.md); BUSY drives two inverter inputs fewer, which shortened the read access
     - macro_order (CI): writes to rows 5 and 15 and reads of both, FAST, whole macro from its wake; rows write_end_wl_wen (wordlines below 10% of VDD before WEN leaves 90%), write_end_wen_pcb (WEN below 10% before PCB leaves 90%) and read_end_wl_pcb (WL1 below 10% before PCB leaves 90%), each above 0 ps at tt, ss and ff; the write row of G10 for its effect
     - closed for the order: in CI of c759f04 the wordlines are below 10% of VDD 327 / 583 / 210 ps before WEN leaves 90%, WEN is below 10% 125 / 259 / 61 ps before PCB leaves 90%, and after a read WL1 is below 10% 231 / 442 / 130 ps before PCB leaves 90%, at tt / ss / ff. The write row of G10 runs outside CI (make write-mc)
   * - G3
     - The model's LOW swing cannot miss (review of the landed macro)
     - in LOW the bitline empties before the tap ends, so model_swing reads 0.31 / 0.37 / 0.17% at tt / ss / ff (CI) whatever the read current; in FAST the model's swing is above the slice's at every corner (doc/model.md, `make model-records`), so its bit-error rates are optimistic
     - serious
     - open: next work. The LOW tap set by the swing the read needs (BLL well short of empty at SAE), and the FAST error found at its cause
     - model_agree in both modes; read_mc_low 40 of 40
     - open (signoff/pending: low_tap)
   * - G4
     - No planted circuit fault shows that a transistor bench can fail (review of the landed macro)
     - the planted circuit faults are caught by LVS (the cell's NL and AR swapped) or by the model only because it fits on the schematic cell while the slice is drawn (AR widened); a slip made in schematic and layout alike, or in a SPICE level above the leaves, is caught by no fault shown
     - serious
     - tests/faults/ctrl_pcb_from_act.patch: ctrl's precharge NOR takes ACT where DWL was meant, a one-net slip in a level above the leaves that no layout check sees
     - its [[fault]] entry in signoff/westandby.toml (fails = spec:read_end_wl_pcb), run in CI
     - caught in CI of c759f04: with the patch read_end_wl_pcb reads -184.7 to -124.6 ps at the three corners (signoff's faults section); the other two faults are caught as before
   * - G5
     - The LOW march and the data passes run outside CI (review of the landed macro)
     - func_low is pending and macro_ret_data runs outside CI, so in CI ret_hold stores only zeros, which Q's isolation forces anyway: a macro that loses stored ones in retention passes CI (case C1 again)
     - serious
     - cheaper whole-macro runs, the data passes in macro_ret, every march in CI. Tried and recorded in doc/failures.md (CI time, fourth attempt): looser step control on the marches (the default trtol, trtol=3 and xmu, vntol, itl4, gear, the sparse solver) stops them where the LOW tap or the amplifier switches, trtol=2 moved the FAST march's read time by 1.5%, and the data passes folded into macro_ret took over 42 min a run; read_mc's largest step went to 10 ps. Fifth attempt (doc/failures.md): the stops at a looser step control all look like one failed Newton solve that every shorter step restarts from (ngspice's OSDI devices take their voltages from the last iterate); the bench's pin buffers, the DONE delay cell, rshunt, itl4 and huge pages changed nothing; the retention decks went to trtol=2; the data passes ran in CI once as their own row, ret_data. Sixth attempt (doc/failures.md): every looser stop is a solution gone NaN, traced to a latch regenerating inside one large step, where Newton runs away with no voltage limiting in the kit's PSP and the NaN stays because a rejected step restarts from the last iterate; itl4 and the solver do not move it, and no ngspice option limits a Newton update in a transient, so the marches keep trtol=1
     - CI: func_low, func_low_0v9, ret_hold (zeros) and the checkerboard and its inverse judged in signoff/westandby.toml; .ci/run's wall and CPU time
     - missed: CI of c759f04 takes 60.5 min and 401.2 CPU-minutes without the LOW march and the data passes; CI of 95110bc judged the checkerboard and its inverse through retention at every corner (row ret_data: 256 of 256 at tt, ss and ff) but took 107.0 min, so the configuration leaves them out; with the LOW march's seven runs and the data passes' three, CI cannot finish inside 90 min on this machine (signoff/pending: func_low, ret_data, ci_time)
   * - G6
     - The controller fails a clean memory when RET is short (review of the landed macro)
     - RET pulses of one or two cycles during the march make the march C- controller fail a memory without a fault (a bench kept outside the project); by reading rtl/march_bist.sv, after a lost operation the controller replays from it although the operations issued after it completed, so a replayed read sees data that a later write changed. bist_sim's short-pulse cases on the RTL of 15240ee found it again, with accesses sooner than t_wake (doc/failures.md)
     - serious
     - a RET catcher, set at once by RET and cleared by the first edge with RET low, before the two-flop synchroniser; EN low until the replay has emptied the pipeline; the replay goes back to the oldest operation in flight; a read retires only once RET over the cycle after its Q edge is known; a write waits three cycles after a read, so that the up to two operations the macro may have run past the replay point (RET at an edge that the macro and the catcher took differently) never change a word that a replayed read returns to (doc/bist.md, Retention)
     - bist_sim with RET pulses of one, two and three to six cycles at several phases, RET on a CLK edge in both orders, the macro and the controller taking a change at different edges, pulses shorter than a cycle and trains, in FAST and LOW, on a clean memory and on a stuck-at and a coupling fault, and a sweep of one pulse over seven edges in each mode: `signoff sim signoff/westandby.toml bist_sim --corner tt` on branch bist-ret at 0e6451e, not yet in CI
     - closed: CI of c759f04 runs the 29 cases, 1979 checks with 0 failures; bist_reset 0 unknown of 23100 bits; the flow's slack 2.833 ns setup, 0.085 ns hold, 0 violations; the planted fault gives 28 failures (doc/bist.md)
   * - G7
     - Figures from runs that no target repeats (review of the landed macro)
     - the LOW march at ss and ff and at 1.05 V, and the data passes, were stated in the README, the datasheet and this table from development runs, while `make low` runs only tt at 0.95 V and doc/runs/ holds no record of them; other figures named a development run or none
     - lesser
     - every figure in the README, the datasheet and this table names a committed run or the make target that makes it; figures that no target repeats were taken out (the access split along its path, the planted faults' margins, model_agree's time in CI), and the wake in LOW is repeated by `make wake-low` (doc/runs/wake_low.txt); the data-pass figures come from the CI run that held them (95110bc), and the LOW march's will once G5 is closed
     - tests/test_doc_runs.py (`make test`): every make target and doc/runs/ or doc/img/ file that the three documents name exists, every row of the README's results table names CI, a make target or a doc/runs/ record, and only the LOW march's rows name runs outside CI and its target
     - the test passes; the data-pass figures come from CI of 95110bc; the LOW march's wait on CI (G5)
   * - G8
     - The datasheet promises RET at any time (review of the landed macro)
     - ret_edge swept eight points across a write only; at ss the boundary lies between 0.5 and 1 ns with no point inside (doc/runs/ret_edge.txt), and RET across a read was never simulated
     - serious
     - sweep RET across a read as well as a write, at every corner, with a step inside ss's boundary
     - make ret-edge (benches/ret_edge.sp and its read variant, tret -0.3, 0, 0.3, 0.5, 0.7, 1 and 2 ns at tt, ss and ff), recorded in doc/runs/ret_edge.txt
     - closed: 41 of 42 steps completed, each with the old word kept or the write completed and the neighbours unchanged; the write's boundary lies between 0 and 0.3 ns at ff, 0.3 and 0.5 ns at tt and 0.5 and 0.7 ns at ss, and all 21 reads leave the data unchanged; the write at tt with RET 2 ns after CLK was ended by signoff's 60 min limit while CI ran beside it
   * - G9
     - Figures typed in (review of the landed macro)
     - model/records.py typed in macro_ret's leakage and plotted it as the CI run; blr_bias.sp read i_divider_na through a hand copy of R10; DBL's 65 fF across the other columns was typed into column_read, read_mc and model_agree's slice; this table gave figures of CI of 665a22d as CI
     - lesser
     - records.py reads leak_ua and the temperature from a macro_ret run folder (the one `make signoff` leaves, or --macro-ret) and stops on a missing run or a garbled or missing figure; blr_bias reads the current inside the block's own R10; benches/dbl_line.inc, written by `make dbl-line` from the extraction, gives column_read and read_mc DBL's line, and model_agree takes the line from its own netlist and fails if the include differs from it by more than 1%; this table's figures name their runs
     - tests/test_records.py and tests/test_dbl_line.py (`make test`); `make compare-runs` (doc/runs/compare_runs.txt): blr_bias at tt, ss and ff, and column_read (both configurations), read_mc and model_agree at tt, at 7cbdf0d and with the figures derived
     - the tests pass; i_divider_na unchanged within 0.001% at tt, ss and ff (67.27, 41.64 and 122.64 nA), the replica having matched R10. DBL's line is 66.03 fF (4.402 fF a column in this layout's extraction) where 65 fF was typed, so dV_ref at SAE reads 0.2% lower (73.28 to 73.11 mV in column_read at tt 0.95 V) and margin1 0.2% lower in column_read, read_mc and model_agree, every read right and the disturbance and swings unchanged. The committed leakage plot (doc/img/leak_vs_temp.png) dates from before the change, and `make model-records` remakes it from a macro_ret run
   * - G10
     - No bench shows a write finishing inside its wordline pulse (review of the landed macro)
     - in column_read at ss 0.95 V 0 C (the bench's own write timing) neither write has flipped the cell when the wordlines fall, and the outcome is left to a race of the two PMOS that mismatch can turn (the review's probe of column_read); cell_margins' static write margin does not see it
     - serious until shown
     - none needed in the circuit: the macro's own write pulse flips the cell well inside it. Since the end of an access was reordered (G2) the write drivers also hold BLL and BLR until the wordlines are off
     - make write-mc (benches/write_mc.sp): the drawn column written 1 and then 0 with the macro's own edges at sf 0 C (make write-timing, from macro_order and macro_order_low, benches/write_timing.inc), 40 mismatch samples in FAST 1.08 V and in LOW 0.95 V; outside CI, because a corner sf in the configuration would run every row without a corners list at sf too (signoff/pending: write_in_pulse)
     - 40 of 40 in each mode; the cell crosses over at least 936 / 887 ps (writing 1 / 0) before its first wordline falls in FAST, with a 1.44 ns wordline pulse, and 4360 / 4300 ps in LOW (doc/runs/write_mc.txt, extracted column)
