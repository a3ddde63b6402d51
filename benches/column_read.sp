westandby-sram column_read: the column slice writing and reading both data values (FAST timing)
* The column (16 cell8t, precharge, write driver, BLR keeper, sense amplifier, Q stage) reads cell 0
* against the dummy bitline of refcol. Fifteen more sense amplifiers hang their REF inputs on DBL,
* as in the macro; each has its IN on a BLL-like node (precharge, one cell8t on the same WL1_0, the
* BLL wire and the junctions of the fifteen other cells as a kit cparasitic), holding 0 and 1 in
* turn, so all sixteen amplifiers fire on DBL with mixed data. blr_bias supplies BLR_BIAS.
* Sequence: write 1 to cell 0, read it, write 0, read it; the other fifteen cells of the column
* are preset with .ic to 0 (the worst leakage onto BLL while reading 1). Every control comes from a
* PWL source with 100 ps edges through a kit buffer (VDDP) or inverter (VDD: ISO, ISOB).
* FAST timing: PCB high, WL1_0 and DWL 0.2 ns later, SAE tsae after them, WL1_0 low 0.3 ns after
* SAE, then PCB low and SAE low 1.2 ns after SAE.
* Figures: disturb_mv (largest rise of the cell node holding 0 while WL1_0 is high, both reads),
* bll_dip_mv (read of 1) and dbl_dip_mv (worst of both reads): drop within 0.3 ns after SAE crosses
* VDD/2; margin1_mv = V(BLL) - V(DBL) at SAE reading 1; margin0_mv = V(DBL) - V(BLL) at SAE reading
* 0; dvref_mv = VDD - V(DBL) at SAE (the reference as the amplifiers take it), dvstep_mv = the same
* 0.1 ns before SAE crosses VDD/2 (the step that CREF makes); swing0_mv = VDD - V(BLL) at SAE reading 0;
* sense_ps = SAE 50 % to the amplifier's OUTB 50 %, the slower read; read_ok = 1 if DOUT was 1 after
* the read of 1 and through the write that follows, and 0 after the read of 0.
.options trtol=1
.include design/refcol.spice
.include benches/dbl_line.inc
.param tsae=0.6n tedge=100p
* cycle starts (ns): write 1, read, write 0, read
.param tw1=1n tr1=4n tw0=7.5n tr0=10.5n
* write: WEN/DIN +0.1 ns, WL1/WL2 from +0.3 ns for 1 ns, WEN low +1.5 ns, PCB low +1.6 ns
* read: WL1/DWL +0.2 ns, SAE +0.2 ns + tsae, WL1/DWL low 0.3 ns after SAE, PCB and SAE low 1.2 ns
* after SAE (time for the slowest decision, ss 0.95 V)
.param trs1={tr1+0.2n+tsae} trs0={tr0+0.2n+tsae}

VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VHI hi 0 {vdd}

* ISO = 0, ISOB = VDD (active), from VDD-supplied kit inverters as the RET sequencer would drive them
XISO iso hi vdd 0 sg13g2_inv_1
XISOB isob iso vdd 0 sg13g2_inv_1
* unselected wordlines held low by a kit inverter on VDDP
XWLO wlo hi vddp 0 sg13g2_inv_4

