westandby-sram read_mc: one read of 1 and one of 0 through cell, sense amplifier, refcol and the sense-enable tap, one mismatch sample
.options trtol=1
.include design/refcol.spice
.include benches/dbl_line.inc
.include design/sae_delay.spice
* speed = 1: FAST at vdd; speed = 0: LOW at vdd_low
.param speed=1
.param vfast={vdd}
.param vs={speed > 0.5 ? vfast : vdd_low}
.param tedge=100p
* wordline high time: past the slowest tap of the mode (FAST 1.07 ns, LOW 4.54 ns at ss)
.param twl={speed > 0.5 ? 2n : 6n}
* read of row 0 (holds 1), then of row 1 (holds 0)
.param tr1=1n tr0={tr1+twl+2n}
.param tend={tr0+twl+1n}
.csparam tend={tend}

VDD vdd 0 {vs}
VDDP vddp 0 {vs}
VHI hi 0 {vs}
VSPD spd_s 0 {speed*vs}

* ISO = 0, ISOB = VDD from VDD-supplied kit inverters; WEN and DIN held at 0
XISO iso hi vdd 0 sg13g2_inv_1
XISOB isob iso vdd 0 sg13g2_inv_1
XWLO wlo hi vddp 0 sg13g2_inv_4
XWEN wen hi vddp 0 sg13g2_inv_1
XDIN din hi vddp 0 sg13g2_inv_1
XSPD spd spd_s vddp 0 sg13g2_buf_1

* PCB high 0.2 ns before the wordlines, low 0.2 ns after they fall
VPCB pcb_s 0 PWL(0 0 {tr1-0.2n} 0 {tr1-0.2n+tedge} {vs} {tr1+twl+0.2n} {vs} {tr1+twl+0.2n+tedge} 0
+ {tr0-0.2n} 0 {tr0-0.2n+tedge} {vs} {tr0+twl+0.2n} {vs} {tr0+twl+0.2n+tedge} 0)
XBPCB pcb pcb_s vddp 0 sg13g2_buf_4
VWA wa_s 0 PWL(0 0 {tr1} 0 {tr1+tedge} {vs} {tr1+twl} {vs} {tr1+twl+tedge} 0)
XBWA wl1_0 wa_s vddp 0 sg13g2_buf_4
VWB wb_s 0 PWL(0 0 {tr0} 0 {tr0+tedge} {vs} {tr0+twl} {vs} {tr0+twl+tedge} 0)
XBWB wl1_1 wb_s vddp 0 sg13g2_buf_4
* the dummy wordline rises with each wordline, as the row decoder drives it
VDWL dwl_s 0 PWL(0 0 {tr1} 0 {tr1+tedge} {vs} {tr1+twl} {vs} {tr1+twl+tedge} 0
+ {tr0} 0 {tr0+tedge} {vs} {tr0+twl} {vs} {tr0+twl+tedge} 0)
XBDWL dwl dwl_s vddp 0 sg13g2_buf_4

XBIAS vdd 0 blr_bias blr_bias
* sense enable from the dummy wordline through the tap of the mode; RD high (a read)
XSAE dwl spd hi sae done vddp 0 sae_delay
XCSAE sae 0 cparasitic c=20f

XCOL wl1_0 wl1_1 wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ pcb wen sae din dout dbl blr_bias iso isob vdd vddp 0 column
XREF dwl pcb dbl vdd 0 refcol
* DBL's line across the fifteen other columns, from the drawn column's extraction
XDBLW dbl 0 cparasitic c={c_dbl_line}
XLOAD dout_l dout vddp 0 sg13g2_inv_1

