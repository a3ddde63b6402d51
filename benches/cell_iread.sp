westandby-sram cell_iread: read current of one cell8t holding 0, BLL held at VDD, WL1 high
* The model's spread of the bitline swing (model/swing.py) scales with sigma(I_rd) / I_rd; this
* deck gives I_rd for one mismatch sample. Run outside CI by `make model-records`.
* Figure: i_rd_ua, the current BLL's source delivers once the cell has settled.
.options method=gear

VDD vdd 0 {vdd}
VBLL bll 0 {vdd}
VWL1 wl1 0 {vdd}
* BLR at the retention bias's middle; SB is off with WL2 low
VBLR blr 0 {0.55*vdd}
XC bll blr wl1 0 vdd 0 cell8t
.ic v(xc.q)=0 v(xc.qb)={vdd}

.control
set num_threads=1
tran 5p 2n
meas tran i_rd find i(VBLL) at=1.9n
meas tran q_end find v(xc.q) at=1.9n
let i_rd_ua = -1e6 * i_rd
print i_rd_ua
print q_end
.endc
.end
