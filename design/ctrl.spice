* ctrl: input latches and the self-timed access, on VDDP (kit sg13g2 cells)
.subckt ctrl CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SPEED RET ISO DONE DWL
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ ACT WR RD SPD PCB WEN BUSYC VDDP VSS

* latch reset while isolated
Xrst RSTB ISO VDDP VSS sg13g2_inv_1

* clock pulse: dlygate4sd3 sets the width (0.37 ns at tt), past the latches' D to Q at ss
Xp1 CLKD CLK VDDP VSS sg13g2_dlygate4sd3_1
Xp2 CLKDB CLKD VDDP VSS sg13g2_inv_1
Xp3 PR CLK CLKDB VDDP VSS sg13g2_and2_1
* 22 latch gates and wire, about 40 fF
Xp4 P PR VDDP VSS sg13g2_buf_4

* pulsed latches
Xla0 AL0 A0 P RSTB VDDP VSS sg13g2_dlhrq_1
Xla1 AL1 A1 P RSTB VDDP VSS sg13g2_dlhrq_1
Xla2 AL2 A2 P RSTB VDDP VSS sg13g2_dlhrq_1
Xla3 AL3 A3 P RSTB VDDP VSS sg13g2_dlhrq_1
Xlw WR WE P RSTB VDDP VSS sg13g2_dlhrq_1
Xls SPD SPEED P RSTB VDDP VSS sg13g2_dlhrq_1
Xld0 DL0 D0 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld1 DL1 D1 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld2 DL2 D2 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld3 DL3 D3 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld4 DL4 D4 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld5 DL5 D5 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld6 DL6 D6 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld7 DL7 D7 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld8 DL8 D8 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld9 DL9 D9 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld10 DL10 D10 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld11 DL11 D11 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld12 DL12 D12 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld13 DL13 D13 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld14 DL14 D14 P RSTB VDDP VSS sg13g2_dlhrq_1
Xld15 DL15 D15 P RSTB VDDP VSS sg13g2_dlhrq_1
Xrd RD WR VDDP VSS sg13g2_inv_1

* access start, refused while RET is high
Xs0 RETB RET VDDP VSS sg13g2_inv_1
Xs1 START P EN RETB VDDP VSS sg13g2_and3_1
* busy latch: set by START, reset by DONE or ISO. nor3_2: BUSY rises through three series PMOS and
* starts the read access, which the single-width gate slowed by 0.17 ns at ss
Xb1 BUSY DONE ISO BUSYB VDDP VSS sg13g2_nor3_2
Xb2 BUSYB START BUSY VDDP VSS sg13g2_nor2_1

* dummy decode: the row NAND2 and an inverter, so that ACTB falls in the row drivers about 0.35 ns
* (ss) after the slowest row select has settled; the address path has a latch where BUSY has
* its set latch, so the two track over the corners
Xdd2 BD2 BUSY VDDP VDDP VSS sg13g2_nand2_1
Xdd3 BD3 BD2 VDDP VSS sg13g2_inv_1
Xact ACTR BUSY BD3 VDDP VSS sg13g2_and2_1
Xactb ACT ACTR VDDP VSS sg13g2_buf_2

* end of an access in the order wordlines, WEN, precharge. PCBR falls only once BUSY and the dummy
* wordline are both low: DWL is a WL1 copy driven from the same ACTB, so the wordlines are off.
Xt3 PCBN BUSY DWL VDDP VSS sg13g2_nor2_1
* precharge on in RET: PCBR held at 0 by the NOR's NMOS on ISO
Xpc1 PCBR PCBN ISO VDDP VSS sg13g2_nor2_1

* write enable, clamped to 0 by ISO; falls four gate delays after PCBR
Xw1 WENN PCBR WR VDDP VSS sg13g2_nand2_1
Xw2 WENR WENN ISO VDDP VSS sg13g2_nor2_1
Xw3 WEN WENR VDDP VSS sg13g2_buf_4

* precharge on only two gate delays after WEN is low as well, so it never fights a write driver;
* rising, PCB still follows PCBR by two stages. inv_4: 17 precharge gates and wire, 60 fF
Xpd1 WEND1 WEN VDDP VSS sg13g2_inv_1
Xpd2 WEND WEND1 VDDP VSS sg13g2_inv_1
Xpc2 PCBQ PCBR WEND VDDP VSS sg13g2_nor2_1
Xpc3 PCB PCBQ VDDP VSS sg13g2_inv_4
* PCB's own clamp: the inverter above is on VDDP and holds nothing once VDDP has collapsed
XMpcb PCB ISO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* busy as the sequencer sees it, clamped to 0 by ISO
Xc1 BUSYC BUSYB ISO VDDP VSS sg13g2_nor2_1
.ends ctrl
