# westandby-sram

A 16-word x 16-bit retention SRAM macro on IHP SG13G2 (sg13_lv MOS) for an always-on sensor hub:
dual-wordline 8T cells, a FAST mode (1.2 V, 100 MHz) and a LOW mode (1.0 V, 25 MHz) chosen by the
SPEED pin, and a RET pin that gates the periphery off and holds the data at a leakage limit of
1.5 uA (1.32 V, fast corner, 85 C). Every block is in transistors on the schematic and the whole
macro writes and reads its pattern at every corner; the drawn slice, the model, the self-test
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

Every figure is from the schematic (xschem and SPICE netlists, estimated wire loads), made by
CI's `signoff run signoff/westandby.toml` of this commit (build/signoff/westandby/report.json)
unless another run is named. Unmet and unbuilt items are in signoff/pending.

RESULTS_TABLE

## CI time

CI_TIME

## Commands

The project needs the `signoff` command (the project's sign-off tool, installed on its machines),
ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; today's runs end `SIGNOFF OPEN`, with the open items in
signoff/pending.

    make tt        # set up (netlist the leaf cells) and run the main job: the whole macro at typical
    make test      # the tests (pytest: the margin extraction)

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
| `make rowdec-check` | decoder, wordline drivers and taps (doc/rowdec.md) |

CI is `.ci/run`.

## Layout of the repository

    design/    leaf cells (xschem: cell8t precharge write_driver sense_amp blr_bias wl_driver) and
               the levels above in SPICE (column refcol rowdec sae_delay ctrl retseq header
               westandby_sram)
    benches/   ngspice decks (the whole-macro ones written by gen_macro.py), cell_margins.py
    model/     product Python: margins.py (butterfly and write-trip extraction)
    tests/     pytest tests; cases/ (inputs the project writes), faults/ (deliberate test bugs)
    signoff/   westandby.toml and column.toml, with the locked westandby.limits.toml and
               column.limits.toml; pending
    doc/       design_review.rst (the review table), failures.md, cell.md, column.md, control.md,
               rowdec.md, ioff.md, runs/ (recorded runs)

Every figure in this repository comes from the schematic (xschem and SPICE netlists with junction
areas and estimated wire loads); none is from an extracted layout yet.
