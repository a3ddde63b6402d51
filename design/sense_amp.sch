v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp: single-ended StrongARM latch, IN (BLL) against REF (the dummy bitline DBL), with an
SR latch holding OUT between reads. OUT = 1 when IN > REF at the rise of SAE.
SAE=0: PMOS switches MSI/MSR join IN and REF to the input-pair gates gi/gr (tracking), CK=0
precharges Xp, Xn, Di, Dr to VDDP; Xp = Xn = 1 (S = R = 0) leaves the SR latch holding.
SAE rises: MSI/MSR open first (they stop conducting once SAE passes V(IN) - |Vtp|), then, two
inverter delays later, CK fires the tail: the kick-back of the falling tail and drains lands on
gi/gr alone, not on BLL or DBL, so sixteen amps can share DBL as REF.
The switch wells are tied to their own IN/REF side: no junction from BLL or DBL (live in RET, at
VDD) to VDDP (floating low in RET) exists here, and with SAE low in RET the switches join BLL and
DBL only to MOS gates (no DC path).} -300 -1000 0 0 0.3 0.3 {}
T {MSI, MSR 0.15/0.13 (minimum): input switches. Their gate charge is what SAE injects into the
lines as it rises (sixteen of them on DBL), so they are as small as the kit allows; 15 kohm into
the gate node still tracks BLL within some 0.1 ns} -100 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=gi}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MSR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=REF}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=gr}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=REF}
T {MCA 1.0/0.13, MNCA 0.5/0.13: CKB = not SAE; MCB 2.0/0.13, MNCB 1.0/0.13: CK = not CKB drives the
tail, the four reset PMOS and the CKD stage (about 8 fF); the two stages hold the tail off until the
switches have opened (SAE above V(IN) - |Vtp|)} 500 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MCA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -330 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=SAE}
C {lab_pin.sym} 620 -270 0 0 {name=l11 lab=CKB}
C {lab_pin.sym} 620 -300 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=SAE}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MCB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -330 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 920 -270 0 0 {name=l19 lab=CK}
C {lab_pin.sym} 920 -300 0 0 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNCB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -130 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 920 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -100 0 0 {name=l24 lab=VSS}
T {MT 2.0/0.13: tail; pulls the common source down within some 50 ps (tt 0.95 V); a 1 um tail
integrates longer but raised the offset at ff 1.32 V from 13.1 to 14.7 mV} 100 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MT l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 220 470 0 0 {name=l25 lab=CS}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 220 530 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l28 lab=VSS}
T {M1, M2 3.0/0.30: input pair; W L = 0.9 um2 gives a threshold-mismatch sigma of the pair of
3.9 mV um x sqrt(2) / sqrt(0.9 um2) = 5.8 mV; with the latch, the switches and the gate lift the
amplifier's offset is 6.8 (ss 0.95 V) to 13.1 mV (ff 1.32 V) sigma, 40 samples, most of it from
the latch NMOS at high VDD; 0.3 um long for drive at low VDD} -100 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=Di}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=gi}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=CS}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=Dr}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=gr}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=CS}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=VSS}
T {M3, M4 1.0/0.30: latch NMOS, 0.3 um long because the lv threshold falls with length (at
0.4 V gate drive 6x the current of 0.13 um at tt, 20x at ss): the latch regenerates at 0.95 V;
M5, M6 1.0/0.13: latch PMOS (their threshold does not fall with length)} -100 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 70 0 0 {name=l37 lab=Xp}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=Xn}
C {lab_pin.sym} 20 130 0 0 {name=l39 lab=Di}
C {lab_pin.sym} 20 100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 420 70 0 0 {name=l41 lab=Xn}
C {lab_pin.sym} 380 100 0 0 {name=l42 lab=Xp}
C {lab_pin.sym} 420 130 0 0 {name=l43 lab=Dr}
C {lab_pin.sym} 420 100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -130 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l46 lab=Xn}
C {lab_pin.sym} 20 -70 0 0 {name=l47 lab=Xp}
C {lab_pin.sym} 20 -100 0 0 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -130 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 380 -100 0 0 {name=l50 lab=Xp}
C {lab_pin.sym} 420 -70 0 0 {name=l51 lab=Xn}
C {lab_pin.sym} 420 -100 0 0 {name=l52 lab=VDDP}
T {MR1-4 0.5/0.13: reset of Xp, Xn, Di, Dr to VDDP while CK=0; restore within the 2 ns precharge} 1100 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -330 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 1180 -300 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 1220 -270 0 0 {name=l55 lab=Xp}
C {lab_pin.sym} 1220 -300 0 0 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -330 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 1380 -300 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 1420 -270 0 0 {name=l59 lab=Xn}
C {lab_pin.sym} 1420 -300 0 0 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 -330 0 0 {name=l61 lab=VDDP}
C {lab_pin.sym} 1580 -300 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 1620 -270 0 0 {name=l63 lab=Di}
C {lab_pin.sym} 1620 -300 0 0 {name=l64 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -330 0 0 {name=l65 lab=VDDP}
C {lab_pin.sym} 1780 -300 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 1820 -270 0 0 {name=l67 lab=Dr}
C {lab_pin.sym} 1820 -300 0 0 {name=l68 lab=VDDP}
T {MIP/MIN, MJP/MJN 0.5/0.13, 0.3/0.13: S = not Xp, R = not Xn. The inverters give Xp and Xn equal
loads whatever the latch holds (a NAND latch on Xp/Xn loads the node of the held side with an
inverted channel and the other not: a state-dependent offset of tens of mV)} 1100 -30 0 0 0.15 0.15 {}
T {MA1-4, MB1-4: SR latch of two NOR2 (series PMOS 1.0/0.13, NMOS 0.4/0.13); S = 1 sets OUT = 1
(IN > REF), R = 1 resets it, S = R = 0 (reset phase) holds} 1100 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 70 0 0 {name=l200 lab=VDDP}
C {lab_pin.sym} 1180 100 0 0 {name=l201 lab=Xp}
C {lab_pin.sym} 1220 130 0 0 {name=l202 lab=S}
C {lab_pin.sym} 1220 100 0 0 {name=l203 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 270 0 0 {name=l204 lab=S}
C {lab_pin.sym} 1180 300 0 0 {name=l205 lab=Xp}
C {lab_pin.sym} 1220 330 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MJP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 70 0 0 {name=l208 lab=VDDP}
C {lab_pin.sym} 1380 100 0 0 {name=l209 lab=Xn}
C {lab_pin.sym} 1420 130 0 0 {name=l210 lab=R}
C {lab_pin.sym} 1420 100 0 0 {name=l211 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MJN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 270 0 0 {name=l212 lab=R}
C {lab_pin.sym} 1380 300 0 0 {name=l213 lab=Xn}
C {lab_pin.sym} 1420 330 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 70 0 0 {name=l216 lab=VDDP}
C {lab_pin.sym} 1580 100 0 0 {name=l217 lab=R}
C {lab_pin.sym} 1620 130 0 0 {name=l218 lab=na}
C {lab_pin.sym} 1620 100 0 0 {name=l219 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 170 0 0 {name=l220 lab=na}
C {lab_pin.sym} 1580 200 0 0 {name=l221 lab=OUTB}
C {lab_pin.sym} 1620 230 0 0 {name=l222 lab=OUT}
C {lab_pin.sym} 1620 200 0 0 {name=l223 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MA3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 370 0 0 {name=l224 lab=OUT}
C {lab_pin.sym} 1580 400 0 0 {name=l225 lab=R}
C {lab_pin.sym} 1620 430 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MA4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 470 0 0 {name=l228 lab=OUT}
C {lab_pin.sym} 1580 500 0 0 {name=l229 lab=OUTB}
C {lab_pin.sym} 1620 530 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 1620 500 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 70 0 0 {name=l232 lab=VDDP}
C {lab_pin.sym} 1780 100 0 0 {name=l233 lab=S}
C {lab_pin.sym} 1820 130 0 0 {name=l234 lab=nb}
C {lab_pin.sym} 1820 100 0 0 {name=l235 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 170 0 0 {name=l236 lab=nb}
C {lab_pin.sym} 1780 200 0 0 {name=l237 lab=OUT}
C {lab_pin.sym} 1820 230 0 0 {name=l238 lab=OUTB}
C {lab_pin.sym} 1820 200 0 0 {name=l239 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MB3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 370 0 0 {name=l240 lab=OUTB}
C {lab_pin.sym} 1780 400 0 0 {name=l241 lab=S}
C {lab_pin.sym} 1820 430 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MB4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 470 0 0 {name=l244 lab=OUTB}
C {lab_pin.sym} 1780 500 0 0 {name=l245 lab=OUT}
C {lab_pin.sym} 1820 530 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 1820 500 0 0 {name=l247 lab=VSS}
T {CCI, CCR cap_cmim 1.6 x 1.6 um (about 4 fF), gi/gr to CKD: they give back to the held gates about
what the pair's gate-to-source capacitance (about 6 fF) takes from them as CS falls, so the pair
integrates near its sampled drive; large enough that their mismatch (0.6 % sigma) stays small} -100 -630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CCI model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l101 lab=gi}
C {lab_pin.sym} 0 -470 0 0 {name=l102 lab=CKD}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=CCR model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=l103 lab=gr}
C {lab_pin.sym} 300 -470 0 0 {name=l104 lab=CKD}
T {MDA 0.5/0.13, MNDA 0.3/0.13, MDB 1.0/0.13, MNDB 0.5/0.13: CKD = CK two stages later, so the lift
comes once CS has started to fall: driven from CK itself it lifts gi and the still floating CS
together and overshoots the gates by some 0.3 V, past the switches' threshold} 500 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -630 0 0 {name=l300 lab=VDDP}
C {lab_pin.sym} 580 -600 0 0 {name=l301 lab=CK}
C {lab_pin.sym} 620 -570 0 0 {name=l302 lab=CKDB}
C {lab_pin.sym} 620 -600 0 0 {name=l303 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MNDA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -630 0 0 {name=l304 lab=CKDB}
C {lab_pin.sym} 780 -600 0 0 {name=l305 lab=CK}
C {lab_pin.sym} 820 -570 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 820 -600 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -630 0 0 {name=l308 lab=VDDP}
C {lab_pin.sym} 980 -600 0 0 {name=l309 lab=CKDB}
C {lab_pin.sym} 1020 -570 0 0 {name=l310 lab=CKD}
C {lab_pin.sym} 1020 -600 0 0 {name=l311 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MNDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -630 0 0 {name=l312 lab=CKD}
C {lab_pin.sym} 1180 -600 0 0 {name=l313 lab=CKDB}
C {lab_pin.sym} 1220 -570 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 1220 -600 0 0 {name=l315 lab=VSS}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -680 0 0 {name=p2 lab=REF}
C {ipin.sym} -300 -660 0 0 {name=p3 lab=SAE}
C {opin.sym} -300 -640 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -620 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -600 0 0 {name=p6 lab=VSS}