VPCB pcb_s 0 PWL(0 0 {tw1} 0 {tw1+tedge} {vdd} {tw1+1.6n} {vdd} {tw1+1.6n+tedge} 0
+ {tr1} 0 {tr1+tedge} {vdd} {trs1+1.2n} {vdd} {trs1+1.2n+tedge} 0
+ {tw0} 0 {tw0+tedge} {vdd} {tw0+1.6n} {vdd} {tw0+1.6n+tedge} 0
+ {tr0} 0 {tr0+tedge} {vdd} {trs0+1.2n} {vdd} {trs0+1.2n+tedge} 0)
XBPCB pcb pcb_s vddp 0 sg13g2_buf_4
VWL1 wl1_s 0 PWL(0 0 {tw1+0.3n} 0 {tw1+0.3n+tedge} {vdd} {tw1+1.3n} {vdd} {tw1+1.3n+tedge} 0
+ {tr1+0.2n} 0 {tr1+0.2n+tedge} {vdd} {trs1+0.3n} {vdd} {trs1+0.3n+tedge} 0
+ {tw0+0.3n} 0 {tw0+0.3n+tedge} {vdd} {tw0+1.3n} {vdd} {tw0+1.3n+tedge} 0
+ {tr0+0.2n} 0 {tr0+0.2n+tedge} {vdd} {trs0+0.3n} {vdd} {trs0+0.3n+tedge} 0)
XBWL1 wl1_0 wl1_s vddp 0 sg13g2_buf_4
VWL2 wl2_s 0 PWL(0 0 {tw1+0.3n} 0 {tw1+0.3n+tedge} {vdd} {tw1+1.3n} {vdd} {tw1+1.3n+tedge} 0
+ {tw0+0.3n} 0 {tw0+0.3n+tedge} {vdd} {tw0+1.3n} {vdd} {tw0+1.3n+tedge} 0)
XBWL2 wl2_0 wl2_s vddp 0 sg13g2_buf_4
VDWL dwl_s 0 PWL(0 0 {tr1+0.2n} 0 {tr1+0.2n+tedge} {vdd} {trs1+0.3n} {vdd} {trs1+0.3n+tedge} 0
+ {tr0+0.2n} 0 {tr0+0.2n+tedge} {vdd} {trs0+0.3n} {vdd} {trs0+0.3n+tedge} 0)
XBDWL dwl dwl_s vddp 0 sg13g2_buf_4
VSAE sae_s 0 PWL(0 0 {trs1-tedge/2} 0 {trs1+tedge/2} {vdd} {trs1+1.2n} {vdd} {trs1+1.2n+tedge} 0
+ {trs0-tedge/2} 0 {trs0+tedge/2} {vdd} {trs0+1.2n} {vdd} {trs0+1.2n+tedge} 0)
XBSAE sae sae_s vddp 0 sg13g2_buf_4
VWEN wen_s 0 PWL(0 0 {tw1+0.1n} 0 {tw1+0.1n+tedge} {vdd} {tw1+1.5n} {vdd} {tw1+1.5n+tedge} 0
+ {tw0+0.1n} 0 {tw0+0.1n+tedge} {vdd} {tw0+1.5n} {vdd} {tw0+1.5n+tedge} 0)
XBWEN wen wen_s vddp 0 sg13g2_buf_2
VDIN din_s 0 PWL(0 0 {tw1} 0 {tw1+tedge} {vdd} {tw0} {vdd} {tw0+tedge} 0)
XBDIN din din_s vddp 0 sg13g2_buf_2

XBIAS vdd 0 blr_bias blr_bias

XCOL wl1_0 wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ wl2_0 wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ pcb wen sae din dout dbl blr_bias iso isob vdd vddp 0 column
XREF dwl pcb dbl vdd 0 refcol
* DBL's line across the fifteen other columns, from the drawn column's extraction
XDBLW dbl 0 cparasitic c={c_dbl_line}
* DOUT drives one kit input, as Q would
XLOAD dout_l dout vddp 0 sg13g2_inv_1

