westandby-sram blr_bias: the BLR retention bias loaded by sixteen columns, from a VDD ramp
* blr_bias drives BLR_BIAS for sixteen full columns (each: its BLR wire, sixteen cells and the
* write driver's keeper, pull-ups and pull-downs on BLR), in retention: RET held at 1 while VDD ramps
* from 0 to vdd in 1 us (ISO = 1 and ISOB = 0 from kit inverters on VDD), every wordline, PCB, WEN,
* DIN and SAE at 0 as their clamps hold them, VDDP at 0.3 V (the middle of the 0.1-0.4 V that the
* collapsed supply floats at; its header is not part of this bench). refcol gives the sense
* amplifiers their DBL.
* Figures: v_blr_bias (V) and v_blr_ratio (BLR_BIAS / VDD) at the end; settle_us = time after the
* ramp's end at which |dV(BLR_BIAS)/dt| last exceeds 1 mV/us; i_divider_na = the rhigh divider's
* current, read from the block's own bottom segment R10 (the kit's rhigh is one r3_cmc device, NR1,
* whose body current is the segment's current); i_block_na = the whole
* block's supply current (divider, follower and sink), settled; i_load_na = the current BLR_BIAS
* delivers into the sixteen columns (negative: the columns' leakage pushes current in, which the
* sink must take); dout_ret_mv = the highest DOUT of column 0 in RET (its Q stage holds it at 0).
* trapezoidal: gear stops where the 256 cells settle together in the VDD ramp, as in the macro benches
.options method=trap klu trtol=1
.include design/refcol.spice
.param tramp=1u tend=30u

VDD vdd 0 PWL(0 0 {tramp} {vdd})
* bench-only step marks, connected to nothing: a corner every 0.25 ns through the ramp and 0.1 us
* past it, where the 256 cells settle together (the macro benches' largest step there is 0.5 ns)
VBRK brk 0 PULSE(0 1 0 0.25n 0.25n 0 0.5n 2200)
RBRK brk 0 1meg
* blr_bias from its own copy of the ramp, to meter the block alone
VDDB vddb 0 PWL(0 0 {tramp} {vdd})
VDDP vddp 0 PWL(0 0 {tramp} 0.3)
VRET ret 0 PWL(0 0 {tramp} {vdd})
XISO iso ret_b vdd 0 sg13g2_inv_1
XRETB ret_b ret vdd 0 sg13g2_inv_1
XISOB isob iso vdd 0 sg13g2_inv_1
* clamped controls at 0
XLO lo ret vdd 0 sg13g2_inv_4

XBIAS vddb 0 blr_bias blr_bias
VMEAS blr_bias bb 0
XCOL0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout0 dbl bb iso isob vdd vddp 0 column
XCOL1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout1 dbl bb iso isob vdd vddp 0 column
XCOL2 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout2 dbl bb iso isob vdd vddp 0 column
XCOL3 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout3 dbl bb iso isob vdd vddp 0 column
XCOL4 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout4 dbl bb iso isob vdd vddp 0 column
XCOL5 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout5 dbl bb iso isob vdd vddp 0 column
XCOL6 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout6 dbl bb iso isob vdd vddp 0 column
XCOL7 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout7 dbl bb iso isob vdd vddp 0 column
XCOL8 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout8 dbl bb iso isob vdd vddp 0 column
XCOL9 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout9 dbl bb iso isob vdd vddp 0 column
XCOL10 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout10 dbl bb iso isob vdd vddp 0 column
XCOL11 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout11 dbl bb iso isob vdd vddp 0 column
XCOL12 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout12 dbl bb iso isob vdd vddp 0 column
XCOL13 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout13 dbl bb iso isob vdd vddp 0 column
XCOL14 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout14 dbl bb iso isob vdd vddp 0 column
XCOL15 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo dout15 dbl bb iso isob vdd vddp 0 column
XREF lo lo dbl vdd 0 refcol

* the divider's current is read inside R10: no replica to keep in step with the schematic
.save v(vdd) v(bb) v(xbias.dg) v(xbias.tap) v(dout0) i(vddb) i(vmeas)
.save @n.xbias.xr10.nr1[ibody]
.control
set num_threads=1
tran 10n 30u
let ok = 1
let vb = v(bb)
let dvdt = abs(deriv(vb))
let tsl = -1
meas tran tsl when dvdt=1e3 cross=last
let vfin = -1
let vdfin = -1
let iseg = 1
let iblk = 1
let iload = 1
let dmax = -1
meas tran vfin find vb at=29.9u
meas tran vdfin find v(vdd) at=29.9u
* r3_cmc gives the body current negative when it flows from the first terminal (r9) to the second
meas tran iseg find @n.xbias.xr10.nr1[ibody] at=29.9u
meas tran iblk avg i(vddb) from=25u to=29.9u
meas tran iload avg i(vmeas) from=25u to=29.9u
meas tran dmax max v(dout0) from=2u to=29.9u
if tsl < 1u | tsl > 29u | vfin < 0 | vdfin < 0 | iseg >= 0 | iblk >= 0 | iload = 1 | dmax < 0
  echo "blr_bias: BLR_BIAS never settled or a measure failed"
  let ok = 0
end
if ok > 0
  let i_divider_na = -1e9 * iseg
  let i_block_na = -1e9 * iblk
  let v_blr_bias = vfin
  let v_blr_ratio = vfin / vdfin
  let settle_us = 1e6 * (tsl - 1u)
  let i_load_na = 1e9 * iload
  let dout_ret_mv = 1000 * dmax
  print i_divider_na v_blr_bias v_blr_ratio settle_us i_block_na i_load_na dout_ret_mv
end
.endc
.end
