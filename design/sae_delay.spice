* sae_delay: sense-enable taps, started by the dummy wordline (IN), on VDDP
.subckt sae_delay IN SPEED RD SAE DONE VDDP VSS
XSPB spb SPEED VDDP VSS sg13g2_inv_1

* FAST tap: df = NAND2(IN, SPEED) with the cell's read stack as its pull-down
* No capacitor on df: the stack discharging the node's own gates gives DWL to SAE of 0.47 ns at
* ss 1.08 V, when BLL has already swung 0.7 V, over twice what the sense amplifier needs.
* 1.0 um reset PMOS and switches: a small part of the stack's resistance
XMPF1 df IN VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMPF2 df SPEED VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNF1 df IN sf1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNF2 sf1 SPEED sf2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
* replica of AR and NL at three times their width: threshold mismatch down by the square root of
* three, and the tap 30 ps shorter on the extracted slice, where BLL still swings 0.4 V by SAE at ss
XMNFA sf2 VDDP sf3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.204p pd=1.88u ps=1.88u
XMNFL sf3 VDDP VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 m=1 as=0.51p ad=0.51p pd=3.68u ps=3.68u

* LOW tap, first stage: dl1 = NAND2(IN, not SPEED), same stack
XMPL1 dl1 IN VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMPL2 dl1 spb VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNL1 dl1 IN sl1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNL2 sl1 spb sl2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNLA sl2 VDDP sl3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1 as=0.136p ad=0.136p pd=1.48u ps=1.48u
XMNLL sl3 VDDP VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
* 6.1 x 6.1 um MIM, 56 fF: half of the LOW tap
XCL1 dl1 VSS cap_cmim w=6.1u l=6.1u
XIL1 el1 dl1 VDDP VSS sg13g2_inv_1

* LOW tap, second stage: dl2 = NOT(el1), same stack and MIM
XMPM1 dl2 el1 VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNM1 dl2 el1 sm2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XMNMA sm2 VDDP sm3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1 as=0.136p ad=0.136p pd=1.48u ps=1.48u
XMNML sm3 VDDP VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1 as=0.34p ad=0.34p pd=2.68u ps=2.68u
XCL2 dl2 VSS cap_cmim w=6.1u l=6.1u

* either tap, both idle high
XTAP tap df dl2 VDDP VSS sg13g2_nand2_1
* sense enable in reads only; inv_8 drives the 16 amplifiers' clock line
XOS saeb tap RD VDDP VSS sg13g2_nand2_2
XBS SAE saeb VDDP VSS sg13g2_inv_8
* DONE follows the tap by the amplifier's decision time, in reads and writes
XDD dn1 tap VDDP VSS sg13g2_dlygate4sd3_1
XBD DONE dn1 VDDP VSS sg13g2_buf_1
.ends sae_delay
