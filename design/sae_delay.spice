* sae_delay: sense-enable delay, started by the dummy wordline DWL (IN), on VDDP.
*   SPEED = 1: FAST tap, one replica stage (IN -> SAE about 0.6 ns at tt 1.2 V)
*   SPEED = 0: LOW tap, two replica stages (IN -> SAE about 2.5 ns at tt 1.0 V)
*   SAE  = tap AND RD (the sense amps fire in reads only, so a write never changes Q)
*   DONE = tap delayed by the sense amp's resolution time (about 0.25 ns in FAST at tt), whatever RD
* Each long stage is a NAND/inverter whose pull-down is a replica of the cell's read stack
* (AR 0.20/0.13 in series with NL 0.50/0.13, each doubled in width to halve the mismatch, both gates
* at VDDP) discharging a kit MIM capacitor: the delay is C x (VDDP - Vinv) / I_read, so the
* bitline swing it allows, I_read x t / C_BL, follows C / C_BL more than the process. The pull-up
* resets the node in about 0.1 ns when IN falls. Only the chosen tap's stages move (SPEED gates
* each chain at its first stage), so each access costs few simulated edges.
* Ports: IN SPEED RD SAE DONE VDDP VSS (all VDDP logic levels).
.subckt sae_delay IN SPEED RD SAE DONE VDDP VSS
XSPB spb SPEED VDDP VSS sg13g2_inv_1
*
* FAST tap, stage F1: df = NAND2(IN, SPEED), pull-down starved by the replica stack.
* 1.0 um reset PMOS: charges CF back in about 0.1 ns; 1.0 um switches: a small part of the stack's resistance.
XMPF1 df IN VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMPF2 df SPEED VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNF1 df IN sf1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNF2 sf1 SPEED sf2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
* replica of AR (2 x 0.20/0.13) and NL (2 x 0.50/0.13), gates on VDDP
XMNFA sf2 VDDP sf3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1 as=0.136p ad=0.136p pd=1.48u ps=1.48u
XMNFL sf3 VDDP VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
* CF: MIM 4.1 x 4.1 um (25 fF): sets the FAST tap. DWL -> SAE (rowdec_check, schematic):
*   tt 1.2 V 0.61 ns, ss 1.08 V 0 C 1.07 ns (85 C 1.04 ns), ff 1.32 V 85 C 0.42 ns
XCF df VSS cap_cmim w=4.1u l=4.1u
*
* LOW tap, stage L1: dl1 = NAND2(IN, not SPEED), same replica stack, larger MIM.
XMPL1 dl1 IN VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMPL2 dl1 spb VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNL1 dl1 IN sl1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNL2 sl1 spb sl2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNLA sl2 VDDP sl3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1 as=0.136p ad=0.136p pd=1.48u ps=1.48u
XMNLL sl3 VDDP VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
* CL1: MIM 6.1 x 6.1 um (56 fF): half of the LOW tap
XCL1 dl1 VSS cap_cmim w=6.1u l=6.1u
XIL1 el1 dl1 VDDP VSS sg13g2_inv_1
*
* LOW tap, stage L2: dl2 = NOT(el1), same replica stack and MIM.
XMPM1 dl2 el1 VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNM1 dl2 el1 sm2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNMA sm2 VDDP sm3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1 as=0.136p ad=0.136p pd=1.48u ps=1.48u
XMNML sm3 VDDP VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
* CL2: MIM 6.1 x 6.1 um (56 fF): the other half of the LOW tap. DWL -> SAE (rowdec_check,
*   schematic): tt 1.0 V 2.48 ns, ss 0.95 V 0 C 4.54 ns (85 C 4.07 ns), ff 1.05 V 85 C 1.56 ns
XCL2 dl2 VSS cap_cmim w=6.1u l=6.1u
*
* tap = NAND2(df, dl2): both idle high, so this is the OR of the two taps and sharpens the slow ramp.
XTAP tap df dl2 VDDP VSS sg13g2_nand2_1
* SAE = tap AND RD; inv_8 drives the 16 sense amps' clock line.
XOS saeb tap RD VDDP VSS sg13g2_nand2_2
XBS SAE saeb VDDP VSS sg13g2_inv_8
* DONE = tap, delayed for the sense amp to resolve: SAE -> DONE 0.26 ns at tt 1.2 V (0.35 ns at 1.0 V).
XDD dn1 tap VDDP VSS sg13g2_dlygate4sd3_1
XBD DONE dn1 VDDP VSS sg13g2_buf_1
.ends sae_delay
