v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge: one PMOS from VDD restores the bitline while PCB=0 (idle, precharge phase and
retention, where PCB is clamped to 0 from VDD). Used for BLL in each column and for DBL in refcol.} 0 -260 0 0 0.3 0.3 {}
T {MP 0.6/0.13: after a read of 0 restores BLL to within 10 mV of VDD in 0.86 ns at ss 0 C 1.08 V
and 1.06 ns at ss 0.95 V (column_read), inside the 2 ns precharge phase of FAST. Not wider: its
gate-drain charge kicks BLL above VDD as PCB rises (+34 mV at 1.32 V with 1.0 um, as DBL carries
seven times the capacitance and moves a seventh as much, a bias toward reading 1)} 160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=PCB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=BLL}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=BLL}
C {ipin.sym} -200 -140 0 0 {name=p2 lab=PCB}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VDD}
