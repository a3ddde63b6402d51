westandby-sram write_mc: a write of 1 and then of 0 into row 0 of the column with the macro's own write timing, one mismatch sample
.options trtol=1
.include benches/write_timing.inc
* speed = 1: FAST at vdd; speed = 0: LOW at vdd_low
.param speed=1
.param vfast={vdd}
.param vs={speed > 0.5 ? vfast : vdd_low}
.param tedge=100p

* the macro's edges after CLK (write_timing.inc), the same through every buffer below
.param pcbr={speed > 0.5 ? fast_pcb_r : low_pcb_r}
.param wenr={speed > 0.5 ? fast_wen_r : low_wen_r}
.param wl1r={speed > 0.5 ? fast_wl1_r : low_wl1_r}
.param wl2r={speed > 0.5 ? fast_wl2_r : low_wl2_r}
.param wl1f={speed > 0.5 ? fast_wl1_f : low_wl1_f}
.param wl2f={speed > 0.5 ? fast_wl2_f : low_wl2_f}
.param wenf={speed > 0.5 ? fast_wen_f : low_wen_f}
.param pcbf={speed > 0.5 ? fast_pcb_f : low_pcb_f}
* CLK of the write of 1, then of the write of 0
.param t1=1n t2={t1+pcbf+2n}
.param tend={t2+pcbf+2n}
.csparam tend={tend}
.csparam t1={t1}
.csparam t2={t2}

VDD vdd 0 {vs}
VDDP vddp 0 {vs}
VHI hi 0 {vs}

* ISO = 0, ISOB = VDD from VDD-supplied kit inverters; SAE and the other rows held at 0
XISO iso hi vdd 0 sg13g2_inv_1
XISOB isob iso vdd 0 sg13g2_inv_1
XWLO wlo hi vddp 0 sg13g2_inv_4

* data: 1 from the first CLK, 0 from the second, as the latched data line with its 10 fF of wire
VDIN din_s 0 PWL(0 0 {t1} 0 {t1+tedge} {vs} {t2} {vs} {t2+tedge} 0)
XBDIN din din_s vddp 0 sg13g2_buf_1
XCDIN din 0 cparasitic c=10f

VPCB pcb_s 0 PWL(0 0 {t1+pcbr} 0 {t1+pcbr+tedge} {vs} {t1+pcbf} {vs} {t1+pcbf+tedge} 0
+ {t2+pcbr} 0 {t2+pcbr+tedge} {vs} {t2+pcbf} {vs} {t2+pcbf+tedge} 0)
XBPCB pcb pcb_s vddp 0 sg13g2_buf_4
VWEN wen_s 0 PWL(0 0 {t1+wenr} 0 {t1+wenr+tedge} {vs} {t1+wenf} {vs} {t1+wenf+tedge} 0
+ {t2+wenr} 0 {t2+wenr+tedge} {vs} {t2+wenf} {vs} {t2+wenf+tedge} 0)
XBWEN wen wen_s vddp 0 sg13g2_buf_4
VWA wa_s 0 PWL(0 0 {t1+wl1r} 0 {t1+wl1r+tedge} {vs} {t1+wl1f} {vs} {t1+wl1f+tedge} 0
+ {t2+wl1r} 0 {t2+wl1r+tedge} {vs} {t2+wl1f} {vs} {t2+wl1f+tedge} 0)
XBWA wl1_0 wa_s vddp 0 sg13g2_buf_4
VWB wb_s 0 PWL(0 0 {t1+wl2r} 0 {t1+wl2r+tedge} {vs} {t1+wl2f} {vs} {t1+wl2f+tedge} 0
+ {t2+wl2r} 0 {t2+wl2r+tedge} {vs} {t2+wl2f} {vs} {t2+wl2f+tedge} 0)
XBWB wl2_0 wb_s vddp 0 sg13g2_buf_4

XBIAS vdd 0 blr_bias blr_bias
XCOL wl1_0 wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ wl2_0 wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ pcb wen wlo din dout vdd blr_bias iso isob vdd vddp 0 column
XLOAD dout_l dout vddp 0 sg13g2_inv_1

* every cell holds 0
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vs}

.save v(vdd) v(wl1_0) v(wl2_0) v(wen) v(pcb) v(xcol.xc0.q) v(xcol.xc0.qb)

.control
set num_threads=1
tran 5p $&tend 0 10p
let vn = v(vdd)
let d = v(xcol.xc0.q) - v(xcol.xc0.qb)
let wl1n = v(wl1_0)/vn
let wl2n = v(wl2_0)/vn
let tx1 = -1
let tx0 = -1
let ta1 = -1
let tb1 = -1
let ta0 = -1
let tb0 = -1
let tr1 = -1
meas tran tx1 when d=0 rise=1
meas tran tx0 when d=0 fall=1
meas tran tr1 when wl1n=0.5 rise=1
meas tran ta1 when wl1n=0.5 fall=1
meas tran tb1 when wl2n=0.5 fall=1
meas tran ta0 when wl1n=0.5 fall=2
meas tran tb0 when wl2n=0.5 fall=2
let tq1 = t2 - 0.1n
let tq0 = tend - 0.1n
meas tran q1 find d at=$&tq1
meas tran q0 find d at=$&tq0
meas tran vsv find vn at=$&tq0
let write_ok = 0
if tx1 > 0 & tx0 > t2 & ta1 > 0 & tb1 > 0 & ta0 > 0 & tb0 > 0 & tr1 > 0
  let spare1_ps = 1e12 * (min(ta1, tb1) - tx1)
  let spare0_ps = 1e12 * (min(ta0, tb0) - tx0)
  let wl_high_ps = 1e12 * (ta1 - tr1)
  if spare1_ps > 0 & spare0_ps > 0 & q1 > 0.5 * vsv & q0 < -0.5 * vsv
    let write_ok = 1
  end
  print spare1_ps spare0_ps wl_high_ps
else
  echo "write_mc: the cell did not cross over in both writes, or a wordline edge is missing"
end
print write_ok
.endc
.end
