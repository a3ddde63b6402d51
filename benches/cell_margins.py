"""cell_margins: read SNM and write margin of cell8t, one corner and mismatch sample a run.

Writes its ngspice deck into $SIGNOFF_DIR (it includes $SIGNOFF_HEADER for models, corner, seed,
temperature and vdd, and $SIGNOFF_NETLIST for the cell8t subcircuit), runs `ngspice -b`, reads
the wrdata files with model/margins.py and prints

    rsnm_mv, rsnm_lobe_a_mv (state Q = 0, the one a read disturbs), rsnm_lobe_b_mv (Q = 1),
    wm_mv (the smaller trip), wm_bll_mv (write 0: BLL trip), wm_blr_mv (write 1: BLR trip).

Read SNM, read condition: WL1 = VDD, WL2 = 0, BLL held at VDD (precharged), BLR at VDD/2 (the
retention bias). The loop is opened in a copy of the cell (cell8t_open: the gates of the two
inverters brought out as QI and QBI, every device and junction as in cell8t), one source drives
both inputs, and one DC sweep gives both transfer curves with their read loads (AR on Q; SW-SB,
off, on QB).

Write trips: both wordlines high. BLL trip: the cell holds Q = 1, BLR = VDD, BLL falls from VDD
to 0 in a 1 us ramp; BLR trip: the cell holds Q = 0, BLL = VDD, BLR falls likewise. Method: a
slow transient ramp from a state set by .ic with the wordlines low (no latch is left to a DC
operating point), wordlines raised, then the ramp; the trip is the bitline voltage where the two
storage nodes cross. A transient passes the fold of the cell's bistable curve without the Newton
jumps of a DC sweep. At about 1 mV/ns with a 1 ns step limit the trip lags the static fold by the
ramp rate times the cell's regeneration time: a 4 us ramp read 2 mV higher trips (tt, 0.95 V), so
the 1 us ramp is about 2 mV pessimistic.

Each measurement uses its own instance: three draws of mismatch per sample (the butterfly cell,
the BLL-trip cell, the BLR-trip cell), so wm is the smaller trip of two cells.

Exits non-zero, with the reason, when ngspice fails or reports an error, when an output file is
missing or garbled, or when a cell does not hold its starting state.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import margins  # noqa: E402
from spicebench import BenchError, env, run_ngspice, subckt_block, write_spiceinit  # noqa: E402

PORTS = ["BLL", "BLR", "WL1", "WL2", "VDD", "VSS"]
RAMP_START, RAMP_END, T_WL = 50e-9, 1050e-9, 10e-9

DECK = """* cell_margins: cell8t read butterfly and write trips
.include {header}
.include {netlist}

* cell8t with its loop opened: the inverter driving QB takes its gate from QI, the one driving Q
* from QBI. Devices, sizes and junctions are those of cell8t.
{open_cell}

.csparam vddc={{vdd}}
.options trtol=1

* Read butterfly: WL1 high, WL2 low, BLL at VDD, BLR at VDD/2; vin drives both inverter inputs.
VRDD rdd 0 {{vdd}}
VRWL1 rwl1 0 {{vdd}}
VRBLL rbll 0 {{vdd}}
VRBLR rblr 0 {{vdd/2}}
VIN rin 0 0
XR rbll rblr rwl1 0 rdd 0 rin rin rq rqb cell8t_open

* Write trips: wordlines low while the state settles from .ic, then high; one bitline ramps down.
VWDD wdd 0 {{vdd}}
VWWL wwl 0 PWL(0 0 {t_wl} 0 {t_wl_hi} {{vdd}})
VW0BLL w0bll 0 PWL(0 {{vdd}} {t0} {{vdd}} {t1} 0)
VW0BLR w0blr 0 {{vdd}}
XW0 w0bll w0blr wwl wwl wdd 0 cell8t
VW1BLL w1bll 0 {{vdd}}
VW1BLR w1blr 0 PWL(0 {{vdd}} {t0} {{vdd}} {t1} 0)
XW1 w1bll w1blr wwl wwl wdd 0 cell8t
.ic v(xw0.q)={{vdd}} v(xw0.qb)=0 v(xw1.q)=0 v(xw1.qb)={{vdd}}

