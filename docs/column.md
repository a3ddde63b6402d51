# Column slice, reference column and BLR bias

The column is the slice to be drawn: sixteen `cell8t`, the BLL precharge, the CMOS write driver
with the BLR keeper, the sense amplifier and the Q stage. `refcol` makes the dummy bitline DBL that
all sixteen sense amplifiers take as REF. `blr_bias` holds the BLR lines in retention. Every figure
below comes from the schematic (xschem leaves netlisted by `make netlists`, levels above in
hand-written SPICE) with estimated wire loads. None comes from an extracted layout.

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

**sense_amp.** A single-ended StrongARM. PMOS switches MSI/MSR (0.15/0.13, wells tied to IN and
REF) join BLL and DBL to the input-pair gates gi/gr while SAE = 0. As SAE rises they open. Two
inverter delays later (CKB, CK) the tail MT (2.0/0.13) fires. The kick-back therefore lands on
gi/gr, not on BLL or DBL (R1).

Other sizes:
- Input pair M1/M2: 3.0/0.30.
- Latch NMOS M3/M4: 1.0/0.30, long because the lv threshold falls with length (6x the current of
  0.13 um at 0.4 V drive at tt, 20x at ss).
- Latch PMOS M5/M6: 1.0/0.13.
- Reset PMOS: 0.5/0.13.

Three problems were found and fixed along the way (see docs/failures.md):
- **Gate lift.** An isolated gate follows the falling common source and leaves the pair near
  threshold. Kit MIM capacitors CCI/CCR (1.6 x 1.6 um, about 4 fF) from gi/gr to CKD, a copy of
  CK two stages later, give the charge back.
- **Equal loads on Xp and Xn.** Inverters S = not Xp and R = not Xn feed an SR latch of two NOR2.
  A NAND latch straight on Xp/Xn had made a state-dependent offset.
- **DBL lifted as SAE rises.** The switches are the kit's minimum, because their gate charge lifts
  DBL as SAE rises: sixteen of them sit on DBL.

**Q stage.** In column.spice: kit sg13g2_nor2b_1 on VDDP, A = ISO, B_N = OUT, so
DOUT = OUT and not ISO. In RET, ISO (from VDD) holds DOUT at 0 through the cell's NMOS, and its
series PMOS is off. The SR latch holds the value between reads.

**refcol.**
- DBL has the same precharge cell as BLL.
- Sixteen dummy cells load it. In the repository they are written as what DBL sees of them: their
  AR and AW drains, as two 16-finger NMOS with gates and sources at VSS, to save simulation time.
  The column_read table below was run with sixteen full cell8t (WL1, WL2 and BLR at VSS). A rerun
  with the two-device form at tt and ff (0.95 and 1.32 V) moved every figure by less than 0.8 mV:
  dvref_mv 81.8 / 119.8 / 79.0 / 115.2, and read_ok 1 throughout.
- A kit cparasitic of 21 fF models its wire.
- CREF, a kit MIM of 3.4 x 3.4 um (about 17.9 fF), joins DBL to DWLB = not DWL, a kit inverter on
  VDD. While DWL is low both plates sit at VDD: the capacitor is discharged.
- At DWL rising, DBL drops VDD x CREF / (CREF + CDBL) and then floats there. It never collapses,
  and no switch injects charge.
- CDBL is about 150 fF, taken from the measured step. It is mostly the sixteen REF inputs through
  their open switches.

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

## Wire loads assumed

- **BLL and BLR:** sixteen cell pitches of about 2 um plus about 8 um to the periphery: 40 um of
  minimum-width Metal2 at 0.2 fF/um (plate, fringe and couplings to both neighbours). That gives
  8 fF on each net.
- **DBL:** 40 um along the dummy column plus 64 um across sixteen amplifiers at about 4 um a
  column: 21 fF.
- Each is one kit `cparasitic` to VSS. All are estimates until the slice is extracted.

## Figures

### column_read

Bench: benches/column_read.sp, on the schematic, FAST timing:
- tsae = 0.6 ns after WL1_0 and DWL.
- WL1_0 low 0.3 ns after SAE.
- SAE and PCB low 1.2 ns after SAE.

The column writes 1 to cell 0 through the write driver, reads it, writes 0 and reads it. The other
fifteen cells are preset to 0 with .ic, the worst leakage onto BLL while reading 1. The sense
amplifier's latch starts at 0, so the read of 1 must flip it. Fifteen more sense amplifiers have
their REF on DBL and their IN on BLL-like nodes, which read 0 and 1 in turn through one cell each
on WL1_0.

Run by `signoff sim` with a configuration that lists the five leaves.

