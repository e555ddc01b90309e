# Detect bench conversion from a long transient

## 1 Design of the run

The detect bench (Fleck architecture, Section 5.4) holds OUT at its quiescent voltage and averages the holding current over a few carrier periods. This report takes a third look at the same conversion with OUT free, as the receiver uses it. The circuit is the bench's own: the envelope_detector schematic, the input network driven from a 50 ohm source of -40 dBm available power at 2.45 GHz, and 100 fF on OUT and on REF, with the hold left open. It is rendered from the design records with the bench's template and runs at tt 27 C with the model lines of the combined SKY130 library.

The figure compared is the 9.230 mV of the detect bench's run at tt 27 C with OUT held once, at its quiescent voltage. The bench has since gained a second hold at the predicted change, for the reason that Section 6 measures. That version was not run by the commands of Section 2, and Section 7 gives its figure from one run outside them.

OUT settles to within 1% of its change in about 38 us (Section 3), which is 93,871 carrier periods. At the 200 steps per period of the finer run below, and at its measured rate of 3.2 ms per step, a transient from the quiescent point would take about 17 h. Instead, each carrier run starts with OUT at the voltage where the detect bench predicts that it settles, set by an .ic line. The operating point is solved with OUT held there, so REF, IBIAS, NB and the gate start where they sit with OUT at that voltage. OUT is released at t = 0 as the carrier starts. If the prediction were exact, the mean of OUT over each period would stay where it started, and its drift measures the error of the prediction.

The drift is read against the response of OUT itself. A run without the carrier, released from the same preset, gives the normalised response s(t), which rises from 0 to 1 as OUT returns to its quiescent voltage. The rectified current acts on OUT as a current step at t = 0, so with the carrier the period means follow V(t) = V0 + (Vf - V0) s(t), where V0 is the preset and Vf the settled voltage. The start of the carrier also leaves a small charge on OUT, whose decay follows the slope s'(t). The period means from 0.3 us to the end of the run are fitted to b s(t) + c s'(t) by least squares, and the settled change is the quiescent voltage less V0 + b. The window starts after the gate has returned close to its bias (Section 6).

Each carrier run uses a fixed step, a 100th of a period in one run and a 200th in the other. Their settled changes are extrapolated in the step as the bench does, to twice the finer less the coarser. The runs tighten the Newton tolerances of ngspice, for the reason given in Section 4.

## 2 Runs

The figures come from the commands below, run from the repository with the project's Python. A run with --resume runs only the decks that have not finished, and reuses the finished runs after checking that their decks are unchanged. The AC deck was run again each time it gained figures.

| Date | Command | Decks run |
|---|---|---|
| 2026-12-21 | `python -m fleck.detector.long_transient --bench-post build/det_detect/spec/detect/tt_27c/post.log --quasistatic-pa 365.3` | ac, carrier_200, carrier_100, release, check_default_100, check_default_200, check_reltol_1e-4_100 |
| 2026-12-21 | `python -m fleck.detector.long_transient --bench-post build/det_detect/spec/detect/tt_27c/post.log --quasistatic-pa 365.3 --resume` | ac, held, held_preset |
| 2026-12-21 | `python -m fleck.detector.long_transient --bench-post build/det_detect/spec/detect/tt_27c/post.log --quasistatic-pa 365.3 --resume` | ac |

This page was written by `python -m fleck.detector.long_transient --bench-post build/det_detect/spec/detect/tt_27c/post.log --quasistatic-pa 365.3 --resume --two-hold-post build/runs/long_transient_explore/bench_now/post.log`, which ran no deck. Each deck runs in its own folder with one ngspice thread, and two decks run at a time. The following table lists the decks and their run times, taken on a machine shared with other work.

