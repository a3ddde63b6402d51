# Read and leakage model

The model (model/, numpy and scipy) predicts two things from block simulations at a corner: the
bitline swing at sense enable, with the bit-error rate that follows from it, and the retention
leakage against temperature. model_agree holds the swing against the extracted slice in CI. The
bit-error rate down to 1e-12 and the leakage curve take too many runs for CI and are recorded by
`make model-records` into doc/runs/ and doc/img/.

## Bitline swing at sense enable (model/swing.py)

A read of 0 discharges the precharged BLL through the cell's read stack while the sense-enable
tap runs. WL1 and the dummy wordline rise together, so with t = 0 at WL1's rise

    C_BL dV/dt = -I_rd(V),   V(0) = V_pre,   swing = VDD - V(t_tap)

| parameter | meaning | block simulation (benches/model_agree/blocks.sp) |
|---|---|---|
| I_rd(V) | read current of one cell holding 0, WL1 at VDD | DC sweep of BLL on the cell8t schematic |
| t_tap | DWL (50%) to SAE (50%) | sae_delay driven from DWL through a kit buffer, refcol on DWL, SAE loaded by sixteen amplifiers and sixteen columns' SAE wire |
| C_BL | the whole BLL node, devices and wires | the extracted column with a constant 30 uA drawn from BLL, every wordline low |
| V_pre | BLL once the precharge is off (the gate edge lifts it about 10 mV) | the same run, before the current starts |

The spread of the swing follows from the spread of the read current. A cell with (1 + d) I_rd
follows the same path (1 + d) times faster, so to first order

    sigma_swing = t_tap I_rd(V(t_tap)) / C_BL x sigma_I/I

model_agree prints the sensitivity t_tap I_rd(V(t_tap)) / C_BL. sigma_I/I comes from 40
mismatch samples of benches/cell_iread.sp at the same corner and supply.

## Agreement with the extracted slice (model_agree)

benches/model_agree.py fits the parameters at the corner, then simulates the extracted column
reading 0 and reading 1 (benches/model_agree/slice.sp): WL1 and DWL from equal buffers, SAE from
the real tap, refcol on DBL with fifteen more amplifiers firing on it, as in column_read. It
prints the slice's swing, the model's swing and swing_err_pct = |model - slice| / slice for FAST
at vdd and LOW at vdd_low (row model_swing, at most 15%), and the levels that the bit-error rate
needs: dV_ref and the droop of BLL reading 1 at SAE, and the dips of BLL and DBL within 0.3 ns
after SAE as the sixteen amplifiers fire.

Figures from `make model-records` (its model_agree runs at tt, ss and ff; the same bench as CI):

| corner | mode | I_rd (uA) | C_BL (fF) | t_tap (ns) | slice swing (mV) | model swing (mV) | error |
|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | FAST | 64.7 | 37.8 | 0.296 | 453.0 | 473.1 | 4.43% |
| tt 1.0 V 27 C | LOW | 35.4 | 38.0 | 2.480 | 996.2 | 999.3 | 0.31% |
| ss 1.08 V 0 C | FAST | 35.7 | 37.9 | 0.468 | 387.5 | 411.1 | 6.08% |
| ss 0.95 V 0 C | LOW | 20.5 | 38.1 | 4.542 | 946.4 | 950.0 | 0.37% |
| ff 1.32 V 85 C | FAST | 94.0 | 37.6 | 0.217 | 496.5 | 504.3 | 1.56% |
| ff 1.05 V 85 C | LOW | 52.2 | 38.0 | 1.562 | 1041.7 | 1043.4 | 0.17% |

The model reads high in FAST because it starts the full read current at WL1's 50% point, while
the drawn wordline and the cell's node take part of the tap to get there. In LOW the tap is long
enough for BLL to empty at every corner, so the swing is the supply less the cell's residue and
the comparison says little about the dynamics.

![BLL swing at SAE against supply](img/swing_vs_vdd.png)

doc/runs/swing_vs_vdd.csv holds the points: the model and the extracted slice at tt over each
mode's supply range, and at ss and ff.

## Bit-error rate (model/ber.py)

The amplifier compares BLL with DBL, which sits dV_ref below VDD at SAE. Its offset v_os (the
IN - REF at which it turns to reading 1) has mean mu_os and spread sigma_os. A read of 0 fails
when the offset overturns swing - dV_ref, a read of 1 when it overturns dV_ref - droop:

    BER0 = Phi(-(mu_swing - dV_ref - k + mu_os) / sqrt(sigma_swing^2 + sigma_os^2))
    BER1 = Phi(-(dV_ref - droop - mu_os) / sigma_os)

