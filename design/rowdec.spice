* rowdec: row decoder, two static wordline drivers a row, and the dummy row, on VDDP
.subckt rowdec A0 A1 A2 A3 ACT WR ISO
+ WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 WL1_8 WL1_9 WL1_10 WL1_11 WL1_12 WL1_13 WL1_14 WL1_15
+ WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15
+ DWL VDDP VSS
*
* address complements: inv_1, each drives two NOR2 inputs
XIA0 a0b A0 VDDP VSS sg13g2_inv_1
XIA1 a1b A1 VDDP VSS sg13g2_inv_1
XIA2 a2b A2 VDDP VSS sg13g2_inv_1
XIA3 a3b A3 VDDP VSS sg13g2_inv_1
*
* 2-to-4 predecoders: NOR2 of the complements. nor2_2: each line drives 4 rows' NAND2 inputs
* (4 x 2.2 um of gate, about 10 fF) plus 10 fF of wire.
XP00 p0_0 A0 A1 VDDP VSS sg13g2_nor2_2
XP01 p0_1 a0b A1 VDDP VSS sg13g2_nor2_2
XP02 p0_2 A0 a1b VDDP VSS sg13g2_nor2_2
XP03 p0_3 a0b a1b VDDP VSS sg13g2_nor2_2
XP10 p1_0 A2 A3 VDDP VSS sg13g2_nor2_2
XP11 p1_1 a2b A3 VDDP VSS sg13g2_nor2_2
XP12 p1_2 A2 a3b VDDP VSS sg13g2_nor2_2
XP13 p1_3 a2b a3b VDDP VSS sg13g2_nor2_2
XCP00 p0_0 VSS cparasitic c=10f
XCP01 p0_1 VSS cparasitic c=10f
XCP02 p0_2 VSS cparasitic c=10f
XCP03 p0_3 VSS cparasitic c=10f
XCP10 p1_0 VSS cparasitic c=10f
XCP11 p1_1 VSS cparasitic c=10f
XCP12 p1_2 VSS cparasitic c=10f
XCP13 p1_3 VSS cparasitic c=10f
*
* ACTB = NOT ACT: inv_2 -> inv_4 -> inv_16, fan-out about 4 a stage into 17 rows' ACTB gates
* (17 x 7 um = 119 um of gate) plus 10 fF of wire.
XAC1 act1 ACT VDDP VSS sg13g2_inv_2
XAC2 act2 act1 VDDP VSS sg13g2_inv_4
XAC3 actb act2 VDDP VSS sg13g2_inv_16
XCAC actb VSS cparasitic c=10f
* WRB = NOT(ACT AND WR): nand2_2 -> inv_4 -> inv_16, the same taper into 16 rows' WRB gates,
* so that WL2 rises with WL1.
XWR1 wr1 ACT WR VDDP VSS sg13g2_nand2_2
XWR2 wr2 wr1 VDDP VSS sg13g2_inv_4
XWR3 wrb wr2 VDDP VSS sg13g2_inv_16
XCWR wrb VSS cparasitic c=10f
*
* 16 rows: row r = 4*j + k on P0_k and P1_j
XR0 p0_0 p1_0 actb wrb ISO WL1_0 WL2_0 VDDP VSS wl_driver
XR1 p0_1 p1_0 actb wrb ISO WL1_1 WL2_1 VDDP VSS wl_driver
XR2 p0_2 p1_0 actb wrb ISO WL1_2 WL2_2 VDDP VSS wl_driver
XR3 p0_3 p1_0 actb wrb ISO WL1_3 WL2_3 VDDP VSS wl_driver
XR4 p0_0 p1_1 actb wrb ISO WL1_4 WL2_4 VDDP VSS wl_driver
XR5 p0_1 p1_1 actb wrb ISO WL1_5 WL2_5 VDDP VSS wl_driver
XR6 p0_2 p1_1 actb wrb ISO WL1_6 WL2_6 VDDP VSS wl_driver
XR7 p0_3 p1_1 actb wrb ISO WL1_7 WL2_7 VDDP VSS wl_driver
XR8 p0_0 p1_2 actb wrb ISO WL1_8 WL2_8 VDDP VSS wl_driver
XR9 p0_1 p1_2 actb wrb ISO WL1_9 WL2_9 VDDP VSS wl_driver
XR10 p0_2 p1_2 actb wrb ISO WL1_10 WL2_10 VDDP VSS wl_driver
XR11 p0_3 p1_2 actb wrb ISO WL1_11 WL2_11 VDDP VSS wl_driver
XR12 p0_0 p1_3 actb wrb ISO WL1_12 WL2_12 VDDP VSS wl_driver
XR13 p0_1 p1_3 actb wrb ISO WL1_13 WL2_13 VDDP VSS wl_driver
XR14 p0_2 p1_3 actb wrb ISO WL1_14 WL2_14 VDDP VSS wl_driver
XR15 p0_3 p1_3 actb wrb ISO WL1_15 WL2_15 VDDP VSS wl_driver
* the WL wires are in the drawn columns' extraction (2.2 fF a column)
*
* dummy row: both select inputs on VDDP (always selected), WRB on VDDP (its WL2 stays at 0 and
* makes no edges); DWL = NOR3(0, ACTB, ISO) is a copy of a WL1.
XRD VDDP VDDP actb VDDP ISO DWL dwl2 VDDP VSS wl_driver
* DWL load like a WL1: 16 AR (0.20/0.13) and 16 SB (0.30/0.13) gates, as two NMOS of 16 fingers each
* with source, drain and bulk on VSS (inversion from Vt up, as in a selected cell), and the wire.
* These widths follow cell8t's AR and SB: change them with the cell.
XMDA VSS DWL VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1 as=1.088p ad=1.088p pd=7.08u ps=7.08u
XMDB VSS DWL VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16 m=1 as=1.632p ad=1.632p pd=10.28u ps=10.28u
* DWL's wire as a WL1's across the sixteen drawn columns (extracted, 2.2 fF each)
XCDW DWL VSS cparasitic c=36f
.ends rowdec