.save v(rin) v(rq) v(rqb) v(wwl) v(w0bll) v(xw0.q) v(xw0.qb) v(w1blr) v(xw1.q) v(xw1.qb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin 0 $&vddc 1m
wrdata butterfly.txt v(rin) v(rq) v(rqb)
tran 1n {t_stop} 0 1n
wrdata write.txt v(wwl) v(w0bll) v(xw0.q) v(xw0.qb) v(w1blr) v(xw1.q) v(xw1.qb)
.endc
.end
"""

def open_loop(block):
    """cell8t_open: the cell with the gates on Q and on QB brought out as QI and QBI."""
    head = block[0].split()
    if [p.upper() for p in head[2:]] != PORTS:
        raise BenchError(f"cell8t ports are {head[2:]}, expected {PORTS}")
    out = [".subckt cell8t_open " + " ".join(head[2:]) + " QI QBI Q QB"]
    moved = {"Q": 0, "QB": 0}
    for ln in block[1:-1]:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0].upper() in "XM" and len(tok) >= 6 and "mos" in tok[5].lower():
            d, g, s = tok[1].upper(), tok[2].upper(), tok[3].upper()
            if g in moved:
                other = "QB" if g == "Q" else "Q"
                if other not in (d, s):
                    raise BenchError(f"{tok[0]}: gate on {g} but no terminal on {other}")
                moved[g] += 1
                tok[2] = g + "I"
            out.append(" ".join(tok))
        else:
            out.append(ln)
    if moved["Q"] < 1 or moved["QB"] < 1:
        raise BenchError(f"cannot open the loop: devices with gate on Q, QB: {moved}")
    out.append(".ends cell8t_open")
    return "\n".join(out)


def window(t, lo, hi, *cols):
    sel = (t >= lo) & (t <= hi)
    return [c[sel] for c in cols]


def main():
    workdir = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))

    with open(netlist) as fh:
        open_cell = open_loop(subckt_block(fh.read(), "cell8t"))
    deck = os.path.join(workdir, "margins.sp")
    with open(deck, "w") as fh:
        fh.write(DECK.format(header=header, netlist=netlist, open_cell=open_cell,
                             t_wl=T_WL, t_wl_hi=T_WL + 0.1e-9, t0=RAMP_START, t1=RAMP_END,
                             t_stop=RAMP_END + 50e-9))
    write_spiceinit(workdir)
    for stale in ("butterfly.txt", "write.txt"):
        if os.path.exists(os.path.join(workdir, stale)):
            os.remove(os.path.join(workdir, stale))
    run_ngspice(workdir, deck, os.path.join(workdir, "margins.log"), timeout=600)

    # Read SNM.
    bf = margins.read_wrdata(os.path.join(workdir, "butterfly.txt"),
                             ["v(rin)", "v(rq)", "v(rqb)"], min_rows=100)
    vin = bf["v(rin)"]
    if abs(vin[0]) > 1e-6 or abs(vin[-1] - vdd) > 2e-3:
        raise BenchError(f"butterfly sweep ran {vin[0]:.4f}..{vin[-1]:.4f} V, not 0..{vdd} V")
    snm = margins.read_snm(*margins.butterfly(vin, bf["v(rq)"], bf["v(rqb)"]))

    # Write trips.
    cols = ["v(wwl)", "v(w0bll)", "v(xw0.q)", "v(xw0.qb)", "v(w1blr)", "v(xw1.q)", "v(xw1.qb)"]
    wr = margins.read_wrdata(os.path.join(workdir, "write.txt"), cols, min_rows=500)
    t = wr["time"]
    if t[-1] < RAMP_END:
        raise BenchError(f"write transient stopped at {t[-1]:.3g} s")
    if wr["v(wwl)"][-1] < 0.99 * vdd:
        raise BenchError("wordlines did not reach VDD in the write run")
    trips = {}
    for key, bl, hi, lo in (("bll", "v(w0bll)", "v(xw0.q)", "v(xw0.qb)"),
                            ("blr", "v(w1blr)", "v(xw1.qb)", "v(xw1.q)")):
        # Held with the wordlines low: a cell that loses its state here has no write trip.
        _, h0, l0 = window(t, 0.5 * T_WL, T_WL, t, wr[hi], wr[lo])
        if h0.size == 0 or not (h0.min() - l0.max() > 0.5 * vdd):
            raise BenchError(f"{key} trip: the cell did not hold its state with the wordlines "
                             f"low (hold failure, or .ic not applied)")
        b, h, l_ = window(t, T_WL, t[-1], wr[bl], wr[hi], wr[lo])
        trips[key] = margins.find_trip(b, h, l_)
    wm = margins.write_margin(trips["bll"], trips["blr"])

    print(f"rsnm_mv = {1e3 * snm.snm:.1f}")
    print(f"rsnm_lobe_a_mv = {1e3 * snm.lobe_a:.1f}")
    print(f"rsnm_lobe_b_mv = {1e3 * snm.lobe_b:.1f}")
    print(f"wm_mv = {1e3 * wm.wm:.1f}")
    print(f"wm_bll_mv = {1e3 * wm.trip_bll:.1f}")
    print(f"wm_blr_mv = {1e3 * wm.trip_blr:.1f}")
    for key in ("bll", "blr"):
        if trips[key] is None:
            print(f"# {key} trip: the cell did not flip down to 0 V (no write margin)")
    print(f"# binding write trip: {wm.binding}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, margins.MarginDataError, OSError, ValueError,
            subprocess.TimeoutExpired) as exc:
        print(f"cell_margins: {exc}", file=sys.stderr)
        sys.exit(1)
