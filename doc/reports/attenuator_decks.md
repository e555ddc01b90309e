# Sparam and compression decks of the step attenuator

## 1 Design

The step attenuator is signed off with three benches on its extracted layout, of which the sparam and compression benches take most of the time. Both decks are rendered by `fleck render-benches` from the block's design input and their templates, and both were cut down so that the specification part of the sign-off fits the budget of CI.

1. The sparam deck sweeps 2.40, 2.45 and 2.50 GHz in place of 60 points from 0.05 to 3 GHz. In each of the four states it still runs one .sp analysis and two AC analyses, one port driven at a time. The three points are the band of the detector's input network, whose sizing interpolates the attenuator between them.
2. The phase figure phase_spread_deg is the largest magnitude of the difference of the S21 phase at 2.45 GHz between any two states, taken within -180 to 180 deg. It no longer unwraps the phase along a sweep from low frequency.
3. The compression deck runs six transients, at -10, 0, +4, +7, +9 and +10 dBm available, in place of 21 in 1 dB steps. The gain at -10 dBm stays the small-signal reference, and +10 dBm stays the top of the sweep. In the full sweep at tt 27 C of Section 3, the gain had fallen 0.004 dB below the reference at 0 dBm, 0.009 dB at +4 dBm and 0.040 dB at +7 dBm, and then 0.092, 0.195 and 0.340 dB at +8, +9 and +10 dBm. The powers therefore follow the gain closely from +7 dBm, where it starts to fall. The deck compared below also ran +8 dBm, which was then dropped for the CI budget (CI budget on two cores); the other powers and their gains are unchanged. The post script interpolates the 1 dB point linearly between the powers on either side, whatever their spacing.
4. The wide sweep moved to `make datasheet`, which renders a second sparam deck from the same template with the sweep of the design input's plot table (60 points from 0.05 to 3 GHz), runs it at tt 27 C with `signoff sim` and draws the S21 and S11 plots from it. The sign-off does not run this deck.

## 2 Runs

Each deck was run once as committed before the change (commit eb6556b) and once as rendered after it, on the same extracted layout in build/gds. The new decks are the ones that commit fd87d97 holds. The commands were the following, with build/venv/bin first on PATH, the old decks in benches/ for the first set, and OUT a scratch folder outside the project.

```
taskset -c 6 /usr/bin/time -v signoff sim signoff/step_attenuator.toml sparam --corner tt_27c -j 1 --samples 0 --out OUT/old_sparam_tt
taskset -c 6 /usr/bin/time -v signoff sim signoff/step_attenuator.toml sparam --corner ff_85c -j 1 --samples 0 --out OUT/old_sparam_ff
taskset -c 5 /usr/bin/time -v signoff sim signoff/step_attenuator.toml compression --corner tt_27c -j 1 --out OUT/old_compression
```

The new set used the same commands with new_ in place of old_ in the output folders. The ngspice time of each bench was then taken by running `/usr/bin/time ngspice -b run.sp` alone, on one core, in a copy of each run folder. The sparam bench ran at ff 85 C as well as at tt 27 C, because ff 85 C gives the largest phase difference of the nine corners.

## 3 Time

The CPU seconds (user and system) of one run of each bench are listed below. The ngspice column is the simulation alone. The signoff sim column adds the extraction of the layout and the post script.

| Bench | Corner | ngspice, old (s) | ngspice, new (s) | signoff sim, old (s) | signoff sim, new (s) |
|---|---|---:|---:|---:|---:|
| sparam | tt 27 C | 12.4 | 6.9 | 22.5 | 16.1 |
| sparam | ff 85 C | 14.6 | 6.4 | 18.8 | 15.2 |
| compression | tt 27 C | 73.3 | 24.8 | 108.2 | 43.6 |

The sparam run of three points still takes between 6 and 7 s of ngspice time for its four states of three analyses each. The specification part runs the sparam bench at nine corners and on 30 mismatch samples, and the compression bench at nine corners. At the times above, a run of that part saves about 5 to 8 s on each of the 39 sparam runs and about 48 s on each of the nine compression runs, about 660 CPU s in all, and each planted fault that fails a specification row saves its share again.

## 4 Figures

The figures of the old and new decks are listed below, each from the post script of its own run (`python3 -m fleck.spice.post`). The old sparam runs took phase_spread_deg with the post script of commit eb6556b, which unwrapped the phase from 0.05 GHz, and the new ones with the wrapped difference at 2.45 GHz.

