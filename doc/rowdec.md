# Row decoder, wordline drivers and sense-enable delay

Three blocks, all on VDDP (behind the header), all figures from the schematic.

| block | file | ports (SPICE order) |
|---|---|---|
| wl_driver | design/wl_driver.sch (xschem leaf) | SELA SELB ACTB WRB ISO WL1 WL2 VDDP VSS |
| rowdec | design/rowdec.spice | A0 A1 A2 A3 ACT WR ISO WL1_0..WL1_15 WL2_0..WL2_15 DWL VDDP VSS |
| sae_delay | design/sae_delay.spice | IN SPEED RD SAE DONE VDDP VSS |

A0..A3, ACT, WR, SPEED and RD are VDDP logic levels from the control; ISO is VDD-level.

## wl_driver: one row

nsel = NAND2(SELA, SELB); WL1 = NOR3(nsel, ACTB, ISO); WL2 = NOR3(nsel, WRB, ISO). 16 devices.

| devices | W/L (um) | reason |
|---|---|---|
| MPA, MPB (NAND2 pull-up) | 1.0/0.13 | nsel drives 2 x (6 um PMOS + 1 um NMOS) of gate |
| MNA, MNB (NAND2 pull-down, in series) | 1.2/0.13 | nsel falls about as fast as it rises |
| MP1I, MP1S, MP1A / MP2I, MP2S, MP2W (pull-up stacks) | 6.0/0.13, ng=2 | three in series give a 10-90% rise of about 110 ps at tt 1.2 V on 16 cells and 10 fF of wire; for a given area equal widths give the lowest stack resistance |
| MN1S, MN1A / MN2S, MN2W | 1.0/0.13 | WL fall |
| MN1I / MN2I (ISO clamps) | 0.30/0.13 | hold the WL at 0 against the off stack's leakage only |

Stack order: the ISO PMOS sits at VDDP (static in operation, off in retention with its gate
about 1 V above its source), nsel in the middle (settles first), ACTB or WRB at the output (arrives
last, so the inner nodes are already charged when it falls).

Load of each WL: 16 cells (WL1: AR 0.20 + SB 0.30 um of gate per cell; WL2: AW 0.20 + SW 0.30 um)
and the wire. The wire is in the drawn columns' extraction, 2.2 fF a column (35 fF across sixteen
4.8 um columns); before the slice was drawn rowdec held a 10 fF estimate on each WL instead. It is
a capacitance only; the WL's resistance is not modelled.

## rowdec

- Address complements: four sg13g2_inv_1.
- Two 2-to-4 predecoders: sg13g2_nor2_2 on the complements (P0_k for A1 A0 = k, P1_j for
  A3 A2 = j); each line drives four rows' NAND2 inputs and a 10 fF wire. Row r = 4j + k.
- ACTB = NOT ACT through inv_2, inv_4, inv_16 (fan-out about 4 a stage into 17 rows' ACTB gates,
  119 um, and 10 fF of wire).
- WRB = NAND2(ACT, WR) through nand2_2, inv_4, inv_16: the same taper, so WL2 rises with WL1.
  WRB is gated by ACT rather than being NOT WR, so WL2 stays inside the ACT pulse whatever WR does
  between accesses: the control may hold WR for the whole cycle.
- 16 wl_driver rows; their WL wires come with the extracted columns.
- Dummy row: a wl_driver with SELA = SELB = VDDP (always selected) and WRB = VDDP (its WL2 stays
  at 0 and makes no edges), so DWL = NOR3(0, ACTB, ISO) is a copy of a WL1 on the same ACTB line.
  Its load: 16 AR and 16 SB gates as two 16-finger NMOS (3.2/0.13 and 4.8/0.13, source, drain and
  bulk on VSS) and a 36 fF wire, equal to the extracted WL1 wiring of sixteen columns. The refcol
  switch and the sae_delay input add to it.
- ACT must be raised only after the decode has settled (the decode figure below); the decoder is
  not glitch-free while ACT = 0, and need not be.

## sae_delay

IN is DWL. Each long-delay stage is a NAND or inverter whose pull-down is a replica of the cell's
read stack (AR 0.20/0.13 in series with NL 0.50/0.13, both doubled in width to halve the mismatch,
both gates on VDDP) discharging a kit MIM capacitor. Its delay is C x (VDDP - Vinv) / I_read, so
the bitline swing it allows, I_read x t / C_BL, follows C / C_BL more than the process. A 1 um
PMOS resets the node in about 0.1 ns when IN falls. SPEED gates each chain at its first stage, so
only the chosen tap moves.

