# CI budget on two cores

## 1 Design

CI must end within 60 minutes on a machine of two cores, with every block in it (Fleck architecture, Section 9). Section 9 gives each part of a CI run a share of 5100 CPU s, of which the parts built so far hold 3500: pytest 600, the build 600, the step attenuator's sign-off with its faults 900 and the envelope detector's 1400. The fine stage (700), the reflective load (400) and the attenuator of 0 to 11 dB (500) are not built yet. A part's CPU time is the user and system time of its processes and all their children, and on two cores its wall time is about half of it.

`.ci/run` prints the wall and CPU time of its installation, of `make build` and of the whole of `make test`, and `make test` prints them for pytest, each `signoff run` and each check of the project's own. This page gives those figures for two runs and compares each part with its share. Section 6 gives a third run, made after a planted fault changed, Section 7 a fourth, made after the package was divided, and Section 8 a fifth, made after the detector was resized for its mismatch.

## 2 Runs

The figures come from two runs of CI, at commits 0b0c44d and 026864c, each made on this machine in a fresh clone with an empty HOME and pinned to two cores:

    git clone -q main ci-check && cd ci-check
    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

Both exited 0, with pytest passing 1065 cases and both configurations ending in SIGNOFF OPEN, as their pending rows allow. Between the two commits only comments and documents changed, and the design input of the detector lost two limits that its post script did not read. In the first run the other six cores of the machine ran other work at times. In the second they were idle, but the CPU time of the sign-off runs came out higher, so the two runs show how far one figure moves from run to run.

## 3 Parts

The following table gives each part of the two runs against its share.

| Part | Wall at 0b0c44d (s) | CPU at 0b0c44d (s) | Wall at 026864c (s) | CPU at 026864c (s) | Share (CPU s) |
|---|---:|---:|---:|---:|---:|
| Installation (venv and pip) | 64.0 | 62.4 | 41.1 | 39.6 | part of the whole |
| Build (`make build`) | 270.1 | 441.1 | 233.3 | 384.3 | 600 |
| pytest | 217.7 | 317.6 | 244.2 | 370.4 | 600 |
| `signoff run signoff/envelope_detector.toml` | 126.7 | 247.7 | 207.8 | 407.5 | 1400 |
| `signoff run signoff/step_attenuator.toml` | 387.2 | 712.8 | 467.5 | 850.6 | 900 |
| Guard rings, Verilog-A, quasi-static and datasheet checks | 4.1 | 4.5 | 3.4 | 3.7 | part of the whole |
| Whole of `.ci/run` | 1070.2 | 1786.5 | 1198.2 | 2056.5 | 5100 |

Each part is within its share in both runs. The built parts take 1719 and 2013 CPU s of their 3500, and the whole run is 18 and 20 minutes of the 60. The step attenuator has the least margin, 5% in the second run, and its compression bench is the largest item in it (Section 4).

signoff times each group of checks in wall seconds. The following table gives the groups of the two configurations in the second run.

| Configuration | lock | drc | lvs | pex | lef | rebuilt | spec | faults |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| envelope_detector | 0.1 | n/a | n/a | n/a | n/a | n/a | 206.3 | n/a |
| step_attenuator | 0.0 | 18.1 | 5.2 | 24.9 | 1.0 | 1.0 | 326.3 | 139.6 |

The envelope detector has no layout yet, so it has no checks of a layout and no faults.

## 4 Cost of each bench

The following table gives the CPU seconds of one run of each bench at tt 27 C, ngspice alone with one thread, before and after the changes of Section 5. The figures after are the median of three runs of the decks of the run at 0b0c44d, each in a copy of its run folder. The figures before come from Detect bench at a fraction of its time points, Section 6, and from Sparam and compression decks of the step attenuator, Section 3. The post scripts add about 1.3 CPU s to a sparam run and less to the others.

