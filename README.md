# westandby-sram

A 16-word x 16-bit retention SRAM macro on IHP SG13G2 (sg13_lv MOS) for an always-on sensor hub:
dual-wordline 8T cells, a FAST mode (1.2 V, 100 MHz) and a LOW mode (1.0 V, 25 MHz) chosen by the
SPEED pin, and a RET pin that gates the periphery off and holds the data at a leakage limit of
1.5 uA (1.32 V, fast corner, 85 C). This is the first cut: every block in transistors on the
schematic, the whole macro writing and reading its pattern; the drawn slice, the model, the
self-test controller and the datasheet come next (signoff/pending).

    CLK EN WE A D SPEED RET
      |  |  |  | |   |    |
    +-v--v--v--v-v---v----v---+  ISO/ISOB, S (VDD)   +-----------------+
    | ctrl: pulsed latches,   |--------------------->| header VDD->VDDP|
    | self-timed access       |                      | (staged, decap) |
    | retseq: RET sequencer   |--ACT WR PCB WEN--+   +-----------------+
    +--+--------------+-------+                  |
       | A_L          | DWL          SAE         v
    +--v---------+  +-v----------+ ------> +-----------------------------+
    | rowdec:    |  | sae_delay: |         | column x16:                 |--> Q[15:0]
    | predecode, |  | replica    |  DBL    | precharge, 16 x cell8t,     |
    | wl_driver  |==| taps FAST/ |  +----->| write driver + BLR keeper,  |
    | x16 (VDDP) |  | LOW        |  |      | StrongARM (isolated inputs) |
    +------------+  +------------+  |      +-----------------------------+
      WL1/WL2[15:0] +------------+  |        ^ BLR_BIAS
                    | refcol:    |--+      +-+---------------------------+
                    | DBL, fixed |         | blr_bias: rhigh divider,    |
                    | dV_ref     |         | NMOS follower and sink (VDD)|
                    +------------+         +-----------------------------+

## Results

Every figure is from the schematic (xschem and SPICE netlists, estimated wire loads), made by
CI's `signoff run signoff/westandby.toml` of this commit (reported in
build/signoff/westandby/report.json) unless the run is named. Unmet and unbuilt items are in
signoff/pending.

| row | limit | figure | run |
|---|---|---|---|
| func_tt: march, FAST, tt, 1.08 / 1.32 V | 512 of 512 bits | 512 of 512 at 1.08 V and at 1.32 V | macro_fast, tt |
| func_fast: march, FAST, every corner | 512 bits | ss 1.08 V: the run stops ('timestep too small' at the header's turn-on); ff 1.08 and 1.32 V, ss 1.32 V and tt: 512 of 512; Q held through every write (q_hold_ok 256 of 256) in each of these runs | macro_fast |
| func_low: march, LOW, 0.95-1.05 V | 512 bits | not run: kept out of CI for time (`make low`) | - |
| ret_hold: data after retention | 256 bits | 256 of 256 at ff, ss and tt | macro_ret |
| leak_ret: retention leakage, ff 1.32 V 85 C | 1.5 uA | 0.833 uA: columns 0.519, BLR bias 0.152, sequencer 0.069, reference column 0.067, header (all of VDDP) 0.025; VDDP settles at 27 mV | macro_ret, ff |
| leak_ret_typ (stretch), tt 1.2 V 27 C | 0.2 uA | 0.099 uA | macro_ret, tt |
| retention leakage, ss 1.08 V 0 C | - | 0.055 uA (VDDP 0.69 V, still falling at C dV/dt = 10.6 nA) | macro_ret, ss |
| t_access_fast, ss 1.08 V, 0 / 85 C | 3.5 ns | 85 C: 4.27 ns (missed); 0 C: not measured, the run stops at the header's turn-on ('timestep too small') | macro_access_fast, ss |
| t_access_low, ss 0.95 V, 0 / 85 C | 12 ns | 85 C: 8.53 ns; 0 C: not measured, the run stops at the header's turn-on | macro_access_low, ss |
| read access, tt 1.08 V (development run) | - | 3.27 ns at 85 C, 3.41 ns at 0 C (first integration, reltol 1e-4, before the reference-column change) | macro_access_fast at tt, `signoff sim` |
| rsnm: read SNM, worst of 40, tt 0.95 V | 70 mV | 186.0 mV (nominal 220.2) | cell_margins (doc/cell.md) |
| write_margin: worst of 40, tt 0.95 V | 140 mV | 265.8 mV (writing 1 binds; nominal 314.0) | cell_margins (doc/cell.md) |
| read_disturb: rise of the 0 node | 200 mV | 139.5 mV worst (ff 1.32 V); 61.7-113.8 mV elsewhere | column_read |
| read margins at SAE (R1, R2) | - | ff 0.95 V: reading 1 118.9 mV, reading 0 743.3 mV; ff 1.32 V: 172.9 / 1155.5 mV (all 16 amps on DBL) | column_read, ff |
| p_active: FAST 1.2 V 27 C | 500 uW | 357.8 uW (64 of 64 bits read right in the same run) | macro_power, tt |
| blr_divider | 200 nA | 122.6 nA at ff 1.32 V; 35.5-74.9 nA at tt and ss | blr_bias |
| model_swing, bist_* | - | not built (third step of the plan) | - |

Whole-macro run times, single-threaded, eight runs in parallel on 8 cores (CI's run): a FAST
march (64 accesses) takes 63-75 min against the plan's 10 min; macro_ret 45-55 min.
CI's wall time: 82 min (.ci/run on a clean clone, 516 CPU-minutes) against the plan's 75 min. The LOW march (budget 15 min) is kept out of
CI. Next levers: a lighter write driver (36 devices a column) and latch set, fewer events per
access, and the convergence stop at ss, which also costs a run.

## Commands

The project needs the `signoff` command (the project's sign-off tool, installed on its machines),
ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; today's runs end `SIGNOFF OPEN`, with the open items in
signoff/pending.

    make tt        # set up (netlist the leaf cells) and run the main job: the whole macro at typical
    make test      # the tests (pytest: the margin extraction)

Others: `make signoff` (the whole sign-off, as CI runs it), `make benches` (rewrite the generated
whole-macro decks), `make ioff` (the off-current table, doc/ioff.md), `make crossings-cell`
(the cell at the skewed corners), `make rowdec-check` (decoder and delay), `make alias-run` (the
decoder-alias run of design review R7, doc/runs/decoder_alias.txt). CI is `.ci/run`.

## Layout of the repository

    design/    leaf cells (xschem: cell8t precharge write_driver sense_amp blr_bias wl_driver) and
               the levels above in SPICE (column refcol rowdec sae_delay ctrl retseq header
               westandby_sram)
    benches/   ngspice decks (the whole-macro ones written by gen_macro.py), cell_margins.py
    model/     product Python: margins.py (butterfly and write-trip extraction)
    tests/     pytest tests; cases/ (inputs the project writes), faults/ (deliberate test bugs)
    signoff/   westandby.toml, westandby.limits.toml (the specification's locked rows), pending
    doc/      review.md (review table), failures.md, cell.md, column.md, rowdec.md, ioff.md

Every figure in this repository comes from the schematic (xschem and SPICE netlists with junction
areas and estimated wire loads); none is from an extracted layout yet.
