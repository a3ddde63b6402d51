# cell8t: the dual-wordline 8T cell

`cell8t BLL BLR WL1 WL2 VDD VSS` (design/cell8t.sch). A read raises WL1 alone and touches Q only
through AR; a write raises WL1 and WL2 with BLL = D and BLR = not D. Its leakier state is Q = 0.
Every figure on this page comes from the schematic netlist (`make netlists`), with junction areas
as/ad = W x 0.34 um and ps/pd = 2 (W + 0.34 um) on every device.

## Sizes and why

| device | W/L (um) | between, gate | why |
|---|---|---|---|
| PL | 0.15/0.50 | Q-VDD, QB | The lv PMOS leaks 6x less at L = 0.5 than at 0.13 (ff 85 C: 0.12 against 0.71 nA at W = 0.15). It is also a weak pull-up, so AR+AW win a write of 0 |
| NL | 0.50/0.13 | Q-VSS, QB | Read stability: NL/AR = 2.5. The static read rise of Q is at most 151 mV (ff, 1.32 V, 85 C; limit 200). At 0.40 it was 182 mV |
| PR | 0.15/0.50 | QB-VDD, Q | Long for the same reason as PL. Weak, so the SW-SB stack wins a write of 1 (the harder write), which binds at sf, 0.95 V, 0 C |
| NR | 0.20/0.13 | QB-VSS, Q | Off with VDD across it when Q = 0. At L = 0.13 the lv NMOS leaks least at W = 0.2 um (0.43 nA, against 0.53 nA at 0.15 and at 0.30: narrow-width effect) |
| AR | 0.20/0.13 | BLL-Q, WL1 | The only read device on Q. Least-leaky width; off with VDD across it when Q = 0 |
| AW | 0.20/0.13 | BLL-Q, WL2 | Write-only, parallel to AR. Least-leaky width, for the same reason |
| SW | 0.30/0.13 | QB-X, WL2 | The write-only stack pulls QB down against PR when writing 1. Off in retention, with at most VDD/2 across the stack (0.1 nA) |
| SB | 0.30/0.13 | X-BLR, WL1 | As SW |

All NMOS are at the minimum length. The kit's lv NMOS threshold falls with length, so a longer
NMOS leaks more: 1.88 nA/um at L = 0.13 against 13 nA/um at L = 0.5 (ff, 1.32 V, 85 C). The lv
PMOS does the opposite, which is why both PMOS are long. doc/ioff.md has the sweep (`make ioff`).

## Figures

| figure | value | run |
|---|---|---|
| read SNM, nominal | 220.2 mV (lobe Q=0 220.2, lobe Q=1 380.8) | cell_margins, tt, 0.95 V, 27 C, no mismatch (`--samples 0`) |
| write margin, nominal | 314.0 mV (BLL trip 380.0, BLR trip 314.0: writing 1 binds) | same run |
| read SNM, worst of 40 | 186.0 mV (sample 17; 186.0-249.5, sigma 15.6) | cell_margins, tt, 0.95 V, `--samples 40` |
| write margin, worst of 40 | 265.8 mV (sample 16; 265.8-341.4, sigma 13.7) | same run |
| write of 1 (BLR trip), sf, 0.95 V, 0 C | 255.9 mV nominal; worst of 40: 207.8 mV (sigma 13.9) | cell_margins, sf, 0.95 V, 0 C, `make crossings-cell` and `--samples 40` |
| smallest read SNM of the crossings | 177.8 mV (fs, 0.95 V, 85 C) | `make crossings-cell`, nominal |
| smallest write margin of the crossings | 255.9 mV (sf, 0.95 V, 0 C) | same |
| static read rise of Q (BLL held at VDD) | 151.3 mV at ff, 1.32 V, 85 C (the worst); 63-98 mV at 0.95 V | butterfly of the same runs (Q at QB = VDD) |
| retention leakage, Q = 0 (leakier) | 1.54 nA at ff, 1.32 V, 85 C (budget 1.6 nA/cell); 28.5 pA at tt, 1.2 V, 27 C | `make ioff` (benches/ioff.sp) |
| retention leakage, Q = 1 | 1.15 nA at ff, 1.32 V, 85 C; 20.3 pA at tt, 1.2 V, 27 C | same |

Commands (from the project root, after `make netlists`), with a configuration
build/dev/cell/dev.toml that lists cell8t and the cell_margins command bench:

    signoff sim build/dev/cell/dev.toml cell_margins --corner tt --at vdd=0.95 --samples 0
    signoff sim build/dev/cell/dev.toml cell_margins --corner tt --at vdd=0.95 --samples 40 -j 2
    make crossings-cell      # sf, fs, ss, ff x 0.95/1.32 V x 0/85 C, nominal
    make ioff                # doc/ioff.md

Crossings (`make crossings-cell`, nominal, schematic; rsnm / wm in mV, binding trip in brackets):

| corner | 0.95 V 0 C | 0.95 V 85 C | 1.32 V 0 C | 1.32 V 85 C |
|---|---|---|---|---|
| sf | 249.4 / 255.9 (BLR) | 226.4 / 301.3 (BLR) | 304.8 / 498.0 (BLR) | 272.2 / 548.2 (BLR) |
| fs | 206.5 / 341.8 (BLR) | 177.8 / 389.7 (BLR) | 252.2 / 580.6 (BLR) | 212.1 / 640.9 (BLR) |
| ss | 250.1 / 258.0 (BLR) | 231.5 / 302.1 (BLR) | 318.3 / 497.1 (BLR) | 287.9 / 545.7 (BLR) |
| ff | 201.6 / 338.8 (BLR) | 170.2 / 388.6 (BLR) | 235.0 / 587.9 (BLR) | 193.5 / 657.2 (BLR) |

## How the margins are taken

The cell_margins bench is benches/cell_margins.py. The extraction is model/margins.py, tested in
tests/test_margins.py.

- **Read SNM.** The read condition is WL1 = VDD, WL2 = 0, BLL held at VDD and BLR at VDD/2. The
  loop is opened in a copy of the cell: both inverters' gates are brought out, and every device
  and junction is kept. One DC sweep drives both inputs and gives both transfer curves with their
  read loads. The margin is the side of the largest square in the smaller lobe, by Seevinck's
  45-degree construction. Lobe a is the state Q = 0, the one a read disturbs; it is the smaller
  lobe at every corner run.
- **Write trips.** Both wordlines are high. The state is set by .ic with the wordlines low, then
  the wordlines rise and one bitline ramps from VDD to 0 in 1 us. The trip is the bitline voltage
  where Q and QB cross. A transient passes the fold of the bistable curve without the Newton
  jumps of a DC sweep. A 4 us ramp read 2 mV higher, so the 1 us figure is slightly pessimistic.
- Each sample holds three cells with their own mismatch draws: the butterfly cell, the BLL-trip
  cell and the BLR-trip cell.

## Not done here

- The BLL/BLR drive in these benches is ideal DC/PWL. That is the static definition of the
  margins. Read disturbance with a real, discharging bitline is the column_read bench's job; the
  static rise above is an upper bound for it.
- Leakage with mismatch was not run. A spread in threshold raises the mean off-current of a large
  array a little above the nominal 1.54 nA/cell.