| corner | vdd | disturb_mv | margin1_mv | margin0_mv | dvref_mv (at SAE) | dvstep_mv | swing0_mv | bll_dip_mv | dbl_dip_mv | read_ok |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.95 | 72.3 | 101.9 | 602 | 81.5 | 100.4 | 682 | 3.9 | 12.1 | 1 |
| tt | 1.08 | 87.5 | 118.4 | 876 | 94.8 | 115.4 | 969 | 1.2 | 5.7 | 1 |
| tt | 1.32 | 113.8 | 148.9 | 1173 | 119.3 | 144.1 | 1292 | -0.6 | -1.2 | 1 |
| ss | 0.95 | 61.7 | 103.9 | 400 | 85.4 | 102.1 | 489 | 4.1 | 10.7 | 1 |
| ss | 1.08 | 73.1 | 120.4 | 708 | 98.8 | 118.2 | 807 | 2.6 | 11.6 | 1 |
| ss | 1.32 | 95.2 | 151.3 | 1143 | 124.1 | 147.3 | 1266 | -0.1 | -0.1 | 1 |
| ff | 0.95 | 89.8 | 100.3 | 747 | 78.6 | 98.0 | 824 | 3.1 | 7.1 | 1 |
| ff | 1.32 | 139.5 | 145.9 | 1176 | 114.7 | 140.9 | 1291 | -0.5 | -1.4 | 1 |

Notes on the table:
- **read_disturb:** the worst is 139.5 mV at ff 1.32 V, against a limit of 200 mV. The row is met
  on the schematic at every corner run. The figure depends on the cell, design/cell8t.sch, in its
  version of this run.
- **Dips:** with the inputs isolated, the kicks at SAE on BLL and DBL stay within 12 mV. A negative
  dip means the line rose.
- **DBL lift:** as SAE rises, the sixteen switches' gate charge lifts DBL by about a fifth of the
  CREF step. dvstep_mv is the step just before SAE; dvref_mv is the reference as the amplifiers
  take it.
- **dV_ref range:** dvref_mv lies between 78.6 mV (ff 0.95 V) and 124.1 mV (ss 1.32 V). It ends
  1.4 mV below 80 at ff 0.95 V and 4.1 mV above 120 at ss 1.32 V. It grows faster than VDD, by
  1.46x from 0.95 to 1.32 V, so no single CREF keeps both ends inside 80-120 mV.
- **margin1_mv:** includes the roughly 20 mV by which BLL rises above VDD as PCB rises.

Further runs, made on the same decks in a scratch copy (the same deck and cells, with waveforms
written out). They are not part of the bench:

| case | corner, vdd | result |
|---|---|---|
| sense time, SAE 50 % to OUT 50 %, read 1 / read 0 | ss 1.08 | 608 / 510 ps |
| | ss 0.95 | 922 / 782 ps |
| | tt 0.95 | 669 / 560 ps |
| | tt 1.32 | 311 / 260 ps |
| | ff 0.95 | 501 / 419 ps |
| | ff 1.32 | 273 / 229 ps |
| BLL restore after a read of 0, PCB 50 % to VDD - 10 mV | ss 1.08 / ss 0.95 / tt 0.95 | 857 / 1062 / 846 ps |
| DBL load +30 % (45 fF more on DBL) | ss 0.95 | dvref 72.0 mV, margin1 90.9 mV, read_ok 1 |
| | ff 0.95 | dvref 67.5 mV, margin1 89.6 mV, read_ok 1 |
| time step halved (max step 2.5 ps) | tt 0.95, ss 1.08 | every figure within 0.1 % |

Sizing dV_ref for a 30 % error in DBL load:
- **Load 30 % high.** dV_ref falls by about 21 % and margin1 stays at or above 89.6 mV, more than
  5 sigma of offset (at most 5 x 13.1 = 66 mV).
- **Load 30 % low.** dV_ref rises by about 39 %, to about 172 mV at ss 1.32 V. The smallest
  margin0 would then be about 400 - 0.39 x 85 = 367 mV (ss 0.95 V). This is computed from the
  table above, not simulated.

### Sense-amplifier offset

The offset comes from a scratch deck, not in the repository. It holds one sense_amp with IN on
27 fF and REF on 130 fF, each fed through 10 kohm. SAE runs at a 2 ns period from a kit buffer.
IN ramps 80 mV past REF in 2 mV steps, up and then down. The offset is the mean of the two flip
points; the hysteresis is their difference.

Runs: 40 fixed-seed mismatch samples per corner.

| corner, vdd | sigma | range | mean hysteresis |
|---|---|---|---|
| ss 0.95 | 6.8 mV | -12.4 to 13.9 mV | 6 mV (0.9 ns of SAE is short for ss 0.95 V) |
| ss 1.08 | 7.8 mV | -20.2 to 10.7 mV | 3 mV |
| tt 1.2 | 9.45 mV | -21.4 to 17.3 mV | 1 mV |
| ff 0.95 | 10.0 mV | -24.6 to 18.4 mV | 1 mV |
| ff 1.32 | 13.1 mV | -25.1 to 29.8 mV | 1 mV |

