v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {blr_bias: retention bias of the sixteen BLR lines (through each column's keeper).
An rhigh divider (ten equal segments, 15.3 Mohm in all at typical, at least 13.4 Mohm) runs from
VDD into a diode-connected NMOS (MD1-MD5); an NMOS source follower MF from the tap three segments
down drives BLR_BIAS, and MK mirrors one fifth of the divider current as the follower's sink.
No feedback amplifier, no start-up: the resistor sets the current from VDD.
Why the diode: the sink then tracks the divider current (corner spread about 3:1) instead of a
leakage (100:1), so it stays above the worst leakage into the BLRs (9.4 nA at ff 1.32 V 85 C,
blr_bias bench) while adding only a fifth or so to the divider's current, and BLR lines left at VDD
by writes of 0 return to the bias within some 10 us at typical (estimate: 16 x 12 fF x 0.6 V /
19 nA; not simulated). The diode's Vgs also rises and falls with the follower's, so
BLR_BIAS = V(DG) + 0.7 (VDD - V(DG)) - Vgs(MF) stays near 0.5-0.6 VDD from ss 0 C to ff 85 C.} -300 -1100 0 0 0.3 0.3 {}
T {R1-R10 rhigh w=0.5u l=58.6u b=7 (eight legs, leff 474 um): 1.53 Mohm each at typical; 15.3 Mohm
gives 67 nA at tt 1.2 V and 123 nA at ff 1.32 V 85 C with bcs rhigh (R9: at most 200 nA)} 100 -780 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 -700 0 0 {name=R1 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -670 0 0 {name=l2 lab=r1}
C {sg13g2_pr/rhigh.sym} 0 -600 0 0 {name=R2 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l3 lab=r1}
C {lab_pin.sym} 0 -570 0 0 {name=l4 lab=r2}
C {sg13g2_pr/rhigh.sym} 0 -500 0 0 {name=R3 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l5 lab=r2}
C {lab_pin.sym} 0 -470 0 0 {name=l6 lab=TAP}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=R4 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l7 lab=TAP}
C {lab_pin.sym} 0 -370 0 0 {name=l8 lab=r4}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=R5 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l9 lab=r4}
C {lab_pin.sym} 0 -270 0 0 {name=l10 lab=r5}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R6 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l11 lab=r5}
C {lab_pin.sym} 0 -170 0 0 {name=l12 lab=r6}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R7 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l13 lab=r6}
C {lab_pin.sym} 0 -70 0 0 {name=l14 lab=r7}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R8 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l15 lab=r7}
C {lab_pin.sym} 0 30 0 0 {name=l16 lab=r8}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R9 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l17 lab=r8}
C {lab_pin.sym} 0 130 0 0 {name=l18 lab=r9}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R10 w=0.5e-6 l=58.6e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=r9}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=DG}
T {MD1-MD5 0.5/2: diode of five units carrying the divider current; long so that the mirror holds
its ratio in subthreshold (0.1-0.25 V across it) and matches MK} 300 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MD1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=DG}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=DG}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MD2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=DG}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=DG}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MD3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=DG}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=DG}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MD4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=DG}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=DG}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MD5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=DG}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=DG}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
T {MK 0.5/2: sink, one unit against the diode's five (the mirror gives about a quarter, as MK sits
at 0.5 V and the diode at 0.1-0.25 V): 19 nA tt, 11 nA ss 0 C, 39 nA ff 85 C (blr_bias bench),
against 9.4 nA of leakage into sixteen BLRs at ff and under 0.01 nA at tt and ss} 1300 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MK l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 270 0 0 {name=l41 lab=BLR_BIAS}
C {lab_pin.sym} 1380 300 0 0 {name=l42 lab=DG}
C {lab_pin.sym} 1420 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l44 lab=VSS}
T {MF 1.0/1.0: source follower from the tap; subthreshold at the sink current, so its Vgs (0.15-0.3 V)
moves with the diode's; long for a low and steady threshold (the lv threshold falls with length)} 300 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -330 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l46 lab=TAP}
C {lab_pin.sym} 420 -270 0 0 {name=l47 lab=BLR_BIAS}
C {lab_pin.sym} 420 -300 0 0 {name=l48 lab=VSS}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -880 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -860 0 0 {name=p3 lab=BLR_BIAS}