| part | form | sets |
|---|---|---|
| FAST stage F1 | df = NAND2(IN, SPEED), replica pull-down, no capacitor | FAST tap |
| LOW stages L1, L2 | dl1 = NAND2(IN, not SPEED), el1 = inv_1(dl1), dl2 = NOT(el1); replica pull-downs, MIM 6.1 x 6.1 um (56 fF) each | LOW tap |
| tap | nand2_1(df, dl2): the OR of both taps (both idle high), sharpens the slow ramp | |
| SAE | nand2_2(tap, RD) into inv_8 (16 sense amps' clock line) | fires in reads only |
| DONE | dlygate4sd3_1 and buf_1 after tap | about 0.25 ns beyond SAE at tt FAST, whatever RD |

Per access the FAST tap moves about 10 nodes, the LOW tap 2 more, each of those a slow ramp.

The FAST stage carried a 25 fF MIM in the first cut. At ss 1.08 V it gave DWL to SAE 1.17 ns, and
BLL had swung 1.04 V of 1.08 V by SAE, about four times what a read needs. Without the capacitor
the stack discharges only the node's own gates. read_mc (the column, refcol and this block, one
read of each value, schematic, development configuration, with the amplifier's first sizing and
CREF 3.8 um) then gave:

| corner | DWL to SAE | BLL swing at SAE, read of 0 |
|---|---|---|
| ss 1.08 V 0 C | 467 ps | 715 mV |
| ss 1.08 V 85 C | 465 ps | 695 mV |
| tt 1.2 V | 294 ps | 852 mV |
| ff 1.32 V 85 C | 217 ps | 949 mV |

With the amplifier and CREF as committed, CI's read_mc at ss 1.08 V 0 C gives DWL to SAE
454-482 ps and a swing of at least 473 mV over 40 samples, against a reference of 65-66 mV. The
read needs dV_ref plus five sigma of offset, about 130-200 mV. The tap is now mostly gate delay,
so it tracks the cell less than before; the sf crossing is open (signoff/pending). The figures in
the table below are from the first cut, with the capacitor.

## Figures

Bench benches/rowdec_check.sp (development bench, `make rowdec-check`), schematic, run with
`signoff sim` on a configuration listing cell8t and wl_driver. FAST runs at the corner's vdd, LOW
at its vdd_low; VDDP equals the supply (no header drop). Rows 0, 5, 10 and 15 carry 16 real cells,
the others an equal gate load; SAE carries an estimate of 16 sense amps' clock gates (32 um NMOS,
32 um PMOS) and 10 fF of wire. Delays at 50% of VDDP, rise times 10-90%; each figure is the worst
of the five accesses (three for the SAE figures). The crossings fs and sf were run on a
development configuration that adds those two process corners at 1.08 V / 0.95 V and 0 C.

| figure | tt 27 C | ss 0 C | ss 85 C | ff 85 C | fs 0 C (crossing) | sf 0 C (crossing) |
|---|---|---|---|---|---|---|
| FAST supply (V) | 1.20 | 1.08 | 1.08 | 1.32 | 1.08 | 1.08 |
| right row, WL2 only in writes (of 5 accesses) | 5 | 5 | 5 | 5 | 5 | 5 |
| decode, A0 pin to nsel (ps) | 285 | 461 | 456 | 201 | 368 | 354 |
| ACT -> WL1 (ps) | 193 | 308 | 306 | 134 | 251 | 235 |
| WL1 rise (ps) | 112 | 163 | 170 | 83 | 146 | 116 |
| WL2 rise (ps) | 105 | 156 | 161 | 80 | 148 | 122 |
| DWL against WL1 (ps) | 9 | 14 | 14 | 8 | 13 | 10 |
| FAST tap, DWL -> SAE (ps) | 606 | 1068 | 1043 | 415 | 780 | 820 |
| SAE -> DONE (ps) | 264 | 337 | 396 | 236 | 290 | 294 |
| SAE during writes (mV) | 1.0 | 0.8 | 0.8 | 1.1 | 0.9 | 0.9 |
| LOW supply (V) | 1.00 | 0.95 | 0.95 | 1.05 | 0.95 | 0.95 |
| right row, WL2 only in writes (of 5 accesses) | 5 | 5 | 5 | 5 | 5 | 5 |
| decode (ps) | 435 | 691 | 645 | 298 | 524 | 500 |
| ACT -> WL1 (ps) | 292 | 459 | 429 | 199 | 356 | 331 |
| WL1 rise (ps) | 153 | 223 | 227 | 111 | 195 | 147 |
| LOW tap, DWL -> SAE (ps) | 2478 | 4542 | 4073 | 1557 | 2862 | 3218 |
| SAE -> DONE (ps) | 351 | 433 | 498 | 312 | 365 | 365 |

