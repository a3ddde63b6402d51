* The cells of bench macro_ret
* column, extracted by Magic
.subckt column WL1_0 DBL BLR_BIAS VDD VSS
X0 bll WL1_0 xc0_q VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 DBL VSS 2.76823e-15
.ends