| Figure | tt 27 C, old | tt 27 C, new | ff 85 C, old | ff 85 C, new | Unit |
|---|---:|---:|---:|---:|---|
| step_error_db | 0.0988418 | 0.0988418 | 0.174444 | 0.174444 | dB |
| insertion_loss_db | 1.19497 | 1.19497 | 1.26751 | 1.26751 | dB |
| return_loss_db | 16.208 | 16.208 | 16.1333 | 16.1333 | dB |
| output_return_loss_db | 16.2676 | 16.2676 | 16.1836 | 16.1836 | dB |
| phase_spread_deg | 0.483222 | 0.483222 | 1.09821 | 1.09821 | deg |
| skrf_delta_db | 2.32433e-06 | 2.32433e-06 | 9.18576e-07 | 9.18576e-07 | dB |

Every figure agrees to all printed digits, well within 0.01 dB and 0.1 deg. The Touchstone points at 2.40, 2.45 and 2.50 GHz of the four states at ff 85 C are the same bytes in both runs, because an AC analysis solves each frequency on its own about the same operating point.

The gain of the compression bench at tt 27 C at each power of the new deck is listed below, with the gain of the old deck at the same power.

| Available power (dBm) | Gain, old (dB) | Gain, new (dB) |
|---:|---:|---:|
| -10 | -1.198191 | -1.198191 |
| 0 | -1.201779 | -1.201779 |
| +4 | -1.207026 | -1.207026 |
| +7 | -1.237796 | -1.237796 |
| +8 | -1.290599 | -1.290599 |
| +9 | -1.393281 | -1.393281 |
| +10 | -1.538012 | -1.538012 |

The gains agree to the sixth decimal, because each power is a transient of its own from the operating point. Both decks give input_p1db_dbm = +10 dBm, the top of the sweep, which stays a lower bound.

## 5 Specification run

The specification part was run with the new decks by `signoff run signoff/step_attenuator.toml --only spec -j 3` at commit fd87d97, with build/venv/bin first on PATH, on three cores and on the layouts that `make build` drew into build/gds. It passed all nine items in 341 s and took 532 CPU s, extraction included, against the budget of 900 CPU s. The worst figure of each row is listed below.

| Row | Limit | Worst | Where |
|---|---|---:|---|
| step_error | at most 0.5 dB | 0.30335 dB | ff_m40c |
| step_error_mismatch | at most 0.5 dB | 0.12835 dB | tt_27c sample 11 |
| insertion_loss | at most 3 dB | 1.3547 dB | ss_85c |
| return_loss | at least 10 dB | 15.47 dB | ss_85c |
| phase_difference | at most 8 deg | 1.0982 deg | ff_85c |
| static_current | at most 100 nA | 0.01571 nA | ff_85c |
| area | at most 20000 um2 | 6095 um2 | the bounding box of step_attenuator |
| sparam_crosscheck | at most 0.05 dB | 2.6972e-06 dB | ss_27c |
| insertion_loss_stretch | at most 2 dB | 1.3547 dB | ss_85c |
| input_p1db | at least 0 dBm | 10 dBm | tt_27c |
| output_return_loss | at least 10 dB | 15.527 dB | ss_85c |

`make build` on the sources of that commit rebuilt the network record, the detector record, the switch and gm/ID tables, the schematics, the views and the benches byte for byte as committed. The input network is sized from the Touchstone points at 2.40, 2.45 and 2.50 GHz, which both decks hold with the same values. `make veriloga` and `make datasheet-check` passed on this run, the former with its two listed misses.

## 6 Whole sign-off run

The whole configuration was then run by `signoff run signoff/step_attenuator.toml -j 3` at commit 0e3253d, in the same way. Its verdict was SIGNOFF OPEN, with every check passed but the faults, of which five of seven were caught. The two that were not, half_series_w and short_rs_layout_step, are listed misses of the pending list. The specification rows gave the worst figures of the table of Section 5 once more. The run took 5 min 8 s on three cores and 694 CPU s, planted faults included.

## 7 Not run

The new decks were compared with the old ones only at the corners named above. The other corners, the mismatch samples and the planted faults ran with the new decks alone. `make mc300` was not run. Its reader was checked instead on runs of four and two mismatch samples.
