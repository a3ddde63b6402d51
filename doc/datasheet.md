# westandby-sram datasheet

westandby-sram is a 16-word by 16-bit synchronous SRAM macro with a retention mode, built in the
low-voltage MOS of IHP SG13G2. It runs from one supply VDD of 0.95 to 1.32 V. The SPEED pin selects
FAST (1.08 to 1.32 V, 100 MHz) or LOW (0.95 to 1.05 V, 25 MHz), and the RET pin holds the data at
low leakage while the periphery is switched off. Each row holds one word, so there is no column
multiplexer and no cell is ever half-selected.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted slice. "Extracted" means that the column slice (sixteen cells,
precharge, write driver, sense amplifier and Q stage) was simulated from its capacitance
extraction, with the other blocks on their schematics. "CI" means the `.ci/run` of commit c759f04
on a clean clone, whose circuits are the ones described here; "CI of" names an earlier run.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.95-1.32 V; the only supply |
| CLK | input | a rising edge samples EN, WE, A, D and SPEED and starts one self-timed access |
| EN | input | 1 starts an access at the CLK rise |
| WE | input | 1 = write, 0 = read |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, valid t_access after the CLK rise, held until the next read |
| SPEED | input | 1 = FAST, 0 = LOW; set LOW before VDD falls below 1.08 V |
| RET | input | 1 = retention; asynchronous; must be 1 while VDD ramps up |

## Operation

**Read.** The CLK rise latches the inputs. The addressed row's read wordline WL1 and a dummy
wordline rise together. The cell pulls its read bitline BLL down if it holds 0, while the dummy
bitline DBL falls by a fixed step dV_ref. A delay chain with one tap a mode, built from replicas
of the cell's read stack, fires the single-ended StrongARM sense amplifiers, which compare BLL with
DBL. Q changes t_access after the CLK rise and holds the word until the next read. A write leaves
Q unchanged.

**Write.** Both wordlines of the row rise, and the write drivers force BLL to D and BLR to its
complement. The wordline pulse is self-timed and ends within the high phase of CLK. Every access
ends in the same order: the wordlines fall, then the write drivers release, then the precharge
turns on.

**Retention.** RET rising enters retention once a running access has ended. Isolation clamps the
controls, the header switches the periphery supply VDDP off, every BLL is held at VDD and every
BLR at a bias near VDD/2 from a resistor divider and a source follower. Q is forced to 0 in
retention. RET falling switches the header back on with a limited inrush current. The first access
may start t_wake after RET falls. Q is undefined after waking until the first read.

## Function

