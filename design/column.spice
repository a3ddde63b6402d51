* column: one bit, the slice that is drawn
.subckt column WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11
+ WL1_12 WL1_13 WL1_14 WL1_15 WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9
+ WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15 PCB WEN SAE DIN DOUT DBL BLR_BIAS ISO ISOB VDD VDDP VSS
* sixteen cells on BLL and BLR
XC0 BLL BLR WL1_0 WL2_0 VDD VSS cell8t
XC1 BLL BLR WL1_1 WL2_1 VDD VSS cell8t
XC2 BLL BLR WL1_2 WL2_2 VDD VSS cell8t
XC3 BLL BLR WL1_3 WL2_3 VDD VSS cell8t
XC4 BLL BLR WL1_4 WL2_4 VDD VSS cell8t
XC5 BLL BLR WL1_5 WL2_5 VDD VSS cell8t
XC6 BLL BLR WL1_6 WL2_6 VDD VSS cell8t
XC7 BLL BLR WL1_7 WL2_7 VDD VSS cell8t
XC8 BLL BLR WL1_8 WL2_8 VDD VSS cell8t
XC9 BLL BLR WL1_9 WL2_9 VDD VSS cell8t
XC10 BLL BLR WL1_10 WL2_10 VDD VSS cell8t
XC11 BLL BLR WL1_11 WL2_11 VDD VSS cell8t
XC12 BLL BLR WL1_12 WL2_12 VDD VSS cell8t
XC13 BLL BLR WL1_13 WL2_13 VDD VSS cell8t
XC14 BLL BLR WL1_14 WL2_14 VDD VSS cell8t
XC15 BLL BLR WL1_15 WL2_15 VDD VSS cell8t

XPC BLL PCB VDD precharge
XWD BLL BLR BLR_BIAS DIN WEN ISO ISOB VDD VDDP VSS write_driver
XSA BLL DBL SAE SOB VDDP VSS sense_amp
* Q stage: DOUT = NOR(ISO, OUTB), held at 0 in retention by the NOR's NMOS on ISO. OUTB is the
* latch side that a setter pulls down, so both read values reach Q through one fast edge.
XQ DOUT ISO SOB VDDP VSS sg13g2_nor2_2

.ends column