| Deck | Content | Run time (s) |
|---|---|---:|
| ac | operating point, AC at 10 Hz and 100 MHz, OUT held at the preset | 1 |
| release | no carrier, OUT released from the preset, 40 us at steps of at most 2 ns | 50 |
| carrier_100 | carrier, 2450 periods (1.000 us) at T/100 | 827 |
| carrier_200 | carrier, 2450 periods (1.000 us) at T/200 | 1585 |
| check_default_100 | carrier, 122 periods at T/100, ngspice defaults | 35 |
| check_default_200 | carrier, 122 periods at T/200, ngspice defaults | 71 |
| check_reltol_1e-4_100 | carrier, 122 periods at T/100, reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-16 | 43 |
| held | the deck of the detect bench's run at tt 27 C, with the tolerances of the long runs | 219 |
| held_preset | the same with the hold at the preset | 223 |
| total | | 3056 (50.9 min) |

T is the carrier period, 408.16 ps. Every deck except the tolerance checks sets `.options reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18`. The source amplitude is 6.3246 mV, the open-circuit value for -40 dBm into 50 ohm. The two carrier runs took 40.2 min of ngspice time, against the 40 min that the run was planned for, and the other decks 10.7 min.

## 3 Output node

OUT sits at 0.817756 V without the carrier. The preset is 0.808526 V, 9.230 mV below it, which is the detect bench's dv_out_mv. The AC run gives 25.535 Mohm at 10 Hz. The capacitance of OUT, Im(Y)/omega, is 238.5 fF at 10 Hz and 106.9 fF at 100 MHz, as expected where the capacitance of the RO string and of the nodes behind it (IBIAS, REF) counts in full only at low frequency. OUT is therefore not a single pole. The low-frequency product R C is 6.09 us.

The following table gives the release's s(t) against a single exponential with that time constant.

| t (us) | s(t), release | 1 - exp(-t/RC) |
|---:|---:|---:|
| 0.1 | 0.0322 | 0.0163 |
| 0.3 | 0.0876 | 0.0481 |
| 0.5 | 0.1368 | 0.0788 |
| 1 | 0.2423 | 0.1514 |
| 2 | 0.3971 | 0.2799 |
| 5 | 0.6314 | 0.5600 |
| 10 | 0.8019 | 0.8064 |
| 20 | 0.9325 | 0.9625 |
| 40 | 0.9916 | 0.9986 |

Early on s(t) rises faster than the exponential, and late it settles more slowly, with 9.6 us between 20 and 40 us. The fit therefore uses the measured s(t), and a fit to the exponential is given only for comparison.

With OUT held at the preset and no carrier, the hold draws 359.02 pA from OUT. The chord resistance of OUT between its quiescent voltage and the preset is therefore 25.707 Mohm, +0.67% from the small-signal value. A current at OUT moves it by that chord resistance, not by the small-signal one.

## 4 Newton tolerances

At the ngspice defaults (reltol 1e-3, vntol 1 uV), a carrier run with OUT free drifts by far more than the conversion explains. The tolerance checks run the carrier for 122 periods from the same preset. The following table gives the change of the period means of OUT and of the gate G1 from period 10 to the last, with the same periods of the two long runs as the tightest set.

| Tolerances | Step | Drift of OUT (mV) | Drift of G1 (mV) |
|---|---|---:|---:|
| ngspice defaults | T/100 | -0.5589 | 0.3444 |
| ngspice defaults | T/200 | -0.3986 | 0.2468 |
| reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-16 | T/100 | -0.0074 | 0.0087 |
| reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18 | T/100 | 0.0017 | 0.0032 |
| reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18 | T/200 | 0.0014 | 0.0034 |

At the defaults the gate's mean rises and OUT falls, and halving the step does not halve either drift. The gate is a high-impedance node, fed through RB1 from NB, where a small DC error current left by the Newton solutions would move the bias, and the input device would turn that into a current at OUT. Tighter tolerances remove the drift, which supports that reading, and with reltol 1e-5 it falls to a few microvolts. In trial runs of the carrier deck at T/100, made before the commands above and not part of them, reltol 3e-6 cut the step at irregular times, and 1e-6 stopped at the start with a timestep too small.