| test | result | condition | source |
|---|---|---|---|
| march over the checkerboard and its inverse, FAST (512 bits read) | 512 of 512; Q held through the writes 256 of 256 | tt, ss and ff, each at 1.08 and 1.32 V | extracted, CI (macro_fast) |
| the same march, LOW | 512 of 512; Q held 256 of 256 | tt, ss and ff, each at 0.95 and 1.05 V, and tt at 0.9 V | extracted, development runs of macro_low (`make low`'s configuration); not in CI for time |
| zeros held through 0.4 ms of retention | 256 of 256 | tt, ss and ff | extracted, CI (macro_ret) |
| checkerboard and inverse held through 20 us of retention, first read t_wake after RET falls | 256 of 256 in each pass | tt, ss and ff | extracted, `make ret-data` on the present control, and CI of 95110bc (macro_ret_data; left out of CI since, for time) |
| write and read right after waking, 150 ns after RET falls | right | tt, ss and ff | extracted, CI (wake) |
| a write of 1 and of 0 completed inside the wordline pulse, under mismatch, with the macro's own write edges | 40 of 40 in each mode; the cell crosses over at least 887 ps (FAST, 1.44 ns pulse) and 4300 ps (LOW) before its first wordline falls | sf, 0 C, FAST 1.08 V and LOW 0.95 V | extracted column, `make write-mc` (doc/runs/write_mc.txt), outside CI |

## Timing

Conditions: the benches drive every input through kit buffers with 0.1 ns edges and change EN,
WE, A and D at the CLK fall before the sampling edge. Q drives one kit input.

| parameter | FAST | LOW | condition | source |
|---|---|---|---|---|
| clock period | 10 ns | 40 ns | the modes' rated frequencies; shorter periods are not simulated | benches |
| CLK high time | 5 ns | 20 ns | every access ends within it | benches |
| setup of EN, WE, A, D to CLK rise, as driven | 5 ns | 20 ns | half a period | benches |
| hold of EN, WE, A, D after CLK rise, as driven | 5 ns | 20 ns | half a period. A shorter hold is not rated, and at the slow corner an input change made 0.6 ns after the CLK rise is still taken (signoff/pending: pin_hold) | benches |
| read access t_access, CLK to Q, maximum | 3.189 ns on row 15 with solid words; 3.235 ns over the FAST march's reads (macro_fast t_read_ns) | 8.792 ns | ss, 1.08 V (FAST) or 0.95 V (LOW), 0 C | extracted, CI |
| read access t_access at 85 C | 3.135 ns | 7.959 ns | ss, same supplies | extracted, CI |
| read access t_access, typical | 1.86 ns | - | tt, 1.2 V, 27 C | extracted, `make step-check` (doc/runs/step_check.txt) |
| t_wake, RET fall to first access | 150 ns | 150 ns | datasheet value used by every bench | - |
| wake, measured (VDDP within 5% and isolation released) | 45.9 / 65.1 / 40.4 ns | 100.3 ns at ss 0.95 V 85 C | tt 1.2 V 27 C / ss 1.08 V 0 C / ff 1.32 V 85 C (FAST); ss 0.95 V 0 and 85 C, ff 1.05 V 85 C (LOW) | extracted, CI (FAST); extracted, `make wake-low`, doc/runs/wake_low.txt (LOW) |
| inrush while waking, peak | 1.40 / 0.91 / 1.63 mA | 0.50-1.01 mA | same corners | extracted, CI (FAST); extracted, `make wake-low` (LOW) |
| end of an access, least gap: wordlines below 10% of VDD before WEN leaves 90%, WEN below 10% before PCB leaves 90% (write); WL1 below 10% before PCB leaves 90% (read) | 210 ps, 61 ps; 130 ps | - | ff 1.32 V 85 C, the least of tt, ss and ff (FAST) | extracted, CI (macro_order) |

**RET against CLK.** RET may change at any time. A write whose CLK edge comes shortly before RET
rises does not start, and the word keeps its old data; one whose edge comes earlier completes,
and its data holds through retention. A read cut by RET leaves the stored data as it was. The
sweep of RET from 0.3 ns before to 2 ns after the CLK rise of a write and of a read, in seven
steps at tt, ss and ff (`make ret-edge`, doc/runs/ret_edge.txt, extracted), gave one of these
outcomes at every step that completed: the write's boundary lies between 0 and 0.3 ns at ff
1.32 V 85 C, between 0.3 and 0.5 ns at tt 1.2 V 27 C and between 0.5 and 0.7 ns at ss 1.08 V
0 C, and every read left the word and its neighbours unchanged. One step, the write at tt with
RET 2 ns after CLK, did not complete: signoff's 60 min limit ended it while CI ran beside it at a
higher priority.

## Supply current and power

| parameter | value | condition | source |
|---|---|---|---|
| retention leakage, maximum | 0.939 uA | ff, 1.32 V, 85 C, cells in the leakier state | extracted, CI (macro_ret) |
| its split | columns 0.578, BLR bias 0.152, reference column 0.129, sequencer 0.055, header 0.025 uA | same | extracted, CI |
| retention leakage, typical | 0.0999 uA | tt, 1.2 V, 27 C | extracted, CI |
| retention leakage, slow | 0.0534 uA | ss, 1.08 V, 0 C | extracted, CI |
| active power, FAST | 412.9 uW | alternating reads and writes, 100 MHz, tt 1.2 V 27 C | extracted, CI (macro_power) |

![Retention leakage against temperature](img/leak_vs_temp.png)

The curve is the model's (doc/model.md): each always-on block simulated at five temperatures
with VDDP at 0 V and summed, an upper bound of the macro's figure (make model-records, doc/runs/
leak_blocks.csv). The markers are macro_ret's whole-macro figures on the extracted slice, which
`make model-records` reads from the run that `make signoff` leaves (in the plot as committed, CI's).

| temperature | 0 C | 27 C | 45 C | 65 C | 85 C |
|---|---|---|---|---|---|
| ff 1.32 V, model (uA) | 0.270 | 0.358 | 0.458 | 0.645 | 0.977 |
| tt 1.2 V, model (uA) | 0.099 | 0.116 | 0.133 | 0.164 | 0.220 |
| ss 1.08 V, model (uA) | 0.055 | 0.061 | 0.065 | 0.072 | 0.081 |

## BLR bias

| parameter | tt 1.2 V 27 C | ss 1.08 V 0 C | ff 1.32 V 85 C | source |
|---|---|---|---|---|
| divider current | 67.3 nA | 41.6 nA | 122.6 nA | schematic, CI (blr_bias) |
| whole block's current | 86.0 nA | 52.2 nA | 152.0 nA | schematic, CI |
| BLR_BIAS / VDD | 0.555 | 0.509 | 0.609 | schematic, CI |
| settling after the VDD ramp (1 mV/us) | 5.3 us | 7.2 us | 3.6 us | schematic, CI |

The divider is ten rhigh segments of 0.5 x 58.6 um, 293 um2 of resistor body in all (schematic
sizes; the block is not drawn).

## Cell margins and sensing

| parameter | value | condition | source |
|---|---|---|---|
| read SNM, worst of 40 mismatch samples | 186.0 mV | tt, 0.95 V, 27 C | cell schematic, CI (cell_margins) |
| read SNM, no mismatch | 220.2 mV | tt, 0.95 V, 27 C | cell schematic, `make butterfly` |
| write margin, worst of 40 | 266.1 mV | tt, 0.95 V, 27 C | cell schematic, CI |
| read disturbance, rise of the node holding 0 | 137.9 mV | ff, 1.32 V, 85 C (worst corner) | extracted, CI (column_read) |
| sense amplifier offset, sigma of 40 | 7.78 / 6.36 / 11.22 mV | tt / ss / ff | amplifier schematic, CI (sa_offset) |
| dV_ref at sense enable | 70.7-129.8 mV | ss 0.95 V to ff 1.32 V | extracted, CI (column_read) |
| reads right under mismatch (cell, amplifier, dummy bitline and tap sampled together) | 40 of 40 in each mode | ss, FAST 1.08 V and LOW 0.95 V, 0 C | extracted, CI (read_mc) |

![Read butterfly of cell8t](img/butterfly.png)

The butterfly (doc/runs/butterfly_tt_0v95.csv, `make butterfly`) is taken with WL1 high and BLL
at VDD, so the read stack loads the node holding 0. Its lobes differ because only that side
carries the read load.

### Swing at sense enable and bit-error rate

The model (doc/model.md) gives the BLL swing at sense enable reading 0 within 6.1% of the extracted
slice at every corner in FAST and within 0.4% in LOW (CI, model_agree), where the bitline empties
before the tap ends. From the swing and its spread, dV_ref, the kick imbalance and the amplifier's
offset it gives the bit-error rate of one read (`make model-records`, doc/runs/ber_points.csv):

| mode | binding corner | margin reading 0 / 1 | bit-error rate | source |
|---|---|---|---|---|
| FAST | ss, 1.08 V, 0 C | 254 / 100 mV | 4e-17 (reading 0) | model |
| LOW | ff, 1.05 V, 85 C | 872 / 99 mV | 2.5e-28 (reading 1) | model |

![BLL swing at SAE against supply](img/swing_vs_vdd.png)

## Area

| item | value | source |
|---|---|---|
| column slice (16 cells, precharge, write driver, sense amplifier, Q stage) | 4.8 x 105.39 um, 505.9 um2 | layout/column.tcl (`make layout`), area from CI's column configuration |
| cell8t | 4.8 x 2.54 um, 12.2 um2 | layout/cell8t.tcl (`make layout`) |

![The column slice, turned on its side](img/column_layout.png)

## Conditions of the figures

The corners are the kit's MOS corners with the supply and temperature that bind each row: tt at
1.2 V and 27 C, ss at 1.08 V (FAST) or 0.95 V (LOW) and 0 C unless a temperature is given, ff at
1.32 V (FAST) or 1.05 V (LOW) and 85 C. Figures not listed here, with the rows still open, are in
signoff/pending.
