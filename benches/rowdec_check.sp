* rowdec_check: row decoder, wordline drivers, dummy row and sense-enable delay (development bench)
* Three runs of one deck (alterparam mode): 1 = FAST at vdd, 0 = LOW at vdd_low, 2 = retention.
* Runs 1 and 0: five accesses, row 0 read, row 5 write, row 10 read, row 15 write, row 6 read, every
*   input through a kit buffer; rows 0, 5, 10 and 15 carry 16 real cell8t each, the other rows an
*   equal gate load (AR+SB, AW+SW of 16 cells as 16-finger NMOS) plus the decoder's own wire loads.
*   Prints the decode time (pin A0 to the new row's nsel falling and the old row's rising, 50%),
*   ACT->WL1 (50%), WL1 and WL2 rise (10-90%), DWL->SAE and SAE->DONE per tap (worst of the
*   accesses), SAE during writes, and for each access the number of WL1 and WL2 that rose and
*   whether exactly the addressed row's WL1 did, with its WL2 in writes only (_right = 1).
* Run 2: ISO = VDD, inputs low, each block's VDDP held at 0.3 V through 10 kohm, array at VDD;
*   prints the highest WL level, VDDP, and the currents drawn from VDDP and from the ISO line,
*   averaged over the last 100 ns of 300 ns (run it at ff: 1.32 V, 85 C).
.options trtol=1
.include design/rowdec.spice
.include design/sae_delay.spice
.param mode=1
.param vlow={vdd_low}
.param vfast={vdd}
.param vc={mode > 1.5 ? 0.3 : (mode > 0.5 ? vfast : vlow)}
.param hi={mode > 1.5 ? 0 : vc}
.param isolvl={mode > 1.5 ? vdd : 0}
.param rp={mode > 1.5 ? 10k : 1}
.param spd={mode > 0.5 ? vc : 0}
.param tact={mode > 0.5 ? 2n : 4n}
*
* supplies: array VDD, control-side VDDP for the input buffers, and one VDDP feed per block
VDD vdd 0 {vdd}
VCTL vctl 0 {vc}
VPR vpr 0 {vc}
RPR vpr vddp_r {rp}
VPS vps 0 {vc}
RPS vps vddp_s {rp}
* bitlines of the loaded rows: BLL precharged to VDD, BLR at its retention bias
VBLL bll 0 {vdd}
VBLR blr 0 {vdd/2}
*
* stimulus: address at 2, 12, 22, 32, 42 ns; ACT at 5, 15, 25, 35, 45 ns for tact
VA0 sa0 0 PWL(0 0 12n 0 12.05n {hi} 22n {hi} 22.05n 0 32n 0 32.05n {hi} 42n {hi} 42.05n 0)
VA1 sa1 0 PWL(0 0 22n 0 22.05n {hi})
VA2 sa2 0 PWL(0 0 12n 0 12.05n {hi} 22n {hi} 22.05n 0 32n 0 32.05n {hi})
VA3 sa3 0 PWL(0 0 22n 0 22.05n {hi} 42n {hi} 42.05n 0)
VWR swr 0 PWL(0 0 12n 0 12.05n {hi} 22n {hi} 22.05n 0 32n 0 32.05n {hi} 42n {hi} 42.05n 0)
VRD srd 0 PWL(0 {hi} 12n {hi} 12.05n 0 22n 0 22.05n {hi} 32n {hi} 32.05n 0 42n 0 42.05n {hi})
VAC sac 0 PULSE(0 {hi} 5n 50p 50p {tact} 10n 5)
VSP ssp 0 {spd}
VIS siso 0 {isolvl}
XB0 a0 sa0 vctl 0 sg13g2_buf_2
XB1 a1 sa1 vctl 0 sg13g2_buf_2
XB2 a2 sa2 vctl 0 sg13g2_buf_2
XB3 a3 sa3 vctl 0 sg13g2_buf_2
XBW wr swr vctl 0 sg13g2_buf_2
XBR rd srd vctl 0 sg13g2_buf_2
XBA act sac vctl 0 sg13g2_buf_4
XBP spd ssp vctl 0 sg13g2_buf_2
* ISO from the VDD domain; VMI meters the ISO line
XBI isob siso vdd 0 sg13g2_buf_2
VMI isob iso 0
*
XDUT a0 a1 a2 a3 act wr iso
+ wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12 wl1_13 wl1_14 wl1_15
+ wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11 wl2_12 wl2_13 wl2_14 wl2_15
+ dwl vddp_r 0 rowdec
XSD dwl spd rd sae done vddp_s 0 sae_delay
* WL wires as the drawn columns' extraction gives them, 2.2 fF a column over sixteen columns
XWW1_0 wl1_0 0 cparasitic c=35f
XWW2_0 wl2_0 0 cparasitic c=35f
XWW1_1 wl1_1 0 cparasitic c=35f
XWW2_1 wl2_1 0 cparasitic c=35f
XWW1_2 wl1_2 0 cparasitic c=35f
XWW2_2 wl2_2 0 cparasitic c=35f
XWW1_3 wl1_3 0 cparasitic c=35f
XWW2_3 wl2_3 0 cparasitic c=35f
XWW1_4 wl1_4 0 cparasitic c=35f
XWW2_4 wl2_4 0 cparasitic c=35f
XWW1_5 wl1_5 0 cparasitic c=35f
XWW2_5 wl2_5 0 cparasitic c=35f
XWW1_6 wl1_6 0 cparasitic c=35f
XWW2_6 wl2_6 0 cparasitic c=35f
XWW1_7 wl1_7 0 cparasitic c=35f
XWW2_7 wl2_7 0 cparasitic c=35f
XWW1_8 wl1_8 0 cparasitic c=35f
XWW2_8 wl2_8 0 cparasitic c=35f
XWW1_9 wl1_9 0 cparasitic c=35f
XWW2_9 wl2_9 0 cparasitic c=35f
XWW1_10 wl1_10 0 cparasitic c=35f
XWW2_10 wl2_10 0 cparasitic c=35f
XWW1_11 wl1_11 0 cparasitic c=35f
XWW2_11 wl2_11 0 cparasitic c=35f
XWW1_12 wl1_12 0 cparasitic c=35f
XWW2_12 wl2_12 0 cparasitic c=35f
XWW1_13 wl1_13 0 cparasitic c=35f
XWW2_13 wl2_13 0 cparasitic c=35f
XWW1_14 wl1_14 0 cparasitic c=35f
XWW2_14 wl2_14 0 cparasitic c=35f
XWW1_15 wl1_15 0 cparasitic c=35f
XWW2_15 wl2_15 0 cparasitic c=35f
* SAE load: 16 sense amps' clock gates (tail NMOS 2 um and reset PMOS 2 um each) and the SAE line
* of sixteen drawn columns (4.7 fF each, extracted)
XMSN 0 sae 0 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1 as=10.88p ad=10.88p pd=64.68u ps=64.68u
XMSP vctl sae vctl vctl sg13_lv_pmos w=32u l=0.13u ng=16 m=1 as=10.88p ad=10.88p pd=64.68u ps=64.68u
XCS sae 0 cparasitic c=75f
* DONE load: one kit input in the control
XLD doneb done vctl 0 sg13g2_inv_1
*
* rows 0, 5, 10, 15: 16 real cells each
XC0_0 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_1 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_2 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_3 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_4 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_5 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_6 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_7 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_8 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_9 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_10 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_11 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_12 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_13 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_14 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC0_15 bll blr wl1_0 wl2_0 vdd 0 cell8t
XC5_0 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_1 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_2 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_3 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_4 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_5 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_6 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_7 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_8 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_9 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_10 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_11 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_12 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_13 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_14 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC5_15 bll blr wl1_5 wl2_5 vdd 0 cell8t
XC10_0 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_1 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_2 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_3 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_4 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_5 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_6 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_7 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_8 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_9 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_10 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_11 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_12 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_13 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_14 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC10_15 bll blr wl1_10 wl2_10 vdd 0 cell8t
XC15_0 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_1 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_2 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_3 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_4 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_5 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_6 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_7 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_8 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_9 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_10 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_11 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_12 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_13 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_14 bll blr wl1_15 wl2_15 vdd 0 cell8t
XC15_15 bll blr wl1_15 wl2_15 vdd 0 cell8t
* other rows: the gate load of 16 cells on each wordline (AR 0.20 + SB 0.30 on WL1, AW 0.20 + SW 0.30
* on WL2, as in cell8t), as two 16-finger NMOS each
XL1A_1 0 wl1_1 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_1 0 wl1_1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_1 0 wl2_1 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_1 0 wl2_1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_2 0 wl1_2 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_2 0 wl1_2 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_2 0 wl2_2 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_2 0 wl2_2 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_3 0 wl1_3 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_3 0 wl1_3 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_3 0 wl2_3 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_3 0 wl2_3 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_4 0 wl1_4 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_4 0 wl1_4 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_4 0 wl2_4 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_4 0 wl2_4 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_6 0 wl1_6 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_6 0 wl1_6 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_6 0 wl2_6 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_6 0 wl2_6 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_7 0 wl1_7 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_7 0 wl1_7 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_7 0 wl2_7 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_7 0 wl2_7 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_8 0 wl1_8 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_8 0 wl1_8 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_8 0 wl2_8 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_8 0 wl2_8 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_9 0 wl1_9 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_9 0 wl1_9 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_9 0 wl2_9 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_9 0 wl2_9 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_11 0 wl1_11 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_11 0 wl1_11 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_11 0 wl2_11 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_11 0 wl2_11 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_12 0 wl1_12 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_12 0 wl1_12 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_12 0 wl2_12 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_12 0 wl2_12 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_13 0 wl1_13 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_13 0 wl1_13 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_13 0 wl2_13 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_13 0 wl2_13 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL1A_14 0 wl1_14 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL1B_14 0 wl1_14 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
XL2A_14 0 wl2_14 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XL2B_14 0 wl2_14 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
*
.save v(a0) v(xdut.xr0.nsel) v(xdut.xr5.nsel) v(xdut.xr10.nsel) v(xdut.xr15.nsel) v(xdut.xr6.nsel)
.save v(act) v(dwl) v(sae) v(done) v(vctl) v(vddp_r) v(vddp_s) vpr#branch vps#branch vmi#branch
.save v(wl1_0) v(wl1_1) v(wl1_2) v(wl1_3) v(wl1_4) v(wl1_5) v(wl1_6) v(wl1_7)
.save v(wl1_8) v(wl1_9) v(wl1_10) v(wl1_11) v(wl1_12) v(wl1_13) v(wl1_14) v(wl1_15)
.save v(wl2_0) v(wl2_1) v(wl2_2) v(wl2_3) v(wl2_4) v(wl2_5) v(wl2_6) v(wl2_7)
.save v(wl2_8) v(wl2_9) v(wl2_10) v(wl2_11) v(wl2_12) v(wl2_13) v(wl2_14) v(wl2_15)
.control
set num_threads=1
* ---- runs 1 (FAST, vdd) and 0 (LOW, vdd_low) ----
foreach m 1 0
  alterparam mode = $m
  reset
  tran 10p 55n
  rusage time
  if $m = 1
    set tag = fast
  else
    set tag = low
  end
  meas tran vcv find v(vctl) at=1n
  let vh = 0.5*vcv
  let v10 = 0.1*vcv
  let v90 = 0.9*vcv
  let k = 0
  let nok = 0
  let w_del = 0
  let w_rise = 0
  let w2_rise = 0
  let w_dsae = 0
  let w_sdone = 0
  let w_ddone = 0
  let w_skew = 0
  let w_fall = 0
  let sae_wr = 0
  let fails = 0
  let w_dec = 0
  set prev = 0
  foreach row 0 5 10 15 6
    let t1 = 4e-9 + 10e-9*k
    let t2 = t1 + 9e-9
    let isw = 0
    if $row = 5
      let isw = 1
    end
    if $row = 15
      let isw = 1
    end
    * count the wordlines that rose in this access
    let n1 = 0
    let n2 = 0
    let ok1 = 0
    let ok2 = 0
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran mx1 max v(wl1_$r) from=$&t1 to=$&t2
      meas tran mx2 max v(wl2_$r) from=$&t1 to=$&t2
      if mx1 > vh
        let n1 = n1 + 1
        if $r = $row
          let ok1 = 1
        end
      end
      if mx2 > vh
        let n2 = n2 + 1
        if $r = $row
          let ok2 = 1
        end
      end
    end
    let right = 0
    if ok1 = 1 & n1 = 1 & n2 = isw & ok2 = isw
      let right = 1
      let nok = nok + 1
    end
    echo {$tag}_acc{$&k}_row = $row
    echo {$tag}_acc{$&k}_wl1_up = $&n1
    echo {$tag}_acc{$&k}_wl2_up = $&n2
    echo {$tag}_acc{$&k}_right = $&right
    * timing, only where the selected row rose (a failed measure keeps its old value: sentinels)
    if right = 1
      let ta = -1
      let tw = -1
      let t10 = -1
      let t90 = -1
      let td = -1
      let tdn = -1
      let tf = -1
      meas tran ta when v(act)=$&vh rise=1 from=$&t1 to=$&t2
      meas tran tw when v(wl1_$row)=$&vh rise=1 from=$&t1 to=$&t2
      meas tran t10 when v(wl1_$row)=$&v10 rise=1 from=$&t1 to=$&t2
      meas tran t90 when v(wl1_$row)=$&v90 rise=1 from=$&t1 to=$&t2
      meas tran td when v(dwl)=$&vh rise=1 from=$&t1 to=$&t2
      meas tran tdn when v(done)=$&vh rise=1 from=$&t1 to=$&t2
      meas tran tf when v(wl1_$row)=$&vh fall=1 from=$&t1 to=$&t2
      if ta < 0 | tw < 0 | t10 < 0 | t90 < 0 | td < 0 | tdn < 0 | tf < 0
        let fails = fails + 1
      else
        let d = (tw - ta)*1e12
        if d > w_del
          let w_del = d
        end
        let d = (t90 - t10)*1e12
        if d > w_rise
          let w_rise = d
        end
        let d = abs(td - tw)*1e12
        if d > w_skew
          let w_skew = d
        end
        let d = (tdn - td)*1e12
        if d > w_ddone
          let w_ddone = d
        end
        if isw = 1
          let u10 = -1
          let u90 = -1
          meas tran u10 when v(wl2_$row)=$&v10 rise=1 from=$&t1 to=$&t2
          meas tran u90 when v(wl2_$row)=$&v90 rise=1 from=$&t1 to=$&t2
          if u10 < 0 | u90 < 0
            let fails = fails + 1
          else
            let d = (u90 - u10)*1e12
            if d > w2_rise
              let w2_rise = d
            end
          end
          meas tran sx max v(sae) from=$&t1 to=$&t2
          let d = sx*1e3
          if d > sae_wr
            let sae_wr = d
          end
        else
          let ts = -1
          meas tran ts when v(sae)=$&vh rise=1 from=$&t1 to=$&t2
          if ts < 0
            let fails = fails + 1
          else
            let d = (ts - td)*1e12
            if d > w_dsae
              let w_dsae = d
            end
            let d = (tdn - ts)*1e12
            if d > w_sdone
              let w_sdone = d
            end
          end
        end
      end
    end
    * decode: address pin A0 (it changes at every access after the first) to the new row's nsel
    * falling and the old row's nsel rising, both 50%
    if k > 0
      let ta0 = -1
      let tn = -1
      let to = -1
      let t3 = 1e-9 + 10e-9*k
      meas tran ta0 when v(a0)=$&vh cross=1 from=$&t3 to=$&t1
      meas tran tn when v(xdut.xr{$row}.nsel)=$&vh fall=1 from=$&t3 to=$&t1
      meas tran to when v(xdut.xr{$prev}.nsel)=$&vh rise=1 from=$&t3 to=$&t1
      if ta0 < 0 | tn < 0 | to < 0
        let fails = fails + 1
      else
        let d = (tn - ta0)*1e12
        if d > w_dec
          let w_dec = d
        end
        let d = (to - ta0)*1e12
        if d > w_dec
          let w_dec = d
        end
      end
    end
    set prev = $row
    let k = k + 1
  end
  echo {$tag}_a0_decode_ps = $&w_dec
  echo {$tag}_vddp_v = $&vcv
  echo {$tag}_rows_right = $&nok
  echo {$tag}_timing_fails = $&fails
  echo {$tag}_act_wl1_ps = $&w_del
  echo {$tag}_wl1_rise_ps = $&w_rise
  echo {$tag}_wl2_rise_ps = $&w2_rise
  echo {$tag}_dwl_wl1_skew_ps = $&w_skew
  echo {$tag}_dwl_sae_ps = $&w_dsae
  echo {$tag}_sae_done_ps = $&w_sdone
  echo {$tag}_dwl_done_ps = $&w_ddone
  echo {$tag}_sae_in_write_mv = $&sae_wr
