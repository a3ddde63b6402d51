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

RESULTS_TABLE

## Commands

The project needs the `signoff` command (the project's sign-off tool, installed on its machines),
ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; today's runs end `SIGNOFF OPEN`, with the open items in
signoff/pending.

    make tt        # set up (netlist the leaf cells) and run the main job: the whole macro at typical
    make test      # the tests (pytest: the margin extraction)

Others: `make signoff` (the whole sign-off, as CI runs it), `make benches` (rewrite the generated
whole-macro decks), `make ioff` (the off-current table, docs/ioff.md), `make crossings-cell`
(the cell at the skewed corners), `make rowdec-check` (decoder and delay), `make alias-run` (the
decoder-alias run of design review R7, docs/runs/decoder_alias.txt). CI is `.ci/run`.

## Layout of the repository

    design/    leaf cells (xschem: cell8t precharge write_driver sense_amp blr_bias wl_driver) and
               the levels above in SPICE (column refcol rowdec sae_delay ctrl retseq header
               westandby_sram)
    benches/   ngspice decks (the whole-macro ones written by gen_macro.py), cell_margins.py
    model/     product Python: margins.py (butterfly and write-trip extraction)
    tests/     pytest tests; cases/ (inputs the project writes), faults/ (deliberate test bugs)
    signoff/   westandby.toml, westandby.limits.toml (the specification's locked rows), pending
    docs/      review.md (review table), failures.md, cell.md, column.md, rowdec.md, ioff.md

Every figure in this repository comes from the schematic (xschem and SPICE netlists with junction
areas and estimated wire loads); none is from an extracted layout yet.
