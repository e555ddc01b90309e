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

The figures below come from `python -m fleck.studies.crossings envelope_detector -o doc/reports/detector_crossings.md --second-opinion ss_m40c bias build/runs/detector_crossings/signoff_ss_m40c/spec/bias/ss_m40c --second-opinion ss_m40c detect build/runs/detector_crossings/signoff_ss_m40c/spec/detect/ss_m40c --second-opinion ff_85c_1v62 bias build/runs/detector_crossings/signoff_ff_85c_1v62/spec/bias/ff_85c_vdd_1.62 --second-opinion ff_85c_1v62 detect build/runs/detector_crossings/signoff_ff_85c_1v62/spec/detect/ff_85c_vdd_1.62`, run on 2026-12-21 at commit e26f701. Each deck holds the bench's title line, the model lines of the crossing from the combined SKY130 library, the schematic of the detector and the rest of the bench. Each bench runs in its own folder with one ngspice thread. The bias figures are the values that the bias bench prints, and the detect figures come from the post arithmetic of the detect bench. The rectified current is that of OUT held at its quiescent level, and the conversion is the change of OUT at which the net holding current with the carrier falls to zero between the two holds of the bench. The post arithmetic fails a run whose conversion moves by more than 2% when the step is halved or reltol tightened tenfold, or whose net current at the second hold exceeds 25% of that at the first. The gate amplitude is the mean of the two carrier phases at the bench's step. The 16 runs took 32 s with 2 ngspice processes at a time.

| Crossing | Supply current (nA) | OUT level (V) | Nominal offset (mV) | Conversion (mV) | Rectified current (pA) | Largest move of the checks (%) | Gate amplitude (mV) | Rows failing |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| ss_m40c | 26.973 | 0.7961 | 2.2e-07 | 10.953 | 679.07 | 0.417 | 14.831 | none |
| ff_85c_1v62 | 28.019 | 0.9110 | 8.1e-07 | 3.099 | 240.84 | 0.641 | 13.159 | none |
| ss_low_m40c | 26.973 | 0.7961 | 5.5e-07 | 6.207 | 495.51 | 0.404 | 12.687 | none |
| ss_low_27c | 27.806 | 0.9483 | 5.3e-07 | 4.158 | 324.45 | 0.722 | 12.907 | none |
| ss_low_85c | 28.369 | 1.0686 | 6.1e-07 | 3.099 | 241.30 | 0.989 | 13.127 | none |
| ff_high_m40c | 27.330 | 0.8168 | 2.3e-07 | 11.130 | 691.71 | 0.402 | 14.860 | none |
| ff_high_27c | 28.147 | 0.9692 | 6.2e-07 | 7.412 | 450.72 | 0.615 | 15.102 | none |
| ff_high_85c | 28.722 | 1.0896 | 3.3e-07 | 5.511 | 333.58 | 0.806 | 15.324 | none |

The offset is that of the nominal devices. Its row holds the offset of 30 mismatch samples, which are not run here, so the offset is printed and not held to a limit.

## 3 Rows

The worst figure of each row over the crossings is listed below. For the output level, which has two limits, the worst figure is the one nearest to either limit.

| Row | Limit | Worst | Crossing | Status |
|---|---|---:|---|---|
| supply_current | at most 40 nA | 28.72 nA | ff_high_85c | holds |
| output_level | 0.3 to 1.5 V | 1.09 V | ff_high_85c | holds |
| conversion | at least 2 mV | 3.099 mV | ff_85c_1v62 | holds |

Every binding row holds at every crossing.

## 4 Second opinion

The crossings ss_m40c and ff_85c_1v62 are locked corners, the second at another supply, so `signoff sim` can run them on the schematic as well. Its run folders come from the commands below, each run with build/venv/bin first on PATH, and their logs are read by the same functions.

    signoff sim signoff/envelope_detector.toml bias detect --schematic --corner ss_m40c --samples 0
    signoff sim signoff/envelope_detector.toml bias detect --schematic --corner ff_85c --at vdd=1.62 --samples 0

The figures are compared below, and must agree within 1% of the figure of `signoff sim`. The largest move of the checks is a difference of two runs and is not compared. They agree.

| Crossing | Figure | Fleck | signoff sim | Difference (%) | Agrees |
|---|---|---:|---:|---:|---|
| ss_m40c | idd_na | 26.9729 | 26.9729 | 0 | yes |
| ss_m40c | vout_dc_v | 0.796116 | 0.796116 | 0 | yes |
| ss_m40c | offset_mv | 2.16786e-07 | 2.16786e-07 | 0 | yes |
| ss_m40c | dv_out_mv | 10.9533 | 10.9533 | 0 | yes |
| ss_m40c | rectified_pa | 679.068 | 679.068 | 0 | yes |
| ss_m40c | gate_mv | 14.8314 | 14.8314 | 0 | yes |
| ff_85c_1v62 | idd_na | 28.0186 | 28.0186 | 0 | yes |
| ff_85c_1v62 | vout_dc_v | 0.910967 | 0.910967 | 0 | yes |
| ff_85c_1v62 | offset_mv | 8.09795e-07 | 8.09795e-07 | 0 | yes |
| ff_85c_1v62 | dv_out_mv | 3.09893 | 3.09893 | 0 | yes |
| ff_85c_1v62 | rectified_pa | 240.844 | 240.844 | 0 | yes |
| ff_85c_1v62 | gate_mv | 13.159 | 13.159 | 0 | yes |

## 5 Not run

The baseband and noise benches and the mismatch samples are not run at the crossings, so the offset_mismatch, conversion_mismatch, bandwidth and sensitivity rows are not checked here. The detector has no layout, so no extracted parasitics are included.
