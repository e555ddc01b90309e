# Detect bench at a fraction of its time points

## 1 Design

The detect bench gives the conversion of the envelope detector, the settled change of OUT for a -40 dBm tone at 2.45 GHz from a 50 ohm source through the board's input network (Fleck architecture, Section 5.4). OUT is held by a 1 ohm resistor and a voltage source at its quiescent voltage, the carrier runs at 0 and at 180 degrees, and the holding current is averaged over the ninth period of the carrier after eight periods of settling. The mean of the two phases cancels the linear feedthrough of the input device. OUT is then held a second time at the change that this current and the AC resistance of OUT predict, and the conversion is the offset at which the net holding current with the carrier falls to zero between the two holds.

The bench sets its tolerances and its step in the deck. It runs at a fixed step of a 100th of a period with reltol 1e-4, vntol 1e-9, abstol 1e-13 and chgtol 1e-18. Each hold runs three times: at that step and tolerance, at half the step, and with reltol ten times tighter. The post script gives the conversion of the first run and fails when either of the others moves it by more than 2%. The noise bench repeats only the first run before its noise analysis, because the detect bench makes the two checks at every corner.

Two corrections enter the held current. The average is the trapezoidal integral of the holding current over the window (`meas tran ... integ`), the rule that the integrator itself uses. And the gate's mean over the window still lies a few microvolts below its bias, because RB1 returns the charge that the gate capacitance takes at the carrier's start with a time constant of about 300 periods. That offset times gm of the input device, read at the hold, is added to the held current, and the post script fails when the correction exceeds 10% of the rectified current.

## 2 Changes and the faults that they mend

The bench before this change ran three steps (a 500th, a 1000th and a 2000th of a period) at the ngspice defaults, averaged with `meas avg` over two periods, and extrapolated each halving. The long transient of Detect bench conversion from a long transient found four faults in it. The following table lists each with its mend.

| Fault | Mend | Figure after the mend |
|---|---|---|
| The bench ran at the ngspice default tolerances | reltol 1e-4, vntol 1e-9, abstol 1e-13 and chgtol 1e-18 in the deck, and every run repeated with reltol 1e-5 | largest move of the conversion with reltol 1e-5: 0.28% to 0.41% at the nine corners |
| The gate's mean lay 21.9 uV below its bias in the window | gm times the gate's offset added to the held current | the offset is 8.0 uV as the mean of the two phases (22.7 uV at 0 degrees and -6.7 uV at 180 degrees), 2.44 pA at tt 27 C; the 21.9 uV of the long transient was the 0 degree phase alone |
| The bench read 1.76% below the long transient at tt 27 C | the two mends above and the trapezoidal average | -1.06% on the same schematic (Section 4) |
| OUT's time constant was 6.09 us with 238.5 fF at 10 Hz, not about 3 us and 120 fF | the sizing's own capacitance of OUT is now the measured 138.5 fF beside the 100 fF load | the sizing estimates 31.2 kHz at ss -40 C, and the baseband bench gives 28.8 kHz there; with the old 20 fF the estimate was 60.2 kHz |

The step error that the old bench extrapolated away was mostly an error of `meas avg`. In the run of Section 3 at a 500th of a period with reltol 1e-5 it reported its window as ending at 3.674106 ns where 3.67347 ns was asked for, so that it took in part of a step of the large RF current of the hold. The trapezoidal integral over the same window moves little from a 100th to a 2000th of a period (Section 3). The output strings RO and RR are now two devices of 1260 um each rather than 26 segments of 100 um (Output resistors drawn as serpentines), which removes most of the model evaluations at each time point.

## 3 Step and tolerance at tt 27 C

The following table gives the mean held current of the two phases at the first hold, without the gate's correction, for the committed schematic at tt 27 C. Each row is one deck of two transients of 10 periods with OUT held at its quiescent voltage by 1 ohm, run with ngspice 45 in the hsa compatibility mode that signoff uses, and the window is the ninth period.

| Step | reltol | Trapezoidal average (pA) | meas avg (pA) |
|---|---|---:|---:|
| T/100 | 1e-3 (default) | 414.94 | 312.11 |
| T/100 | 1e-4 | 361.47 | 265.13 |
| T/200 | 1e-4 | 362.25 | 305.84 |
| T/500 | 1e-4 | 367.14 | 345.00 |
| T/100 | 1e-5 | 360.32 | 226.32 |
| T/500 | 1e-5 | 361.98 | 338.58 |
| T/1000 | 1e-5 | 362.07 | 350.54 |
| T/2000 | 1e-5 | 364.45 | 358.82 |

