# Column slice, reference column and BLR bias

The column is the slice to be drawn: sixteen `cell8t`, the BLL precharge, the CMOS write driver
with the BLR keeper, the sense amplifier and the Q stage. `refcol` makes the dummy bitline DBL that
all sixteen sense amplifiers take as REF. `blr_bias` holds the BLR lines in retention. The column is
drawn (below, Layout) and the benches simulate its extraction; the figures in the tables say
whether they come from the schematic or the extracted slice.

## Blocks and ports

| block | file | ports |
|---|---|---|
| precharge | design/precharge.sch | BLL PCB VDD |
| write_driver | design/write_driver.sch | BLL BLR BLR_BIAS DIN WEN ISO ISOB VDD VDDP VSS |
| sense_amp | design/sense_amp.sch | IN REF SAE OUT VDDP VSS |
| blr_bias | design/blr_bias.sch | VDD VSS BLR_BIAS |
| column | design/column.spice | WL1_0..WL1_15 WL2_0..WL2_15 PCB WEN SAE DIN DOUT DBL BLR_BIAS ISO ISOB VDD VDDP VSS |
| refcol | design/refcol.spice | DWL PCB DBL VDD VSS |

## Sizes and reasons

**precharge.** One PMOS, 0.6/0.13, from VDD. It stays on in RET, because PCB is clamped to 0. After
a read of 0 it brings BLL back to within 10 mV of VDD in 0.86 ns at ss 1.08 V and in 1.06 ns at
ss 0.95 V, inside the 2 ns precharge phase of FAST. It was 1.0 um wide at first. Its gate-drain
charge then lifted BLL 34 mV above VDD as PCB rose. DBL, with seven times the capacitance, moved a
seventh as much, and the difference tilts every read toward 1. At 0.6 um the lift is about 20 mV.

**write_driver.** The drivers:
- BLL pull-up: PMOS 1.0/0.13, single, because BLL sits at VDD in RET and the device has 0 V across
  it.
- BLL pull-down: two stacked NMOS 1.5/0.13.
- BLR pull-up: two stacked PMOS 1.0/0.13.
- BLR pull-down: two stacked NMOS 1.0/0.13.
- The stacks are there for RET leakage: BLL sits at VDD and BLR at BLR_BIAS.
- Keeper MNKP: NMOS 0.3/0.13 from BLR to BLR_BIAS. Its gate is at VDD when on.

The decode runs on VDDP: WENB, DINB, dnL = WEN and not DIN, dnR = WEN and DIN.

Isolation (R3):
- dnL, dnR and WEN are clamped to 0 by NMOS gated by ISO. These nets reach the pull-down gates and
  the inputs of the VDD-supplied stages.
- The PMOS pull-up gates pgL and pgR, and the keeper gate kg = NOR(WEN, dnL, dnR), are driven by
  inverters and a NOR3 on VDD. Their inputs are the clamped nets, so in RET the pull-ups are off and
  the keeper is on.
- PMOS clamps gated by ISOB hold the same three gates at VDD as a second path. Those gates are
  driven from VDD, so the clamps open no path into VDDP.
- No VDDP PMOS ever sees a node above VDDP.

Level shifting: a VDDP stage cannot lift a VDD-sourced PMOS gate to VDD, hence the VDD stage. Its
PMOS sees only VDD - VDDP (the header drop) when its input is high.

Ordering: the keeper turns off one stage after WEN rises, before any driver turns on (two stages).
It turns on only after both pull-downs are off.

RET leakage, from an early probe of one driver: ff 1.32 V 85 C, BLR held at 0.45 VDD. The net
current into BLR was 0.69 nA at ff, 6 pA at tt and 0.1 pA at ss. The blr_bias bench gives the
settled figure for sixteen columns: 9.4 nA into BLR_BIAS at ff.

**sense_amp.** A single-ended StrongARM with BLL and DBL straight on the input-pair gates, so the
pair is driven through its whole decision (design review F3). SAE drives the tail and the four
reset PMOS directly, with no clock stages of its own. 22 devices (21 MOS and one MIM).