* fifteen more amplifiers on DBL; each IN on a precharged BLL-like node (wire and cells, 14 fF)
XP1 bl1 pcb vdd precharge
XW1 bl1 0 cparasitic c=14f
XS1 bl1 dbl sae so1 vddp 0 sense_amp
XP2 bl2 pcb vdd precharge
XW2 bl2 0 cparasitic c=14f
XS2 bl2 dbl sae so2 vddp 0 sense_amp
XP3 bl3 pcb vdd precharge
XW3 bl3 0 cparasitic c=14f
XS3 bl3 dbl sae so3 vddp 0 sense_amp
XP4 bl4 pcb vdd precharge
XW4 bl4 0 cparasitic c=14f
XS4 bl4 dbl sae so4 vddp 0 sense_amp
XP5 bl5 pcb vdd precharge
XW5 bl5 0 cparasitic c=14f
XS5 bl5 dbl sae so5 vddp 0 sense_amp
XP6 bl6 pcb vdd precharge
XW6 bl6 0 cparasitic c=14f
XS6 bl6 dbl sae so6 vddp 0 sense_amp
XP7 bl7 pcb vdd precharge
XW7 bl7 0 cparasitic c=14f
XS7 bl7 dbl sae so7 vddp 0 sense_amp
XP8 bl8 pcb vdd precharge
XW8 bl8 0 cparasitic c=14f
XS8 bl8 dbl sae so8 vddp 0 sense_amp
XP9 bl9 pcb vdd precharge
XW9 bl9 0 cparasitic c=14f
XS9 bl9 dbl sae so9 vddp 0 sense_amp
XP10 bl10 pcb vdd precharge
XW10 bl10 0 cparasitic c=14f
XS10 bl10 dbl sae so10 vddp 0 sense_amp
XP11 bl11 pcb vdd precharge
XW11 bl11 0 cparasitic c=14f
XS11 bl11 dbl sae so11 vddp 0 sense_amp
XP12 bl12 pcb vdd precharge
XW12 bl12 0 cparasitic c=14f
XS12 bl12 dbl sae so12 vddp 0 sense_amp
XP13 bl13 pcb vdd precharge
XW13 bl13 0 cparasitic c=14f
XS13 bl13 dbl sae so13 vddp 0 sense_amp
XP14 bl14 pcb vdd precharge
XW14 bl14 0 cparasitic c=14f
XS14 bl14 dbl sae so14 vddp 0 sense_amp
XP15 bl15 pcb vdd precharge
XW15 bl15 0 cparasitic c=14f
XS15 bl15 dbl sae so15 vddp 0 sense_amp

* row 0 holds 1, rows 1-15 hold 0 (the worst leakage onto BLL while reading 1); the latch
* starts at the value opposite to each read
.ic v(xcol.xc0.q)={vs} v(xcol.xc0.qb)=0
.ic v(xcol.sob)={vs} v(xcol.xsa.out)=0
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vs}
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vs}
.ic v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vs}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vs}
.ic v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vs}
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vs}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vs}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vs}
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vs}
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vs}
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vs}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vs}
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vs}
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vs}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vs}

.save v(vdd) v(sae) v(dwl) v(dbl) v(dout) v(xcol.bll)

.control
set num_threads=1
* largest step 10 ps: twice the print step, within 0.3% of a 5 ps run (doc/runs/step_check_read_mc.txt)
tran 5p $&tend 0 10p
let ok = 1
let vn = v(vdd)
let saen = v(sae)/vn
let dwln = v(dwl)/vn
let bll = v(xcol.bll)
let dbl = v(dbl)
let ts1 = -1
let ts0 = -1
let td1 = -1
let td0 = -1
meas tran ts1 when saen=0.5 rise=1
meas tran ts0 when saen=0.5 rise=2
meas tran td1 when dwln=0.5 rise=1
meas tran td0 when dwln=0.5 rise=2
if ts1 < 0 | ts0 < 0 | td1 < 0 | td0 < 0
  echo "read_mc: a sense-enable or wordline edge is missing"
  let ok = 0
end
if ok > 0
  let tq1 = ts0 - 0.2n
  let tq0 = tend - 0.1n
  meas tran vdd1 find vn at=$&ts1
  meas tran bll1 find bll at=$&ts1
  meas tran dbl1 find dbl at=$&ts1
  meas tran bll0 find bll at=$&ts0
  meas tran dbl0 find dbl at=$&ts0
  meas tran dq1 find v(dout) at=$&tq1
  meas tran dq0 find v(dout) at=$&tq0
  let margin1_mv = 1000 * (bll1 - dbl1)
  let margin0_mv = 1000 * (dbl0 - bll0)
  let dvref_mv = 1000 * (vdd1 - dbl1)
  let swing0_mv = 1000 * (vdd1 - bll0)
  let tap_ps = 1e12 * (ts1 - td1)
  let read_ok = 0
  if dq1 > 0.5 * vdd1 & dq0 < 0.5 * vdd1
    let read_ok = 1
  end
  print read_ok margin1_mv margin0_mv dvref_mv swing0_mv tap_ps
end
.endc
.end
