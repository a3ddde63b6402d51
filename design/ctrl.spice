* ctrl: input latches and the self-timed access (VDDP domain, kit sg13g2 standard cells).
*
* CLK rise -> pulse P (about 0.4 ns at tt) opens 22 pulsed latches (A, WE, SPEED, D) and, if EN
* is high and RET low, sets BUSY. BUSY raises PCB (precharge off) at once, and ACT once a dummy
* decode path has settled. The sense-enable chain (sae_delay, started by DWL) returns DONE, which
* ends the access: BUSY falls, ACT falls (wordlines low), and PCB/WEN follow BUSY two gate delays
* later, so the precharge and the write drivers change only after the wordlines are off.
* ISO (VDD level, from retseq) resets the latches and BUSY and clamps PCB, WEN and BUSYC to 0,
* whatever VDDP does.
*
* Ports: pins in, latched values out, timing nets, supplies.
.subckt ctrl CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SPEED RET ISO DONE
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ ACT WR RD SPD PCB WEN BUSYC VDDP VSS

* latch reset while isolated
Xrst RSTB ISO VDDP VSS sg13g2_inv_1

* pulse generator: P = CLK and not CLK delayed; dlygate4sd3 (0.37 ns at tt) sets the width, long
* enough for the latches (D to Q about 0.15 ns) at ss, short against the 5 ns high phase.
Xp1 CLKD CLK VDDP VSS sg13g2_dlygate4sd3_1
Xp2 CLKDB CLKD VDDP VSS sg13g2_inv_1
Xp3 PR CLK CLKDB VDDP VSS sg13g2_and2_1
* P drives 22 latch gates (about 40 fF with wire): a buf_4
Xp4 P PR VDDP VSS sg13g2_buf_4

* pulsed latches: transparent while P is high, reset to 0 by ISO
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

* access start: P and EN, refused while RET is high (an access that starts is let finish, and
* retseq raises ISO only once BUSYC is low)
Xs0 RETB RET VDDP VSS sg13g2_inv_1
Xs1 START P EN RETB VDDP VSS sg13g2_and3_1
* BUSY: NOR set-reset latch; set by START, reset by DONE or ISO
Xb1 BUSY DONE ISO BUSYB VDDP VSS sg13g2_nor3_1
Xb2 BUSYB START BUSY VDDP VSS sg13g2_nor2_1

* dummy decode path: latch clock-to-Q already passed; predecode (and2) and the row NAND2 are
* matched by two gates of the same kinds, plus a dlygate for wordline-driver input slew margin
Xdd1 BD1 BUSY VDDP VDDP VSS sg13g2_and2_1
Xdd2 BD2 BD1 VDDP VDDP VSS sg13g2_nand2_1
Xdd3 BD3 BD2 VDDP VSS sg13g2_inv_1
Xdd4 BD4 BD3 VDDP VSS sg13g2_dlygate4sd1_1
Xact ACTR BUSY BD4 VDDP VSS sg13g2_and2_1
Xactb ACT ACTR VDDP VSS sg13g2_buf_2

* PCB and WEN: BUSY stretched by two gate delays past the fall of ACT
Xt1 BT1 BUSY VDDP VSS sg13g2_inv_1
Xt2 BT2 BT1 VDDP VSS sg13g2_inv_1
Xt3 PCBN BUSY BT2 VDDP VSS sg13g2_nor2_1
* PCB = not PCBN, forced to 0 by ISO (precharge on in retention): NOR(PCBN, ISO); its NMOS on ISO
* is the clamp. Drives 17 precharge gates and the wire (about 60 fF): buffered.
Xpc1 PCBR PCBN ISO VDDP VSS sg13g2_nor2_1
Xpc2 PCB PCBR VDDP VSS sg13g2_buf_4
* WEN = PCB-window and WR, forced to 0 by ISO; drives 16 write drivers: buffered
Xw1 WENN PCBR WR VDDP VSS sg13g2_nand2_1
Xw2 WENR WENN ISO VDDP VSS sg13g2_nor2_1
Xw3 WEN WENR VDDP VSS sg13g2_buf_4
* BUSYC: BUSY seen by the always-on sequencer, clamped to 0 by ISO
Xc1 BUSYC BUSYB ISO VDDP VSS sg13g2_nor2_1
.ends ctrl
