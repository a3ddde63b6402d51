* retseq: the retention sequencer, always on (VDD domain, kit sg13g2 standard cells).
*
* S is the retention state: it rises with RET once no access is running (BUSYC low) and falls
* with RET at once:  S+ = RET and (S or not BUSYC).
* ISO = S or VDDP-not-good. Entering RET, ISO rises with S (clamps first; VDDP then decays
*   slowly on its decap once the header is off). Leaving RET, S falls, the small header charges
*   VDDP, and ISO falls only once VDDP is good and a filter delay has passed: then the large
*   header turns on (staged turn-on limits the inrush) and the control leaves reset.
* VDDP-not-good is a NAND of VDDP and SN: in RET (SN = 0) its NMOS stack is cut, so a VDDP
*   floating at 0.1-0.4 V draws no crowbar current through it.
* Outputs drive only gates. Every cell here leaks all the time: single-size cells except the ISO
*   and ISOB drivers, which reach 16 rows of clamps and the columns.
.subckt retseq RET BUSYC VDDP S SN ISO ISOB VDD VSS
Xb1 BUSYCB BUSYC VDD VSS sg13g2_inv_1
* SN = not((S or not BUSYC) and RET); S = not SN
Xs1 SN S BUSYCB RET VDD VSS sg13g2_o21ai_1
Xs2 S SN VDD VSS sg13g2_inv_1
* VDDP-not-good: high while VDDP is below about half of VDD, or while in RET
Xg1 NG VDDP SN VDD VSS sg13g2_nand2_1
* filter: ISO is released about 1 ns (tt) after VDDP is good, so the header's second stage and
* the control's reset release come after VDDP has settled
Xg2 NGD NG VDD VSS sg13g2_dlygate4sd3_1
Xg3 NGD2 NGD VDD VSS sg13g2_dlygate4sd3_1
Xg4 ISON S NGD2 VDD VSS sg13g2_nor2_1
* ISO drives 33 wordline clamps, the column clamps and the control's resets (about 150 fF with
* wire): inv_4 on each output
Xi1 ISO ISON VDD VSS sg13g2_inv_4
Xi2 ISOB ISO VDD VSS sg13g2_inv_4
.ends retseq
