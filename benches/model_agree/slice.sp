model_agree slice: the drawn column reading cell 0, SAE from the sae_delay tap
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/design/refcol.spice
.include @ROOT@/design/sae_delay.spice
.options trtol=1
.param vm={@SUPPLY@} speed=@SPEED@ c_sae=@C_SAE@ c_dbl_line=@C_DBL_LINE@

VDD vdd 0 {vm}
VDDP vddp 0 {vm}
VHI hi 0 {vm}
VSPD spd 0 {vm*speed}

* controls as in column_read: ISO low, ISOB high, unselected wordlines held low
XISO iso hi vdd 0 sg13g2_inv_1
XISOB isob iso vdd 0 sg13g2_inv_1
XWLO wlo hi vddp 0 sg13g2_inv_4

* one read: precharge off at 1 ns, WL1_0 and DWL together at 1.2 ns through equal buffers
VPCB pcb_s 0 PWL(0 0 1n 0 1.1n {vm})
XBPCB pcb pcb_s vddp 0 sg13g2_buf_4
VWL1 wl1_s 0 PWL(0 0 1.2n 0 1.3n {vm})
XBWL1 wl1_0 wl1_s vddp 0 sg13g2_buf_4
VDWL dwl_s 0 PWL(0 0 1.2n 0 1.3n {vm})
XBDWL dwl dwl_s vddp 0 sg13g2_buf_4

XBIAS vdd 0 blr_bias blr_bias
XCOL wl1_0 wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ pcb 0 sae 0 dout dbl blr_bias iso isob vdd vddp 0 column
XREF dwl pcb dbl vdd 0 refcol
* DBL's line across the fifteen other columns, from the drawn column's extraction
XDBLW dbl 0 cparasitic c={c_dbl_line}
XLOAD dout_l dout vddp 0 sg13g2_inv_1

* sense enable from the tap, RD high; SAE also carries its wire across the fifteen other columns
XTAP dwl spd hi sae done vddp 0 sae_delay
XSAEW sae 0 cparasitic c={15*c_sae}

* fifteen more sense amplifiers on DBL and SAE, each IN on a BLL-like node, as in column_read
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

* cell 0 of the column holds the value read and every other cell 0; the other columns' cells alternate (odd 1, even 0)
@CELL_IC@
.ic v(xk1.q)={vm} v(xk1.qb)=0
.ic v(xk2.q)=0 v(xk2.qb)={vm}
.ic v(xk3.q)={vm} v(xk3.qb)=0
.ic v(xk4.q)=0 v(xk4.qb)={vm}
.ic v(xk5.q)={vm} v(xk5.qb)=0
.ic v(xk6.q)=0 v(xk6.qb)={vm}
.ic v(xk7.q)={vm} v(xk7.qb)=0
.ic v(xk8.q)=0 v(xk8.qb)={vm}
.ic v(xk9.q)={vm} v(xk9.qb)=0
.ic v(xk10.q)=0 v(xk10.qb)={vm}
.ic v(xk11.q)={vm} v(xk11.qb)=0
.ic v(xk12.q)=0 v(xk12.qb)={vm}
.ic v(xk13.q)={vm} v(xk13.qb)=0
.ic v(xk14.q)=0 v(xk14.qb)={vm}
.ic v(xk15.q)={vm} v(xk15.qb)=0

.save v(vdd) v(wl1_0) v(dwl) v(sae) v(@BLL@) v(@CELL0_Q@) v(dbl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p @T_STOP@
let v_supply = v(vdd)
let v_wl1 = v(wl1_0)
let v_dwl = v(dwl)
let v_sae = v(sae)
let v_bll = v(@BLL@)
let v_q0 = v(@CELL0_Q@)
let v_dbl = v(dbl)
wrdata slice.txt v_supply v_wl1 v_dwl v_sae v_bll v_q0 v_dbl
.endc
.end