At the default tolerances the trapezoidal average is 15% high, and at reltol 1e-4 and 1e-5 it lies between 360.3 and 367.1 pA from a 100th to a 2000th of a period, within 1.9% of each other. `meas avg` moves by 37% over the same steps. In trial runs without the hsa mode, reltol 1e-6 stopped on a step too small at the start of some transients, and where it ran it moved the held current by about 4% from its value at reltol 1e-4 and 1e-5. The bench's base tolerance is therefore 1e-4 and its tighter run 1e-5. A hold of 1 mohm, the old bench's, made one tightened run at ff 27 C stop on a step too small, because a conductance of 1000 S leaves a rounding error in the solution near abstol. With a hold of 1 ohm the run completes, and the conversion at ff 27 C moves by less than 0.01% between holds of 1 mohm, 1 ohm and 10 ohm.

## 4 Against the long transient and the quasi-static average

The long transient ran on the schematic of commit 7584d26, whose strings were 26 segments. The rebuilt bench was run on that schematic at tt 27 C, and the following table compares it with the long transient's 9.155 mV.

| Source | Change of OUT (mV) | Against the long transient |
|---|---:|---:|
| Long transient, extrapolated in the step | 9.155 | |
| Old bench (three steps at the defaults) | 8.994 | -1.76% |
| Rebuilt bench, first run | 9.058 | -1.06% |
| Rebuilt bench, half the step | 9.070 | -0.94% |
| Rebuilt bench, reltol 1e-5 | 9.023 | -1.44% |

The review of the rebuilt bench (Design review of the first release plan findings, Section 9) found that the long transient of commit 7584d26 was not converged in reltol, and that going from reltol 1e-5 to 1e-6 lowers a free-running figure by 0.5% at tt 27 C and 1.3% at ff 85 C. Its free-running runs of the committed schematic at reltol 1e-6 give the following comparison.

| Corner | Bench (mV) | Free-running, reltol 1e-6 (mV) | Bench against free-running |
|---|---:|---:|---:|
| tt 27 C | 8.873 | 8.916 | -0.5% |
| ff 85 C | 6.014 | 6.055 to 6.059 | -0.7% |

The bench reads low by about 0.3% because the bias of the input device is still settling in its window, over more than a thousand periods, which none of its checks can see.

On the committed schematic at tt 27 C the bench gives a rectified current of 363.91 pA with the gate's correction, and the quasi-static average of a DC sweep of the input device at the same bias and amplitude (`make quasistatic`) gives 365.29 pA, -0.4% apart.

## 5 Figures at the nine corners

The following table gives the conversion, the largest move of the two checks and the sensitivity of the noise bench on the committed schematic. They come from `signoff run signoff/envelope_detector.toml` on this machine at commit 9a14f24, and every run's largest move came from the tighter reltol.

| Corner | Conversion (mV) | Largest move of the checks | Sensitivity (dBm) |
|---|---:|---:|---:|
| tt 27 C | 8.873 | 0.315% | -45.84 |
| tt -40 C | 10.978 | 0.284% | -47.81 |
| tt 85 C | 7.678 | 0.335% | -44.41 |
| ss -40 C | 13.537 | 0.277% | -48.48 |
| ss 27 C | 10.861 | 0.342% | -46.50 |
| ss 85 C | 9.338 | 0.406% | -45.08 |
| ff -40 C | 8.445 | 0.306% | -46.95 |
| ff 27 C | 6.891 | 0.340% | -44.98 |
| ff 85 C | 6.014 | 0.362% | -43.57 |

The stretch row sensitivity (at most -45 dBm) is missed at tt 85 C, ff 27 C and ff 85 C. ff 27 C misses it by 0.02 dB and met it before the change (-45.02 dBm in the CI run of commit 38c2247). The lowest conversion of the 30 mismatch samples is 6.851 mV (sample 20 at tt 27 C).

## 6 Cost

The following table gives the CPU time of one run of each bench at tt 27 C, ngspice alone, on this machine with one thread a run.

| Bench | Before (CPU s) | After (CPU s) |
|---|---:|---:|
| detect | 313 | 5.4 |
| noise | 312 | 2.8 |

The figures before are those of the benches of commit 7584d26 on their schematic at tt 27 C, run once each with `ngspice -b run.sp` in the run folders of `signoff sim` on a machine shared with other runs. The figures after are the committed benches on the committed schematic, run the same way.

The rebuilt bench runs about 14,800 time points in 12 transients, against 110,000 in 8 before, and each time point costs less because the strings are four devices instead of 52.

## 7 Not run

The long transient of fleck.detector.long_transient was not run again on the committed schematic. The free-running comparison on it is the reviewer's, at two corners and for 1 us. At reltol 1e-5 the figure drifts away from its converged value below a 1000th of a period (7.56 mV at a 3000th at ff 85 C against 6.03 mV), so the tightened run checks the tolerance at the bench's step and does not prove convergence at any step. No run was made on mismatch samples outside signoff's rows or on an extracted netlist, because the detector has no layout yet.
