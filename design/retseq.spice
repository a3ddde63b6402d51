* retseq: retention sequencer, always on (VDD, kit standard cells)
.subckt retseq RET BUSYC VDDP S SN ISO ISOB VDD VSS

* retention state: S+ = RET and (S or not BUSYC)
* S rises with RET only once no access is running, and falls with RET at once.
Xb1 BUSYCB BUSYC VDD VSS sg13g2_inv_1
Xs1 SN S BUSYCB RET VDD VSS sg13g2_o21ai_1
Xs2 S SN VDD VSS sg13g2_inv_1

* VDDP not good: high while VDDP is below about half of VDD, or in retention
* SN cuts the NAND's NMOS stack in retention, so a VDDP floating at 0.03-0.7 V draws no crowbar
* current through it.
Xg1 NG VDDP SN VDD VSS sg13g2_nand2_1

* wake timer, a replica of the header's gate ramp
* R is held at VDD in retention and, once S falls, discharges through a longer copy of the
* header's weak pull-down, so its delay tracks the header's turn-on over process, supply and
* temperature. The header brings VDDP from 0 to 95% of VDD in 22-71 ns, and R crosses VDD/2
* 6-36 ns after that at every corner run.
XMtp R SN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.15/4 um, half the header's pull-down current, so the capacitor stays small
XMtn R SN RS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMts RS SN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* about 390 fF
XCt R VSS cap_cmim w=16u l=16u
Xt1 RB R VDD VSS sg13g2_inv_1
Xt2 RD RB VDD VSS sg13g2_inv_1

* ISO = S or not good or timer running
Xg4 ISON S NG RD VDD VSS sg13g2_nor3_1
* ISO reaches 33 wordline clamps, the column clamps and the control's resets (about 150 fF)
Xi1 ISO ISON VDD VSS sg13g2_inv_4
Xi2 ISOB ISO VDD VSS sg13g2_inv_4
.ends retseq
