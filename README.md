# westandby-sram

A 16-word x 16-bit retention SRAM macro on IHP SG13G2 (sg13_lv MOS) for an always-on sensor hub:
dual-wordline 8T cells, a FAST mode (1.2 V, 100 MHz) and a LOW mode (1.0 V, 25 MHz) chosen by the
SPEED pin, and a RET pin that gates the periphery off and holds the data at a leakage limit of
1.5 uA (1.32 V, fast corner, 85 C). Every block is in transistors on the schematic and the whole
macro writes and reads its pattern in FAST at every corner; the drawn slice, the model, the self-test
controller and the datasheet are still to come (signoff/pending).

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
    | rowdec:    |  | sae_delay: |         | column x16:                 |--> Q[15:0]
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

Every figure is from the schematic (xschem and SPICE netlists, estimated wire loads); none is
from an extracted layout yet. Unmet and unbuilt items are in signoff/pending, and every review
finding with its test and result in doc/design_review.rst.

Figures from `.ci/run` on a clean clone of commit 665a22d (the design and benches of this commit;
the commit after it only moved macro_ret_data out of CI, split the offset row by corner, and
changed comments and documents), schematic. "dev" marks a `signoff sim` run of the same bench on
a development configuration; `make` marks a recorded make target.

| row | limit | figure | run |
|---|---|---|---|
| func_tt: march, FAST, tt, 1.08 / 1.32 V | 512 of 512 bits | 512 and 512 | CI, macro_fast |
| func_fast: march, FAST, every corner | 512 bits | 512 at tt, ss and ff, each at 1.08 and 1.32 V; Q held through the writes (q_hold) 256 of 256 in all six | CI, macro_fast |
| func_low: march, LOW, 0.95-1.05 V | 512 bits | 512 at tt 0.95 V; the other five runs not made (kept out of CI for time) | dev, macro_low |
| func_low_0v9 (stretch), tt 0.9 V | 512 bits | not run | - |
| ret_hold: zeros through retention | 256 bits | 256 at tt, ss and ff | CI, macro_ret |
| checkerboard and inverse through retention (macro_ret_data, out of CI) | 256 bits | at tt the run had not finished when this was written; the ss and ff runs were stopped to free the machine | CI check run of 665a22d |
| t_access_fast, ss 1.08 V, 0 / 85 C | 3.5 ns | 3.315 / 3.229 ns | CI, macro_access_fast |
| t_access_low, ss 0.95 V, 0 / 85 C | 12 ns | 8.844 / 8.022 ns | CI, macro_access_low |
| rsnm: read SNM, worst of 40, tt 0.95 V | 70 mV | 186.0 mV (the cell is unchanged) | CI, cell_margins |
| write_margin: worst of 40, tt 0.95 V | 140 mV | 266.1 mV (writing 1 binds) | CI, cell_margins |
| read_disturb: rise of the 0 node | 200 mV | 141.0 mV at ff 1.32 V (68.0-114.9 mV elsewhere) | CI, column_read |
| leak_ret: ff 1.32 V 85 C | 1.5 uA | 0.941 uA: columns 0.582, BLR bias 0.152, reference column 0.130, sequencer 0.052, header 0.025; VDDP settles at 57 mV | CI, macro_ret |
| leak_ret_typ (stretch): tt 1.2 V 27 C | 0.2 uA | 0.100 uA (BLR bias 0.086, columns 0.010) | CI, macro_ret |
| p_active: FAST 1.2 V 27 C | 500 uW | 373.1 uW (64 of 64 bits read right in the same run) | CI, macro_power |
| blr_divider | 200 nA | 122.6 nA at ff, 67.3 at tt, 41.6 at ss | CI, blr_bias |
| wake_ok, t_wake, wake_inrush (own) | 1; 150 ns; 5 mA | all right; 45.8 / 65.1 / 40.4 ns; 1.42 / 0.92 / 1.64 mA at tt / ss 0 C / ff | CI, wake |
| sa_offset_sigma (own), 40 samples | 12 mV | 7.78 mV at tt 1.2 V (CI); 6.38 at ss 1.08 V, 11.23 at ff 1.32 V (dev; rows at ss and ff in CI from this commit) | CI and dev, sa_offset |
| read_mc_fast / read_mc_low (own), 40 samples, ss | read right | FAST 1.08 V: 40 of 40 (worst margins at SAE 89.5 mV reading 1, 408.5 mV reading 0); LOW 0.95 V: 40 of 40 (78.2 / 998.4 mV) | CI, read_mc |
| model_swing, bist_* | - | not built | - |

## CI time

Every whole-macro deck integrates with the trapezoidal method at trtol=1, a largest step of
0.5 ns and KLU (benches/gen_macro.py says why). Wall times of single-threaded runs, with the
number of other ngspice runs beside each on the 8-core machine:

| bench (runs in CI) | simulated | wall time | beside it | run |
|---|---|---|---|---|
| macro_fast (6) | 0.3 us start, 64 accesses | 74-80 min each | 11-12 | CI check run |
| macro_ret (3) | 0.3 us start, 32 accesses, 0.4 ms in RET | 63-64 min (tt, ss) | 11-12 | CI check run |
| macro_access_fast (2) | 0.3 us start, 8 accesses | 10 min at ss 0 C; 6.7 min at tt | 11; 4-6 | CI check run; make step-check |
| macro_access_low (2), macro_power (1), wake (3) | 0.3-0.7 us | 10, 9 and 3-4 min | 8-11 | CI check run |
| macro_low (not in CI) | 0.3 us start, 64 accesses at 25 MHz | 88 min at tt 0.95 V | 11-12 | dev |
| macro_ret_data (not in CI) | 64 accesses, two RET holds | over 34 min at tt (not finished when this was written) | 2-5 | CI check run |

CI's wall time, measured on `.ci/run` over a clean clone of commit 665a22d with HOME unset: the
column's configuration took 10 min, then the macro's benches ran from 14:12 to 15:57 (105 min),
with three to five of the dev and make runs above beside them for their first 85 minutes. That
run's macro_ret_data and fault stages ended after the figures here were written, so its total
is not given. That commit still ran
macro_ret_data and the column's configuration before the macro's; this commit runs the two
configurations at once and leaves macro_ret_data to `make ret-data`. The plan's budget is 60 min
and 300 CPU-minutes; a FAST march alone was to take at most 15 min against the 35-50 CPU-minutes
it takes here, so the LOW march and the retention data passes stay out of CI (signoff/pending).
Device evaluation is about 90% of every run; the levers left are fewer periphery devices (36 in
each write driver, 440 in the 22 kit latches) and fewer Newton iterations per access.

## Commands

The project needs the `signoff` command (the project's sign-off tool, installed on its machines),
ngspice, xschem, Magic, the klayout Python module and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; today's runs end `SIGNOFF OPEN`, with the open items in
signoff/pending.

    make tt        # set up (netlist the leaf cells, draw the slice) and run the main job: the whole macro at typical
    make test      # the tests (pytest: the margin extraction, the layout rules, the crossings table)

Others:

| target | what it runs |
|---|---|
| `make signoff` | the whole sign-off, as CI runs it (signoff/column.toml, then signoff/westandby.toml) |
| `make benches` | rewrites the generated whole-macro decks (benches/gen_macro.py) |
| `make low` | the march in LOW mode at tt, 0.95 V (kept out of CI for time) |
| `make step-check` | a whole-macro bench as committed and with trtol and the largest step halved (doc/runs/step_check.txt) |
| `make ret-edge` | RET swept across a write's CLK edge (doc/runs/ret_edge.txt) |
| `make alias-run` | the decoder-alias patch through macro_fast (doc/runs/decoder_alias.txt) |
| `make ioff` | the off-current table (doc/ioff.md) |
| `make crossings-cell` | the cell at the skewed corners (doc/cell.md) |
| `make crossings` | each block's shortest bench at the crossings (doc/crossings.md) |
| `make layout` | draws the column slice (layout/column.tcl, Magic) into build/layout/column.gds |
| `make kitrules` | LU.b and wide-line spacing measured on the slice (layout/kitrules.py; in CI) |
| `make layout-png` | the slice's picture, doc/img/column_layout.png |
| `make rowdec-check` | decoder, wordline drivers and taps (doc/rowdec.md) |

CI is `.ci/run`.

## Layout of the repository

    design/    leaf cells (xschem: cell8t precharge write_driver sense_amp blr_bias wl_driver) and
               the levels above in SPICE (column refcol rowdec sae_delay ctrl retseq header
               westandby_sram)
    layout/    the column slice in Magic Tcl (cell8t precharge write_driver sense_amp, assembled by
               column.tcl), kitrules.py (LU.b and wide-line spacing), plot_layout.py
    benches/   ngspice decks (the whole-macro ones written by gen_macro.py), cell_margins.py,
               crossings_doc.py
    model/     product Python: margins.py (butterfly and write-trip extraction)
    tests/     pytest tests; cases/ (inputs the project writes), faults/ (deliberate test bugs)
    signoff/   westandby.toml and column.toml, with the locked westandby.limits.toml and
               column.limits.toml; pending
    doc/       design_review.rst (the review table), failures.md, cell.md, column.md, control.md,
               rowdec.md, ioff.md, crossings.md, img/ (the slice's picture), runs/ (recorded runs)

The column slice is drawn and every whole-macro bench simulates its capacitance extraction; the
other blocks are simulated from their schematics with junction areas and estimated wire loads.
Each figure says which.
