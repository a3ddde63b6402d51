# Off-current of the lv MOS, and the cell's retention leakage

Made by `make ioff`: benches/ioff.sp, a plain ngspice deck with the kit's cornerMOSlv.lib (schematic netlist of cell8t), one DC sweep of the supply 0 -> VDD per corner (single devices, no latch), the cell from a settled transient; benches/ioff_doc.py writes this page. Figures are from the schematic.

Each corner ran as `cd build/ioff/CORNER && ngspice -b ../../../benches/ioff.sp`, with corner.inc = `.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_CORNER`, `.temp`, `.param vdd` as in each heading.

**What it means for sizing.** At ff the lv NMOS leaks least at L = 0.13 um (1.88e-09 A/um; 1.31e-08 A/um at L = 0.5 um: its threshold falls with length), so every NMOS of the cell is at the minimum length, at the least-leaky narrow width; the lv PMOS leaks least at the longest L swept, 1.0 um (1.92e-10 A/um, against 4.26e-09 at 0.13 um), so the cell's two PMOS are long. Two stacked off devices leak 3.2-4.7x less (NMOS) and 1.8-3.6x less (PMOS) than one: a stack is the cheap cure for any always-on leakage path.

**Cell.** One cell8t in its leakier state (Q = 0) leaks 1.54 nA at ff, 1.32 V, 85 C against the budget of 1.6 nA/cell (within budget; 1.15 nA with Q = 1); 28.5 pA at tt, 1.2 V, 27 C.

## ff, 1.32 V, 85 C

Off-current per um of width (A/um), W = 1 um, gate on source, Vds = VDD:

| L (um) | NMOS | NMOS 2-stack | stack factor | PMOS | PMOS 2-stack | stack factor |
|---|---|---|---|---|---|---|
| 0.13 | 1.88e-09 | 4.01e-10 | 4.69 | 4.26e-09 | 1.2e-09 | 3.56 |
| 0.18 | 4.29e-09 | 9.42e-10 | 4.55 | 1.28e-09 | 5.25e-10 | 2.44 |
| 0.25 | 7.96e-09 | 1.87e-09 | 4.25 | 6.9e-10 | 3.25e-10 | 2.12 |
| 0.35 | 1.13e-08 | 2.88e-09 | 3.92 | 4.61e-10 | 2.31e-10 | 2 |
| 0.5 | 1.31e-08 | 3.61e-09 | 3.63 | 3.33e-10 | 1.73e-10 | 1.93 |
| 0.75 | 1.3e-08 | 3.85e-09 | 3.38 | 2.4e-10 | 1.28e-10 | 1.88 |
| 1.0 | 1.2e-08 | 3.71e-09 | 3.23 | 1.92e-10 | 1.04e-10 | 1.84 |

At the cell's widths (current per device, and per um):

| device | W (um) | L (um) | A | A/um |
|---|---|---|---|---|
| sg13_lv_nmos | 0.15 | 0.13 | 5.26e-10 | 3.51e-09 |
| sg13_lv_nmos | 0.2 | 0.13 | 4.25e-10 | 2.13e-09 |
| sg13_lv_nmos | 0.3 | 0.13 | 5.28e-10 | 1.76e-09 |
| sg13_lv_nmos | 0.5 | 0.13 | 8.63e-10 | 1.73e-09 |
| sg13_lv_pmos | 0.15 | 0.13 | 7.07e-10 | 4.71e-09 |
| sg13_lv_pmos | 0.15 | 0.25 | 3.11e-10 | 2.07e-09 |
| sg13_lv_pmos | 0.15 | 0.5 | 1.21e-10 | 8.05e-10 |

One cell8t (schematic), retention bias (BLL = VDD, BLR = VDD/2, WL1 = WL2 = 0), current delivered by each source (A); the total counts BLR only when it delivers:

| state | VDD | BLL | BLR | cell |
|---|---|---|---|---|
| Q=0 (leakier) | 6.91e-10 | 8.51e-10 | 3.24e-13 | 1.54e-09 |
| Q=1 | 1.03e-09 | 4.41e-12 | 1.17e-10 | 1.15e-09 |

## tt, 1.2 V, 27 C

Off-current per um of width (A/um), W = 1 um, gate on source, Vds = VDD:

| L (um) | NMOS | NMOS 2-stack | stack factor | PMOS | PMOS 2-stack | stack factor |
|---|---|---|---|---|---|---|
| 0.13 | 2.64e-11 | 6.21e-12 | 4.25 | 4.63e-11 | 1.28e-11 | 3.63 |
| 0.18 | 5.76e-11 | 1.32e-11 | 4.36 | 1.72e-11 | 7.39e-12 | 2.33 |
| 0.25 | 1.16e-10 | 2.78e-11 | 4.19 | 9.97e-12 | 5.09e-12 | 1.96 |
| 0.35 | 1.85e-10 | 4.75e-11 | 3.89 | 6.9e-12 | 3.85e-12 | 1.79 |
| 0.5 | 2.43e-10 | 6.7e-11 | 3.63 | 5.15e-12 | 3.06e-12 | 1.68 |
| 0.75 | 2.75e-10 | 8.13e-11 | 3.38 | 3.9e-12 | 2.47e-12 | 1.58 |
| 1.0 | 2.76e-10 | 8.56e-11 | 3.23 | 3.27e-12 | 2.15e-12 | 1.52 |

At the cell's widths (current per device, and per um):

| device | W (um) | L (um) | A | A/um |
|---|---|---|---|---|
| sg13_lv_nmos | 0.15 | 0.13 | 3.45e-12 | 2.3e-11 |
| sg13_lv_nmos | 0.2 | 0.13 | 3.66e-12 | 1.83e-11 |
| sg13_lv_nmos | 0.3 | 0.13 | 5.68e-12 | 1.89e-11 |
| sg13_lv_nmos | 0.5 | 0.13 | 1.08e-11 | 2.17e-11 |
| sg13_lv_pmos | 0.15 | 0.13 | 2.28e-12 | 1.52e-11 |
| sg13_lv_pmos | 0.15 | 0.25 | 2.41e-12 | 1.61e-11 |
| sg13_lv_pmos | 0.15 | 0.5 | 9.26e-13 | 6.17e-12 |

One cell8t (schematic), retention bias (BLL = VDD, BLR = VDD/2, WL1 = WL2 = 0), current delivered by each source (A); the total counts BLR only when it delivers:

| state | VDD | BLL | BLR | cell |
|---|---|---|---|---|
| Q=0 (leakier) | 2.11e-11 | 7.32e-12 | 3.05e-14 | 2.85e-11 |
| Q=1 | 1.86e-11 | 4.76e-13 | 1.19e-12 | 2.03e-11 |
