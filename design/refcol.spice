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
* 4.2 x 4.2 um, about 26 fF against CDBL of 270-305 fF: 72-77 mV at 0.95 V, 115-119 mV at 1.32 V
XCREF DBL DWLB cap_cmim w=4.2e-6 l=4.2e-6 m=1

* wire estimate: 104 um of minimum Metal2 along the dummy column and across the amplifiers
XWIRE DBL VSS cparasitic c=21f
.ends refcol
