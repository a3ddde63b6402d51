* wake: whole macro from a VDD ramp with RET high; RET falls, then a write and a read of one word
* step control: trapezoidal, trtol=1, largest step 0.5 ns, KLU (as the generated macro benches)
.options method=trap klu trtol=1
.include design/westandby_sram.spice
.include design/ctrl.spice
.include design/retseq.spice
.include design/header.spice
.include design/rowdec.spice
.include design/sae_delay.spice
.include design/refcol.spice

* supplies: the macro's own (metered) and the bench's drivers and loads
VDD VDD 0 PWL(0 0 100n {vdd})
VDRV VDRV 0 {vdd}

* pins: PWL sources through kit buffers (real edges and source impedance)
Vclk SCLK 0 PWL(0 0 300.0000n 0 300.1000n {vdd} 320.0000n {vdd} 320.1000n 0 340.0000n 0 340.1000n {vdd} 360.0000n {vdd} 360.1000n 0)
Xbclk CLK SCLK VDRV 0 sg13g2_buf_2
Ven SEN 0 PWL(0 0 280.0000n 0 280.1000n {vdd} 360.0000n {vdd} 360.1000n 0)
Xben EN SEN VDRV 0 sg13g2_buf_2
Vwe SWE 0 PWL(0 0 280.0000n 0 280.1000n {vdd} 320.0000n {vdd} 320.1000n 0)
Xbwe WE SWE VDRV 0 sg13g2_buf_2
Va0 SA0 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xba0 A0 SA0 VDRV 0 sg13g2_buf_2
Va1 SA1 0 PWL(0 0)
Xba1 A1 SA1 VDRV 0 sg13g2_buf_2
Va2 SA2 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xba2 A2 SA2 VDRV 0 sg13g2_buf_2
Va3 SA3 0 PWL(0 0)
Xba3 A3 SA3 VDRV 0 sg13g2_buf_2
Vd0 SD0 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xbd0 D0 SD0 VDRV 0 sg13g2_buf_2
Vd1 SD1 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xbd1 D1 SD1 VDRV 0 sg13g2_buf_2
Vd2 SD2 0 PWL(0 0)
Xbd2 D2 SD2 VDRV 0 sg13g2_buf_2
Vd3 SD3 0 PWL(0 0)
Xbd3 D3 SD3 VDRV 0 sg13g2_buf_2
Vd4 SD4 0 PWL(0 0)
Xbd4 D4 SD4 VDRV 0 sg13g2_buf_2
Vd5 SD5 0 PWL(0 0)
Xbd5 D5 SD5 VDRV 0 sg13g2_buf_2
Vd6 SD6 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xbd6 D6 SD6 VDRV 0 sg13g2_buf_2
Vd7 SD7 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xbd7 D7 SD7 VDRV 0 sg13g2_buf_2
Vd8 SD8 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xbd8 D8 SD8 VDRV 0 sg13g2_buf_2
Vd9 SD9 0 PWL(0 0)
Xbd9 D9 SD9 VDRV 0 sg13g2_buf_2
Vd10 SD10 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xbd10 D10 SD10 VDRV 0 sg13g2_buf_2
Vd11 SD11 0 PWL(0 0)
Xbd11 D11 SD11 VDRV 0 sg13g2_buf_2
Vd12 SD12 0 PWL(0 0)
Xbd12 D12 SD12 VDRV 0 sg13g2_buf_2
Vd13 SD13 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xbd13 D13 SD13 VDRV 0 sg13g2_buf_2
Vd14 SD14 0 PWL(0 0)
Xbd14 D14 SD14 VDRV 0 sg13g2_buf_2
Vd15 SD15 0 PWL(0 0 280.0000n 0 280.1000n {vdd})
Xbd15 D15 SD15 VDRV 0 sg13g2_buf_2
Vret SRET 0 PWL(0 0 0 {vdd} 150.0000n {vdd} 150.1000n 0)
Xbret RET SRET VDRV 0 sg13g2_buf_2
Vspeed SSPEED 0 {vdd > 1.07 ? vdd : 0}
Xbspeed SPEED SSPEED VDRV 0 sg13g2_buf_2