| Bench | Runs in CI | Before (CPU s) | After (CPU s) |
|---|---|---:|---:|
| sparam | 9 corners, 30 samples and the step and loss faults | 12.4 | 3.7 |
| supply | 9 corners | 5.2 | 5.2 |
| compression | 9 corners | 73.3 | 31.2 |
| bias | 9 corners and 30 samples | 0.5 | 0.5 |
| baseband | 9 corners and 30 samples | 0.6 | 0.6 |
| detect | 9 corners and 30 samples | 313 | 5.5 |
| noise | 9 corners | 312 | 2.2 |

Every bench is now under the target of 30 CPU s a run of Section 9 but the compression bench, which misses it by about 1 CPU s, and whose nine runs take about 280 CPU s. A largest step of a 20th of a period instead of a 25th moved its gains by less than 0.001 dB at tt 27 C and ss 85 C, but saved only 5% of its time in a run of `signoff sim` at those two corners, so the step was kept. The supply, bias and baseband benches did not change.

## 5 What was cut

Each cut keeps the checks that it touches. The following list gives each with the figure that holds it.

1. **Detector output strings.** RO and RR are two devices of 1260 um each instead of 26 segments of 100 um, so each time point evaluates 4 instances of the kit's xhigh_po model instead of 52 (Output resistors drawn as serpentines).
2. **Detect and noise benches.** The detect bench runs about 14,800 time points instead of 110,000, with explicit tolerances and a step and tolerance check on every run. The noise bench repeats only the first of its three runs, which the detect bench checks at the same corner. On the schematic of commit 7584d26 the rebuilt bench gives 9.058 mV against 8.994 mV from the old bench and 9.155 mV from the long transient (Detect bench at a fraction of its time points, Section 4).
3. **Sparam deck.** It sweeps 2.40, 2.45 and 2.50 GHz instead of 60 points from 0.05 to 3 GHz, and the phase difference is the wrapped difference at 2.45 GHz. At tt 27 C and ff 85 C every figure is the same to its last printed digit as from the old deck. The wide sweep of the datasheet's plots runs in `make datasheet`, outside CI.
4. **Compression deck.** It runs six powers (-10, 0, +4, +7, +9 and +10 dBm) instead of 21. At tt 27 C the gain at each of them is the same as from the old deck to the sixth decimal, and input_p1db_dbm is +10 dBm, a lower bound, in both.
5. **Width search of the stage.** The search of `make build` ends at 200 um instead of 320 um. It picks the same 160 um and writes the same record, but for the number of points that it tried (15 instead of 51). This took the sizing of the stage from 567 to 385 CPU s.
6. **pytest.** The loop test of the 4 dB case ran the sizing that every `make build` runs, whose record signoff's rebuilt check holds. It now reads the committed record instead. The 2 dB and 6 dB cases search up to 120 and 200 um instead of 320 um and pick the same widths (60 and 150 um) with the same loop results. The 2 dB case went from 292 to 63 CPU s. The 6 dB case took 277 CPU s with the old bound and 129 CPU s with a bound of 160 um, and its bound of 200 um leaves margin above the 150 um that it picks.

Before the last three cuts, a run of CI at commit b5a6fe4 in the same way took 1636 s and 2823 CPU s. Its build took 684 CPU s, over its share of 600, and its pytest 754 CPU s, over its share of 600, while the step attenuator took 895 CPU s.

## 6 Run after the Rs short was moved

The short_rs_layout patch now draws its short in the block's top cell over the first stage, so that the layout of short_rs_layout_step extracts and its step row runs at the nine corners, where signoff had refused the layout before. The Verilog-A characterisation reads the Y parameters in both states, and `make build` extracts the stage once as a target of its own. A run of CI at commit 3bcad16, made in the same way as those of Section 2, exited 0 with pytest passing 1107 cases. The following table gives its parts.

