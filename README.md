# westandby-sram

A 16-word x 16-bit retention SRAM macro on IHP SG13G2 (sg13_lv MOS) for an always-on sensor hub:
dual-wordline 8T cells, a FAST mode (1.2 V, 100 MHz) and a LOW mode (1.0 V, 25 MHz) chosen by the
SPEED pin, and a RET pin that gates the periphery off and holds the data at a leakage limit of
1.5 uA (1.32 V, fast corner, 85 C). Every block is in transistors, the critical column slice is
drawn in Magic and its extraction runs in every whole-macro bench, and the macro writes and reads
its pattern in FAST at every corner in CI, and in LOW at every corner in runs outside CI (the
LOW march is kept out of CI for time, signoff/pending). It holds zeros through retention at every
corner in CI, and the checkerboard and its inverse in one CI run that the configuration leaves
out since, for time. A Python model predicts the bitline swing
at sense enable, the read bit-error rate and the retention leakage against temperature, and agrees
with the extracted slice within 6.1%. A march C- self-test controller in SystemVerilog comes with
its cocotb bench, reset test and OpenROAD flow. The datasheet is doc/datasheet.md.

    CLK EN WE A D SPEED RET
      |  |  |  | |   |    |
    +-v--v--v--v-v---v----v---+  ISO/ISOB, S (VDD)   +------------------+
    | ctrl: pulsed latches,   |--------------------->| header VDD->VDDP |
    | self-timed access       |                      | ramped gate,     |
    | retseq: RET sequencer,  |--ACT WR PCB WEN--+   | decap            |
    | wake timer              |                  |   +------------------+
    +--+--------------+-------+                  |
       | A_L          | DWL          SAE         v
    +--v---------+  +-v----------+ ------> +-----------------------------+
    | rowdec:    |  | sae_delay: |         | column x16 (drawn slice):   |--> Q[15:0]
    | predecode, |  | replica    |  DBL    | precharge, 16 x cell8t,     |
    | wl_driver  |==| taps FAST/ |  +----->| write driver + BLR keeper,  |
    | x16 (VDDP) |  | LOW        |  |      | StrongARM on BLL and DBL    |
    +------------+  +------------+  |      +-----------------------------+
      WL1/WL2[15:0] +------------+  |        ^ BLR_BIAS
                    | refcol:    |--+      +-+---------------------------+
                    | DBL, fixed |         | blr_bias: rhigh divider,    |
                    | dV_ref     |         | NMOS follower and sink (VDD)|
                    +------------+         +-----------------------------+

## Results

The column slice is drawn (layout/, `make layout`): 4.8 x 105.4 um, 505.9 um2, zero DRC errors in
the kit's deck and an LVS match (CI, column configuration), and its capacitance extraction in every
whole-macro bench. The other blocks are simulated from their schematics with junction areas and
estimated wire loads; signoff prints such mixed runs as "on the schematic". Unmet and unbuilt items
are in signoff/pending, and every review finding with its test and result in doc/design_review.rst.

Figures from `.ci/run` on a clean clone of commit c759f04 (HOME unset, with development runs at the
lowest priority beside it), the extracted column in every bench, unless the run column names
another. "CI of 95110bc" marks the one CI run that held the retention data passes, whose circuits
the control's changes since (1dfc759, 66071c8) touch. "dev" marks a `signoff sim` run of the same
bench.