The detect bench itself runs at the defaults. The deck of its run at tt 27 C was run again with the tolerances above, and the following table compares the rectified current of each step, the mean holding current at 0 and 180 degrees less the current without the carrier.

| Tolerances | T/500 (pA) | T/1000 (pA) | T/2000 (pA) | Extrapolated, coarser pair (pA) | Extrapolated, finer pair (pA) |
|---|---:|---:|---:|---:|---:|
| ngspice defaults (the bench's run) | 929.89 | 645.86 | 503.65 | 361.84 | 361.44 |
| reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18 | 352.15 | 357.45 | 360.38 | 362.75 | 363.32 |

With the tighter tolerances each step reads much closer to the extrapolation, and the extrapolated current moves by +0.52%. The bench's step error at the defaults is thus mostly the tolerance error, which happened to go as the step in the held runs.

## 5 Settled change

The following table gives the fit of each run. The drift is the change of the period mean of OUT over the run, b the settled change from the preset, and the residual the rms of the period means about the fit.

| Step | Drift over the run (mV) | b (mV) | Residual (uV) | Settled change (mV) | Settled change, exponential fit (mV) |
|---|---:|---:|---:|---:|---:|
| T/100 | 0.0410 | 0.1281 | 0.27 | 9.1015 | 9.0567 |
| T/200 | 0.0350 | 0.1014 | 0.31 | 9.1281 | 9.0980 |

Halving the step moves the settled change by 0.29%, within the bench's limit of 2%. Twice the finer less the coarser gives 9.1548 mV. That extrapolation assumes that the step error of the settled change goes as the step, and that OUT responds linearly over the fraction of a millivolt that it moves during the runs. If the error went as the square of the step, as the trapezoidal rule gives on smooth waveforms, the extrapolation would be 9.1370 mV.

The start of the fit window moves the result as the following table shows. An early start takes in more of the gate's return to its bias, which s'(t) describes only roughly.

| Window from (us) | T/100 (mV) | T/200 (mV) | Extrapolated (mV) |
|---:|---:|---:|---:|
| 0.1 | 9.0946 | 9.1202 | 9.1458 |
| 0.2 | 9.0983 | 9.1245 | 9.1507 |
| 0.3 | 9.1015 | 9.1281 | 9.1548 |
| 0.5 | 9.1066 | 9.1339 | 9.1613 |

In the run at T/200, the fit leaves c = 58.0 mV ns, which is 15.0 uV at 0.3 us. Over the last period the gate's mean lies -0.13 uV from NB's, and NB lies 0.66 uV from its value at t = 0.

## 6 Held bench at the preset

The bench's run takes the rectified current with OUT at its quiescent voltage. With OUT held at the preset, the operating point of the AC deck puts NB 1.229 mV lower, because IBIAS, where the RO string ends, follows OUT. The input device M1, which carries 11.61 nA with 0.307 uS at the quiescent point, then carries less bias current, about 3.2% less in weak inversion, and its rectified current falls with it. The held bench was therefore run a second time with its hold at the preset, again with the tighter tolerances and at all three steps.

The following table gives the two held runs, extrapolated from the two finer steps. The net holding current is the holding current with the carrier, positive where OUT, released, would fall below the hold.

| Hold | Holding current without the carrier (pA) | Rectified current (pA) | Net holding current (pA) |
|---|---:|---:|---:|
| quiescent voltage | 0.11 | 363.32 | 363.43 |
| preset, 9.2296 mV below | -359.02 | 352.02 | -7.01 |

At the preset the carrier adds 3.1% less current than at the quiescent voltage. Taken as linear between the two holds, the net holding current falls to zero 9.0550 mV below the quiescent voltage, which is where OUT settles in the held view.

The held bench averages periods 8 to 10 after the carrier starts. Over those periods the mean of the gate lies 21.92 uV (T/100) and 21.92 uV (T/200) below NB, and in the finer run it stays within 1 uV of NB only from period 285 (0.12 us) on. An offset that does not move with the step belongs to the circuit, not to the integration. A likely cause is the charge that the gate's nonlinear capacitance takes from the gate node when the carrier starts, which RB1 returns from NB, but these runs do not separate it. At the gm of M1 it takes 6.7 pA off the current that the held bench reads. With that current added at both holds, an estimate that neglects the small change of gm between them, the zero crossing moves to 9.2228 mV.

## 7 Comparison

The following table compares the long transient with the detect bench, the held bench at the tighter tolerances, and the quasi-static figure of the second opinion (Section 7.4). A current taken at the quiescent voltage is converted with the 25.535 Mohm of the AC run, as the detect bench does.

| Source | Change of OUT (mV) | Against the long transient |
|---|---:|---:|
| Long transient, extrapolated | 9.155 | |
| Long transient, T/200 | 9.128 | -0.29% |
| Long transient, extrapolated for an error as the square of the step | 9.137 | -0.19% |
| Detect bench, one hold, dv_out_mv (361.4 pA) | 9.230 | +0.82% |
| Detect bench, two holds, dv_out_mv | 8.994 | -1.76% |
| Quasi-static average (365.3 pA) | 9.328 | +1.89% |
| Held bench at the quiescent voltage, tighter tolerances (363.3 pA) | 9.277 | +1.34% |
| Held bench at both holds, zero crossing | 9.055 | -1.09% |
| The same with the gate's offset added (estimate) | 9.223 | +0.74% |

The long transient gives 9.155 mV. The detect bench's 9.230 mV lies +0.82% from it and the quasi-static 9.328 mV +1.89%. Both have the sense of the long transient and lie within 1.9% of it, far inside the factor of 2 that a second opinion must catch. The runs above separate three effects that the bench's one-hold figure leaves out: the fall of the rectified current as OUT settles (3.1%), the chord resistance of OUT (+0.67% against the small-signal value), and the gate's offset in the bench's window (6.7 pA, 1.9%). They partly cancel. The held estimate that takes all three lies +0.74% from the long transient, and these runs do not explain the rest. The spread of the long transient over its fit windows and its two extrapolations is 0.024 mV.

The bench with its second hold was run once at tt 27 C outside the commands of Section 2, from its committed deck with the model lines of that corner and at the ngspice defaults, and read by its post script. It gives 8.994 mV, -1.76% from the long transient. Its two holds take the first two effects into account but not the gate's offset in its window, which lowers the current at both holds.

## 8 Assumptions

The result rests on the following assumptions:

1. The carrier acts on the slow nodes as a current step at OUT, so the release's s(t) describes the drift. An effect of the carrier on another slow node (NB, IBIAS) that does not pass through OUT would take another shape.
2. OUT responds linearly between the preset and the settled voltage, which lie 0.075 mV apart.
3. The gate's return to its bias and the charge that the carrier's start leaves on OUT follow s'(t) from 0.3 us on. Section 5 gives the effect of the window's start.
4. The step error of the settled change goes as the step, as the bench assumes for its held current. Section 5 also gives the figure for an error that goes as its square.
5. The tolerances of Section 4 leave no drift that matters.

## 9 Not run

The carrier runs were not continued to full settling, and the carrier ran only at 0 degrees, so its linear feedthrough at the start is fitted, not cancelled. Only tt 27 C on the schematic was run, with no other corner, extracted netlist or mismatch sample. The quasi-static sweep was not run again, and its figure is that of its own run. The detect bench's one-hold run was not repeated at the ngspice defaults, and its figures at the defaults are read from the log of its earlier run at tt 27 C. No run checks the linear extrapolation in the step with a third step.
