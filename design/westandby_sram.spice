* westandby_sram: the 16 x 16 retention SRAM macro
.subckt westandby_sram VDD VSS CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SPEED RET
Xcore VDD VDD VDD VDD VDD VSS CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SPEED RET westandby_core
.ends westandby_sram

* the same macro with its always-on supply split by block, for the retention bench: VDDC columns,
* VDDR reference column, VDDB BLR bias, VDDS sequencer, VDDH header (all of VDDP's current)
.subckt westandby_core VDDC VDDR VDDB VDDS VDDH VSS CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SPEED RET

* always-on: retention sequencer and header
Xseq RET BUSYC VDDP S SN ISO ISOB VDDS VSS retseq
Xhdr VDDH VDDP S ISO VSS header

* control (VDDP)
Xctl CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SPEED RET ISO DONE DWL
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ ACT WR RD SPD PCB WEN BUSYC VDDP VSS ctrl

* row decoder and wordline drivers (VDDP, ISO clamps)
Xrow AL0 AL1 AL2 AL3 ACT WR ISO
+ WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ DWL VDDP VSS rowdec

* sense-enable delay, started by the dummy wordline
Xsae DWL SPD RD SAE DONE VDDP VSS sae_delay

* reference column and BLR bias (always on)
Xref DWL PCB DBL VDDR VSS refcol
Xbias VDDB VSS BLR_BIAS blr_bias

* wire estimate: a latched data line from its latch to its column, 10 fF; the control lines
* along the columns (PCB, WEN, SAE, ISO, ISOB) are in the drawn columns' extraction
XCd0 DL0 VSS cparasitic c=10f
XCd1 DL1 VSS cparasitic c=10f
XCd2 DL2 VSS cparasitic c=10f
XCd3 DL3 VSS cparasitic c=10f
XCd4 DL4 VSS cparasitic c=10f
XCd5 DL5 VSS cparasitic c=10f
XCd6 DL6 VSS cparasitic c=10f
XCd7 DL7 VSS cparasitic c=10f
XCd8 DL8 VSS cparasitic c=10f
XCd9 DL9 VSS cparasitic c=10f
XCd10 DL10 VSS cparasitic c=10f
XCd11 DL11 VSS cparasitic c=10f
XCd12 DL12 VSS cparasitic c=10f
XCd13 DL13 VSS cparasitic c=10f
XCd14 DL14 VSS cparasitic c=10f
XCd15 DL15 VSS cparasitic c=10f

* the 16 columns
Xcol0 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL0 Q0 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol1 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL1 Q1 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol2 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL2 Q2 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol3 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL3 Q3 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol4 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL4 Q4 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol5 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL5 Q5 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol6 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL6 Q6 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol7 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL7 Q7 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol8 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL8 Q8 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol9 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL9 Q9 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol10 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL10 Q10 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol11 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL11 Q11 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol12 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL12 Q12 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol13 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL13 Q13 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol14 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL14 Q14 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
Xcol15 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ PCB WEN SAE DL15 Q15 DBL BLR_BIAS ISO ISOB VDDC VDDP VSS column
.ends westandby_core