* Q loads: one kit inverter input each
Xql0 QL0 Q0 VDRV 0 sg13g2_inv_1
Xql1 QL1 Q1 VDRV 0 sg13g2_inv_1
Xql2 QL2 Q2 VDRV 0 sg13g2_inv_1
Xql3 QL3 Q3 VDRV 0 sg13g2_inv_1
Xql4 QL4 Q4 VDRV 0 sg13g2_inv_1
Xql5 QL5 Q5 VDRV 0 sg13g2_inv_1
Xql6 QL6 Q6 VDRV 0 sg13g2_inv_1
Xql7 QL7 Q7 VDRV 0 sg13g2_inv_1
Xql8 QL8 Q8 VDRV 0 sg13g2_inv_1
Xql9 QL9 Q9 VDRV 0 sg13g2_inv_1
Xql10 QL10 Q10 VDRV 0 sg13g2_inv_1
Xql11 QL11 Q11 VDRV 0 sg13g2_inv_1
Xql12 QL12 Q12 VDRV 0 sg13g2_inv_1
Xql13 QL13 Q13 VDRV 0 sg13g2_inv_1
Xql14 QL14 Q14 VDRV 0 sg13g2_inv_1
Xql15 QL15 Q15 VDRV 0 sg13g2_inv_1

XDUT VDD 0 CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SPEED RET westandby_sram

.control
set num_threads=1
save v(vdd) vdd#branch v(clk) v(ret) v(xdut.xcore.vddp) v(xdut.xcore.iso) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.5n 382.0000n
meas tran vddv find v(vdd) at=149.0000n
let vhalf = vddv/2
let v95 = 0.95*vddv
meas tran tret when v(ret)=$&vhalf fall=1 from=149.0000n
* peak supply current over the wake, up to the first access
meas tran imin min vdd#branch from=150.0000n to=299.0000n
meas tran tvddp when v(xdut.xcore.vddp)=$&v95 rise=1 from=150.0000n
meas tran tiso when v(xdut.xcore.iso)=$&vhalf fall=1 from=150.0000n
let i_peak_ma = -imin*1e3
let twoke = tvddp + (tiso - tvddp)*(tiso gt tvddp)
let t_wake_ns = (twoke - tret)*1e9
let t_vddp_ns = (tvddp - tret)*1e9
let t_iso_ns = (tiso - tret)*1e9
print i_peak_ma t_vddp_ns t_iso_ns t_wake_ns
let word = 0
meas tran word_0 find v(q0) at=379.9000n
let word = word + ((word_0 gt vhalf) * 1)
meas tran word_1 find v(q1) at=379.9000n
let word = word + ((word_1 gt vhalf) * 2)
meas tran word_2 find v(q2) at=379.9000n
let word = word + ((word_2 gt vhalf) * 4)
meas tran word_3 find v(q3) at=379.9000n
let word = word + ((word_3 gt vhalf) * 8)
meas tran word_4 find v(q4) at=379.9000n
let word = word + ((word_4 gt vhalf) * 16)
meas tran word_5 find v(q5) at=379.9000n
let word = word + ((word_5 gt vhalf) * 32)
meas tran word_6 find v(q6) at=379.9000n
let word = word + ((word_6 gt vhalf) * 64)
meas tran word_7 find v(q7) at=379.9000n
let word = word + ((word_7 gt vhalf) * 128)
meas tran word_8 find v(q8) at=379.9000n
let word = word + ((word_8 gt vhalf) * 256)
meas tran word_9 find v(q9) at=379.9000n
let word = word + ((word_9 gt vhalf) * 512)
meas tran word_10 find v(q10) at=379.9000n
let word = word + ((word_10 gt vhalf) * 1024)
meas tran word_11 find v(q11) at=379.9000n
let word = word + ((word_11 gt vhalf) * 2048)
meas tran word_12 find v(q12) at=379.9000n
let word = word + ((word_12 gt vhalf) * 4096)
meas tran word_13 find v(q13) at=379.9000n
let word = word + ((word_13 gt vhalf) * 8192)
meas tran word_14 find v(q14) at=379.9000n
let word = word + ((word_14 gt vhalf) * 16384)
meas tran word_15 find v(q15) at=379.9000n
let word = word + ((word_15 gt vhalf) * 32768)
let wake_ok = (word eq 42435)
print word wake_ok
.endc
.end
