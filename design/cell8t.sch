v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell8t: dual-wordline 8T retention cell (MOS form of the tunnel-FET cell, Makosiej 2016, Section 2).
Read: WL1 alone, single-ended on BLL through AR. Write: WL1 and WL2, BLL = D, BLR = not D.
Leakier state Q=0: PL, NR, AR and AW are off with the whole supply across them.
Sizes from the off-current sweep (benches/ioff.sp, doc/ioff.md): the lv NMOS leaks least at
L = 0.13 um (its threshold falls with L) and, at that L, at W = 0.2 um (0.43 nA at ff 1.32 V
85 C against 0.53 nA at W = 0.15 or 0.30); the lv PMOS leaks 6x less at L = 0.5 than at 0.13.
Measured by cell_margins (tt 0.95 V, schematic): RSNM 220 mV, write margin 314 mV (doc/cell.md).} 0 -520 0 0 0.3 0.3 {}
T {PL 0.15/0.50: long L cuts its off-current 6x; weak pull-up,
so AR+AW win a write of 0} -40 -180 0 0 0.2 0.2 {}
T {NL 0.50/0.13: read stability, NL/AR = 2.5: read rise of Q
151 mV static at ff 1.32 V (limit 200); on in the leakier state} -40 40 0 0 0.2 0.2 {}
T {PR 0.15/0.50: long L for leakage; weak, so SW-SB
win a write of 1 (sf 0.95 V 0 C)} 360 -180 0 0 0.2 0.2 {}
T {NR 0.20/0.13: off in Q=0 with VDD across it:
the least-leaky lv NMOS width} 360 40 0 0 0.2 0.2 {}
T {AR 0.20/0.13: the only read device on Q; least-leaky
width, read current; NL/AR sets read stability} 760 -180 0 0 0.2 0.2 {}
T {AW 0.20/0.13: write-only, parallel to AR;
least-leaky width (off, VDD across it, in Q=0)} 760 40 0 0 0.2 0.2 {}
T {SW 0.30/0.13, SB 0.30/0.13: the two-stack pulls QB down
against PR when writing 1, the harder write; off in
retention with at most VDD/2 across the stack} 1160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPL l=0.50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -70 0 0 {name=l1 lab=Q}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNL l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.170p ad=0.170p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 120 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPR l=0.50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -70 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 520 -130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 520 -100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 520 70 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 520 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MAR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -130 0 0 {name=l17 lab=BLL}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=WL1}
C {lab_pin.sym} 920 -70 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 920 -100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MAW l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 920 70 0 0 {name=l21 lab=BLL}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=WL2}
C {lab_pin.sym} 920 130 0 0 {name=l23 lab=Q}
C {lab_pin.sym} 920 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MSW l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1320 -130 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 1280 -100 0 0 {name=l26 lab=WL2}
C {lab_pin.sym} 1320 -70 0 0 {name=l27 lab=X}
C {lab_pin.sym} 1320 -100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MSB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 1320 70 0 0 {name=l29 lab=X}
C {lab_pin.sym} 1280 100 0 0 {name=l30 lab=WL1}
C {lab_pin.sym} 1320 130 0 0 {name=l31 lab=BLR}
C {lab_pin.sym} 1320 100 0 0 {name=l32 lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=BLL}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=BLR}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=WL1}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=WL2}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VSS}
