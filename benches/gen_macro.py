#!/usr/bin/env python3
"""Writes the whole-macro benches (benches/macro_*.sp) from one description of the pin sequence.

The decks are plain ngspice decks and are committed; this script is their generator
(`make benches` rewrites them, and CI checks that the committed decks equal what it writes).

Every deck: the macro's VDD ramps from 0 with RET held at 1; RET falls, and the first access
comes t_wake later. Pins are driven by PWL sources through kit buffers (sg13g2_buf_2) on a
separate bench supply VDRV, so the macro's VDD source meters the macro alone; each Q pin is
loaded by a kit inverter input. Q is sampled just before the next CLK rise and scored at logic
thresholds (a 1 above 0.7 VDD, a 0 below 0.3 VDD).
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
# the column is a drawn block: signoff's netlist gives its extraction (or its schematic)
LEVELS = ["westandby_sram", "ctrl", "retseq", "header", "rowdec", "sae_delay", "refcol"]
PINS = ["CLK", "EN", "WE", "A0", "A1", "A2", "A3"] + [f"D{i}" for i in range(16)] + ["SPEED", "RET"]
T_RAMP = 100e-9      # VDD ramp, RET held at 1
T_RET_OFF = 150e-9   # RET falls
T_WAKE = 0.15e-6     # first access this long after RET falls (the datasheet t_wake; 40-100 ns measured by wake)
EDGE = 100e-12       # source edges before the kit buffers
HOLD_LEAK = 400e-6   # RET hold of the leakage pass
HOLD_DATA = 20e-6    # RET hold of the two data passes
AVG_WINDOW = 99e-6   # current averaged over the end of the leakage hold


def pattern(row):
    """Checkerboard word of a row: bit i is 1 where row + i is even (0x5555 on even rows)."""
    return sum(1 << i for i in range(16) if (row + i) % 2 == 0)


def march():
    """March order over the checkerboard P (design review R7): up w(P); up (r P, w not P);
    down r(not P). 64 accesses, 32 reads of 16 bits = 512 bits, every address bit tested."""
    ops = [("w", a, pattern(a)) for a in range(16)]
    for a in range(16):
        ops += [("r", a, pattern(a)), ("w", a, pattern(a) ^ 0xFFFF)]
    ops += [("r", a, pattern(a) ^ 0xFFFF) for a in reversed(range(16))]
    return ops


class Sequence:
    """Pin levels against time. Each access is one clock period: CLK rises at the period's start
    and falls at its middle; EN, WE, A and D change at the previous CLK fall (half a period of
    setup and of hold)."""

    def __init__(self, period, speed):
        self.period = period
        self.events = {pin: [(0.0, 0)] for pin in PINS}
        self.set(0.0, RET=1, SPEED=speed)
        self.reads = []        # (sample time, row, expected word)
        self.holds = []        # (sample time, row, word Q must still show) after a write that follows a read
        self.last = None
        self.timed = []        # (clk rise time, expected word) for access timing
        self.t = T_RET_OFF + T_WAKE
        self.set(T_RET_OFF, RET=0)

    def set(self, t, **levels):
        for pin, level in levels.items():
            if self.events[pin][-1][1] == level:
                continue
            if self.events[pin][-1][0] == t:
                self.events[pin][-1] = (t, level)
            else:
                self.events[pin].append((t, level))

    def access(self, op, row, word, timed=False):
        start = self.t
        setup = start - self.period / 2
        levels = {"EN": 1, "WE": int(op == "w")}
        levels.update({f"A{i}": (row >> i) & 1 for i in range(4)})
        if op == "w":
            levels.update({f"D{i}": (word >> i) & 1 for i in range(16)})
        self.set(setup, **levels)
        self.set(start, CLK=1)
        self.set(start + self.period / 2, CLK=0)
        if op == "r":
            self.reads.append((start + self.period - 0.1e-9, row, word))
            if timed:
                self.timed.append((start, word))
        elif self.last and self.last[0] == "r":
            # a write leaves Q alone: Q still shows the word of the read before it
            self.holds.append((start + self.period - 0.1e-9, row, self.last[2]))
        self.last = (op, row, word)
        self.t += self.period

    def idle(self, cycles=1):
        self.set(self.t - self.period / 2, EN=0)
        self.t += cycles * self.period

    def ret(self, hold, wake=T_WAKE):
        """RET high for `hold` after the last access, then low; next access `wake` later."""
        self.set(self.t - self.period / 2, EN=0)
        self.set(self.t, RET=1)
        on = self.t
        self.set(on + hold, RET=0)
        self.t = on + hold + wake
        return on, on + hold

    def sources(self):
        lines = []
        for pin in PINS:
            points = []
            for t, level in self.events[pin]:
                v = "{vdd}" if level else "0"
                if t == 0.0:
                    points.append(f"0 {v}")
                else:
                    prev = "0" if v != "0" else "{vdd}"
                    points.append(f"{fmt(t)} {prev} {fmt(t + EDGE)} {v}")
            lines.append(f"V{pin.lower()} S{pin} 0 PWL({' '.join(points)})")
            lines.append(f"Xb{pin.lower()} {pin} S{pin} VDRV 0 sg13g2_buf_2")
        return lines


def tran(tstop):
    return f"tran {fmt(TMAX)} {fmt(tstop)} 0 {fmt(TMAX)}"


def fmt(t):
    return f"{t * 1e9:.4f}n"


# Step control of each deck: the trapezoidal method with trtol=1 and a largest step of 0.5 ns,
# KLU. Gear stopped every whole-macro deck with 'timestep too small' where the array's 256 cells
# settle together during the VDD ramp, the default trtol and trtol=3 stopped the marches at the LOW
# tap and in FAST reads, and trtol=2 moved the FAST march's read time by 1.5% (doc/failures.md).
# `make step-check` reruns a bench with trtol and the largest step halved; doc/runs/step_check.txt
# keeps the result. The retention decks print no timing figure and run at trtol=2: their bits,
# leakage and settled levels equal those of trtol=1 at ss (`make step-check-ret`,
# doc/runs/step_check_ret.txt) and, in development runs, at tt and ff (doc/failures.md), and a run
# costs 10% (macro_ret) to 18% (macro_ret_data) less CPU.
TRTOL = 1
TRTOL_RET = 2
TMAX = 0.5e-9
RET_STEP = f"largest step {TMAX * 1e9:g} ns through the step marks, 200 ns in the RET holds"


def header(title, about, trtol=TRTOL, largest=f"largest step {TMAX * 1e9:g} ns"):
    lines = [f"* {title}: {about}",
             "* Generated by benches/gen_macro.py; edit that script, not this deck.",
             f"* step control: trapezoidal, trtol={trtol}, {largest}, KLU",
             f".options method=trap klu trtol={trtol}"]
    lines += [f".include design/{name}.spice" for name in LEVELS]
    return lines


def frame(seq, dut_line, supplies):
    lines = ["", "* supplies: the macro's own (metered) and the bench's drivers and loads"]
    lines += supplies
    # the bench's drivers are powered from the start (the hub's logic is up); only the macro ramps
    lines.append("VDRV VDRV 0 {vdd}")
    lines += ["", "* pins: PWL sources through kit buffers (real edges and source impedance)"]
    lines += seq.sources()
    lines += ["", "* Q loads: one kit inverter input each"]
    lines += [f"Xql{i} QL{i} Q{i} VDRV 0 sg13g2_inv_1" for i in range(16)]
    lines += ["", dut_line]
    return lines


DUT = ("XDUT VDD 0 CLK EN WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) + " "
       + " ".join(f"Q{i}" for i in range(16)) + " SPEED RET westandby_sram")
CORE = ("XDUT VDDC VDDR VDDB VDDS VDDH 0 CLK EN WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16))
        + " " + " ".join(f"Q{i}" for i in range(16)) + " SPEED RET westandby_core")
ONE_SUPPLY = [f"VDD VDD 0 PWL(0 0 {fmt(T_RAMP)} {{vdd}})"]
SPLIT = [f"V{n} {n} 0 PWL(0 0 {fmt(T_RAMP)} {{vdd}})" for n in ("VDDC", "VDDR", "VDDB", "VDDS", "VDDH")]
SAVE_Q = " ".join(f"v(q{i})" for i in range(16))


def scoring(reads, label="ok"):
    """Control lines that count the right bits of the given reads into the vector `label`."""
    lines = [f"let {label} = 0"]
    for n, (t, row, word) in enumerate(reads):
        for i in range(16):
            name = f"{label}_{n}_{i}"
            lines.append(f"meas tran {name} find v(q{i}) at={fmt(t)}")
            test = "gt 0.7*vddv" if (word >> i) & 1 else "lt 0.3*vddv"
            lines.append(f"let {label} = {label} + ({name} {test})")
    return lines


def clk_to_q(tag, n, start, word, bits):
    """Control lines that measure CLK's rise before `start` and each Q bit in `bits` crossing half
    the supply towards its bit of `word` after it, and keep the longest in the vector worst."""
    lines = [f"meas tran {tag}c{n} when v(clk)=$&vhalf rise=1 from={fmt(start - 0.5e-9)}"]
    for i in bits:
        edge = "rise" if (word >> i) & 1 else "fall"
        lines.append(f"meas tran {tag}q{n}_{i} when v(q{i})=$&vhalf {edge}=1 from={fmt(start)}")
        lines.append(f"let worst = max(worst, {tag}q{n}_{i} - {tag}c{n})")
    return lines


def read_timing(seq):
    """Control lines for t_read_ns: the worst CLK rise (50%) to Q (50%) over every Q bit that a read
    changes from the read before it, printed only if every read returned the right data."""
    lines = ["let vhalf = vddv/2", "let worst = 0"]
    prev = None
    for n, (t, row, word) in enumerate(seq.reads):
        start = t + 0.1e-9 - seq.period
        changed = [] if prev is None else [i for i in range(16) if ((word ^ prev) >> i) & 1]
        if changed:
            lines += clk_to_q("r", n, start, word, changed)
        prev = word
    lines += [f"if ok = {len(seq.reads) * 16}", "  let t_read_ns = worst * 1e9", "  print t_read_ns", "end"]
    return lines


def deck_pattern(mode):
    fast = mode == "fast"
    period = 10e-9 if fast else 40e-9
    seq = Sequence(period, speed=int(fast))
    for op in march():
        seq.access(*op)
    seq.idle()
    tstop = seq.t
    lines = header(f"macro_{mode}", f"whole macro, {'FAST (SPEED=1, 100 MHz)' if fast else 'LOW (SPEED=0, 25 MHz)'}, "
                   "march over checkerboard P and its inverse (up w P; up r P, w not P; down r not P); "
                   "bits_ok = bits read back right, of 512; q_hold_ok = Q bits left unchanged by the 16 writes "
                   "that follow a read, of 256; t_read_ns = worst CLK to Q over the Q bits that the reads change")
    lines += frame(seq, DUT, ONE_SUPPLY)
    lines += ["", ".control", "set num_threads=1", f"save v(vdd) v(clk) {SAVE_Q}",
              tran(tstop),
              f"meas tran vddv find v(vdd) at={fmt(tstop - 1e-9)}"]
    lines += scoring(seq.reads)
    lines += ["let bits_ok = ok", "print bits_ok"]
    lines += read_timing(seq)
    lines += scoring(seq.holds, label="hold")
    lines += ["let q_hold_ok = hold", "print q_hold_ok", ".endc", ".end"]
    return lines


def deck_access(mode):
    """Reads of one address (row 15) with both data values, each preceded by a read of the
    opposite word on another row, so that all 16 Q pins switch in every timed read."""
    fast = mode == "fast"
    period = 10e-9 if fast else 40e-9
    seq = Sequence(period, speed=int(fast))
    for op in [("w", 15, 0xFFFF), ("w", 14, 0x0000), ("r", 14, 0x0000)]:
        seq.access(*op)
    seq.access("r", 15, 0xFFFF, timed=True)
    for op in [("w", 15, 0x0000), ("w", 14, 0xFFFF), ("r", 14, 0xFFFF)]:
        seq.access(*op)
    seq.access("r", 15, 0x0000, timed=True)
    seq.idle()
    tstop = seq.t
    lines = header(f"macro_access_{mode}", "whole macro, reads of row 15 with both data values, each after a read "
                   "of the opposite word; t_access_ns = worst CLK rise (50%) to Q (50%) over all 16 Q, "
                   "printed only if every read returned the right data")
    lines += frame(seq, DUT, ONE_SUPPLY)
    lines += ["", ".control", "set num_threads=1", f"save v(vdd) v(clk) {SAVE_Q}",
              tran(tstop),
              f"meas tran vddv find v(vdd) at={fmt(tstop - 1e-9)}", "let vhalf = vddv/2"]
    lines += scoring(seq.reads)
    lines.append("let worst = 0")
    for n, (t, word) in enumerate(seq.timed):
        lines += clk_to_q("t", n, t, word, range(16))
    reads = len(seq.reads) * 16
    lines += [f"let bits_ok = ok", "print bits_ok", f"if ok = {reads}",
              "  let t_access_ns = worst * 1e9", "  print t_access_ns", "end", ".endc", ".end"]
    return lines


def deck_ret(data=False):
    """Retention. macro_ret: every cell written to its leakier state (Q=0), RET held until VDDP and
    BLR_BIAS have settled, the supply current metered by block, RET left, the data read back.
    macro_ret_data (second review, C1): the checkerboard and then its inverse held through RET and
    read back; bits_ok is the worse pass. In both the first read comes exactly t_wake after RET
    falls. Two decks, so that CI runs them side by side."""
    title = "macro_ret_data" if data else "macro_ret"
    period = 10e-9
    seq = Sequence(period, speed=1)
    passes, busy = [], [(0.0, T_RET_OFF + T_WAKE)]
    if data:
        holds = [("checker", pattern, HOLD_DATA), ("inverse", lambda a: pattern(a) ^ 0xFFFF, HOLD_DATA)]
    else:
        holds = [("zeros", lambda a: 0x0000, HOLD_LEAK)]
    for name, word, hold in holds:
        start = seq.t - period
        for a in range(16):
            seq.access("w", a, word(a))
        seq.idle()
        busy.append((start, seq.t + 50e-9))
        first = len(seq.reads)
        on, off = seq.ret(hold)
        start = off
        for a in range(16):
            seq.access("r", a, word(a))
        busy.append((start, seq.t))
        passes.append((name, first, on, off))
    seq.idle()
    tstop = seq.t
    off0 = passes[0][3]
    avg_from, avg_to = off0 - AVG_WINDOW - 1e-6, off0 - 1e-6
    if data:
        lines = header(title, "whole macro, data through retention: the checkerboard and then its inverse "
                       "written, RET held, RET left, read back with the first read t_wake after RET falls; "
                       "bits_ok = the worse pass (of 256)", trtol=TRTOL_RET, largest=RET_STEP)
    else:
        lines = header(title, "whole macro, retention: cells written to their leakier state (Q=0), RET "
                       "held until VDDP and BLR_BIAS have settled, supply current averaged by block, RET left, "
                       "data read back; leak_ua, bits_ok (of 256)", trtol=TRTOL_RET, largest=RET_STEP)
    lines += frame(seq, CORE, SPLIT)
    lines += ["", f"* bench-only step marks: a PWL corner every {TMAX * 1e9:g} ns through the ramp, the wake-ups and",
              "* the accesses (the largest step of the other macro benches); none through the RET holds, where",
              "* the largest step is 200 ns. Not connected to the macro.",
              f"VBRK BRK 0 PWL({marks(busy, TMAX)})", "RBRK BRK 0 1meg"]
    lines += ["", ".control", "set num_threads=1",
              f"save v(vddc) v(clk) {SAVE_Q} i(vvddc) i(vvddr) i(vvddb) i(vvdds) i(vvddh) "
              "v(xdut.vddp) v(xdut.blr_bias) v(xdut.iso) " + " ".join(f"v(xdut.xcol{i}.xwd_dnl) v(xdut.xcol{i}.xwd_dnr)" for i in (0, 15)),
              f"tran 200n {fmt(tstop)}",
              f"meas tran vddv find v(vddc) at={fmt(tstop - 1e-9)}"]
    for n, (name, first, on, off) in enumerate(passes):
        lines += scoring(seq.reads[first:first + 16], label=f"ok{n}")
    if data:
        lines += ["let bits_ok = min(ok0, ok1)", "print bits_ok", "print ok0 ok1", ".endc", ".end"]
        return lines
    lines += ["let bits_ok = ok0", "print bits_ok"]
    window = f"from={fmt(avg_from)} to={fmt(avg_to)}"
    for block in ("vddc", "vddr", "vddb", "vdds", "vddh"):
        lines.append(f"meas tran i_{block} avg i(v{block}) {window}")
    lines += ["let leak_col_ua = -i_vddc*1e6", "let leak_ref_ua = -i_vddr*1e6", "let leak_bias_ua = -i_vddb*1e6",
              "let leak_seq_ua = -i_vdds*1e6", "let leak_hdr_ua = -i_vddh*1e6",
              "print leak_col_ua leak_ref_ua leak_bias_ua leak_seq_ua leak_hdr_ua"]
    # the isolation (design review R3): VDDP and the write drivers' pull-down gates in RET
    lines += [f"meas tran vg_{n}_{i} find v(xdut.xcol{i}.xwd_{n}) at={fmt(avg_to)}" for i in (0, 15) for n in ("dnl", "dnr")]
    lines += ["let pulldown_gate_max_mv = max(max(vg_dnl_0, vg_dnr_0), max(vg_dnl_15, vg_dnr_15)) * 1e3",
              "print pulldown_gate_max_mv"]
    # settling by dV/dt over the window (second review, C4): C dV/dt on VDDP (decap and periphery,
    # about 25 pF) and on BLR_BIAS (16 BLRs and the follower, about 0.5 pF), in nA
    lines += [f"meas tran vp1 find v(xdut.vddp) at={fmt(avg_from)}", f"meas tran vp2 find v(xdut.vddp) at={fmt(avg_to)}",
              f"meas tran vb1 find v(xdut.blr_bias) at={fmt(avg_from)}", f"meas tran vb2 find v(xdut.blr_bias) at={fmt(avg_to)}",
              f"let vddp_cdvdt_na = abs(vp2 - vp1) * 25e-12 / {avg_to - avg_from:.6e} * 1e9",
              f"let blr_cdvdt_na = abs(vb2 - vb1) * 0.5e-12 / {avg_to - avg_from:.6e} * 1e9",
              "let vddp_ret_v = vp2", "let blr_bias_ret_v = vb2",
              "print vddp_ret_v blr_bias_ret_v vddp_cdvdt_na blr_cdvdt_na",
              "let leak = leak_col_ua + leak_ref_ua + leak_bias_ua + leak_seq_ua + leak_hdr_ua",
              "* leak_ua is printed only once both nets have settled: C dV/dt under 1% of the 1.5 uA limit",
              "if (vddp_cdvdt_na < 15) and (blr_cdvdt_na < 15)", "  let leak_ua = leak", "  print leak_ua", "else",
              "  echo retention current not settled: leak_ua withheld", "end",
              ".endc", ".end"]
    return lines


def marks(windows, step=0.5e-9):
    """PWL corners every `step` through each window, alternating 0 and 1 mV."""
    points, level, last = ["0 0"], 0, 0.0
    for a, b in sorted(windows):
        t = max(a, last + step)
        while t <= b:
            level ^= 1
            points.append(f"{fmt(t)} {level}m")
            last = t
            t += step
    return " ".join(points)


def deck_power():
    """Active power: FAST, reads and writes alternating with toggling data, averaged over eight
    whole cycles of the macro's VDD only."""
    period = 10e-9
    seq = Sequence(period, speed=1)
    seq.access("w", 1, 0x0000)
    t0 = seq.t
    for k in range(4):
        seq.access("w", 0, pattern(k))
        seq.access("r", 0, pattern(k))
    t1 = seq.t
    seq.idle()
    tstop = seq.t
    lines = header("macro_power", "whole macro, FAST, writes and reads alternating with toggling data; "
                   "p_active_uw = average power from the macro's VDD over eight whole cycles")
    lines += frame(seq, DUT, ONE_SUPPLY)
    lines += ["", ".control", "set num_threads=1", f"save v(vdd) v(clk) {SAVE_Q} i(vdd)",
              tran(tstop),
              f"meas tran vddv find v(vdd) at={fmt(tstop - 1e-9)}",
              f"meas tran iavg avg i(vdd) from={fmt(t0)} to={fmt(t1)}"]
    lines += scoring(seq.reads)
    lines += ["let bits_ok = ok", "print bits_ok", "let p_active_uw = -iavg * vddv * 1e6", "print p_active_uw",
              ".endc", ".end"]
    return lines