**At ff 1.32 V the target of 12 mV is missed.** The margins still hold there: margin1 is 146 mV,
11 sigma.

At ff 1.32 V each group's share was found by leaving mismatch on in that group alone (the kit's
mm_ok). Results:
- Input pair alone: 9.0 mV. This is larger than its threshold mismatch of 5.8 mV, because the
  held gates lose part of the difference during integration.
- Latch M3-M6 alone: 15.9 mV (NMOS alone 13.1, PMOS alone 9.3).
- Switches alone: 1.3 mV.

Variants tried at ff 1.32 V, none kept:

| variant | sigma |
|---|---|
| tail 1 um | 14.7 mV |
| tail 4 um | 12.4 mV |
| pair 3.0/0.45 | 13.6 mV |
| pair 4.0/0.30 with larger lift capacitors | 11.6 mV (too much DBL load) |
| latch NMOS 2.0/0.5 (with or without 2.0/0.2 PMOS) | 14.1 mV, and 3 samples outside +-40 mV |
| lift capacitors as ideal capacitors | 12.8 mV (so the MIM mismatch is not the cause) |

Without the lift capacitors the offset is 8.7 mV at ff 1.32 V. The column then fails to read at
ss, however, because the held gates collapse.

### blr_bias

Bench: benches/blr_bias.sp. blr_bias drives sixteen full columns in RET from a 1 us VDD ramp, with
VDDP at 0.3 V and refcol on DBL. The current into the load is metered with a series 0 V source.
i_divider_na is the voltage across the bottom segment over the resistance of an identical kit rhigh
measured in the same run. At tt 1.2 V this agrees with (VDD - V(DG)) / 15.34 Mohm to 0.1 %.

| corner | vdd | i_divider_na | v_blr_bias (V) | BLR_BIAS / VDD | settle_us | i_block_na | i_load_na | dout_ret_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 0.95 | 51.5 | 0.512 | 0.539 | 5.26 | 64.9 | -0.002 | 0.000 |
| tt | 1.2 | 67.3 | 0.666 | 0.555 | 5.10 | 86.1 | 0.003 | 0.000 |
| tt | 1.32 | 74.9 | 0.741 | 0.561 | 5.07 | 96.4 | 0.007 | 0.000 |
| ss | 0.95 | 35.5 | 0.471 | 0.495 | 7.14 | 44.1 | 0.002 | 0.000 |
| ss | 1.08 | 41.6 | 0.550 | 0.509 | 6.92 | 52.2 | 0.003 | 0.000 |
| ss | 1.32 | 53.1 | 0.699 | 0.529 | 6.73 | 67.6 | 0.005 | 0.000 |
| ff | 0.95 | 87.1 | 0.579 | 0.609 | 3.71 | 104.3 | -9.06 | 0.000 |
| ff | 1.32 | 122.6 | 0.804 | 0.609 | 3.46 | 152.1 | -9.36 | 0.000 |

Reading the table:
- **blr_divider row:** at most 200 nA. The worst case is 122.6 nA at ff 1.32 V 85 C, met on the
  schematic.
- **Bias:** BLR_BIAS stays between 0.495 and 0.609 VDD, inside the 0.3-0.7 VDD window.
- **Block current:** divider, follower and sink together draw at most 152 nA, against the 0.20 uA
  budget.
- **Settling:** settle_us is the time from the end of the ramp until |dV/dt| of BLR_BIAS last
  exceeds 1 mV/us.
- **Sink:** at ff the follower carries 29.4 nA and the columns push 9.4 nA in, so the sink takes
  about 39 nA.
- **DOUT in RET:** DOUT stays at 0 (dout_ret_mv is below 1 uV).

## Not done yet

- **Settling after writes.** The return of BLR lines left at VDD by writes of 0 before RET has not
  been simulated. The estimate is about 6-10 us at tt.
- **Sense-amplifier offset** is 13.1 mV sigma at ff 1.32 V, against a target of 12 mV.
- **Sense time** at ss 1.08 V is 0.61 ns, against the 0.2 ns that the access budget gives the
  amplifier. It includes the 150-200 ps of the SAE buffer and the CK stages, and eats into the
  1 ns reserve of the 3.5 ns row.
- **dV_ref** is 78.6-124.1 mV over the corners run, slightly outside 80-120 mV at the two ends.
- **The offset deck is not a committed bench.** No bench in the repository repeats the offset
  figures.
- **Corners not run:** sf, fs and the temperature crossings.
- **DOUT with ISO = 1** is shown only in the blr_bias bench, with VDDP at 0.3 V.