| Part | Wall (s) | CPU (s) | Share (CPU s) |
|---|---:|---:|---:|
| Installation (venv and pip) | 58.6 | 56.3 | part of the whole |
| Build (`make build`) | 313.2 | 514.6 | 600 |
| pytest | 274.5 | 404.6 | 600 |
| `signoff run signoff/envelope_detector.toml` | 201.7 | 396.9 | 1400 |
| `signoff run signoff/step_attenuator.toml` | 496.3 | 941.4 | 900 |
| Whole of `.ci/run` | 1348.1 | 2317.9 | 5100 |

The step attenuator's sign-off is 41 CPU s (5%) over its share. The fault short_rs_layout_step now draws, extracts and runs the sparam bench at the nine corners, about 75 s of wall time from its build to its last run, where before it stopped at the extraction. Its faults group took 154 s of wall time against 140 s at 026864c, and its spec group 340 s against 326 s. The whole run is 22 minutes of the 60 and 2318 CPU s of the 5100.

## 7 Run after the package was divided

The package was divided by block, the two crossings modules became one, and tests of the package rule, the shared readers, the crossings and the long transient's report were added, 110 cases in all against the 1103 of b4d1181. No circuit, bench or sizing changed. A run of CI at commit a9d4e75, made in the same way as those of Section 2, exited 0 with pytest passing 1213 cases. Its sign-off reports are the same, item by item and figure by figure, as those of the same kind of run at b4d1181, the commit before the division. The following table gives its parts.

| Part | Wall (s) | CPU (s) | Share (CPU s) |
|---|---:|---:|---:|
| Installation (venv and pip) | 61.2 | 59.8 | part of the whole |
| Build (`make build`) | 280.7 | 457.9 | 600 |
| pytest | 245.0 | 356.9 | 600 |
| `signoff run signoff/envelope_detector.toml` | 176.2 | 345.8 | 1400 |
| `signoff run signoff/step_attenuator.toml` | 461.5 | 870.7 | 900 |
| Guard rings, Verilog-A, quasi-static and datasheet checks | 3.4 | 3.7 | part of the whole |
| Whole of `.ci/run` | 1228.1 | 2094.9 | 5100 |

Each part is within its share. The step attenuator's sign-off is 29 CPU s (3%) under its share, where it was 41 CPU s over in the run of Section 6 with the same benches, which shows how far its figure moves from run to run. The whole run is 21 minutes of the 60.

## 8 Run after the detector was resized

The detector's output strings now return to the gate of its PMOS mirror, and its sizing runs an operating point of the drawn schematic at tt 27 C and ff 85 C in each round and AC runs at ss -40 C and ss 85 C. The sign-off of the detector gained the row supply_current_mismatch, which reads the bias bench's 30 samples that the offset row runs already, so it adds no bench run. pytest gained 66 cases, five of which run ngspice. A run of CI at commit b2fd202, made in the same way as those of Section 2, exited 0 with pytest passing 1279 cases. The following table gives its parts.

| Part | Wall (s) | CPU (s) | Share (CPU s) |
|---|---:|---:|---:|
| Installation (venv and pip) | 52.7 | 51.5 | part of the whole |
| Build (`make build`) | 283.0 | 469.9 | 600 |
| pytest | 214.2 | 306.4 | 600 |
| `signoff run signoff/envelope_detector.toml` | 168.5 | 331.2 | 1400 |
| `signoff run signoff/step_attenuator.toml` | 470.0 | 887.1 | 900 |
| Guard rings, Verilog-A, quasi-static and datasheet checks | 3.7 | 3.9 | part of the whole |
| Whole of `.ci/run` | 1192.1 | 2049.5 | 5100 |

Each part is within its share. The detector's sizing adds a few seconds to the build, and the detector's sign-off took 331 CPU s against 346 CPU s at a9d4e75. The whole run is 20 minutes of the 60.

## 9 Not run

Repeated runs on this machine moved the CPU time of one bench by up to 20% when other work shared it, and the CPU time of the detector's sign-off by 65% between the two runs above. The step attenuator's sign-off took 895 CPU s in the run at b5a6fe4, with one compression power more. No run was made on a machine that has two cores alone. The time of installing apt packages is not in the figures, because the machine had them.
