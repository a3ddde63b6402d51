v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM with BLL and DBL straight on the pair gates, so the pair stays driven through the decision.
The kick at SAE is kept common mode by CBALANCE; a set-reset stage holds OUT between reads.} -300 -1000 0 0 0.3 0.3 {}
T {M1, M2 8.0/0.30: input pair, 3.6 mV sigma of threshold difference. With the gates near VDD the pair
gains little ahead of the latch, so the latch NMOS mismatch reaches the input almost one to one and both
pairs are sized for area. The pair's gate charge is the kick on BLL and DBL at SAE} -100 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=Di}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=CS}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 420 270 0 0 {name=l5 lab=Dr}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 420 330 0 0 {name=l7 lab=CS}
C {lab_pin.sym} 420 300 0 0 {name=l8 lab=VSS}
T {MT 2.0/0.13: tail, on SAE directly} 100 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 220 470 0 0 {name=l9 lab=CS}
C {lab_pin.sym} 180 500 0 0 {name=l10 lab=SAE}
C {lab_pin.sym} 220 530 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l12 lab=VSS}
T {M3, M4 4.0/0.30: latch NMOS, long for the lower lv threshold at 0.95 V, wide for matching;
M5, M6 1.0/0.13: latch PMOS} -100 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=Xp}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=Xn}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=Di}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=Xn}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=Xp}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=Dr}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -130 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=Xn}
C {lab_pin.sym} 20 -70 0 0 {name=l23 lab=Xp}
C {lab_pin.sym} 20 -100 0 0 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -130 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=Xp}
C {lab_pin.sym} 420 -70 0 0 {name=l27 lab=Xn}
C {lab_pin.sym} 420 -100 0 0 {name=l28 lab=VDDP}
T {reset 0.5/0.13} 1100 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -330 0 0 {name=l29 lab=VDDP}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 1220 -270 0 0 {name=l31 lab=Xp}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -330 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 1380 -300 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 1420 -270 0 0 {name=l35 lab=Xn}
C {lab_pin.sym} 1420 -300 0 0 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 -330 0 0 {name=l37 lab=VDDP}
C {lab_pin.sym} 1580 -300 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 1620 -270 0 0 {name=l39 lab=Di}
C {lab_pin.sym} 1620 -300 0 0 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -330 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 1780 -300 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 1820 -270 0 0 {name=l43 lab=Dr}
C {lab_pin.sym} 1820 -300 0 0 {name=l44 lab=VDDP}
T {S = not Xp, R = not Xn: 0.5/0.13, 0.3/0.13 inverters, so Xp and Xn carry the same load
whatever OUT holds (a setter gate straight on Xp, Xn gave 15 mV of hysteresis)} 1100 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 70 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=Xp}
C {lab_pin.sym} 1220 130 0 0 {name=l47 lab=S}
C {lab_pin.sym} 1220 100 0 0 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=S}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=Xp}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MJP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 70 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 1380 100 0 0 {name=l54 lab=Xn}
C {lab_pin.sym} 1420 130 0 0 {name=l55 lab=R}
C {lab_pin.sym} 1420 100 0 0 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MJN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 270 0 0 {name=l57 lab=R}
C {lab_pin.sym} 1380 300 0 0 {name=l58 lab=Xn}
C {lab_pin.sym} 1420 330 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l60 lab=VSS}
T {MSET, MRESET 1.2/0.13 pull OUTB or OUT down past the 0.8/0.13 keeper PMOS, which sets the
other side's rise; both are off while S = R = 0, so OUTB holds until the next SAE} 1100 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MSET l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 470 0 0 {name=l61 lab=OUTB}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=S}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MRESET l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 470 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1380 500 0 0 {name=l66 lab=R}
C {lab_pin.sym} 1420 530 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=l68 lab=VSS}
T {keeper} 1500 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MKP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 70 0 0 {name=l69 lab=VDDP}
C {lab_pin.sym} 1580 100 0 0 {name=l70 lab=OUTB}
C {lab_pin.sym} 1620 130 0 0 {name=l71 lab=OUT}
C {lab_pin.sym} 1620 100 0 0 {name=l72 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 270 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 1580 300 0 0 {name=l74 lab=OUTB}
C {lab_pin.sym} 1620 330 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MLP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 70 0 0 {name=l77 lab=VDDP}
C {lab_pin.sym} 1780 100 0 0 {name=l78 lab=OUT}
C {lab_pin.sym} 1820 130 0 0 {name=l79 lab=OUTB}
C {lab_pin.sym} 1820 100 0 0 {name=l80 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 270 0 0 {name=l81 lab=OUTB}
C {lab_pin.sym} 1780 300 0 0 {name=l82 lab=OUT}
C {lab_pin.sym} 1820 330 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l84 lab=VSS}
T {CBALANCE MIM 2.7 x 2.7 um (about 11 fF), REF to VSS: each amplifier adds to DBL what BLL carries
besides its amplifier (14 fF) less its share of DBL's own load (3 fF), so the kick moves both lines alike} -100 -630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CBALANCE model=cap_cmim w=2.7e-6 l=2.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l85 lab=REF}
C {lab_pin.sym} 0 -470 0 0 {name=l86 lab=VSS}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -680 0 0 {name=p2 lab=REF}
C {ipin.sym} -300 -660 0 0 {name=p3 lab=SAE}
C {opin.sym} -300 -640 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -300 -620 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -600 0 0 {name=p6 lab=VSS}
