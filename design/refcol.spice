* refcol: the dummy bitline DBL, reference of all sixteen sense amplifiers (their REF inputs hang on
* DBL in the macro). DBL is precharged like BLL (same precharge cell on PCB) and loaded like it by
* sixteen dummy cell8t (both wordlines tied to VSS, BLR to VSS) and by its wire.
*
* Reference step: a kit MIM capacitor CREF joins DBL to DWLB = not DWL (a kit inverter on VDD).
* While DWL is low, DWLB and the precharged DBL both sit at VDD, so CREF holds no charge (it is
* discharged). At DWL rising, DWLB falls to 0 and the charge VDD x CREF x CDBL / (CREF + CDBL) leaves
* DBL: DBL settles dV_ref = VDD x CREF / (CREF + CDBL) below VDD, exactly as a pre-discharged
* capacitor switched onto DBL, with no switch to inject charge and no overlap current. DBL then
* floats there (precharge off, dummy wordlines off), so it never collapses, however long the LOW
* tap. At DWL falling, DWLB returns to VDD and gives the charge back.
*
* dV_ref: CDBL is about 110 fF (sixteen sense-amplifier REF inputs with their input gates about
* 80 fF, wire about 24 fF, dummy cells and precharge about 6 fF), so CREF = 2.6 x 2.6 um (about
* 10.5 fF) gives about 9 % of VDD: 85 mV at 0.95 V, 115 mV at 1.32 V. A 30 % error in CDBL moves
* dV_ref by -21 % / +40 %; the margins in docs/column.md are checked against that.
* DWL is a VDDP net clamped to 0 in RET by the row decoder; everything here runs on VDD, so in RET
* DWLB = VDD and CREF stays discharged.
*
* Wire: DBL runs 40 um along the dummy column and about 80 um across sixteen sense amplifiers
* (about 5 um a column): 120 um of minimum-width Metal2 at 0.2 fF/um, 24 fF as one kit cparasitic.
.subckt refcol DWL PCB DBL VDD VSS
XPC DBL PCB VDD precharge
XD0 DBL VSS VSS VSS VDD VSS cell8t
XD1 DBL VSS VSS VSS VDD VSS cell8t
XD2 DBL VSS VSS VSS VDD VSS cell8t
XD3 DBL VSS VSS VSS VDD VSS cell8t
XD4 DBL VSS VSS VSS VDD VSS cell8t
XD5 DBL VSS VSS VSS VDD VSS cell8t
XD6 DBL VSS VSS VSS VDD VSS cell8t
XD7 DBL VSS VSS VSS VDD VSS cell8t
XD8 DBL VSS VSS VSS VDD VSS cell8t
XD9 DBL VSS VSS VSS VDD VSS cell8t
XD10 DBL VSS VSS VSS VDD VSS cell8t
XD11 DBL VSS VSS VSS VDD VSS cell8t
XD12 DBL VSS VSS VSS VDD VSS cell8t
XD13 DBL VSS VSS VSS VDD VSS cell8t
XD14 DBL VSS VSS VSS VDD VSS cell8t
XD15 DBL VSS VSS VSS VDD VSS cell8t
XINV DWLB DWL VDD VSS sg13g2_inv_1
XCREF DBL DWLB cap_cmim w=3.4e-6 l=3.4e-6 m=1
XWIRE DBL VSS cparasitic c=24f
.ends refcol