end
* ---- run 2: retention-like, ISO = VDD, VDDP held at 0.3 V through 10 kohm ----
alterparam mode = 2
reset
tran 1n 300n
rusage time
let wmax = -1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran mx1 max v(wl1_$r) from=200n to=300n
  meas tran mx2 max v(wl2_$r) from=200n to=300n
  if mx1 > wmax
    let wmax = mx1
  end
  if mx2 > wmax
    let wmax = mx2
  end
end
meas tran mxd max v(dwl) from=200n to=300n
if mxd > wmax
  let wmax = mxd
end
meas tran vpr_avg avg v(vddp_r) from=200n to=300n
meas tran ipr_avg avg i(vpr) from=200n to=300n
meas tran ips_avg avg i(vps) from=200n to=300n
meas tran iis_avg avg i(vmi) from=200n to=300n
let ret_wl_max_mv = wmax*1e3
let ret_vddp_mv = vpr_avg*1e3
let ret_i_vddp_rowdec_na = -ipr_avg*1e9
let ret_i_vddp_sae_na = -ips_avg*1e9
let ret_i_iso_na = iis_avg*1e9
print ret_wl_max_mv ret_vddp_mv ret_i_vddp_rowdec_na ret_i_vddp_sae_na ret_i_iso_na
.endc
.end