Also run: ff 85 C with LOW at 0.95 V (fast and hot at low supply): LOW tap 1958 ps, SAE -> DONE
358 ps, ACT -> WL1 245 ps, WL1 rise 130 ps, all five accesses right.

Step check (tt, FAST): the same run with a 2 ps maximum step moved every timing figure by 0.2% or
less (decode 285 -> 285 ps, ACT -> WL1 192.6 -> 192.5, WL1 rise 112.5 -> 112.3, DWL -> SAE 605.7 ->
605.4, SAE -> DONE 264.1 -> 263.5).

The taps follow the replica current, so they spread with the process as the cell's read current
does: FAST 0.42 (ff) to 1.07 ns (ss 0 C), LOW 1.56 (ff) to 4.54 ns (ss 0 C). Against the read
access budget at ss 1.08 V (decode + WL 0.6 ns, SAE tap 1.0 ns) the blocks take decode 0.46 +
ACT -> WL1 0.31 and tap 1.07 ns: 0.24 ns over their two lines, inside the 1.0 ns between the
2.5 ns budget and the 3.5 ns limit. The mismatch spread of the taps has not been run on this bench.

WL overshoot: when ACT falls, ACTB's edge couples through the 6 um output PMOS's gate-drain
overlap and lifts the WL about 90 mV above VDDP (1.29 V against 1.20 V at tt, 1.17 against 1.08 at ss, 1.41
against 1.32 at ff) for some tens of ps before the NMOS pulls it down.

## Retention (finding R4)

Run 2 of the same bench: ISO = VDD, every VDDP input low, each block's VDDP held at 0.3 V through
10 kohm, array at VDD, currents averaged over 200-300 ns of a transient.

| figure | tt 27 C | ss 0 C | ss 85 C | ff 85 C (1.32 V) | fs 0 C | sf 0 C |
|---|---|---|---|---|---|---|
| highest WL1, WL2 or DWL (uV) | 0.041 | 0.0063 | 0.084 | 0.32 | 0.029 | 0.026 |
| VDDP (mV) | 300.0 | 300.0 | 300.0 | 299.2 | 300.0 | 300.0 |
| from VDDP, rowdec (nA) | 0.869 | 0.00105 | 1.93 | 79.5 | 0.303 | 0.389 |
| from VDDP, sae_delay (nA) | 0.396 | 0.00514 | 0.618 | 36.4 | 0.0737 | 0.266 |
| from the ISO line (nA) | 0.396 | 0.0517 | 0.0954 | 3.39 | 0.205 | 0.288 |

What leaks from VDDP (116 nA at 0.3 V, ff 85 C) is fed only by the header's off-current: it sets
where VDDP floats (a header leaking less lets VDDP sit below 0.3 V) and adds nothing to the
macro's VDD current beyond the header's own leakage. Each WL sits within a microvolt of 0, held by
its ISO NMOS with the pull-up stack cut at its top, so the cells' access devices stay
fully off. What the blocks take from the VDD domain is the ISO line's 3.4 nA at ff 85 C (about
0.2 nA per row), a small part of the 0.25 uA for clamps and sequencer.

## Not done

- The dummy-row load (rowdec), the equal loads in rowdec_check and the replica stacks (sae_delay)
  follow cell8t's AR, SB and NL widths (0.20, 0.30 and 0.50 um): they change with the cell.
- Mismatch of the tap delays on this bench; crossings sf and fs at 85 C; fast and cold.
- In rowdec_check the SAE load is an estimate, not the 16 sense amps, and DWL lacks the refcol switch.
- The WL wire is a capacitance without resistance. The figures above were made with the 10 fF
  estimates; rowdec_check still loads its rows with the schematic's cells and no WL wire, so its
  WL rise times are now short of the macro's.
- sae_delay's nodes in retention: SAE reaches the sense amps, whose gates on live nets (the input
  isolation PMOS on BLL and DBL) need their own clamp in the column.
