* refcol: the dummy bitline DBL, reference of all sixteen sense amplifiers (their REF inputs hang on
* DBL in the macro). DBL is precharged like BLL (same precharge cell on PCB) and loaded like it by
* sixteen dummy cells' access devices (below) and by its wire.
*
* Reference step: a kit MIM capacitor CREF joins DBL to DWLB = not DWL (a kit inverter on VDD).
* While DWL is low, DWLB and the precharged DBL both sit at VDD, so CREF holds no charge (it is
* discharged). At DWL rising, DWLB falls to 0 and the charge VDD x CREF x CDBL / (CREF + CDBL) leaves
* DBL: DBL settles dV_ref = VDD x CREF / (CREF + CDBL) below VDD, exactly as a pre-discharged
* capacitor switched onto DBL, with no switch to inject charge and no overlap current. DBL then
* floats there (precharge off, dummy wordlines off), so it never collapses, however long the LOW
* tap. At DWL falling, DWLB returns to VDD and gives the charge back.
*
* dV_ref: CDBL is about 305 fF at 0.95 V and 270 fF at 1.32 V (taken from the step that column_read
* measures at tt: sixteen sense-amplifier REF inputs, each an 8/0.3 pair gate and an 11 fF balance
* capacitor; wire 21 fF; dummy cells and precharge about 6 fF), so CREF = 4.2 x 4.2 um (about
* 26 fF) steps DBL down by 72-77 mV at 0.95 V and 115-119 mV at 1.32 V. The amplifiers' pair gates
* sit on DBL with no switch, so nothing lifts DBL as SAE rises; their kick at SAE moves BLL and DBL
* alike.
* DWL is a VDDP net clamped to 0 in RET by the row decoder; everything here runs on VDD, so in RET
* DWLB = VDD and CREF stays discharged.
*
* Wire: DBL runs 40 um along the dummy column and about 64 um across sixteen sense amplifiers
* (about 4 um a column): 104 um of minimum-width Metal2 at 0.2 fF/um, 21 fF as one kit cparasitic.
.subckt refcol DWL PCB DBL VDD VSS
XPC DBL PCB VDD precharge
* sixteen dummy cells, as the bitline sees them: their AR and AW drains on DBL, gates off, sources
* on a node that holds 0 (the leakier state). Each is one NMOS of 16 fingers of 0.20/0.13 um (the
* cell's AR and AW), with the sixteen cells' drain junctions written out (ad = 16 x 0.20 x 0.34 um2);
* the rest of each dummy cell does not touch DBL, so it is left out of the simulation.
XDAR DBL VSS VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p ps=17.28u pd=17.28u
XDAW DBL VSS VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p ps=17.28u pd=17.28u
XINV DWLB DWL VDD VSS sg13g2_inv_1
XCREF DBL DWLB cap_cmim w=4.2e-6 l=4.2e-6 m=1
XWIRE DBL VSS cparasitic c=21f
.ends refcol