| devices | W/L (um) | reason |
|---|---|---|
| M1, M2 (input pair) | 8.0/0.30 | area: with BLL and DBL near VDD the pair runs at high overdrive and gives little gain before the latch switches, so both pairs need area for the offset |
| M3, M4 (latch NMOS) | 4.0/0.30 | their mismatch reaches the input almost one to one; long, because the lv threshold falls with length |
| M5, M6 (latch PMOS) | 1.0/0.13 | |
| MT (tail) | 2.0/0.13 | a weaker tail slowed the decision and barely lowered the offset |
| reset PMOS (four) | 0.5/0.13 | |
| S/R inverters | 0.5/0.13 and 0.3/0.13 | equal loads on both latch nodes, whatever the output latch holds |
| MSET, MRESET | 1.2/0.13 | NMOS setters that pull OUTB or OUT down past the keeper |
| keeper latch | PMOS 0.8/0.13, NMOS 0.3/0.13 | holds OUTB until the next SAE; its PMOS set the rising edges, which the drawn slice's wiring made the slowest step of a read (0.3 um PMOS: 0.28 ns at ss) |
| CBALANCE (MIM) | 2.7 x 2.7 | about 11 fF from REF to VSS |

Kickback (R1). As SAE fires, each amplifier kicks its own two inputs by the same gate charge. BLL
carries one amplifier, DBL all sixteen. CBALANCE makes each amplifier's share of DBL equal to what
BLL carries besides its own amplifier, so the kick lands alike on both inputs (0.2-0.6 V, from low
to high supply) and the amplifier sees it as common mode. Without CBALANCE, REF dipped 457 mV
against 242 mV on IN at tt 1.2 V, and IN 100 mV below REF read 1.

Retention. BLL and DBL see only the pair gates and CBALANCE, so the amplifier opens no path from
those live nets while VDDP floats.

**Q stage.** In column.spice: kit sg13g2_nor2_2 on VDDP, A = ISO, B = OUTB (the amplifier's
output port), so DOUT = not OUTB and not ISO. Reading 1, OUTB falls through MSET and DOUT rises one
gate later; reading 0, OUT falls through MRESET and OUTB rises through the 0.8 um keeper PMOS. In
RET, ISO (from VDD) holds DOUT at 0 through the cell's NMOS, and its series PMOS is off. The
output latch holds the value between reads.

**refcol.**
- DBL has the same precharge cell as BLL.
- Sixteen dummy cells load it. In the repository they are written as what DBL sees of them: their
  AR and AW drains, as two 16-finger NMOS with gates and sources at VSS, to save simulation time.
  The column_read table below was run with sixteen full cell8t (WL1, WL2 and BLR at VSS). A rerun
  with the two-device form at tt and ff (0.95 and 1.32 V) moved every figure by less than 0.8 mV:
  dvref_mv 81.8 / 119.8 / 79.0 / 115.2, and read_ok 1 throughout.
- A kit cparasitic of 8 fF models its wire along the dummy column; the DBL line across the
  sixteen amplifiers is in each drawn column's extraction.
- CREF, a kit MIM of 4.2 x 4.2 um (about 26 fF), joins DBL to DWLB = not DWL, a kit inverter on
  VDD. While DWL is low both plates sit at VDD: the capacitor is discharged.
- At DWL rising, DBL drops VDD x CREF / (CREF + CDBL) and then floats there. It never collapses,
  and no switch injects charge.
- CDBL is mostly the sixteen REF inputs, their pair gates (8.0/0.30) and CBALANCE.

**blr_bias.**
- Ten rhigh segments (w 0.5 um, l 58.6 um, 7 bends): 15.3 Mohm at typical, against at least
  13.4 Mohm.
- They run from VDD into a diode of five NMOS 0.5/2.
- A follower MF (1.0/1.0) from the tap three segments down drives BLR_BIAS.
- MK (0.5/2) mirrors the diode current into the sink.

Why a diode: the sink then tracks the divider current (spread about 3:1 over corners), not a
leakage (100:1). It stays above the leakage into the BLRs at ff (39 nA against 9.4 nA) while adding
19 nA at tt. There is no feedback amplifier and no start-up node, because the resistor sets the
current from VDD.

## Layout

The slice is drawn in Magic Tcl, one script a block (layout/cell8t.tcl, precharge.tcl,
write_driver.tcl, sense_amp.tcl), assembled by layout/column.tcl (`make layout`, which writes
build/layout/column.gds). It is 4.8 um wide and 105.39 um tall (505.9 um2).

![column slice, bottom at the left](img/column_layout.png)

