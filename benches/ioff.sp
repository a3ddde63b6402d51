* ioff: off-current per um of sg13_lv_nmos and sg13_lv_pmos against L, single and two-stacked,
* and the retention leakage of one cell8t in each state
*
* Runs outside signoff (make ioff), one run a corner, from a run folder under build/ioff/ that
* holds corner.inc (the kit's lv MOS corner as `.lib $PDK_ROOT/.../cornerMOSlv.lib mos_ff`,
* .temp, .param vdd) and a .spiceinit with the kit's OSDI libraries; ../cell8t.spice is the
* cell8t schematic netlist as a subcircuit.
*
* Devices: W = 1 um, junction areas of a 0.34 um diffusion (as/ad = 0.34 p, ps/pd = 2.68 u),
* gate on its source (off), bulk on its rail. A stack is two such devices in series, both off.
* The supply d is swept 0 -> VDD (DC sweep of single devices: no latch, no operating-point state)
* and each current is read at Vds = VDD through the device's own 0 V ammeter on the far rail:
* the whole current from VDD to VSS (channel, junctions, GIDL). Below, the same at the narrow
* widths of the cell (current per device).
.include corner.inc
.include ../cell8t.spice
.csparam vddc={vdd}
.options trtol=1

VD d 0 0

* NMOS: drain on d through VMN*, gate = source = bulk = 0. PMOS: source = gate = bulk = d,
* drain to 0 through VMP*.

* L = 0.13 um
VMN013 d dn013 0
XN013 dn013 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMNS013 d dns013 0
XNS013A dns013 0 mns013 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS013B mns013 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMP013 dp013 0 0
XP013 dp013 d d d sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMPS013 dps013 0 0
XPS013A mps013 d d d sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS013B dps013 d mps013 d sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L = 0.18 um
VMN018 d dn018 0
XN018 dn018 0 0 0 sg13_lv_nmos w=1u l=0.18u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMNS018 d dns018 0
XNS018A dns018 0 mns018 0 sg13_lv_nmos w=1u l=0.18u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS018B mns018 0 0 0 sg13_lv_nmos w=1u l=0.18u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMP018 dp018 0 0
XP018 dp018 d d d sg13_lv_pmos w=1u l=0.18u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMPS018 dps018 0 0
XPS018A mps018 d d d sg13_lv_pmos w=1u l=0.18u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS018B dps018 d mps018 d sg13_lv_pmos w=1u l=0.18u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L = 0.25 um
VMN025 d dn025 0
XN025 dn025 0 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMNS025 d dns025 0
XNS025A dns025 0 mns025 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS025B mns025 0 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMP025 dp025 0 0
XP025 dp025 d d d sg13_lv_pmos w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMPS025 dps025 0 0
XPS025A mps025 d d d sg13_lv_pmos w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS025B dps025 d mps025 d sg13_lv_pmos w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L = 0.35 um
VMN035 d dn035 0
XN035 dn035 0 0 0 sg13_lv_nmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMNS035 d dns035 0
XNS035A dns035 0 mns035 0 sg13_lv_nmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS035B mns035 0 0 0 sg13_lv_nmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMP035 dp035 0 0
XP035 dp035 d d d sg13_lv_pmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMPS035 dps035 0 0
XPS035A mps035 d d d sg13_lv_pmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS035B dps035 d mps035 d sg13_lv_pmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L = 0.5 um
VMN050 d dn050 0
XN050 dn050 0 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMNS050 d dns050 0
XNS050A dns050 0 mns050 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS050B mns050 0 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMP050 dp050 0 0
XP050 dp050 d d d sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMPS050 dps050 0 0
XPS050A mps050 d d d sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS050B dps050 d mps050 d sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L = 0.75 um
VMN075 d dn075 0
XN075 dn075 0 0 0 sg13_lv_nmos w=1u l=0.75u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMNS075 d dns075 0
XNS075A dns075 0 mns075 0 sg13_lv_nmos w=1u l=0.75u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS075B mns075 0 0 0 sg13_lv_nmos w=1u l=0.75u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMP075 dp075 0 0
XP075 dp075 d d d sg13_lv_pmos w=1u l=0.75u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMPS075 dps075 0 0
XPS075A mps075 d d d sg13_lv_pmos w=1u l=0.75u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS075B dps075 d mps075 d sg13_lv_pmos w=1u l=0.75u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L = 1.0 um
VMN100 d dn100 0
XN100 dn100 0 0 0 sg13_lv_nmos w=1u l=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMNS100 d dns100 0
XNS100A dns100 0 mns100 0 sg13_lv_nmos w=1u l=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS100B mns100 0 0 0 sg13_lv_nmos w=1u l=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMP100 dp100 0 0
XP100 dp100 d d d sg13_lv_pmos w=1u l=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMPS100 dps100 0 0
XPS100A mps100 d d d sg13_lv_pmos w=1u l=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS100B dps100 d mps100 d sg13_lv_pmos w=1u l=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Narrow devices, as in the cell (current per device).
VMW015 d dw015 0
XW015 dw015 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
VMW020 d dw020 0
XW020 dw020 0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
VMW030 d dw030 0
XW030 dw030 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
VMW050 d dw050 0
XW050 dw050 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
VMQ013 dq013 0 0
XQ013 dq013 d d d sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
VMQ025 dq025 0 0
XQ025 dq025 d d d sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
VMQ050 dq050 0 0
XQ050 dq050 d d d sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* One cell8t in each state, retention bias: BLL at VDD (precharge), BLR at VDD/2 (bias), both
* wordlines at 0. Each cell has its own VDD, BLL and BLR sources, so its currents are metered
* alone. The state comes from .ic (the operating point is solved with Q and QB held, then they are
* released); the currents are averaged over a settled stretch of the transient, and the drift
* between two stretches is printed.
VC0DD c0dd 0 {vdd}
VC0BL c0bll 0 {vdd}
VC0BR c0blr 0 {vdd/2}
XC0 c0bll c0blr 0 0 c0dd 0 cell8t
VC1DD c1dd 0 {vdd}
VC1BL c1bll 0 {vdd}
VC1BR c1blr 0 {vdd/2}
XC1 c1bll c1blr 0 0 c1dd 0 cell8t
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0