| row | limit | figure | run |
|---|---|---|---|
| func_tt: march, FAST, tt, 1.08 / 1.32 V | 512 of 512 bits | 512 and 512 | CI, macro_fast |
| func_fast: march, FAST, every corner | 512 bits | 512 at tt, ss and ff, each at 1.08 and 1.32 V; Q held through the writes (q_hold) 256 of 256 in all six; worst CLK to Q over the march's reads (t_read_ns) 3.235 ns at ss 1.08 V 0 C, 2.432 at tt 1.08 V, 1.867 at ff 1.08 V | CI, macro_fast |
| func_low: march, LOW, 0.95-1.05 V | 512 bits | 512 at tt, ss and ff, each at 0.95 and 1.05 V, Q held 256 of 256 in all six, on the control of 66071c8 (slowest read 8.864 ns at ss 0.95 V 0 C); kept out of CI for time (signoff/pending) | dev, macro_low in `make low`'s configuration, seven runs side by side |
| func_low_0v9 (stretch), tt 0.9 V | 512 bits | 512, Q held 256 of 256 (slowest read 7.17 ns); not in CI | dev, macro_low in `make low`'s configuration |
| ret_hold: zeros through retention | 256 bits | 256 at tt, ss and ff | CI, macro_ret |
| ret_data (left out of CI's configuration for time, signoff/pending): the checkerboard and then its inverse through 20 us of retention, the first read t_wake after RET falls | 256 bits, the worse pass | 256 at tt, ss and ff, both passes, on the control of 66071c8 and in CI of 95110bc before it | `make ret-data`; CI of 95110bc, macro_ret_data as the row ret_data |
| t_access_fast, ss 1.08 V, 0 / 85 C | 3.5 ns | 3.189 / 3.135 ns (row 15 and solid words), with no wire load on the nets between blocks (signoff/pending: wire_loads); the march reads up to 3.235 ns at ss 1.08 V 0 C (func_fast row, signoff/pending: t_read) | CI, macro_access_fast |
| t_access_low, ss 0.95 V, 0 / 85 C | 12 ns | 8.792 / 7.959 ns | CI, macro_access_low |
| rsnm: read SNM, worst of 40, tt 0.95 V | 70 mV | 186.0 mV (cell schematic) | CI, cell_margins |
| write_margin: worst of 40, tt 0.95 V | 140 mV | 266.1 mV (cell schematic) | CI, cell_margins |
| read_disturb: rise of the 0 node | 200 mV | 137.9 mV at ff 1.32 V (69.0-111.9 mV elsewhere); the column's own configuration gives the same | CI, column_read, both configurations |
| leak_ret: ff 1.32 V 85 C | 1.5 uA | 0.939 uA: columns 0.578, BLR bias 0.152, reference column 0.129, sequencer 0.055, header 0.025; VDDP settles at 55 mV | CI, macro_ret |
| leak_ret_typ (stretch): tt 1.2 V 27 C | 0.2 uA | 0.0999 uA (BLR bias 0.086, columns 0.010); ss 0.0534 uA | CI, macro_ret |
| p_active: FAST 1.2 V 27 C | 500 uW | 412.9 uW (64 of 64 bits read right in the same run); 446.1 uW in CI of 95110bc, before the end of an access was reordered (1dfc759) | CI, macro_power |
| blr_divider | 200 nA | 122.6 nA at ff, 67.3 at tt, 41.6 at ss | CI, blr_bias |
| wake_ok, t_wake, wake_inrush (own) | 1; 150 ns; 5 mA | all right; 45.9 / 65.1 / 40.4 ns; 1.40 / 0.91 / 1.63 mA at tt / ss 0 C / ff | CI, wake |
| write_end_wl_wen, write_end_wen_pcb, read_end_wl_pcb (own): the end of an access, wordlines below 10% of VDD, then WEN, then PCB | above 0 ps | 327 / 583 / 210 ps, 125 / 259 / 61 ps and 231 / 442 / 130 ps at tt / ss / ff | CI, macro_order |
| a write completed inside its wordline pulse (own, outside CI), sf 0 C, 40 samples | crossed before the fall | 40 of 40 in FAST 1.08 V and LOW 0.95 V; at least 887 ps (FAST) and 4300 ps (LOW) to spare | `make write-mc`, doc/runs/write_mc.txt |
| sa_offset_sigma (own), 40 samples | 12 mV | 7.78 mV at tt 1.2 V, 6.36 mV at ss 1.08 V, 11.22 mV at ff 1.32 V (amplifier schematic) | CI, sa_offset |
| read_mc_fast / read_mc_low (own), 40 samples, ss | read right | FAST 1.08 V: 40 of 40 (worst margins at SAE 88.6 mV reading 1, 251.9 mV reading 0; BLL swing reading 0 at least 320.1 mV against dV_ref 69.2-70.1 mV); LOW 0.95 V: 40 of 40 (77.9 / 976.6 mV; swing 937.7 mV against 60.3-60.9 mV) | CI, read_mc |
| column slice: DRC, LVS, LU.b, wide-line spacing | 0 errors; match; 20 um | 0; 235 devices and 118 nets match; every N+ area within 6.25 um of a tie; no wide-line space violation | CI, column configuration and `make kitrules` |
| planted faults (layout: a pair drain on the wrong lane; circuit: the cell's NL and AR swapped in its schematic) | caught | both caught by LVS | CI, column configuration |
| model_swing: model against the extracted slice | 15% | 4.43 / 6.08 / 1.56% in FAST and 0.31 / 0.37 / 0.17% in LOW at tt / ss / ff | CI, model_agree |
| bist_bench, bist_bench_ran: cocotb bench of the march C- controller | 0 failures; 1 check | 0 failures in 1979 checks (29 cases, RET pulses of every length and phase among them) | CI, bist_sim |
| bist_reset, bist_reset_ran: Icarus reset test | 0 unknown; 1 bit | 0 unknown of 23100 | CI, bist_reset |
| bist_setup, bist_hold, bist_route: OpenROAD flow, slow and fast corners, 5% derate | 0 ns; 0 ns; 0 | 2.833 ns; 0.085 ns; 0 | CI, bist_flow |
| planted faults (circuit: the cell's read access widened in its schematic; circuit: ctrl's precharge timed from ACT in place of DWL; logic: a read clamped by retention taken as done) | caught | model_swing fails (28.13% at ss); read_end_wl_pcb fails at every corner (-184.7 to -124.6 ps, worst at ss); bist_bench fails (28 failures) | CI, westandby configuration |

The plan's 2.2 ns aim for the read access is not reached, and the 3.15 ns of a 10% margin only at
85 C, with no wire load yet on the nets between blocks (G1 in doc/design_review.rst). The busy
latch's nor3_2 (66071c8) and two inverter inputs taken off BUSY (1dfc759) cut t_access_fast at ss
1.08 V 0 C from 3.457 ns (CI of 95110bc) to 3.189 ns. No target yet splits the access along its
path (CLK to the latch pulse, busy, ACT, the wordline, the tap, the amplifier and Q).

Crossings (`make crossings`, doc/crossings.md, outside CI): column_read, blr_bias, rowdec_check,
wake and read_mc meet their rows at sf and fs (both supply ends, 0 and 85 C), slow-cold, fast-hot
at the low supply and with the passives opposite the MOS, except the wake bench with ss MOS and
bcs passives, which stops numerically at the header's turn-on (signoff/pending: crossings).

Step control: every whole-macro deck integrates with the trapezoidal method at trtol=1, a largest
step of 0.5 ns and KLU (benches/gen_macro.py). `make step-check` (doc/runs/step_check.txt) reran
macro_access_fast at tt with trtol and the largest step halved on the extracted column at c759f04:
t_access 1.8586 against 1.8515 ns (0.38%), bits unchanged. read_mc steps at most 10 ps, and
`make step-check-read-mc` (doc/runs/step_check_read_mc.txt) keeps its figures within 0.31% of a
run at 5 ps. The retention decks print no timing figure and run at trtol=2; `make step-check-ret`
(doc/runs/step_check_ret.txt) gives the same bits at ss at trtol=1, VDDP and BLR_BIAS in RET
within 0.01 mV and the leakage within 0.0002% (53.363 nA), for 10% (macro_ret) and 22%
(macro_ret_data) more CPU time (2236 against 2023 s and 3562 against 2931 s, four runs side by
side). Looser step control for the marches was tried and recorded in
doc/failures.md: the default trtol and trtol=3 stop them, because a latch that regenerates
inside one large step sends Newton's iterates to some 5e7 V, where the kit's PSP returns NaN, and
trtol=2 moved the FAST march's read time by 1.5%.

## CI time

| bench | runs in CI | simulated | each run in CI of c759f04: wall, CPU | alone at tt, one thread |
|---|---|---|---|---|
| macro_fast | 6 | 0.3 us start, 64 accesses | 39-48 min wall, 32.5-37.4 min CPU | not measured alone on this commit (`make cpu-alone` was not run) |
| macro_ret (trtol=2) | 3 | 0.3 us start, 32 accesses, 0.4 ms in RET | 25-28 min wall, 21.3-23.3 min CPU | not measured alone |
| macro_ret_data (trtol=2; in CI of 95110bc only) | 3 | 0.3 us start, 64 accesses, two 20 us RET holds | 74-79 min wall, 50.5-54.2 min CPU in CI of 95110bc | not measured alone; about 37 min CPU a run on 66071c8 with up to eight runs side by side (`make ret-data`) |
| macro_access_fast, macro_access_low | 2 and 2 | 0.3 us start, 8 accesses | 5.6-8.5 min wall, 4.8-6.7 min CPU | macro_access_fast 5.9 min wall (`make step-check` at c759f04, doc/runs/step_check.txt) |
| macro_power | 1 | 0.3 us start, 9 accesses | 9.5 min wall, 6.0 min CPU | not measured alone |
| wake | 3 | a VDD ramp, the wake, one write and one read | 4.4-4.8 min wall, 2.5-2.7 min CPU | not measured alone |
| macro_order | 3, and 3 more for its planted fault | 0.3 us start, 4 accesses | 6.0-6.3 min wall, 3.4-3.5 min CPU | not measured alone |
| macro_low (not in CI) | - | 0.3 us start, 64 accesses at 25 MHz | - | not measured alone; 39-40 min CPU a run on 66071c8 with up to eight runs side by side (development runs of `make low`'s configuration) |

CI's wall time on a clean clone of c759f04 with HOME unset: 3629 s (60.5 min) on the 8-core
machine, and 401.2 min of CPU time (.ci/run prints both, and each whole-macro run's wall time
and its CPU time sampled from /proc every 5 s). Development runs at the lowest priority ran
beside it (the RET edge sweep, two LOW marches and the step check). The configuration leaves
out the LOW march (func_low) and the retention data passes (ret_data) and starts one job more
than the cores. The marches took 32.5-37.4 CPU-minutes each, where CI of 95110bc, with twice the
cores as jobs and the control before 1dfc759, gave 48.0-54.1; the two causes were not separated.
CI of 95110bc held the data passes as the row ret_data and took 6418 s (107.0 min) and 751.7
CPU-minutes, because signoff starts the project's own rows after the locked ones. Every row in
CI is out of reach on this machine (signoff/pending: ci_time): the LOW march's seven runs and
the data passes' three would add some 400 CPU-minutes. What was tried is in doc/failures.md (CI
time, third to sixth attempts): looser step control stops the marches where a latch regenerates
inside one large step, and the retention decks run at trtol=2.

## Commands

The project needs the `signoff` command (the project's sign-off tool, installed on its machines),
ngspice, xschem, Magic, Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME`, the Python packages in requirements.txt (numpy, scipy, matplotlib, pytest, cocotb,
klayout) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; today's runs end `SIGNOFF OPEN`, with the open items in
signoff/pending.

    make tt        # set up (netlist the leaf cells, draw the slice) and run the main job: the whole macro at typical
    make test      # the tests (pytest: margins, the model and its records, layout rules, documents)

Others:

| target | what it runs |
|---|---|
| `make signoff` | the whole sign-off, as CI runs it (signoff/column.toml, then signoff/westandby.toml) |
| `make benches` | rewrites the generated whole-macro decks (benches/gen_macro.py) |
| `make low` | the march in LOW mode, kept out of CI for time: LOW_CORNERS (default tt) at 0.95 and 1.05 V, or LOW_SUPPLIES=0.9 for the stretch row |
| `make ret-data` | the retention data passes (macro_ret_data) at tt, ss and ff (out of CI's configuration for time) |
| `make step-check` | a whole-macro bench as committed and with trtol and the largest step halved (doc/runs/step_check.txt) |
| `make step-check-ret` | macro_ret and macro_ret_data at RET_CORNER (ss) as committed (trtol=2) and at trtol=1 (doc/runs/step_check_ret.txt) |
| `make step-check-read-mc` | read_mc at ss, two samples in each mode, as committed (largest step 10 ps) and at 5 ps (doc/runs/step_check_read_mc.txt) |
| `make ret-edge` | RET swept across the CLK edge of a write and of a read at tt, ss and ff (doc/runs/ret_edge.txt) |
| `make write-timing` | macro_order and macro_order_low at sf 0 C, the macro's write edges for write_mc (benches/write_timing.inc) |
| `make write-mc` | a write of 1 and of 0 into the drawn column with those edges, 40 mismatch samples in each mode at sf 0 C (doc/runs/write_mc.txt) |
| `make alias-run` | the decoder-alias patch through macro_fast (doc/runs/decoder_alias.txt) |
| `make ioff` | the off-current table (doc/ioff.md) |
| `make crossings-cell` | the cell at the skewed corners (doc/cell.md) |
| `make crossings` | each block's shortest bench at the crossings (doc/crossings.md) |
| `make layout` | draws the column slice (layout/column.tcl, Magic) into build/layout/column.gds |
| `make kitrules` | LU.b and wide-line spacing measured on the slice (layout/kitrules.py; in CI) |
| `make dbl-line` | DBL's line across the other columns from the slice's extraction (benches/dbl_line.inc, which column_read and read_mc include) |
| `make layout-png` | the slice's picture, doc/img/column_layout.png |
| `make rowdec-check` | decoder, wordline drivers and taps (doc/rowdec.md) |
| `make model-records` | the model's records outside CI: swing, bit-error rate and leakage curve, whose markers it reads from the macro_ret run that `make signoff` leaves (doc/model.md, doc/runs/, doc/img/) |
| `make butterfly` | the read butterfly for the datasheet (doc/img/butterfly.png) |
| `make compare-runs` | the benches whose inputs are derived from the design and extraction, at a BASE commit and in the work tree (doc/runs/compare_runs.txt) |
| `make wake-low` | the wake in LOW mode at ss 0.95 V (0 and 85 C) and ff 1.05 V 85 C, for the datasheet (doc/runs/wake_low.txt) |

CI is `.ci/run`.

## Layout of the repository

    design/    leaf cells (xschem: cell8t precharge write_driver sense_amp blr_bias wl_driver) and
               the levels above in SPICE (column refcol rowdec sae_delay ctrl retseq header
               westandby_sram)
    layout/    the column slice in Magic Tcl (cell8t precharge write_driver sense_amp, assembled by
               column.tcl), kitrules.py (LU.b and wide-line spacing), plot_layout.py
    benches/   ngspice decks (the whole-macro ones written by gen_macro.py), cell_margins.py,
               model_agree.py, spicebench.py (what the command benches share), bist_sim.py,
               bist_reset.py, crossings_doc.py, butterfly_doc.py
    model/     product Python: margins.py (butterfly and write-trip extraction), swing.py (bitline
               swing at sense enable), ber.py (read bit-error rate), leakage.py (retention leakage
               against temperature), macro.py (the macro at its pins, for the controller's bench),
               records.py (the model's records)
    rtl/       march_bist.sv, the march C- self-test controller
    flow/      the controller through the kit's stock OpenROAD flow (run.sh, config.mk, SDC)
    tests/     pytest tests; cases/ (inputs the project writes), faults/ (deliberate test bugs)
    signoff/   westandby.toml and column.toml, with the locked westandby.limits.toml and
               column.limits.toml; pending
    doc/       datasheet.md, design_review.rst (the review table), failures.md, cell.md, column.md,
               control.md, rowdec.md, model.md, bist.md, ioff.md, crossings.md, img/ (plots and the
               slice's picture), runs/ (recorded runs and the CSV files behind the plots)

The column slice is drawn and every whole-macro bench simulates its capacitance extraction; the
other blocks are simulated from their schematics with junction areas and estimated wire loads.
Each figure says which.
