* column: one bit of westandby-sram, the slice to be drawn. Sixteen cell8t on BLL/BLR, the BLL
* precharge, the CMOS write driver with the BLR keeper, the StrongARM sense amplifier (IN = BLL,
* REF = DBL, the dummy bitline shared by all sixteen columns) and the Q output stage.
*
* Q stage: DOUT = OUT and not ISO (kit nor2b on VDDP, A = ISO, B_N = OUT). ISO comes from VDD, so
* in RET its NMOS holds DOUT at 0 and its series PMOS is off, whatever VDDP does. OUT is the sense
* amplifier's SR latch, which holds the last read value (SAE fires only in reads), so DOUT holds
* the data until the next read.
*
* Wire loads (estimates until the slice is drawn and extracted): BLL and BLR each run over sixteen
* cell pitches of about 2 um plus about 8 um to the precharge, write driver and sense amplifier,
* 40 um of minimum-width Metal2 between neighbours at minimum spacing, taken as 0.2 fF/um
* (plate, fringe and both couplings): 8 fF on each, as one kit cparasitic to VSS.
.subckt column WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11
+ WL1_12 WL1_13 WL1_14 WL1_15 WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9
+ WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15 PCB WEN SAE DIN DOUT DBL BLR_BIAS ISO ISOB VDD VDDP VSS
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
XSA BLL DBL SAE SO VDDP VSS sense_amp
XQ DOUT ISO SO VDDP VSS sg13g2_nor2b_1
XWLL BLL VSS cparasitic c=8f
XWLR BLR VSS cparasitic c=8f
.ends column
