# Control, retention sequencer and header

The control (`ctrl`) turns each rising edge of CLK into one self-timed access. The retention
sequencer (`retseq`) and the header (`header`) move the macro into and out of retention. Every
figure here comes from the schematic.

| block | file | supply | ports (SPICE order) |
|---|---|---|---|
| ctrl | design/ctrl.spice | VDDP | CLK EN WE A0..A3 D0..D15 SPEED RET ISO DONE DWL AL0..AL3 DL0..DL15 ACT WR RD SPD PCB WEN BUSYC VDDP VSS |
| retseq | design/retseq.spice | VDD | RET BUSYC VDDP S SN ISO ISOB VDD VSS |
| header | design/header.spice | VDD | VDD VDDP S ISO VSS |

## Access

A rising edge of CLK makes a pulse P (an and2 of CLK and CLK delayed by a dlygate4sd3, about
0.37 ns wide at tt). P opens 22 pulsed latches (kit dlhrq_1) for A, WE, SPEED and D. If EN is high
and RET is low, P also sets the busy latch, a pair of NOR gates. BUSY raises PCB at once, which
turns the precharge off. ACT follows BUSY through a dummy decode of a NAND2 and an inverter, so
that ACTB falls in the row drivers after the slowest row select has settled. The address path has
a latch where the busy path has its set latch, so the two paths track over the corners.

ACT raises the addressed WL1 (and WL2 in a write) and the dummy wordline DWL. DWL starts the sense
enable delay (`sae_delay`, doc/rowdec.md), which returns DONE. DONE resets the busy latch, and ACT
falls with the wordlines behind it.

The access ends in a fixed order: the wordlines fall, then WEN, then the precharge turns on. The
precharge control PCBR falls only once both BUSY and DWL are low. DWL is driven from the same ACTB
as the row's wordlines and carries a WL1's load, so it falls with them. WEN follows PCBR four gate
delays later. PCB falls (precharge on) only when PCBR is low and WEN, delayed by two inverters,
is low too, so the precharge never fights a write driver and never drives BLL under an open
wordline. At the start of an access PCB still rises two stages after PCBR. macro_order checks
the order at every corner (doc/datasheet.md, Timing).

ISO, from the VDD domain, resets the latches and the busy latch and clamps PCBR, WEN and BUSYC to 0
through the NMOS of their NOR gates, and PCB through an NMOS of its own, whatever VDDP does. PCB
at 0 keeps the precharge on in retention.

## Retention sequencer

S is the retention state: S+ = RET and (S or not BUSYC). It rises with RET only once no access is
running, and falls with RET at once. ISO = S or VDDP-not-good or the wake timer running, driven by
inv_4 stages because ISO and ISOB reach 33 wordline clamps, the column clamps and the control's
resets (about 150 fF). VDDP-not-good is a NAND2 of VDDP and SN. In retention SN cuts its NMOS
stack, so a VDDP floating anywhere from 0.03 to 0.7 V draws no crowbar current.

The wake timer is a replica of the header's gate ramp. Its node R, held at VDD through
retention, discharges from the fall of S through a 0.15/4 um NMOS (half the header's pull-down
current) into a 390 fF MIM. Its delay therefore tracks the header's turn-on over process, supply
and temperature, and ISO is released only once VDDP is within 2% of VDD at every corner (block
level). The timer starts from S rather than from the VDDP detector, because VDDP can float at
0.7 V in retention and the detector would then trip at once.

## Header

| device | W/L (um) | role |
|---|---|---|
| XMs | 0.3/0.13 | first stage, on as soon as S falls |
| XMb1, XMb2 | 24/0.13, 8 fingers each, in series | large stage: about 300 ohm at tt, under 60 mV drop at 0.2 mA; two in series for the off-current |
| XMa-XMd | 0.3/0.5 PMOS, 0.3/0.13 NMOS | U = NAND(S, ISO); long PMOS because U sits low through retention |
| XMup | 0.5/0.13 | pulls HG to VDD once ISO has risen, so the clamps come before the header turns off |
| XMdn, XMds | 0.15/2 over 0.15/0.13 | weak pull-down of HG (4-14 uA); the short device cuts its off-current |
| XCm | MIM 6 x 6 um, about 55 fF, HG to VDDP | holds dVDDP/dt near I(XMdn)/C while the large stage turns on |
| XMc1-XMc4 | 40/9 NMOS gates, 20 pF | VDDP decap: holds one access's 2 pC to about 100 mV of droop; no retention leakage, because VDDP has collapsed |

Waking, S falls. The first stage starts to charge VDDP, and HG falls through the weak pull-down.
As the large stage turns on, VDDP's rise pushes back on HG through the Miller capacitor, so the
inrush stays at 0.4-1.7 mA at every corner. ISO falls once the timer has run out, and the
control leaves reset.

## Wake figures

Bench benches/wake.sp: the whole macro from a VDD ramp with RET high, RET falling at 150 ns, and a
write and a read of one word 150 ns later (FAST above 1.07 V, LOW below). Schematic, `signoff sim`
on a development configuration with the header and sequencer as committed:

| corner, vdd, temp | i_peak_ma | VDDP at 95% (ns) | ISO falls (ns) | t_wake_ns | wake_ok |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.194 | 30.2 | 45.8 | 45.8 | 1 |
| ss, 1.08 V, 0 C | 0.783 | 42.2 | 65.0 | 65.0 | 1 |
| ss, 1.08 V, 85 C | 0.668 | 49.8 | 82.9 | 82.9 | 1 |
| ff, 1.32 V, 85 C | 1.634 | 25.1 | 40.4 | 40.4 | 1 |
| ss, 0.95 V, 0 C | 0.473 | 56.4 | 83.0 | 83.0 | 1 |
| ss, 0.95 V, 85 C | 0.434 | 64.1 | 100.2 | 100.2 | 1 |
| ff, 1.05 V, 85 C | 0.945 | 33.4 | 48.6 | 48.6 | 1 |

The datasheet t_wake is 150 ns, which every whole-macro bench uses. Retention leakage of the
header and sequencer at block level (RET high, VDDP loaded by about 100 kohm), ff 1.32 V 85 C:
header 0.0255 uA, sequencer 0.0406 uA.
