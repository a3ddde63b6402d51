v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_driver: one row's wordline drivers, static CMOS on VDDP.
nsel = NAND2(SELA, SELB) from the predecoded lines; WL1 = NOR3(nsel, ACTB, ISO); WL2 = NOR3(nsel, WRB, ISO).
ISO is a VDD-level input: in retention VDDP floats at 0.1-0.4 V, ISO = VDD holds each WL at 0 through
its own NMOS and cuts the pull-up stack at its top PMOS (gate 1 V above its source), so neither the WL
nor the array sees the collapsed VDDP. Load of each WL: 16 cells (WL1: AR 0.20 + SB 0.30 um of gate,
WL2: AW 0.20 + SW 0.30 um) and about 48 um of wire (cparasitic in the level above).
Stack order: ISO at VDDP (static), nsel in the middle (settles first), ACTB or WRB at the output
(arrives last, so the inner nodes are already charged when it falls).} -440 -760 0 0 0.3 0.3 {}
T {NAND2 PMOS 1.0/0.13 each: nsel rises in about 80 ps into 2 x (6 um PMOS + 1 um NMOS) of gate} 140 -380 0 0 0.2 0.2 {}
T {NAND2 NMOS 1.2/0.13 each, two in series: nsel falls as fast as it rises} 140 -40 0 0 0.2 0.2 {}
T {pull-up stack 6.0/0.13 ng=2 each: 3 in series give a 10-90% rise of about 100 ps at tt 1.2 V on
16 cells + 10 fF of wire (110 ps in rowdec_check); equal widths give the least resistance for the stack's area} 660 -380 0 0 0.2 0.2 {}
T {MP1I / MP2I: ISO cut-off, top of stack (off in retention)} 660 -320 0 0 0.2 0.2 {}
T {MN1S, MN1A 1.0/0.13: WL falls in about 85 ps} 660 130 0 0 0.2 0.2 {}
T {MN1I 0.30/0.13: ISO clamp, only holds the WL at 0 against the off stack's leakage} 660 430 0 0 0.2 0.2 {}
T {MN2S, MN2W 1.0/0.13: as WL1} 1060 130 0 0 0.2 0.2 {}
T {MN2I 0.30/0.13: ISO clamp of WL2} 1060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=SELA}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=nsel}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=SELB}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=nsel}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -130 0 0 {name=l9 lab=nsel}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=SELA}
C {lab_pin.sym} 120 -70 0 0 {name=l11 lab=na}
C {lab_pin.sym} 120 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 120 70 0 0 {name=l13 lab=na}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} 120 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP1I l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=ISO}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=p1a}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MP1S l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=p1a}
C {lab_pin.sym} 580 -150 0 0 {name=l22 lab=nsel}
C {lab_pin.sym} 620 -120 0 0 {name=l23 lab=p1b}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1A l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=p1b}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=ACTB}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=WL1}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN1S l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 120 0 0 {name=l29 lab=WL1}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=nsel}
C {lab_pin.sym} 620 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN1A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=WL1}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=ACTB}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MN1I l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 420 0 0 {name=l37 lab=WL1}
C {lab_pin.sym} 580 450 0 0 {name=l38 lab=ISO}
C {lab_pin.sym} 620 480 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP2I l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -330 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=ISO}
C {lab_pin.sym} 1020 -270 0 0 {name=l43 lab=p2a}
C {lab_pin.sym} 1020 -300 0 0 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MP2S l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -180 0 0 {name=l45 lab=p2a}
C {lab_pin.sym} 980 -150 0 0 {name=l46 lab=nsel}
C {lab_pin.sym} 1020 -120 0 0 {name=l47 lab=p2b}
C {lab_pin.sym} 1020 -150 0 0 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2W l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -30 0 0 {name=l49 lab=p2b}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=WRB}
C {lab_pin.sym} 1020 30 0 0 {name=l51 lab=WL2}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MN2S l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 120 0 0 {name=l53 lab=WL2}
C {lab_pin.sym} 980 150 0 0 {name=l54 lab=nsel}
C {lab_pin.sym} 1020 180 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 150 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN2W l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 270 0 0 {name=l57 lab=WL2}
C {lab_pin.sym} 980 300 0 0 {name=l58 lab=WRB}
C {lab_pin.sym} 1020 330 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MN2I l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 420 0 0 {name=l61 lab=WL2}
C {lab_pin.sym} 980 450 0 0 {name=l62 lab=ISO}
C {lab_pin.sym} 1020 480 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 450 0 0 {name=l64 lab=VSS}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=SELA}
C {ipin.sym} -400 -480 0 0 {name=p2 lab=SELB}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=ACTB}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=WRB}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=ISO}
C {opin.sym} -400 -400 0 0 {name=p6 lab=WL1}
C {opin.sym} -400 -380 0 0 {name=p7 lab=WL2}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=VSS}
