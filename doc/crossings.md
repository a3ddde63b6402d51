# Crossings

Each block's shortest bench run once at the process crossings, on the schematic, by
`make crossings` (outside CI). Conditions: sf and fs at both supply ends and at 0 and 85 C;
slow-cold (ss, 0.95 V, 0 C); fast-hot at the low supply (ff, 85 C); and the passives at the
corner opposite the MOS (ss_rbcs: ss MOS with rhigh and MIM at bcs, 1.08 V / LOW 0.95 V, 0 C;
ff_rwcs: ff MOS with rhigh and MIM at wcs, 1.32 V / LOW 1.05 V, 85 C). The rows column holds
each figure that has a row of the specification or of the project to its limit.

## column_read

| condition | read right | disturb (mV, max 200) | margin reading 1 (mV) | margin reading 0 (mV) | dV_ref at SAE (mV) | SAE to OUT (ps) | rows |
|---|---|---|---|---|---|---|---|
| ff_rwcs, 0.95 V | 1 | 91.1 | 93.9 | 651.8 | 79.7 | 399 | met |
| ff_rwcs, 1.32 V | 1 | 141.3 | 137.2 | 1144.6 | 133.7 | 209 | met |
| ff, 0.95 V, 85.0 C | 1 | 90.9 | 92.2 | 683.3 | 77.0 | 396 | met |
| ff, 1.05 V, 85.0 C | 1 | 104.3 | 104.0 | 840.0 | 90.2 | 319 | met |
| fs, 0.95 V, 0.0 C | 1 | 77.0 | 93.5 | 633.0 | 73.8 | 582 | met |
| fs, 1.32 V, 0.0 C | 1 | 121.4 | 135.5 | 1178.8 | 121.3 | 244 | met |
| fs, 0.95 V, 85.0 C | 1 | 83.6 | 91.5 | 632.8 | 77.1 | 538 | met |
| fs, 1.32 V, 85.0 C | 1 | 129.9 | 134.1 | 1150.7 | 132.2 | 255 | met |
| sf, 0.95 V, 0.0 C | 1 | 65.5 | 90.5 | 441.9 | 68.2 | 582 | met |
| sf, 1.32 V, 0.0 C | 1 | 103.7 | 137.0 | 1139.1 | 112.3 | 242 | met |
| sf, 0.95 V, 85.0 C | 1 | 71.5 | 90.3 | 458.0 | 69.9 | 534 | met |
| sf, 1.32 V, 85.0 C | 1 | 111.5 | 135.3 | 1094.5 | 116.7 | 254 | met |
| ss_rbcs, 0.95 V | 1 | 65.9 | 86.8 | 403.7 | 64.2 | 817 | met |
| ss_rbcs, 1.32 V | 1 | 95.7 | 133.9 | 1130.9 | 108.3 | 296 | met |
| ss, 0.95 V, 0.0 C | 1 | 68.0 | 89.5 | 374.6 | 68.5 | 820 | met |

## blr_bias

| condition | divider (nA, max 200) | BLR_BIAS / VDD | settling (us) | rows |
|---|---|---|---|---|
| ff_rwcs | 74.7 | 0.620 | 5.61 | met |
| ff, 0.95 V, 85.0 C | 87.1 | 0.609 | 3.70 | met |
| ff, 1.05 V, 85.0 C | 96.6 | 0.608 | 3.60 | met |
| fs, 0.95 V, 0.0 C | 48.5 | 0.536 | 5.46 | met |
| fs, 1.32 V, 0.0 C | 70.5 | 0.560 | 5.30 | met |
| fs, 0.95 V, 85.0 C | 64.4 | 0.584 | 4.50 | met |
| fs, 1.32 V, 85.0 C | 91.1 | 0.595 | 4.43 | met |
| sf, 0.95 V, 0.0 C | 45.5 | 0.507 | 5.66 | met |
| sf, 1.32 V, 0.0 C | 67.5 | 0.538 | 5.40 | met |
| sf, 0.95 V, 85.0 C | 60.9 | 0.572 | 5.23 | met |
| sf, 1.32 V, 85.0 C | 87.5 | 0.581 | 4.70 | met |
| ss_rbcs | 68.2 | 0.502 | 4.29 | met |
| ss, 0.95 V, 0.0 C | 35.5 | 0.495 | 7.14 | met |

## rowdec_check

| condition | FAST right rows (of 5) | FAST timing fails | DWL against WL1 (ps) | FAST tap (ps) | LOW right rows (of 5) | LOW tap (ps) | WL in retention (mV) | rows |
|---|---|---|---|---|---|---|---|---|
| ff_rwcs | 5 | 0 | 8 | 226 | 5 | 1782 | 0.000324 | met |
| ff, 1.08 V, LOW 0.95 V, 85.0 C | 5 | 0 | 10 | 318 | 5 | 1958 | 0.000211 | met |
| fs, 1.08 V, 0.0 C | 5 | 0 | 13 | 398 | 5 | 2862 | 3.06e-05 | met |
| fs, 1.32 V, 0.0 C | 5 | 0 | 10 | 253 | 5 | 2862 | 3.91e-05 | met |
| fs, 1.08 V, 85.0 C | 5 | 0 | 14 | 395 | 5 | 2661 | 9.9e-05 | met |
| fs, 1.32 V, 85.0 C | 5 | 0 | 11 | 266 | 5 | 2661 | 0.000206 | met |
| sf, 1.08 V, 0.0 C | 5 | 0 | 10 | 398 | 5 | 3218 | 2.52e-05 | met |
| sf, 1.32 V, 0.0 C | 5 | 0 | 7 | 248 | 5 | 3218 | 2.66e-05 | met |
| sf, 1.08 V, 85.0 C | 5 | 0 | 10 | 392 | 5 | 2907 | 0.000184 | met |
| sf, 1.32 V, 85.0 C | 5 | 0 | 7 | 260 | 5 | 2907 | 0.000169 | met |
| ss_rbcs | 5 | 0 | 14 | 494 | 5 | 3948 | 6.42e-06 | met |

