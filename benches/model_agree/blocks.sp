model_agree blocks: cell8t read current, sae_delay taps, bitline capacitance of the drawn column
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/design/refcol.spice
.include @ROOT@/design/sae_delay.spice
.include column_bl.spice
.options trtol=1
.param vf={vdd} vl={vdd_low}
* c_sae: SAE's wire in one drawn column, read from its extraction; i0: current drawn from BLL
.param c_sae=@C_SAE@ i0=@I0@

* read current: one cell8t holding 0, WL1 and WL2 at their read levels, BLR at half the supply,
* BLL swept from 0 to the supply by vsw (0 to 1); VMF and VML meter the current into BLL
VSW sw 0 0
VF vf 0 {vf}
VFH vfh 0 {vf/2}
EBF blf 0 sw 0 {vf}
VMF blf blfc 0
XRF blfc vfh vf 0 vf 0 cell8t
VL vl 0 {vl}
VLH vlh 0 {vl/2}
EBL bll 0 sw 0 {vl}
VML bll bllc 0
XRL bllc vlh vl 0 vl 0 cell8t
.nodeset v(xrf.q)=0 v(xrf.qb)={vf} v(xrl.q)=0 v(xrl.qb)={vl}

* tap delay: sae_delay started by DWL through a kit buffer, as in the slice, with refcol on DWL;
* RD high; SAE loaded by sixteen sense amplifiers (IN at VDD, REF 100 mV below) and its wire
* across sixteen columns
VDWF dwf_s 0 PWL(0 0 1.2n 0 1.3n {vf})
XBDF dwf dwf_s vf 0 sg13g2_buf_4
XRCF dwf vf dbf vf 0 refcol
XTF dwf vf vf saef donef vf 0 sae_delay
VRF reff 0 {vf - 0.1}
XSF1 vf reff saef of1 vf 0 sense_amp
XSF2 vf reff saef of2 vf 0 sense_amp
XSF3 vf reff saef of3 vf 0 sense_amp
XSF4 vf reff saef of4 vf 0 sense_amp
XSF5 vf reff saef of5 vf 0 sense_amp
XSF6 vf reff saef of6 vf 0 sense_amp
XSF7 vf reff saef of7 vf 0 sense_amp
XSF8 vf reff saef of8 vf 0 sense_amp
XSF9 vf reff saef of9 vf 0 sense_amp
XSF10 vf reff saef of10 vf 0 sense_amp
XSF11 vf reff saef of11 vf 0 sense_amp
XSF12 vf reff saef of12 vf 0 sense_amp
XSF13 vf reff saef of13 vf 0 sense_amp
XSF14 vf reff saef of14 vf 0 sense_amp
XSF15 vf reff saef of15 vf 0 sense_amp
XSF16 vf reff saef of16 vf 0 sense_amp
XWF saef 0 cparasitic c={16*c_sae}

VDWL dwl_s 0 PWL(0 0 1.2n 0 1.3n {vl})
XBDL dwl dwl_s vl 0 sg13g2_buf_4
XRCL dwl vl dbl vl 0 refcol
XTL dwl 0 vl sael donel vl 0 sae_delay
VRL refl 0 {vl - 0.1}
XSL1 vl refl sael ol1 vl 0 sense_amp
XSL2 vl refl sael ol2 vl 0 sense_amp
XSL3 vl refl sael ol3 vl 0 sense_amp
XSL4 vl refl sael ol4 vl 0 sense_amp
XSL5 vl refl sael ol5 vl 0 sense_amp
XSL6 vl refl sael ol6 vl 0 sense_amp
XSL7 vl refl sael ol7 vl 0 sense_amp
XSL8 vl refl sael ol8 vl 0 sense_amp
XSL9 vl refl sael ol9 vl 0 sense_amp
XSL10 vl refl sael ol10 vl 0 sense_amp
XSL11 vl refl sael ol11 vl 0 sense_amp
XSL12 vl refl sael ol12 vl 0 sense_amp
XSL13 vl refl sael ol13 vl 0 sense_amp
XSL14 vl refl sael ol14 vl 0 sense_amp
XSL15 vl refl sael ol15 vl 0 sense_amp
XSL16 vl refl sael ol16 vl 0 sense_amp
XWL sael 0 cparasitic c={16*c_sae}

* bitline capacitance: the drawn column with every wordline low and the amplifier idle, precharged
* until 1 ns, then i0 drawn from BLL from 1.5 to 4 ns; its cells hold 0
VPCF pcf 0 PWL(0 0 1n 0 1.1n {vf})
VDCF dcf 0 {vf - 0.1}
XBCF vf 0 bcf blr_bias
XCF 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pcf 0 0 0 qcf dcf bcf 0 vf vf vf 0 blcf column_bl
ICF blcf 0 PWL(0 0 1.5n 0 1.55n {i0} 4n {i0} 4.05n 0)
VPCL pcl 0 PWL(0 0 1n 0 1.1n {vl})
VDCL dcl 0 {vl - 0.1}
XBCL vl 0 bcl blr_bias
XCL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pcl 0 0 0 qcl dcl bcl 0 vl vl vl 0 blcl column_bl
ICL blcl 0 PWL(0 0 1.5n 0 1.55n {i0} 4n {i0} 4.05n 0)
@CELL_IC@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsw 0 1 0.005
let v_bl_fast = v(blf)
let i_rd_fast = i(vmf)
let q_fast = v(xrf.q)
let v_bl_low = v(bll)
let i_rd_low = i(vml)
let q_low = v(xrl.q)
wrdata read_current.txt v_bl_fast i_rd_fast q_fast v_bl_low i_rd_low q_low
tran 5p @T_STOP@
let dwl_fast = v(dwf)
let sae_fast = v(saef)
let bl_fast = v(blcf)
let dwl_low = v(dwl)
let sae_low = v(sael)
let bl_low = v(blcl)
wrdata blocks.txt dwl_fast sae_fast bl_fast dwl_low sae_low bl_low
.endc
.end