* fifteen more sense amplifiers on DBL, each IN on a BLL-like node: precharge, one cell on WL1_0,
* 8 fF of wire and about 2 fF of the other cells' junctions
XP1 bl1 pcb vdd precharge
XK1 bl1 blr_bias wl1_0 wlo vdd 0 cell8t
XW1 bl1 0 cparasitic c=10f
XS1 bl1 dbl sae so1 vddp 0 sense_amp
XP2 bl2 pcb vdd precharge
XK2 bl2 blr_bias wl1_0 wlo vdd 0 cell8t
XW2 bl2 0 cparasitic c=10f
XS2 bl2 dbl sae so2 vddp 0 sense_amp
XP3 bl3 pcb vdd precharge
XK3 bl3 blr_bias wl1_0 wlo vdd 0 cell8t
XW3 bl3 0 cparasitic c=10f
XS3 bl3 dbl sae so3 vddp 0 sense_amp
XP4 bl4 pcb vdd precharge
XK4 bl4 blr_bias wl1_0 wlo vdd 0 cell8t
XW4 bl4 0 cparasitic c=10f
XS4 bl4 dbl sae so4 vddp 0 sense_amp
XP5 bl5 pcb vdd precharge
XK5 bl5 blr_bias wl1_0 wlo vdd 0 cell8t
XW5 bl5 0 cparasitic c=10f
XS5 bl5 dbl sae so5 vddp 0 sense_amp
XP6 bl6 pcb vdd precharge
XK6 bl6 blr_bias wl1_0 wlo vdd 0 cell8t
XW6 bl6 0 cparasitic c=10f
XS6 bl6 dbl sae so6 vddp 0 sense_amp
XP7 bl7 pcb vdd precharge
XK7 bl7 blr_bias wl1_0 wlo vdd 0 cell8t
XW7 bl7 0 cparasitic c=10f
XS7 bl7 dbl sae so7 vddp 0 sense_amp
XP8 bl8 pcb vdd precharge
XK8 bl8 blr_bias wl1_0 wlo vdd 0 cell8t
XW8 bl8 0 cparasitic c=10f
XS8 bl8 dbl sae so8 vddp 0 sense_amp
XP9 bl9 pcb vdd precharge
XK9 bl9 blr_bias wl1_0 wlo vdd 0 cell8t
XW9 bl9 0 cparasitic c=10f
XS9 bl9 dbl sae so9 vddp 0 sense_amp
XP10 bl10 pcb vdd precharge
XK10 bl10 blr_bias wl1_0 wlo vdd 0 cell8t
XW10 bl10 0 cparasitic c=10f
XS10 bl10 dbl sae so10 vddp 0 sense_amp
XP11 bl11 pcb vdd precharge
XK11 bl11 blr_bias wl1_0 wlo vdd 0 cell8t
XW11 bl11 0 cparasitic c=10f
XS11 bl11 dbl sae so11 vddp 0 sense_amp
XP12 bl12 pcb vdd precharge
XK12 bl12 blr_bias wl1_0 wlo vdd 0 cell8t
XW12 bl12 0 cparasitic c=10f
XS12 bl12 dbl sae so12 vddp 0 sense_amp
XP13 bl13 pcb vdd precharge
XK13 bl13 blr_bias wl1_0 wlo vdd 0 cell8t
XW13 bl13 0 cparasitic c=10f
XS13 bl13 dbl sae so13 vddp 0 sense_amp
XP14 bl14 pcb vdd precharge
XK14 bl14 blr_bias wl1_0 wlo vdd 0 cell8t
XW14 bl14 0 cparasitic c=10f
XS14 bl14 dbl sae so14 vddp 0 sense_amp
XP15 bl15 pcb vdd precharge
XK15 bl15 blr_bias wl1_0 wlo vdd 0 cell8t
XW15 bl15 0 cparasitic c=10f
XS15 bl15 dbl sae so15 vddp 0 sense_amp

* cell 0 starts at 0 (so the write of 1 flips it); cells 1-15 hold 0; the other columns' cells
* alternate (odd 1, even 0)
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd}
* the sense amplifier's latch starts at 0, so the read of 1 must flip it
.ic v(xcol.sob)={vdd} v(xcol.xsa.out)=0
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd}
.ic v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd}
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}
.ic v(xk1.q)={vdd} v(xk1.qb)=0
.ic v(xk2.q)=0 v(xk2.qb)={vdd}
.ic v(xk3.q)={vdd} v(xk3.qb)=0
.ic v(xk4.q)=0 v(xk4.qb)={vdd}
.ic v(xk5.q)={vdd} v(xk5.qb)=0
.ic v(xk6.q)=0 v(xk6.qb)={vdd}
.ic v(xk7.q)={vdd} v(xk7.qb)=0
.ic v(xk8.q)=0 v(xk8.qb)={vdd}
.ic v(xk9.q)={vdd} v(xk9.qb)=0
.ic v(xk10.q)=0 v(xk10.qb)={vdd}
.ic v(xk11.q)={vdd} v(xk11.qb)=0
.ic v(xk12.q)=0 v(xk12.qb)={vdd}
.ic v(xk13.q)={vdd} v(xk13.qb)=0
.ic v(xk14.q)=0 v(xk14.qb)={vdd}
.ic v(xk15.q)={vdd} v(xk15.qb)=0

.save v(vdd) v(sae) v(wl1_0) v(dbl) v(dout) v(xcol.bll) v(xcol.xc0.q) v(xcol.xc0.qb) v(xcol.sob)

