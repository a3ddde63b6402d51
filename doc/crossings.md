# Crossings

Each block's shortest bench run once at the process crossings by `make crossings` (outside
CI), with the drawn column's extraction wherever a bench holds the column and the other
blocks on their schematics. Conditions: sf and fs at both supply ends and at 0 and 85 C;
slow-cold (ss, 0.95 V, 0 C); fast-hot at the low supply (ff, 85 C); and the passives at the
corner opposite the MOS (ss_rbcs: ss MOS with rhigh and MIM at bcs, 1.08 V / LOW 0.95 V, 0 C;
ff_rwcs: ff MOS with rhigh and MIM at wcs, 1.32 V / LOW 1.05 V, 85 C). The rows column holds
each figure that has a row of the specification or of the project to its limit.

## column_read

| condition | read right | disturb (mV, max 200) | margin reading 1 (mV) | margin reading 0 (mV) | dV_ref at SAE (mV) | SAE to OUT (ps) | rows |
|---|---|---|---|---|---|---|---|
| ff_rwcs, 0.95 V | 1 | 88.6 | 96.9 | 491.4 | 80.1 | 509 | met |
| ff_rwcs, 1.32 V | 1 | 138.0 | 143.0 | 1017.2 | 130.7 | 267 | met |
| ff, 0.95 V, 85.0 C | 1 | 88.6 | 94.4 | 493.8 | 77.5 | 517 | met |
| ff, 1.05 V, 85.0 C | 1 | 101.8 | 106.7 | 644.8 | 90.2 | 416 | met |
| fs, 0.95 V, 0.0 C | 1 | 74.3 | 99.2 | 460.3 | 75.1 | 723 | met |
| fs, 1.32 V, 0.0 C | 1 | 118.3 | 138.8 | 1060.1 | 120.5 | 308 | met |
| fs, 0.95 V, 85.0 C | 1 | 80.4 | 98.6 | 462.9 | 77.9 | 684 | met |
| fs, 1.32 V, 85.0 C | 1 | 126.7 | 141.3 | 995.8 | 129.7 | 328 | met |
| sf, 0.95 V, 0.0 C | 1 | 70.8 | 92.0 | 301.7 | 70.3 | 735 | met |
| sf, 1.32 V, 0.0 C | 1 | 101.1 | 136.8 | 936.4 | 112.6 | 307 | met |
| sf, 0.95 V, 85.0 C | 1 | 70.6 | 92.6 | 315.2 | 71.8 | 689 | met |
| sf, 1.32 V, 85.0 C | 1 | 108.6 | 137.5 | 866.9 | 116.2 | 327 | met |
| ss_rbcs, 0.95 V | 1 | 68.7 | 102.5 | 283.4 | 66.7 | 1011 | met |
| ss_rbcs, 1.32 V | 1 | 93.5 | 133.9 | 878.9 | 109.3 | 377 | met |
| ss, 0.95 V, 0.0 C | 1 | 69.0 | 106.3 | 278.3 | 70.7 | 990 | met |

## blr_bias

| condition | divider (nA, max 200) | BLR_BIAS / VDD | settling (us) | rows |
|---|---|---|---|---|
| ff_rwcs | 74.7 | 0.620 | 5.77 | met |
| ff, 0.95 V, 85.0 C | 87.1 | 0.609 | 3.99 | met |
| ff, 1.05 V, 85.0 C | 96.6 | 0.608 | 3.82 | met |
| fs, 0.95 V, 0.0 C | 48.5 | 0.537 | 5.70 | met |
| fs, 1.32 V, 0.0 C | 70.5 | 0.560 | 5.43 | met |
| fs, 0.95 V, 85.0 C | 64.4 | 0.584 | 4.66 | met |
| fs, 1.32 V, 85.0 C | 91.1 | 0.595 | 4.52 | met |
| sf, 0.95 V, 0.0 C | 45.5 | 0.507 | 5.96 | met |
| sf, 1.32 V, 0.0 C | 67.5 | 0.538 | 5.56 | met |
| sf, 0.95 V, 85.0 C | 60.9 | 0.572 | 5.60 | met |
| sf, 1.32 V, 85.0 C | 87.5 | 0.581 | 4.87 | met |
| ss_rbcs | 68.2 | 0.502 | 4.53 | met |
| ss, 0.95 V, 0.0 C | 35.5 | 0.495 | 7.44 | met |