.save v(d) v(xc0.q) v(xc1.qb)
.save i(vmn013) i(vmns013) i(vmp013) i(vmps013) i(vmn018) i(vmns018) i(vmp018) i(vmps018)
.save i(vmn025) i(vmns025) i(vmp025) i(vmps025) i(vmn035) i(vmns035) i(vmp035) i(vmps035)
.save i(vmn050) i(vmns050) i(vmp050) i(vmps050) i(vmn075) i(vmns075) i(vmp075) i(vmps075)
.save i(vmn100) i(vmns100) i(vmp100) i(vmps100) i(vmw015) i(vmw020) i(vmw030) i(vmw050)
.save i(vmq013) i(vmq025) i(vmq050) i(vc0dd) i(vc0bl) i(vc0br) i(vc1dd) i(vc1bl)
.save i(vc1br)

.control
set num_threads=1
dc vd 0 $&vddc 0.02
let n = length(v(d))
let vds_end = v(d)[n-1]
print vds_end
* Rows: L | NMOS | NMOS stack | stack factor | PMOS | PMOS stack | stack factor (A/um)
let in = abs(i(vmn013)[n-1])
let ins = abs(i(vmns013)[n-1])
let ip = abs(i(vmp013)[n-1])
let ips = abs(i(vmps013)[n-1])
let fn = in/ins
let fp = ip/ips
echo "ioff_row | 0.13 | $&in | $&ins | $&fn | $&ip | $&ips | $&fp |"
let in = abs(i(vmn018)[n-1])
let ins = abs(i(vmns018)[n-1])
let ip = abs(i(vmp018)[n-1])
let ips = abs(i(vmps018)[n-1])
let fn = in/ins
let fp = ip/ips
echo "ioff_row | 0.18 | $&in | $&ins | $&fn | $&ip | $&ips | $&fp |"
let in = abs(i(vmn025)[n-1])
let ins = abs(i(vmns025)[n-1])
let ip = abs(i(vmp025)[n-1])
let ips = abs(i(vmps025)[n-1])
let fn = in/ins
let fp = ip/ips
echo "ioff_row | 0.25 | $&in | $&ins | $&fn | $&ip | $&ips | $&fp |"
let in = abs(i(vmn035)[n-1])
let ins = abs(i(vmns035)[n-1])
let ip = abs(i(vmp035)[n-1])
let ips = abs(i(vmps035)[n-1])
let fn = in/ins
let fp = ip/ips
echo "ioff_row | 0.35 | $&in | $&ins | $&fn | $&ip | $&ips | $&fp |"
let in = abs(i(vmn050)[n-1])
let ins = abs(i(vmns050)[n-1])
let ip = abs(i(vmp050)[n-1])
let ips = abs(i(vmps050)[n-1])
let fn = in/ins
let fp = ip/ips
echo "ioff_row | 0.5 | $&in | $&ins | $&fn | $&ip | $&ips | $&fp |"
let in = abs(i(vmn075)[n-1])
let ins = abs(i(vmns075)[n-1])
let ip = abs(i(vmp075)[n-1])
let ips = abs(i(vmps075)[n-1])
let fn = in/ins
let fp = ip/ips
echo "ioff_row | 0.75 | $&in | $&ins | $&fn | $&ip | $&ips | $&fp |"
let in = abs(i(vmn100)[n-1])
let ins = abs(i(vmns100)[n-1])
let ip = abs(i(vmp100)[n-1])
let ips = abs(i(vmps100)[n-1])
let fn = in/ins
let fp = ip/ips
echo "ioff_row | 1.0 | $&in | $&ins | $&fn | $&ip | $&ips | $&fp |"
let id = abs(i(vmw015)[n-1])
let idum = id/0.15
echo "ioff_narrow | sg13_lv_nmos | 0.15 | 0.13 | $&id | $&idum |"
let id = abs(i(vmw020)[n-1])
let idum = id/0.2
echo "ioff_narrow | sg13_lv_nmos | 0.2 | 0.13 | $&id | $&idum |"
let id = abs(i(vmw030)[n-1])
let idum = id/0.3
echo "ioff_narrow | sg13_lv_nmos | 0.3 | 0.13 | $&id | $&idum |"
let id = abs(i(vmw050)[n-1])
let idum = id/0.5
echo "ioff_narrow | sg13_lv_nmos | 0.5 | 0.13 | $&id | $&idum |"
let id = abs(i(vmq013)[n-1])
let idum = id/0.15
echo "ioff_narrow | sg13_lv_pmos | 0.15 | 0.13 | $&id | $&idum |"
let id = abs(i(vmq025)[n-1])
let idum = id/0.15
echo "ioff_narrow | sg13_lv_pmos | 0.15 | 0.25 | $&id | $&idum |"
let id = abs(i(vmq050)[n-1])
let idum = id/0.15
echo "ioff_narrow | sg13_lv_pmos | 0.15 | 0.5 | $&id | $&idum |"
* Cell leakage: the current each source delivers (its branch current, negated). The cell's
* total counts BLR only when BLR delivers (a sunk current goes to VSS in the bias block).
tran 2n 3u
meas tran c0dd avg i(vc0dd) from=2u to=3u
meas tran c0bl avg i(vc0bl) from=2u to=3u
meas tran c0br avg i(vc0br) from=2u to=3u
meas tran c0dd_early avg i(vc0dd) from=1u to=2u
meas tran c0q max v(xc0.q) from=2u to=3u
meas tran c1dd avg i(vc1dd) from=2u to=3u
meas tran c1bl avg i(vc1bl) from=2u to=3u
meas tran c1br avg i(vc1br) from=2u to=3u
meas tran c1dd_early avg i(vc1dd) from=1u to=2u
meas tran c1qb max v(xc1.qb) from=2u to=3u
let q0dd = -c0dd
let q0bl = -c0bl
let q0br = -c0br
let q0tot = q0dd + q0bl + (q0br + abs(q0br))/2
let q0drift = abs(c0dd - c0dd_early)/abs(c0dd)
let q1dd = -c1dd
let q1bl = -c1bl
let q1br = -c1br
let q1tot = q1dd + q1bl + (q1br + abs(q1br))/2
let q1drift = abs(c1dd - c1dd_early)/abs(c1dd)
echo "ioff_cell | Q=0 (leakier) | $&q0dd | $&q0bl | $&q0br | $&q0tot |"
echo "ioff_cell | Q=1 | $&q1dd | $&q1bl | $&q1br | $&q1tot |"
echo "ioff_check q0_max=$&c0q q1b_max=$&c1qb drift0=$&q0drift drift1=$&q1drift"
let cell_leak_q0_na = q0tot*1e9
let cell_leak_q1_na = q1tot*1e9
print cell_leak_q0_na cell_leak_q1_na
.endc
.end