.control
set num_threads=1
tran 5p 14.5n
let ok = 1
let vn = v(vdd)
let saen = v(sae)/vn
let wln = v(wl1_0)/vn
let bll = v(xcol.bll)
let dbl = v(dbl)
* SAE crossings: rise 1 = read of 1, rise 2 = read of 0; WL1_0 rise/fall 2 and 4 are the reads
let ts1 = -1
let ts0 = -1
let wr1 = -1
let wf1 = -1
let wr0 = -1
let wf0 = -1
meas tran ts1 when saen=0.5 rise=1
meas tran ts0 when saen=0.5 rise=2
meas tran wr1 when wln=0.5 rise=2
meas tran wf1 when wln=0.5 fall=2
meas tran wr0 when wln=0.5 rise=4
meas tran wf0 when wln=0.5 fall=4
if ts1 < 0 | ts0 < 0 | wr1 < 0 | wf1 < 0 | wr0 < 0 | wf0 < 0
  echo "column_read: a timing edge is missing"
  let ok = 0
end
if ok > 0
  let tb1 = wr1 - 50p
  let tb0 = wr0 - 50p
  let te1 = wf1 + 100p
  let te0 = wf0 + 100p
  let td1 = ts1 + 0.3n
  let td0 = ts0 + 0.3n
  let tq1 = ts1 + 1.6n
  let tqh = ts0 - 0.1n
  let tq0 = ts0 + 1.6n
  meas tran qb_b find v(xcol.xc0.qb) at=$&tb1
  meas tran qb_m max v(xcol.xc0.qb) from=$&tb1 to=$&te1
  meas tran q_b find v(xcol.xc0.q) at=$&tb0
  meas tran q_m max v(xcol.xc0.q) from=$&tb0 to=$&te0
  meas tran bll1 find bll at=$&ts1
  meas tran dbl1 find dbl at=$&ts1
  meas tran bll0 find bll at=$&ts0
  meas tran dbl0 find dbl at=$&ts0
  let tp1 = ts1 - 0.1n
  meas tran vdd1 find vn at=$&ts1
  meas tran dblp1 find dbl at=$&tp1
  meas tran vdd0 find vn at=$&ts0
  meas tran bllm1 min bll from=$&ts1 to=$&td1
  meas tran dblm1 min dbl from=$&ts1 to=$&td1
  meas tran dblm0 min dbl from=$&ts0 to=$&td0
  meas tran dq1 find v(dout) at=$&tq1
  meas tran dqh find v(dout) at=$&tqh
  meas tran dq0 find v(dout) at=$&tq0
  let d1 = qb_m - qb_b
  let d0 = q_m - q_b
  let disturb_mv = 1000 * d1
  if d0 > d1
    let disturb_mv = 1000 * d0
  end
  let bll_dip_mv = 1000 * (bll1 - bllm1)
  let dbl_dip_mv = 1000 * (dbl1 - dblm1)
  if dbl0 - dblm0 > dbl1 - dblm1
    let dbl_dip_mv = 1000 * (dbl0 - dblm0)
  end
  let margin1_mv = 1000 * (bll1 - dbl1)
  let margin0_mv = 1000 * (dbl0 - bll0)
  let dvref_mv = 1000 * (vdd1 - dbl1)
  let dvstep_mv = 1000 * (vdd1 - dblp1)
  let swing0_mv = 1000 * (vdd0 - bll0)
  let son = v(xcol.sob)/vn
  let to1 = -1
  let to0 = -1
  meas tran to1 when son=0.5 fall=1 td=$&ts1
  meas tran to0 when son=0.5 rise=1 td=$&ts0
  let sense_ps = 1e12 * (to1 - ts1)
  if to0 - ts0 > to1 - ts1
    let sense_ps = 1e12 * (to0 - ts0)
  end
  if to1 < ts1 | to0 < ts0
    echo "column_read: the amplifier's output did not switch"
    let sense_ps = 9999
  end
  let read_ok = 0
  if dq1 > 0.5 * vdd1 & dqh > 0.5 * vdd1 & dq0 < 0.5 * vdd1
    let read_ok = 1
  end
  print disturb_mv bll_dip_mv dbl_dip_mv margin1_mv margin0_mv dvref_mv dvstep_mv swing0_mv sense_ps read_ok
end
.endc
.end
