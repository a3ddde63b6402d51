* header: the VDD -> VDDP power switch and the VDDP decoupling.
*
* Two stages (staged turn-on against inrush): a small PMOS gated by S turns on first when RET
* falls and charges VDDP; the large two-stacked PMOS, gated by ISO, turns on only once VDDP is
* good. Off in RET, both gates at VDD.
* Sizing: for average current, not peak (design review R4). FAST at 1.2 V and 250 uW is about
* 0.2 mA average; the large stack (2 x 24 um, L 0.13) is about 300 ohm on at tt, so the average
* drop is under 60 mV. One access draws about 2 pC from VDDP; the decap holds that droop to
* about 100 mV. Off, the two-stack leaks far less than one device of the same width (see the
* off-current table in docs/ioff.md).
.subckt header VDD VDDP S ISO VSS
* small first stage: 0.3 um, enough to charge VDDP (decap + periphery, about 25 pF) in well under
* 1 us, weak enough that the inrush is tens of uA
XMs VDDP S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* large stage: two in series, 24 um each in 8 fingers (junction areas: the kit's multi-finger
* formula, written out: as = wf(2 z1 + 3 z2), ad = wf z2 ng / 2)
XMb1 HN ISO VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 m=1 as=5.46p ad=4.56p ps=33.6u pd=27.0u
XMb2 VDDP ISO HN VDD sg13_lv_pmos w=24u l=0.13u ng=8 m=1 as=5.46p ad=4.56p ps=33.6u pd=27.0u
* VDDP decap: 20 pF of thin-oxide NMOS gate (about 1,400 um2), on VDDP only, so it costs no
* leakage in retention, when VDDP has collapsed
XMc1 VSS VDDP VSS VSS sg13_lv_nmos w=40u l=9u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMc2 VSS VDDP VSS VSS sg13_lv_nmos w=40u l=9u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMc3 VSS VDDP VSS VSS sg13_lv_nmos w=40u l=9u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMc4 VSS VDDP VSS VSS sg13_lv_nmos w=40u l=9u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
.ends header
