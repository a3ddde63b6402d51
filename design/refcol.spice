* refcol: the dummy bitline DBL, reference of all sixteen sense amplifiers
.subckt refcol DWL PCB DBL VDD VSS
XPC DBL PCB VDD precharge

* sixteen dummy cells, as DBL sees them: their AR and AW drains, gates off, sources at 0
* The rest of each dummy cell never touches DBL, so it is left out of the simulation.
XDAR DBL VSS VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p ps=17.28u pd=17.28u
XDAW DBL VSS VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p ps=17.28u pd=17.28u

* reference step: CREF, discharged while DWL is low, pulls DBL down by VDD x CREF / (CREF + CDBL)
* when DWLB falls; DBL then floats there however long the tap
XINV DWLB DWL VDD VSS sg13g2_inv_1
* 4.6 x 4.6 um, about 31 fF: sized for the 16 extracted columns' DBL line (4.3 fF each), which
* raised CDBL some 20% above the schematic's 270-305 fF
XCREF DBL DWLB cap_cmim w=4.6e-6 l=4.6e-6 m=1

* wire estimate: 40 um of minimum Metal2 along the dummy column; the line across the sixteen
* amplifiers is in each drawn column's extraction (benches/dbl_line.inc for the other fifteen)
XWIRE DBL VSS cparasitic c=8f
.ends refcol
