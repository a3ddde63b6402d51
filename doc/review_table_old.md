# Review table

Each finding of the design review of the plan (R1-R9), and each case of the second review of the
plan (C1-C4), with the test or run that shows it closed and its result. "Schematic" means the
figure comes from the xschem and SPICE netlists, with estimated wire loads; nothing here is from an
extracted layout yet. Runs named `signoff sim ... BENCH --corner C` were made with the project's
configuration signoff/westandby.toml; CI's `signoff run` makes the same runs at every corner.

| finding | what closes it | test or run | result |
|---|---|---|---|
| R1 sense-amp kickback on the shared DBL | PMOS switches isolate each sense amp's IN and REF as SAE rises; all 16 REF inputs hang on DBL in column_read and in every macro bench | column_read prints bll_dip_mv, dbl_dip_mv, margin0_mv, margin1_mv at SAE with 16 amps on DBL; macro benches read every bit | column_read (schematic, 16 amps on DBL): reading 1 118.9 mV and reading 0 743.3 mV at SAE at ff 0.95 V; 172.9 / 1155.5 mV at ff 1.32 V; every read right. The macro marches at tt and ff read 512 of 512 |
| R2 half-rate DBL collapses in LOW | DBL drops a fixed dV_ref by charge sharing from a pre-discharged MIM capacitor at DWL (refcol) | macro_low and macro_access_low at ss 0.95 V, 0 and 85 C (CI); column_read margins | the fixed-step DBL is in every macro bench; macro_low is built but kept out of CI for time, and macro_access_low at ss 0.95 V stops in ngspice at the header's turn-on: open (signoff/pending: func_low, t_access_low) |
| R3 write-driver gates and Q not isolated in RET | ISO NMOS / ISOB PMOS clamps from VDD on every VDDP-driven gate of a device on a live net; Q = NOR(not OUT, ISO) | macro_ret leaves VDDP free and prints VDDP and the write-driver pull-down gate voltages beside leak_ua | macro_ret at ff 1.32 V 85 C: VDDP floats at 27 mV, the write drivers' pull-down gates sit at 1.4 uV at most, Q reads 0, data read back 256 of 256 |
| R4 retention budget on the wrong blocks | off-current sweep first (`make ioff`, docs/ioff.md); WL drivers on VDDP with ISO clamps; header two-stacked and sized for average current with VDDP decap | docs/ioff.md; macro_ret prints the leakage of each block (columns, refcol, BLR bias, sequencer, header) | docs/ioff.md made; macro_ret at ff: 0.833 uA in all, columns 0.519, BLR bias 0.152, sequencer 0.069, reference column 0.067, header 0.025 uA; at tt 0.099 uA |
| R5 writing 1 with a floating BLL; skewed corners | CMOS write drive on BLL and BLR with the precharge off; SW-SB sized against PR at sf 0.95 V 0 C | `make crossings-cell` (cell_margins at sf, fs, ss, ff, 0.95/1.32 V, 0/85 C): write margin 255.9 mV at sf 0.95 V 0 C nominal, 207.8 mV worst of 40 (docs/cell.md). A column write at sf and fs is not run yet: it comes with the corner work of the next step | open for the column write at sf/fs (signoff/pending: crossings) |
| R6 write margin taken in the easy direction | write margin = the smaller of the BLL trip (BLR at VDD) and the BLR trip (BLL at VDD), both wordlines high; read SNM in the read condition, smaller lobe | cell_margins prints wm_bll_mv and wm_blr_mv; tests/test_margins.py gives unequal trips and lobes in both orders | writing 1 (BLR trip) binds at every corner run; tests pass |
| R7 checkerboard alone doesn't test three address bits | march order up w(P); up (r P, w not P); down r(not P); Q sampled at logic thresholds before the next CLK rise | macro_fast (CI) and macro_low (`make low`), both written by benches/gen_macro.py; `make alias-run` applies tests/faults/decoder_alias.patch (rows 2 and 6 selected together) to a copy and runs macro_fast at tt, recording docs/runs/decoder_alias.txt | the march runs in CI (macro_fast, every corner). The alias run is built but has not been run yet: each macro_fast run takes about 50 min and the session's machine time went to CI (signoff/pending: alias_run) |
| R8 CI time | pulsed latches, few-stage LOW tap, trtol=1 with no global max step beyond 0.5 ns, saved nodes only, idle time kept short | README table of each whole-macro run's time and CI's wall time | missed: a FAST march takes 63-75 min single-threaded with eight runs in parallel (plan 10 min); the LOW march and the retention data passes are kept out of CI; see README.md |
| R9 divider current at the fast corner | rhigh divider of at least 13.4 Mohm at typical | blr_bias at every corner (CI) | blr_bias: 122.6 nA at ff 1.32 V (limit 200), 35.5-74.9 nA at tt and ss |
| C1 retention bench stored only zeros | macro_ret keeps the all-zero pass for leakage; macro_ret_data holds the checkerboard and then its inverse through RET and reads them back, the first read exactly t_wake after RET falls; bits_ok is the worse pass | benches/macro_ret_data.sp, `make ret-data` | built, not run yet: kept out of CI for time (signoff/pending: ret_data) |
| C2 RET rising close to a CLK edge | START = P and EN and not RET: an access that has started runs to DONE and ISO waits for BUSYC; once RET is high no access starts. A true mutual-exclusion element for the coincident case is not built, and no bench sweeps RET across a write's CLK edge yet | none yet | still open (signoff/pending: ret_clk_race) |
| C3 sense amp firing in writes | SAE = tap AND RD (sae_delay): the sense amps fire only in reads; DONE times both | macro_fast checks, after each write that follows a read in the march, that Q still holds the word read (q_hold_ok, of 256, a row of the project's own, q_hold) | q_hold_ok 256 of 256 in macro_fast at tt and ff (1.08 and 1.32 V) and ss 1.32 V; the run at ss 1.08 V stops in ngspice (pending) |
| C4 retention current averaged before VDDP collapsed | macro_ret holds RET 400 us, averages over the last 99 us, and prints leak_ua only if C dV/dt on VDDP (25 pF) and on BLR_BIAS is under 1% of the 1.5 uA limit | macro_ret prints vddp_cdvdt_na and blr_cdvdt_na | at ff VDDP settles at 27 mV (C dV/dt 0 nA over the window), BLR_BIAS at 0.80 V; at ss VDDP is at 0.69 V with C dV/dt 10.6 nA, under the 15 nA bound, so leak_ua is printed at every corner |