## wake

| condition | write and read right | t_wake (ns, max 150) | peak VDD current (mA, max 5) | rows |
|---|---|---|---|---|
| ff_rwcs | 1 | 48.9 | 1.53 | met |
| ff, 0.0 C | missing | missing | missing | missing |
| fs, 1.08 V, 0.0 C | missing | missing | missing | missing |
| fs, 1.32 V, 0.0 C | missing | missing | missing | missing |
| fs, 1.08 V, 85.0 C | missing | missing | missing | missing |
| fs, 1.32 V, 85.0 C | missing | missing | missing | missing |
| sf, 1.08 V, 0.0 C | missing | missing | missing | missing |
| sf, 1.32 V, 0.0 C | missing | missing | missing | missing |
| sf, 1.08 V, 85.0 C | missing | missing | missing | missing |
| sf, 1.32 V, 85.0 C | missing | missing | missing | missing |
| ss_rbcs | 1 | 53.9 | 0.98 | met |

## read_mc

| condition | right reads | margin reading 1 (mV) | margin reading 0 (mV) | swing reading 0 (mV) | dV_ref (mV) | tap (ps) | rows |
|---|---|---|---|---|---|---|---|
| fs, 0.0 C, LOW, sample=1 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=10 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=11 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=12 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=13 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=14 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=15 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=16 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=17 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=18 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=19 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=2 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=20 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=21 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=22 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=23 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=24 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=25 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=26 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=27 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=28 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=29 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=3 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=30 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=31 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=32 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=33 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=34 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=35 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=36 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=37 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=38 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=39 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=4 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=40 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=5 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=6 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=7 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=8 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=9 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=1 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=10 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=11 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=12 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=13 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=14 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=15 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=16 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=17 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=18 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=19 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=2 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=20 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=21 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=22 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=23 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=24 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=25 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=26 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=27 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=28 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=29 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=3 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=30 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=31 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=32 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=33 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=34 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=35 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=36 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=37 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=38 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=39 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=4 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=40 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=5 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=6 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=7 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=8 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=9 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=1 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=10 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=11 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=12 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=13 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=14 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=15 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=16 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=17 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=18 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=19 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=2 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=20 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=21 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=22 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=23 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=24 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=25 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=26 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=27 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=28 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=29 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=3 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=30 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=31 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=32 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=33 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=34 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=35 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=36 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=37 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=38 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=39 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=4 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=40 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=5 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=6 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=7 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=8 | missing | missing | missing | missing | missing | missing | missing |
| fs, 0.0 C, LOW, sample=9 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=1 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=10 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=11 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=12 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=13 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=14 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=15 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=16 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=17 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=18 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=19 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=2 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=20 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=21 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=22 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=23 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=24 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=25 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=26 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=27 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=28 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=29 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=3 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=30 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=31 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=32 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=33 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=34 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=35 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=36 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=37 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=38 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=39 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=4 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=40 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=5 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=6 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=7 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=8 | missing | missing | missing | missing | missing | missing | missing |
| fs, 85.0 C, LOW, sample=9 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=1 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=10 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=11 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=12 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=13 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=14 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=15 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=16 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=17 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=18 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=19 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=2 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=20 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=21 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=22 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=23 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=24 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=25 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=26 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=27 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=28 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=29 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=3 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=30 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=31 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=32 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=33 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=34 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=35 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=36 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=37 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=38 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=39 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=4 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=40 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=5 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=6 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=7 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=8 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=9 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=1 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=10 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=11 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=12 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=13 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=14 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=15 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=16 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=17 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=18 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=19 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=2 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=20 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=21 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=22 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=23 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=24 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=25 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=26 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=27 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=28 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=29 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=3 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=30 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=31 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=32 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=33 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=34 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=35 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=36 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=37 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=38 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=39 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=4 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=40 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=5 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=6 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=7 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=8 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=9 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=1 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=10 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=11 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=12 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=13 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=14 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=15 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=16 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=17 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=18 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=19 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=2 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=20 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=21 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=22 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=23 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=24 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=25 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=26 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=27 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=28 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=29 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=3 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=30 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=31 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=32 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=33 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=34 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=35 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=36 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=37 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=38 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=39 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=4 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=40 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=5 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=6 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=7 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=8 | missing | missing | missing | missing | missing | missing | missing |
| sf, 0.0 C, LOW, sample=9 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=1 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=10 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=11 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=12 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=13 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=14 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=15 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=16 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=17 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=18 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=19 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=2 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=20 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=21 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=22 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=23 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=24 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=25 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=26 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=27 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=28 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=29 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=3 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=30 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=31 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=32 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=33 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=34 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=35 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=36 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=37 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=38 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=39 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=4 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=40 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=5 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=6 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=7 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=8 | missing | missing | missing | missing | missing | missing | missing |
| sf, 85.0 C, LOW, sample=9 | missing | missing | missing | missing | missing | missing | missing |
