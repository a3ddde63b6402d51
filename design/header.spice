* header: power switch VDD to VDDP, its gate ramp and the VDDP decap
.subckt header VDD VDDP S ISO VSS

* first stage, on as soon as S falls
XMs VDDP S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate of the large stage
* HG is pulled up only once ISO has risen, so entering retention the clamps come first and the
* header turns off after them.
* U = not (S and ISO); long PMOS because U sits low through retention
XMa U S VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb U ISO VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc U S UN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd UN ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup HG U VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-down, 4-14 uA over the corners, so HG falls slowly on wake; the short device stacked
* under it cuts its off-current in retention
XMdn HG U HD VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMds HD U VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Miller capacitor, about 55 fF: while the large stage charges VDDP, VDDP's rise pushes back on
* HG, so the slope is held near I(XMdn) / C and the inrush stays under 2 mA at every corner.
XCm HG VDDP cap_cmim w=6u l=6u

* large stage: sized for average current, about 300 ohm on at tt (under 60 mV drop at 0.2 mA);
* two in series for the off-current, 24 um each in 8 fingers
XMb1 HN HG VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 m=1 as=5.46p ad=4.56p ps=33.6u pd=27.0u
XMb2 VDDP HG HN VDD sg13_lv_pmos w=24u l=0.13u ng=8 m=1 as=5.46p ad=4.56p ps=33.6u pd=27.0u

* VDDP decap, 20 pF of thin-oxide gate: holds one access's 2 pC to about 100 mV of droop, and
* costs no retention leakage because VDDP has collapsed by then
XMc1 VSS VDDP VSS VSS sg13_lv_nmos w=40u l=9u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMc2 VSS VDDP VSS VSS sg13_lv_nmos w=40u l=9u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMc3 VSS VDDP VSS VSS sg13_lv_nmos w=40u l=9u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMc4 VSS VDDP VSS VSS sg13_lv_nmos w=40u l=9u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
.ends header