| block (bottom to top) | height (um) | notes |
|---|---|---|
| Q stage | 4.4 | kit sg13g2_nor2_2 from the kit's GDS, rails carried to the tracks; DIN passes it on Metal2 and the amplifier on Metal4 |
| sense_amp | 34.35 | input pair as ABBA over BAAB, 2.0/0.30 fingers, poly dummies at both ends of each row; latch NMOS as M3 M4 M4 M3 with dummies; CBALANCE over the pair |
| write_driver | 22.2 | VDDP well at the bottom, VDD well at the top, 1.8 um apart; bitline drivers at the top edge |
| precharge | 1.6 | one PMOS |
| cell8t x 16 | 2.54 each | every odd row flipped, so row pairs share the VDD rail and well |

Every block carries the Metal2 tracks at fixed x (VSS 0-0.38, BLL 0.9-1.1, DIN 1.7-1.9, BLR
2.5-2.7, VDDP 3.5-3.88, VDD 4.42-4.8 um); the control lines (WL1, WL2 on Metal1; PCB, WEN, ISO,
ISOB, BLR_BIAS, SAE and DBL on Metal3) run across the full width, so that columns abut side by
side. ISO reaches the Q stage on a Metal4 strap over the amplifier.

Checks, from `signoff run signoff/column.toml` on this layout: zero DRC errors in the kit's KLayout
deck (density and antenna rules are not run by it), and an LVS match of 235 devices and 118 nets.
The project's own measure of two kit rules (`make kitrules`, layout/kitrules.py) finds every N+
area outside NWell within 6.25 um of a substrate tie (LU.b asks 20 um), and no space under the
wide-line rules (15 Metal1 parts are wider than 0.3 um and 2 Metal5 parts wider than 0.39 um;
no Metal2 to Metal4 line is wider than 0.39 um).

Wiring capacitance of the extraction (capacitance only, Magic), per column:

| net | wiring (fF) | the schematic's estimate (fF) |
|---|---|---|
| BLL | 22.1 | 8 |
| BLR | 12.9 | 8 |
| DBL line across the column | 4.4 | 0.8 (21 fF over 16 columns, in refcol) |
| SAE, WEN, ISO | 4.7, 4.5, 6.0 | 1.25 each (20 fF over 16 columns) |
| each WL1, WL2 | 2.2 | 0.6 (10 fF over 16 columns) |
| amplifier Di, Dr | 8.5, 6.9 | none |

The estimated wire loads that the extraction now holds were taken out of the levels above
(rowdec's WL wires, the control lines' estimates in westandby_sram, the part of refcol's DBL wire
across the amplifiers); DWL keeps an estimate equal to the extracted WL1 wiring (36 fF). Di and Dr
differ by 1.6 fF: Di couples 3.7 fF to the DIN track beside its lane, Dr 2.2 fF to VDDP. The
offset benches (sa_offset, read_mc) still simulate the schematic amplifier.

## Wire loads assumed on the schematic

- **BLL and BLR:** sixteen cell pitches of about 2 um plus about 8 um to the periphery: 40 um of
  minimum-width Metal2 at 0.2 fF/um (plate, fringe and couplings to both neighbours). That gives
  8 fF on each net.
- **DBL:** 40 um along the dummy column plus 64 um across sixteen amplifiers at about 4 um a
  column: 21 fF.
- Each is one kit `cparasitic` to VSS. All are estimates until the slice is extracted.

## Figures

### column_read

Bench: benches/column_read.sp, FAST timing:
- tsae = 0.6 ns after WL1_0 and DWL.
- WL1_0 low 0.3 ns after SAE.
- SAE and PCB low 1.2 ns after SAE.

The column writes 1 to cell 0 through the write driver, reads it, writes 0 and reads it. The other
fifteen cells are preset to 0 with .ic, the worst leakage onto BLL while reading 1. The output
latch starts with OUTB high, so the read of 1 must flip it. Fifteen more sense amplifiers
(schematic) have their REF on DBL and their IN on BLL-like nodes, which read 0 and 1 in turn
through one cell each on WL1_0, and DBL carries the line across the fifteen other columns besides
refcol (66.03 fF in benches/dbl_line.inc, which `make dbl-line` writes from the extraction).

The table comes from CI's run of the column's own configuration (`signoff run
signoff/column.toml` in `.ci/run` on a clean clone of b3a38ef): the extracted column, the rest of
the bench on schematics. ss runs at 0 C, ff at 85 C.

