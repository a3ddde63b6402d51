westandby-sram leak_blocks: retention leakage of each always-on block, one supply a block
* Runs outside signoff (model/records.py), one run a corner and temperature, from a run folder
* that holds corner.inc (the kit's MOS, resistor and capacitor corners as .lib lines, .temp,
* .param vdd and vddp) and blocks.inc (the column netlist, extracted or schematic, the leaf cells,
* the levels above, the kit's standard cells, and an .ic that puts every cell at Q=0).
* The macro's always-on part in its retention state, wired as in westandby_core: sixteen columns,
* the reference column, the BLR bias, the retention sequencer with RET at 1 and the header off.
* Each block has its own supply (VDDC, VDDR, VDDB, VDDS, VDDH), so its current is metered alone.
* What sits behind the header is left out: its nets are held where the ISO clamps hold them
* (wordlines, DWL, PCB, WEN, DIN, SAE at 0) and VDDP at vddp from corner.inc, in place of the level
* the collapsed supply would float at. The header's current is then its off-current into VDDP.
* Figures, one line each: leak_block | NAME | amperes | drift, the current averaged over the last
* 2 us (column: all sixteen) and its relative change from the 2 us before.
.options method=gear reltol=1e-4
.include corner.inc
.include blocks.inc

* supplies, one a block
VVDDC vddc 0 {vdd}
VVDDR vddr 0 {vdd}
VVDDB vddb 0 {vdd}
VVDDS vdds 0 {vdd}
VVDDH vddh 0 {vdd}
VVDDP vddp 0 {vddp}

* pins: RET high, and BUSYC low as the idle control leaves it
VRET ret 0 {vdd}

* always-on: retention sequencer and header
Xseq ret 0 vddp s sn iso isob vdds 0 retseq
Xhdr vddh vddp s iso 0 header

* reference column and BLR bias
Xref 0 0 dbl vddr 0 refcol
Xbias vddb 0 blr_bias blr_bias

* the sixteen columns: wordlines, PCB, WEN, SAE and DIN at 0
Xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout0 dbl blr_bias iso isob vddc vddp 0 column
Xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout1 dbl blr_bias iso isob vddc vddp 0 column
Xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout2 dbl blr_bias iso isob vddc vddp 0 column
Xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout3 dbl blr_bias iso isob vddc vddp 0 column
Xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout4 dbl blr_bias iso isob vddc vddp 0 column
Xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout5 dbl blr_bias iso isob vddc vddp 0 column
Xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout6 dbl blr_bias iso isob vddc vddp 0 column
Xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout7 dbl blr_bias iso isob vddc vddp 0 column
Xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout8 dbl blr_bias iso isob vddc vddp 0 column
Xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout9 dbl blr_bias iso isob vddc vddp 0 column
Xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout10 dbl blr_bias iso isob vddc vddp 0 column
Xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout11 dbl blr_bias iso isob vddc vddp 0 column
Xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout12 dbl blr_bias iso isob vddc vddp 0 column
Xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout13 dbl blr_bias iso isob vddc vddp 0 column
Xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout14 dbl blr_bias iso isob vddc vddp 0 column
Xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dout15 dbl blr_bias iso isob vddc vddp 0 column

.save v(vddc) v(iso) v(isob) v(s) v(dbl) v(blr_bias) i(vvddc) i(vvddr) i(vvddb) i(vvdds) i(vvddh)

.control
set num_threads=1
tran 20n 6u
meas tran ic_late avg i(vvddc) from=4u to=6u
meas tran ir_late avg i(vvddr) from=4u to=6u
meas tran ib_late avg i(vvddb) from=4u to=6u
meas tran is_late avg i(vvdds) from=4u to=6u
meas tran ih_late avg i(vvddh) from=4u to=6u
meas tran ic_early avg i(vvddc) from=2u to=4u
meas tran ir_early avg i(vvddr) from=2u to=4u
meas tran ib_early avg i(vvddb) from=2u to=4u
meas tran is_early avg i(vvdds) from=2u to=4u
meas tran ih_early avg i(vvddh) from=2u to=4u
meas tran iso_v find v(iso) at=6u
meas tran isob_v find v(isob) at=6u
meas tran s_v find v(s) at=6u
meas tran dbl_v find v(dbl) at=6u
meas tran blr_v find v(blr_bias) at=6u
meas tran vdd_v find v(vddc) at=6u

* each source delivers its block's current (the branch current, negated)
let lc = -ic_late
let lr = -ir_late
let lb = -ib_late
let ls = -is_late
let lh = -ih_late
let dc = abs(ic_late - ic_early)/abs(ic_late)
let dr = abs(ir_late - ir_early)/abs(ir_late)
let db = abs(ib_late - ib_early)/abs(ib_late)
let ds = abs(is_late - is_early)/abs(is_late)
let dh = abs(ih_late - ih_early)/abs(ih_late)
echo "leak_block | column | $&lc | $&dc |"
echo "leak_block | refcol | $&lr | $&dr |"
echo "leak_block | blr_bias | $&lb | $&db |"
echo "leak_block | retseq | $&ls | $&ds |"
echo "leak_block | header | $&lh | $&dh |"
echo "leak_state | vdd $&vdd_v | iso $&iso_v | isob $&isob_v | s $&s_v | dbl $&dbl_v | blr_bias $&blr_v |"
.endc
.end
