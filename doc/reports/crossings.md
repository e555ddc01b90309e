# Step attenuator at the crossing corners

## 1 Crossings

The locked corners pair slow transistors with high resistance and capacitance and fast transistors with low. The crossings below are run once outside CI on the extracted block with its sparam and supply benches. The first is the locked slow corner at -40 C, the second the locked fast corner at 85 C with VDD lowered to 1.62 V, and the others pair slow and fast transistors with the opposite passives at each temperature.

| Crossing | Transistors | VDD (V) | Temperature (C) | Res and cap |
|---|---|---:|---:|---|
| ss_m40c | ss | 1.8 | -40 | high |
| ff_85c_1v62 | ff | 1.62 | 85 | low |
| ss_low_m40c | ss | 1.8 | -40 | low |
| ss_low_27c | ss | 1.8 | 27 | low |
| ss_low_85c | ss | 1.8 | 85 | low |
| ff_high_m40c | ff | 1.8 | -40 | high |
| ff_high_27c | ff | 1.8 | 27 | high |
| ff_high_85c | ff | 1.8 | 85 | high |

## 2 Figures

The figures below come from `python -m fleck.studies.crossings step_attenuator --netlist build/extracted/step_attenuator.spice -o doc/reports/crossings.md --second-opinion ss_m40c sparam build/runs/crossings/signoff_ss_m40c/spec/sparam/ss_m40c --second-opinion ss_m40c supply build/runs/crossings/signoff_ss_m40c/spec/supply/ss_m40c --second-opinion ff_85c_1v62 sparam build/runs/crossings/signoff_ff_85c_1v62/spec/sparam/ff_85c_vdd_1.62 --second-opinion ff_85c_1v62 supply build/runs/crossings/signoff_ff_85c_1v62/spec/supply/ff_85c_vdd_1.62`, run on 2026-12-21 at commit 19fd14e. Each deck holds the bench's title line, the model lines of the crossing from the combined SKY130 library, the extracted block and the rest of the bench. Each bench runs in its own folder with one ngspice thread, and the figures are read by the post functions of the benches at 2.45 GHz. The 16 runs took 41 s with 2 ngspice processes at a time.

| Crossing | Step error (dB) | 0 dB loss (dB) | Return loss (dB) | Output return loss (dB) | Phase spread (deg) | scikit-rf delta (dB) | Static current (nA) | Rows failing |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| ss_m40c | 0.268 | 1.173 | 16.11 | 16.17 | 0.036 | 1.6e-06 | 0.0047 | none |
| ff_85c_1v62 | 0.254 | 1.308 | 15.98 | 16.02 | 1.148 | 1.3e-06 | 0.0150 | none |
| ss_low_m40c | 0.164 | 1.119 | 16.43 | 16.49 | 0.800 | 1.8e-06 | 0.0047 | none |
| ss_low_27c | 0.078 | 1.208 | 16.10 | 16.16 | 0.826 | 3.0e-06 | 0.0047 | none |
| ss_low_85c | 0.139 | 1.283 | 15.83 | 15.89 | 0.820 | 2.5e-06 | 0.0083 | none |
| ff_high_m40c | 0.398 | 1.053 | 16.83 | 16.89 | 0.235 | 1.3e-06 | 0.0047 | none |
| ff_high_27c | 0.240 | 1.165 | 16.40 | 16.46 | 0.283 | 1.1e-06 | 0.0047 | none |
| ff_high_85c | 0.028 | 1.339 | 15.75 | 15.80 | 0.405 | 1.1e-06 | 0.0157 | none |

## 3 Rows

The worst figure of each row over the crossings is listed below.

| Row | Limit | Worst | Crossing | Status |
|---|---|---:|---|---|
| step_error | at most 0.5 dB | 0.3977 dB | ff_high_m40c | holds |
| insertion_loss | at most 3 dB | 1.339 dB | ff_high_85c | holds |
| return_loss | at least 10 dB | 15.75 dB | ff_high_85c | holds |
| phase_difference | at most 8 deg | 1.148 deg | ff_85c_1v62 | holds |
| static_current | at most 100 nA | 0.01571 nA | ff_high_85c | holds |
| sparam_crosscheck | at most 0.05 dB | 2.973e-06 dB | ss_low_27c | holds |
| insertion_loss_stretch | at most 2 dB | 1.339 dB | ff_high_85c | holds (stretch) |
| output_return_loss | at least 10 dB | 15.8 dB | ff_high_85c | holds (stretch) |

Every binding row holds at every crossing.

## 4 Second opinion

The crossings ss_m40c and ff_85c_1v62 are locked corners, the second at another supply, so `signoff sim` can run them as well. Its run folders come from the commands below, and their outputs are read by the same post functions. Note that `signoff sim` extracts the block itself.

    signoff sim signoff/step_attenuator.toml sparam supply --corner ss_m40c --samples 0
    signoff sim signoff/step_attenuator.toml sparam supply --corner ff_85c --at vdd=1.62 --samples 0

The figures are compared below, and must agree within 0.01 in their units. They agree.

| Crossing | Figure | Fleck | signoff sim | Difference | Agrees |
|---|---|---:|---:|---:|---|
| ss_m40c | step_error_db | 0.268462 | 0.268459 | 2.9e-06 | yes |
| ss_m40c | insertion_loss_db | 1.17299 | 1.17298 | 1.2e-05 | yes |
| ss_m40c | return_loss_db | 16.1075 | 16.1075 | 5.2e-05 | yes |
| ss_m40c | output_return_loss_db | 16.1729 | 16.1729 | 8.0e-05 | yes |
| ss_m40c | phase_spread_deg | 0.0363857 | 0.0357098 | 6.8e-04 | yes |
| ss_m40c | skrf_delta_db | 1.63637e-06 | 2.10525e-06 | 4.7e-07 | yes |
| ss_m40c | idd_max_na | 0.00471249 | 0.00471249 | 0.0e+00 | yes |
| ff_85c_1v62 | step_error_db | 0.253726 | 0.253725 | 9.3e-07 | yes |
| ff_85c_1v62 | insertion_loss_db | 1.30751 | 1.3075 | 1.5e-05 | yes |
| ff_85c_1v62 | return_loss_db | 15.9766 | 15.9765 | 6.1e-05 | yes |
| ff_85c_1v62 | output_return_loss_db | 16.0249 | 16.0248 | 9.3e-05 | yes |
| ff_85c_1v62 | phase_spread_deg | 1.14808 | 1.14862 | 5.4e-04 | yes |
| ff_85c_1v62 | skrf_delta_db | 1.3059e-06 | 2.80606e-06 | 1.5e-06 | yes |
| ff_85c_1v62 | idd_max_na | 0.0150177 | 0.0150177 | 0.0e+00 | yes |

## 5 Not run

The compression bench and the mismatch samples are not run at the crossings.