| corner, vdd | sense_ps | margin1_mv | margin0_mv | dvref_mv (at SAE) | bll_dip_mv | dbl_dip_mv | disturb_mv | read_ok |
|---|---|---|---|---|---|---|---|---|
| ss 0.95 V | 991 | 106.8 | 278.4 | 70.7 | 208 | 244 | 66.4 | 1 |
| ss 1.32 V | 372 | 138.2 | 873.7 | 113.7 | 454 | 502 | 93.5 | 1 |
| tt 0.95 V | 708 | 95.6 | 381.2 | 73.3 | 275 | 343 | 70.3 | 1 |
| tt 1.32 V | 314 | 138.0 | 992.9 | 117.5 | 479 | 549 | 111.9 | 1 |
| ff 0.95 V | 517 | 94.4 | 493.0 | 77.6 | 310 | 393 | 88.5 | 1 |
| ff 1.32 V | 271 | 141.7 | 1017.3 | 129.8 | 502 | 596 | 138.0 | 1 |

Notes on the table:
- **read_disturb:** the worst is 138.0 mV at ff 1.32 V, against a limit of 200 mV.
- **sense_ps** runs from SAE to OUTB. At ss 0.95 V it is 991 ps of the 1.2 ns that this bench
  gives SAE; the macro's LOW cycle holds SAE far longer.
- **Dips:** on the extracted column DBL dips 37-95 mV more than BLL as SAE fires. CBALANCE was
  sized against the schematic's BLL, and the drawn BLL carries 14 fF more wire, so each
  amplifier's kick lands on more capacitance on BLL than on its share of DBL. The kick lowers DBL,
  which favours reading 1; margin0 stays at 278 mV or more (signoff/pending: kick_balance).
- **dV_ref range:** 70.7 mV (ss 0.95 V) to 129.8 mV (ff 1.32 V), outside the planned 80-120 mV at
  both ends (signoff/pending: dvref_range).
- **margin1_mv:** includes the roughly 20 mV by which BLL rises above VDD as PCB rises.

### Read under mismatch (read_mc)

benches/read_mc.sp reads a 1 and a 0 through the column's cell and amplifier (the extracted
column), refcol with sixteen REF loads and the other fifteen columns' DBL line, and the
sense-enable tap of sae_delay started by the dummy wordline, all in one mismatch sample. 40
fixed-seed samples at ss, CI of b3a38ef:

| mode, vdd | read_ok | worst margin1 | worst margin0 | BLL swing reading 0 | dvref | tap |
|---|---|---|---|---|---|---|
| FAST, 1.08 V, 0 C | 40 of 40 | 88.7 mV | 251.4 mV | 319.6-454.7 mV | 69.1-70.1 mV | 421-448 ps |
| LOW, 0.95 V, 0 C | 40 of 40 | 78.0 mV | 976.8 mV | 937.6-945.9 mV | 60.4-61.0 mV | 4167-4720 ps |

### Sense-amplifier offset (sa_offset)

benches/sa_offset.sp: one amplifier, IN and REF fed through kit rhigh from DC levels, IN on 14 fF
and REF on 3 fF (its share of DBL), SAE from a kit buf_4. Two bisections to 0.78 mV, one from
each latch state, give the offset (their mean) and the hysteresis (their difference). 40
fixed-seed samples, schematic. The rows' sigmas in CI of b3a38ef (output stage as now): 7.78 mV
at tt 1.2 V, 6.36 mV at ss 1.08 V, 11.22 mV at ff 1.32 V. The table below is from a development
configuration with the earlier output stage (0.3 um keeper, OUT into a NOR2B):

| corner, vdd | sigma | mean | mean hysteresis |
|---|---|---|---|
| tt 1.2 V 27 C | 7.78 mV | 4.43 mV | 0.1 mV |
| ss 1.08 V 0 C | 6.38 mV | 4.47 mV | 0.4 mV |
| ff 1.32 V 85 C | 11.23 mV | 4.82 mV | -0.1 mV |
| ss 0.95 V 0 C | 7.76 mV | 20.44 mV | 62.6 mV |
| ff 1.05 V 85 C | 8.97 mV | 4.11 mV | 0.0 mV |

At ss 0.95 V every sample shows 47-70 mV of hysteresis. Its cause is not found: a flaw of the
set/reset stage at low supply, or the bench reading OUT too early (1.1 ns after SAE, against an
820 ps decision). The row on sa_offset holds the sigma at the three corners' FAST supplies.

The split of the first sizing (tt, 12 samples a group, mismatch on one group at a time): latch
NMOS 11.4 mV, input pair 6.9, latch PMOS 4.4, reset 1.3, tail and output stage 1.7 mV. A 10 mV
step on one gate moved the offset by 9.8 mV (pair), 9.4 mV (latch NMOS) and 3.1 mV (latch PMOS).
