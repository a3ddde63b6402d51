* column, extracted by Magic
.subckt column WL1_0 PCB SAE DIN DOUT DBL VDD VSS
X10 xsa_cs DBL xsa_dr VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u
X69 DBL VSS cap_cmim l=2.7u w=2.7u
.ends
