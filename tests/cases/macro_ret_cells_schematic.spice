* The cells of bench macro_ret
.subckt column WL1_0 DBL BLR_BIAS VDD VSS
XC0 BLL WL1_0 DBL VDD VSS cell8t
.ends
