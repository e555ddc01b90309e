# Envelope detector at the crossing corners

## 1 Crossings

The locked corners pair slow transistors with high resistance and capacitance and fast transistors with low. The detector has no layout yet, so the crossings below are run once outside CI on its schematic with the bias and detect benches. The first is the locked slow corner at -40 C, the second the locked fast corner at 85 C with VDD lowered to 1.62 V, and the others pair slow and fast transistors with the opposite passives at each temperature. IBIAS is 10 nA at every crossing.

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

The figures below come from `python -m fleck.studies.crossings envelope_detector -o doc/reports/detector_crossings.md --second-opinion ss_m40c bias build/runs/detector_crossings/signoff_ss_m40c/spec/bias/ss_m40c --second-opinion ss_m40c detect build/runs/detector_crossings/signoff_ss_m40c/spec/detect/ss_m40c --second-opinion ff_85c_1v62 bias build/runs/detector_crossings/signoff_ff_85c_1v62/spec/bias/ff_85c_vdd_1.62 --second-opinion ff_85c_1v62 detect build/runs/detector_crossings/signoff_ff_85c_1v62/spec/detect/ff_85c_vdd_1.62`, run on 2026-12-21 at commit 734cf77. Each deck holds the bench's title line, the model lines of the crossing from the combined SKY130 library, the schematic of the detector and the rest of the bench. Each bench runs in its own folder with one ngspice thread. The bias figures are the values that the bias bench prints, and the detect figures come from the post arithmetic of the detect bench. The rectified current is that of OUT held at its quiescent level, and the conversion is the change of OUT at which the net holding current with the carrier falls to zero between the two holds of the bench. The post arithmetic fails a run whose conversion moves by more than 2% when the step is halved or reltol tightened tenfold, or whose net current at the second hold exceeds 25% of that at the first. The gate amplitude is the mean of the two carrier phases at the bench's step. The 16 runs took 35 s with 2 ngspice processes at a time.

| Crossing | Supply current (nA) | OUT level (V) | Nominal offset (mV) | Conversion (mV) | Rectified current (pA) | Largest move of the checks (%) | Gate amplitude (mV) | Rows failing |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| ss_m40c | 24.061 | 1.0185 | 2.2e-07 | 13.537 | 571.85 | 0.277 | 14.205 | none |
| ff_85c_1v62 | 31.255 | 0.6308 | 6.6e-08 | 5.528 | 231.51 | 0.383 | 12.578 | none |
| ss_low_m40c | 24.030 | 1.0213 | 2.2e-07 | 8.060 | 415.64 | 0.321 | 12.138 | none |
| ss_low_27c | 28.783 | 0.8549 | 8.9e-08 | 6.551 | 298.54 | 0.360 | 12.340 | none |
| ss_low_85c | 32.604 | 0.7100 | 1.1e-07 | 5.704 | 236.95 | 0.382 | 12.542 | none |
| ff_high_m40c | 25.437 | 0.9519 | 2.7e-07 | 14.180 | 594.73 | 0.290 | 14.234 | none |
| ff_high_27c | 30.425 | 0.7903 | 1.1e-07 | 11.413 | 425.98 | 0.353 | 14.435 | none |
| ff_high_85c | 34.474 | 0.6493 | 4.7e-08 | 9.833 | 337.06 | 0.379 | 14.636 | none |

The offset is that of the nominal devices. Its row holds the offset of 30 mismatch samples, which are not run here, so the offset is printed and not held to a limit.

## 3 Rows

The worst figure of each row over the crossings is listed below. For the output level, which has two limits, the worst figure is the one nearest to either limit.

| Row | Limit | Worst | Crossing | Status |
|---|---|---:|---|---|
| supply_current | at most 40 nA | 34.47 nA | ff_high_85c | holds |
| output_level | 0.3 to 1.5 V | 0.6308 V | ff_85c_1v62 | holds |
| conversion | at least 2 mV | 5.528 mV | ff_85c_1v62 | holds |

Every binding row holds at every crossing.

## 4 Second opinion

The crossings ss_m40c and ff_85c_1v62 are locked corners, the second at another supply, so `signoff sim` can run them on the schematic as well. Its run folders come from the commands below, each run with build/venv/bin first on PATH, and their logs are read by the same functions.

    signoff sim signoff/envelope_detector.toml bias detect --schematic --corner ss_m40c --samples 0
    signoff sim signoff/envelope_detector.toml bias detect --schematic --corner ff_85c --at vdd=1.62 --samples 0

The figures are compared below, and must agree within 1% of the figure of `signoff sim`. The largest move of the checks is a difference of two runs and is not compared. They agree.

| Crossing | Figure | Fleck | signoff sim | Difference (%) | Agrees |
|---|---|---:|---:|---:|---|
| ss_m40c | idd_na | 24.0615 | 24.0615 | 0 | yes |
| ss_m40c | vout_dc_v | 1.01848 | 1.01848 | 0 | yes |
| ss_m40c | offset_mv | 2.15225e-07 | 2.15225e-07 | 0 | yes |
| ss_m40c | dv_out_mv | 13.5368 | 13.5368 | 0 | yes |
| ss_m40c | rectified_pa | 571.847 | 571.847 | 0 | yes |
| ss_m40c | gate_mv | 14.2047 | 14.2047 | 0 | yes |
| ff_85c_1v62 | idd_na | 31.2554 | 31.2554 | 0 | yes |
| ff_85c_1v62 | vout_dc_v | 0.630788 | 0.630788 | 0 | yes |
| ff_85c_1v62 | offset_mv | 6.57185e-08 | 6.57185e-08 | 0 | yes |
| ff_85c_1v62 | dv_out_mv | 5.52762 | 5.52762 | 0 | yes |
| ff_85c_1v62 | rectified_pa | 231.515 | 231.515 | 0 | yes |
| ff_85c_1v62 | gate_mv | 12.5781 | 12.5781 | 0 | yes |

## 5 Not run

The baseband and noise benches and the mismatch samples are not run at the crossings, so the offset_mismatch, conversion_mismatch, bandwidth and sensitivity rows are not checked here. The detector has no layout, so no extracted parasitics are included.