k is the kick imbalance: all sixteen REF inputs sit on DBL and one IN on each BLL, so DBL dips by
k more than BLL as SAE rises (model_agree's dbl_dip1_mv less bll_dip1_mv). The decision is taken
while the kick lands, so k is charged in full to reading 0 and not credited to reading 1. A
mode's rate is the worse of BER0 and BER1, because a memory holds whatever its user writes.
Phi is evaluated through log_ndtr, so rates far below 1e-12 are computed without underflow.

Figures from `make model-records` (doc/runs/ber_points.csv): the model's swing and spread, dV_ref,
droop and kick from model_agree on the extracted column, sigma_I/I and the offset from 40 samples
each of the cell and amplifier schematics. Margins in mV.

| corner | mode | swing | sigma_I/I | sigma_swing | dV_ref | droop | kick | offset | margin 0 / 1 | BER |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.2 V | FAST | 473 | 5.3% | 24.1 | 98.9 | -17.9 | 75.4 | 4.5 +- 7.8 | 303 / 112 | 2.1e-33 (reading 0) |
| tt 1.0 V | LOW | 999 | 7.5% | 0.5 | 85.1 | -17.2 | 78.2 | 3.9 +- 6.8 | 840 / 98 | 1.9e-48 (reading 1) |
| ss 1.08 V | FAST | 411 | 7.5% | 29.8 | 84.6 | -19.7 | 76.5 | 3.8 +- 6.4 | 254 / 100 | 4.3e-17 (reading 0) |
| ss 0.95 V | LOW | 950 | 10.1% | 0.1 | 81.3 | -17.6 | 43.3 | 3.7 +- 5.9 | 829 / 95 | 4.3e-59 (reading 1) |
| ff 1.32 V | FAST | 504 | 3.9% | 19.1 | 125.0 | -8.8 | 102.5 | 5.0 +- 11.2 | 282 / 129 | 8.2e-31 (reading 1) |
| ff 1.05 V | LOW | 1043 | 5.6% | 2.6 | 90.3 | -12.7 | 85.5 | 4.2 +- 9.0 | 872 / 99 | 2.5e-28 (reading 1) |

The binding corner is ss in FAST, where the swing's spread (7.5% of the read current over a
0.47 ns tap) sets a rate of 4e-17 reading 0, and ff in LOW, where the offset's spread against
dV_ref sets 2.5e-28 reading 1. Both are below 1e-12. The droop is negative: BLL stands above VDD
at SAE, lifted by the precharge's release, and the fifteen unselected cells do not pull it down
within the tap.

![Bit-error rate against margin](img/ber.png)

## Retention leakage against temperature (model/leakage.py)

In retention the header has cut VDDP, and the macro draws its current from the always-on blocks,
each on its own supply: the sixteen columns, the reference column, the BLR bias, the retention
sequencer and the header's off-current. benches/leak_blocks.sp meters each one at 0, 27, 45, 65
and 85 C at ff 1.32 V, tt 1.2 V and ss 1.08 V, with the extracted column and the other blocks on
their schematics. The model interpolates each block log-linearly in temperature and sums the
blocks with their counts:

    ln I_b(T) = ln I_b(T_k) + (T - T_k) / (T_k+1 - T_k) x ln(I_b(T_k+1) / I_b(T_k))
    I(T) = sum_b n_b I_b(T)

A single exponential per block, I_b0 exp(T / T_b), is kept in doc/runs/leak_fit.csv as a
summary with its residual. It misses by up to a fifth, because ln I bends upward with T.

Figures from `make model-records` (doc/runs/leak_blocks.csv; extracted column, other blocks on
their schematics, VDDP at 0 V), in uA, beside the whole-macro figure of macro_ret in CI:

| corner | block | 0 C | 27 C | 45 C | 65 C | 85 C |
|---|---|---|---|---|---|---|
| ff 1.32 V | columns (16) | 0.0863 | 0.1382 | 0.2052 | 0.3419 | 0.5994 |
| ff 1.32 V | reference column | 0.0518 | 0.0718 | 0.0897 | 0.1158 | 0.1500 |
| ff 1.32 V | BLR bias | 0.1227 | 0.1326 | 0.1391 | 0.1461 | 0.1520 |
| ff 1.32 V | sequencer | 0.0088 | 0.0131 | 0.0186 | 0.0295 | 0.0497 |
| ff 1.32 V | header | 0.0008 | 0.0026 | 0.0056 | 0.0122 | 0.0256 |
| ff 1.32 V | **macro, model** | 0.2704 | 0.3583 | 0.4583 | 0.6455 | 0.9766 |
| tt 1.2 V | **macro, model** | 0.0987 | 0.1158 | 0.1333 | 0.1644 | 0.2198 |
| ss 1.08 V | **macro, model** | 0.0545 | 0.0606 | 0.0654 | 0.0720 | 0.0814 |

| point | model | macro_ret, extracted, CI of d6f4e9d | model / CI |
|---|---|---|---|
| ff 85 C | 0.9766 | 0.938 | 1.04 |
| tt 27 C | 0.1158 | 0.0999 | 1.16 |
| ss 0 C | 0.0545 | 0.0534 | 1.02 |

The blocks hold VDDP at 0 V. The macro lets it float (0.06 V at ff 85 C, 0.45 to 0.71 V at tt and
ss in macro_ret), and the columns and the reference column draw less as VDDP rises (most likely
the amplifiers' pair gates on BLL and DBL leaking into channels reset to VDDP), so the model is
an upper bound (signoff/pending: leak_vddp).

![Retention leakage against temperature](img/leak_vs_temp.png)

## Records

`make model-records` runs, outside CI and in about 30 minutes on three cores: model_agree at tt,
ss and ff and over each mode's supply at tt; cell_iread and sa_offset with 40 samples at each
corner's FAST and LOW supply; leak_blocks at three corners and five temperatures. It then writes
doc/runs/ber_points.csv, ber.csv, swing_vs_vdd.csv, leak_blocks.csv and leak_fit.csv, and the
plots ber.png, swing_vs_vdd.png and leak_vs_temp.png.

The tests (tests/test_swing.py, test_ber.py, test_leakage.py) check known answers, the worse of
two in both orders, and missing or garbled simulator output.