def deck_order(mode="fast"):
    """End of an access (design review G2): writes to rows 5 and 15, then reads of both. For each
    write, the written row's two wordlines must be below 10% of VDD before WEN leaves 90%, and WEN
    below 10% before PCB leaves 90% (precharge turning on); for each read, WL1 below 10% before PCB
    leaves 90%. Each figure is the smallest gap over the accesses, in ps. The first write's edges
    at half the supply are printed too (wt_*_ps after CLK), for the write bench's timing."""
    fast = mode == "fast"
    period = 10e-9 if fast else 40e-9
    seq = Sequence(period, speed=int(fast))
    ops = [("w", 5, pattern(5)), ("w", 15, 0xFFFF), ("r", 15, 0xFFFF), ("r", 5, pattern(5))]
    starts = []
    for op in ops:
        starts.append(seq.t)
        seq.access(*op)
    seq.idle()
    tstop = seq.t
    title = "macro_order" if fast else "macro_order_low"
    lines = header(title, f"whole macro, {'FAST' if fast else 'LOW'}, the end of two writes and two reads: "
                   "wl_to_wen_ps, wen_to_pcb_ps and read_wl_to_pcb_ps = smallest gap between a wordline below "
                   "10% of VDD, WEN below 90% or 10% and PCB below 90%")
    lines += frame(seq, DUT, ONE_SUPPLY)
    core = "xdut.xcore"
    lines += ["", ".control", "set num_threads=1",
              f"save v(vdd) v(clk) {SAVE_Q} v({core}.wen) v({core}.pcb) v({core}.dwl) "
              + " ".join(f"v({core}.wl{k}_{r})" for r in (5, 15) for k in (1, 2)),
              tran(tstop),
              f"meas tran vddv find v(vdd) at={fmt(tstop - 1e-9)}",
              "let v10 = 0.1*vddv", "let v90 = 0.9*vddv", "let vhalf = vddv/2"]
    lines += scoring(seq.reads)
    lines += ["let bits_ok = ok", "print bits_ok",
              "let wl_to_wen = 1", "let wen_to_pcb = 1", "let read_wl_to_pcb = 1"]
    for n, ((op, row, word), start) in enumerate(zip(ops, starts)):
        frm = f"from={fmt(start)}"
        lines.append(f"meas tran clk{n} when v(clk)=$&vhalf rise=1 from={fmt(start - 0.5e-9)}")
        lines.append(f"meas tran pcb{n} when v({core}.pcb)=$&v90 fall=1 {frm}")
        lines.append(f"meas tran wla{n} when v({core}.wl1_{row})=$&v10 fall=1 {frm}")
        if op == "w":
            lines += [f"meas tran wlb{n} when v({core}.wl2_{row})=$&v10 fall=1 {frm}",
                      f"meas tran wen{n}a when v({core}.wen)=$&v90 fall=1 {frm}",
                      f"meas tran wen{n}b when v({core}.wen)=$&v10 fall=1 {frm}",
                      f"let wl_to_wen = min(wl_to_wen, wen{n}a - max(wla{n}, wlb{n}))",
                      f"let wen_to_pcb = min(wen_to_pcb, pcb{n} - wen{n}b)",
                      f"print (max(wla{n}, wlb{n}) - clk{n})*1e12 (wen{n}a - clk{n})*1e12 (wen{n}b - clk{n})*1e12 "
                      f"(pcb{n} - clk{n})*1e12"]
        else:
            lines += [f"let read_wl_to_pcb = min(read_wl_to_pcb, pcb{n} - wla{n})",
                      f"print (wla{n} - clk{n})*1e12 (pcb{n} - clk{n})*1e12"]
    # the first write's edges at half the supply
    w = f"from={fmt(starts[0])}"
    edges = [("pcb_r", "pcb", "rise"), ("wen_r", "wen", "rise"), ("wl1_r", "wl1_5", "rise"),
             ("wl2_r", "wl2_5", "rise"), ("wl1_f", "wl1_5", "fall"), ("wl2_f", "wl2_5", "fall"),
             ("wen_f", "wen", "fall"), ("pcb_f", "pcb", "fall")]
    for name, node, edge in edges:
        lines += [f"meas tran e_{name} when v({core}.{node})=$&vhalf {edge}=1 {w}",
                  f"let wt_{name}_ps = (e_{name} - clk0)*1e12"]
    lines += ["print " + " ".join(f"wt_{name}_ps" for name, _, _ in edges)]
    lines += ["let wl_to_wen_ps = wl_to_wen*1e12", "let wen_to_pcb_ps = wen_to_pcb*1e12",
              "let read_wl_to_pcb_ps = read_wl_to_pcb*1e12",
              "print wl_to_wen_ps wen_to_pcb_ps read_wl_to_pcb_ps", ".endc", ".end"]
    return lines


DECKS = {
    "macro_fast": lambda: deck_pattern("fast"),
    "macro_low": lambda: deck_pattern("low"),
    "macro_access_fast": lambda: deck_access("fast"),
    "macro_access_low": lambda: deck_access("low"),
    "macro_ret": deck_ret,
    "macro_ret_data": lambda: deck_ret(data=True),
    "macro_power": deck_power,
    "macro_order": deck_order,
    "macro_order_low": lambda: deck_order("low"),
}


def main(argv):
    check = "--check" in argv
    stale = []
    for name, make in DECKS.items():
        text = "\n".join(make()) + "\n"
        path = HERE / f"{name}.sp"
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.name)
        else:
            path.write_text(text)
    if stale:
        print("stale generated benches (run make benches): " + " ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
