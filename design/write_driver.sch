v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver: CMOS write of one column and its BLR keeper.
WEN=1: BLL = DIN, BLR = not DIN (pull-ups PMOS from VDD, pull-downs NMOS). WEN=0: all four drivers
off, keeper MNKP joins BLR to BLR_BIAS. Decode (WENB, DINB, dnL, dnR) runs on VDDP.
Isolation: the VDDP nets that reach gates here (dnL, dnR: pull-down gates and VDD-stage inputs;
WEN: input of the VDD keeper NOR) are clamped to 0 by NMOS gated by ISO. The PMOS pull-up gates
(pgL, pgR) and the keeper gate (kg) are driven by VDD-supplied stages whose inputs are those
clamped nets, so in RET they sit at VDD (pull-ups off, keeper on) and no VDDP PMOS ever sees a
node above VDDP; the PMOS clamps gated by ISOB hold the same three gates at VDD as a second path.
Level: a VDDP-driven gate cannot lift a VDD-sourced PMOS gate to VDD, so every pull-up gate is
driven from VDD through an inverter; its input comes from VDDP (header drop only), which leaves the
VDD-stage PMOS at |Vgs| = VDD-VDDP, far below threshold.
Ordering: kg = NOR(WEN, dnL, dnR): the keeper turns off one stage after WEN rises, before dnL/dnR
(two stages) turn a driver on, and turns on only after both pull-downs are off.
Leakage in RET: the BLL pull-down and the BLR pull-up and pull-down are two-device stacks (stack
effect: the middle node rises and the upper device sees negative Vgs), because BLL sits at VDD
and BLR at BLR_BIAS; the BLL pull-up sees 0 V (BLL = VDD) and is single.} -300 -1100 0 0 0.3 0.3 {}
T {MPA 0.5/0.13, MNA 0.3/0.13: WENB (VDDP)} -100 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=WEN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=WENB}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=WENB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=WEN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {MPB 0.5/0.13, MNB 0.3/0.13: DINB (VDDP)} 200 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=DIN}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=DINB}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=DINB}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=DIN}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {MPC1-2 1.0/0.13 in series, MNC1-2 0.3/0.13: dnL = NOR(WENB, DIN) = WEN & not DIN (VDDP); series
PMOS twice the inverter's width to rise as fast into the pull-down gates (about 5 fF)} 500 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPC1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=WENB}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=nc1}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPC2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=nc1}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=DIN}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=dnL}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=dnL}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=WENB}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=dnL}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=DIN}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=VSS}
T {MPD1-2 1.0/0.13 in series, MND1-2 0.3/0.13: dnR = NOR(WENB, DINB) = WEN & DIN (VDDP)} 800 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPD1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -230 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=WENB}
C {lab_pin.sym} 920 -170 0 0 {name=l35 lab=nd1}
C {lab_pin.sym} 920 -200 0 0 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPD2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -130 0 0 {name=l37 lab=nd1}
C {lab_pin.sym} 880 -100 0 0 {name=l38 lab=DINB}
C {lab_pin.sym} 920 -70 0 0 {name=l39 lab=dnR}
C {lab_pin.sym} 920 -100 0 0 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 920 70 0 0 {name=l41 lab=dnR}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=WENB}
C {lab_pin.sym} 920 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=dnR}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=DINB}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=VSS}
T {MNK1-3 0.3/0.13, gate ISO (from VDD): clamp dnL, dnR and WEN to 0 in RET, where their VDDP
drivers float at 0.1-0.4 V; each overpowers a collapsed VDDP stage} 1100 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 70 0 0 {name=l49 lab=dnL}
C {lab_pin.sym} 1180 100 0 0 {name=l50 lab=ISO}
C {lab_pin.sym} 1220 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 270 0 0 {name=l53 lab=dnR}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=ISO}
C {lab_pin.sym} 1220 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNK3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 470 0 0 {name=l57 lab=WEN}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=ISO}
C {lab_pin.sym} 1220 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l60 lab=VSS}
T {MPE 0.5/0.13, MNE 0.3/0.13: pgL = not dnR, on VDD (level stage for the BLL pull-up gate)} 1400 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -130 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l62 lab=dnR}
C {lab_pin.sym} 1520 -70 0 0 {name=l63 lab=pgL}
C {lab_pin.sym} 1520 -100 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 70 0 0 {name=l65 lab=pgL}
C {lab_pin.sym} 1480 100 0 0 {name=l66 lab=dnR}
C {lab_pin.sym} 1520 130 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l68 lab=VSS}
T {MPF 0.5/0.13, MNF 0.3/0.13: pgR = not dnL, on VDD (level stage for the BLR pull-up gates)} 1700 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -130 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l70 lab=dnL}
C {lab_pin.sym} 1820 -70 0 0 {name=l71 lab=pgR}
C {lab_pin.sym} 1820 -100 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 70 0 0 {name=l73 lab=pgR}
C {lab_pin.sym} 1780 100 0 0 {name=l74 lab=dnL}
C {lab_pin.sym} 1820 130 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l76 lab=VSS}
T {MPG1-3 0.5/0.13 in series, MNG1-3 0.3/0.13: kg = NOR(WEN, dnL, dnR) on VDD, the keeper gate;
its slow series rise only delays the keeper after a write} 2000 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 -330 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l78 lab=WEN}
C {lab_pin.sym} 2120 -270 0 0 {name=l79 lab=ng1}
C {lab_pin.sym} 2120 -300 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 -230 0 0 {name=l81 lab=ng1}
C {lab_pin.sym} 2080 -200 0 0 {name=l82 lab=dnL}
C {lab_pin.sym} 2120 -170 0 0 {name=l83 lab=ng2}
C {lab_pin.sym} 2120 -200 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MPG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 -130 0 0 {name=l85 lab=ng2}
C {lab_pin.sym} 2080 -100 0 0 {name=l86 lab=dnR}
C {lab_pin.sym} 2120 -70 0 0 {name=l87 lab=kg}
C {lab_pin.sym} 2120 -100 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MNG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 70 0 0 {name=l89 lab=kg}
C {lab_pin.sym} 2080 100 0 0 {name=l90 lab=WEN}
C {lab_pin.sym} 2120 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 270 0 0 {name=l93 lab=kg}
C {lab_pin.sym} 2080 300 0 0 {name=l94 lab=dnL}
C {lab_pin.sym} 2120 330 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MNG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 470 0 0 {name=l97 lab=kg}
C {lab_pin.sym} 2080 500 0 0 {name=l98 lab=dnR}
C {lab_pin.sym} 2120 530 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2120 500 0 0 {name=l100 lab=VSS}
T {MPK1-3 0.3/0.13, gate ISOB (from VDD): second path holding pgL, pgR (pull-ups off) and kg
(keeper on) at VDD in RET; their nets are VDD-driven, so no path reaches VDDP} 2300 -630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -130 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l102 lab=ISOB}
C {lab_pin.sym} 2420 -70 0 0 {name=l103 lab=pgL}
C {lab_pin.sym} 2420 -100 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MPK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -330 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l106 lab=ISOB}
C {lab_pin.sym} 2420 -270 0 0 {name=l107 lab=pgR}
C {lab_pin.sym} 2420 -300 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MPK3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -530 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2380 -500 0 0 {name=l110 lab=ISOB}
C {lab_pin.sym} 2420 -470 0 0 {name=l111 lab=kg}
C {lab_pin.sym} 2420 -500 0 0 {name=l112 lab=VDD}
T {MPUL 1.0/0.13: BLL pull-up for a write of 1; lifts BLL (about 30 fF) to VDD in a fraction of the
write pulse and holds it while AR/AW raise Q; single, as BLL = VDD in RET leaves it 0 V across} 2600 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=MPUL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2720 -130 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2680 -100 0 0 {name=l114 lab=pgL}
C {lab_pin.sym} 2720 -70 0 0 {name=l115 lab=BLL}
C {lab_pin.sym} 2720 -100 0 0 {name=l116 lab=VDD}
T {MNDL1-2 1.5/0.13 stacked: BLL pull-down for a write of 0; pulls Q down through AR+AW against PL
(about 0.5 um effective, several times the cell's access pair) and stacks for RET leakage} 2600 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MNDL1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2720 70 0 0 {name=l117 lab=BLL}
C {lab_pin.sym} 2680 100 0 0 {name=l118 lab=dnL}
C {lab_pin.sym} 2720 130 0 0 {name=l119 lab=nL}
C {lab_pin.sym} 2720 100 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MNDL2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 2720 270 0 0 {name=l121 lab=nL}
C {lab_pin.sym} 2680 300 0 0 {name=l122 lab=dnL}
C {lab_pin.sym} 2720 330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2720 300 0 0 {name=l124 lab=VSS}
T {MPUR1-2 1.0/0.13 stacked: BLR pull-up for a write of 0, holds BLR near VDD against the cell's
SW-SB stack; stacked because BLR sits at BLR_BIAS in RET (VDD - BLR_BIAS across it)} 2900 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MPUR1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -330 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2980 -300 0 0 {name=l126 lab=pgR}
C {lab_pin.sym} 3020 -270 0 0 {name=l127 lab=pR}
C {lab_pin.sym} 3020 -300 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MPUR2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -130 0 0 {name=l129 lab=pR}
C {lab_pin.sym} 2980 -100 0 0 {name=l130 lab=pgR}
C {lab_pin.sym} 3020 -70 0 0 {name=l131 lab=BLR}
C {lab_pin.sym} 3020 -100 0 0 {name=l132 lab=VDD}
T {MNDR1-2 1.0/0.13 stacked: BLR pull-down for a write of 1; sinks the SW-SB current that pulls QB
down (the hard direction) with BLR within a few tens of mV of 0; stacked for RET leakage} 2900 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MNDR1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 70 0 0 {name=l133 lab=BLR}
C {lab_pin.sym} 2980 100 0 0 {name=l134 lab=dnR}
C {lab_pin.sym} 3020 130 0 0 {name=l135 lab=nR}
C {lab_pin.sym} 3020 100 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MNDR2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 270 0 0 {name=l137 lab=nR}
C {lab_pin.sym} 2980 300 0 0 {name=l138 lab=dnR}
C {lab_pin.sym} 3020 330 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 3020 300 0 0 {name=l140 lab=VSS}
T {MNKP 0.3/0.13: BLR keeper to BLR_BIAS, gate kg at VDD when on; a few tens of kohm, enough to
hold BLR against nA of leakage and to return it to the bias after a write} 3200 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 100 0 0 {name=MNKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 3320 70 0 0 {name=l141 lab=BLR}
C {lab_pin.sym} 3280 100 0 0 {name=l142 lab=kg}
C {lab_pin.sym} 3320 130 0 0 {name=l143 lab=BLR_BIAS}
C {lab_pin.sym} 3320 100 0 0 {name=l144 lab=VSS}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=BLL}
C {iopin.sym} -300 -680 0 0 {name=p2 lab=BLR}
C {iopin.sym} -300 -660 0 0 {name=p3 lab=BLR_BIAS}
C {ipin.sym} -300 -640 0 0 {name=p4 lab=DIN}
C {ipin.sym} -300 -620 0 0 {name=p5 lab=WEN}
C {ipin.sym} -300 -600 0 0 {name=p6 lab=ISO}
C {ipin.sym} -300 -580 0 0 {name=p7 lab=ISOB}
C {iopin.sym} -300 -560 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -540 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -300 -520 0 0 {name=p10 lab=VSS}