## rowdec_check

| condition | FAST right rows (of 5) | FAST timing fails | DWL against WL1 (ps) | FAST tap (ps) | LOW right rows (of 5) | LOW tap (ps) | WL in retention (mV) | rows |
|---|---|---|---|---|---|---|---|---|
| ff_rwcs | 5 | 0 | 10 | 242 | 5 | 1833 | 0.000324 | met |
| ff, 1.08 V, LOW 0.95 V, 85.0 C | 5 | 0 | 12 | 335 | 5 | 2009 | 0.000211 | met |
| fs, 1.08 V, 0.0 C | 5 | 0 | 17 | 430 | 5 | 2955 | 3.24e-05 | met |
| fs, 1.32 V, 0.0 C | 5 | 0 | 12 | 272 | 5 | 2955 | 3.91e-05 | met |
| fs, 1.08 V, 85.0 C | 5 | 0 | 18 | 424 | 5 | 2746 | 9.9e-05 | met |
| fs, 1.32 V, 85.0 C | 5 | 0 | 13 | 285 | 5 | 2746 | 0.000206 | met |
| sf, 1.08 V, 0.0 C | 5 | 0 | 12 | 423 | 5 | 3294 | 2.6e-05 | met |
| sf, 1.32 V, 0.0 C | 5 | 0 | 9 | 265 | 5 | 3294 | 2.66e-05 | met |
| sf, 1.08 V, 85.0 C | 5 | 0 | 12 | 417 | 5 | 2977 | 0.000184 | met |
| sf, 1.32 V, 85.0 C | 5 | 0 | 10 | 277 | 5 | 2977 | 0.000169 | met |
| ss_rbcs | 5 | 0 | 17 | 527 | 5 | 4054 | 6.59e-06 | met |

## wake

| condition | write and read right | t_wake (ns, max 150) | peak VDD current (mA, max 5) | rows |
|---|---|---|---|---|
| ff_rwcs | 1 | 48.9 | 1.52 | met |
| ff, 0.0 C | 1 | 30.0 | 2.21 | met |
| fs, 1.08 V, 0.0 C | 1 | 46.0 | 1.09 | met |
| fs, 1.32 V, 0.0 C | 1 | 37.4 | 1.84 | met |
| fs, 1.08 V, 85.0 C | 1 | 61.1 | 0.89 | met |
| fs, 1.32 V, 85.0 C | 1 | 50.5 | 1.44 | met |
| sf, 1.08 V, 0.0 C | 1 | 49.3 | 1.14 | met |
| sf, 1.32 V, 0.0 C | 1 | 39.3 | 1.89 | met |
| sf, 1.08 V, 85.0 C | 1 | 63.8 | 0.92 | met |
| sf, 1.32 V, 85.0 C | 1 | 51.9 | 1.45 | met |
| ss_rbcs | 0 | missing | missing | missing |

## read_mc

| condition | right reads | margin reading 1 (mV) | margin reading 0 (mV) | swing reading 0 (mV) | dV_ref (mV) | tap (ps) | rows |
|---|---|---|---|---|---|---|---|
| fs, 0.0 C, LOW (40 samples) | 1 to 1 | 74.6 to 75.8 | 1005.7 to 1031.4 | 940 to 946 | 57.7 to 58.5 | 2665 to 2929 | met |
| fs, 0.0 C, FAST (40 samples) | 1 to 1 | 85.7 to 87.4 | 341.8 to 470.4 | 405 to 535 | 67.8 to 68.9 | 342 to 363 | met |
| sf, 0.0 C, LOW (40 samples) | 1 to 1 | 75.1 to 76.1 | 1001.8 to 1039.3 | 934 to 945 | 57.3 to 57.9 | 2986 to 3342 | met |
| sf, 0.0 C, FAST (40 samples) | 1 to 1 | 85.3 to 87.1 | 238.1 to 354.2 | 302 to 419 | 65.6 to 66.8 | 340 to 364 | met |
