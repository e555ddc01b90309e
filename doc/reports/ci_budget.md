# CI budget on two cores

## 1 Design

CI must end within 60 minutes on a machine of two cores, with every block in it (Fleck architecture, Section 9). Section 9 gives each part of a CI run a share of 5100 CPU s, of which the parts built so far hold 3500: pytest 600, the build 600, the step attenuator's sign-off with its faults 900 and the envelope detector's 1400. The fine stage (700), the reflective load (400) and the attenuator of 0 to 11 dB (500) are not built yet. A part's CPU time is the user and system time of its processes and all their children, and on two cores its wall time is about half of it.

`.ci/run` prints the wall and CPU time of its installation, of `make build` and of the whole of `make test`, and `make test` prints them for pytest, each `signoff run` and each check of the project's own. This page gives those figures for one run and compares each part with its share.

## 2 Run

The figures come from one run of CI at commit 0b0c44d, made on this machine in a fresh clone with an empty HOME, pinned to two cores:

    git clone -q main ci3 && cd ci3
    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

It exited 0 in 1070 s (17.8 min) of wall time and 1786 CPU s. The other six cores of the machine ran other work at times during the run, so the CPU seconds carry some contention. The two configurations ended in SIGNOFF OPEN, as their pending rows allow, and pytest passed 1065 cases.

## 3 Parts

The following table gives each part of the run against its share.

| Part | Wall (s) | CPU (s) | Share (CPU s) | Within |
|---|---:|---:|---:|---|
| Installation (venv and pip) | 64.0 | 62.4 | part of the whole | |
| Build (`make build`) | 270.1 | 441.1 | 600 | yes |
| pytest | 217.7 | 317.6 | 600 | yes |
| `signoff run signoff/envelope_detector.toml` | 126.7 | 247.7 | 1400 | yes |
| `signoff run signoff/step_attenuator.toml` | 387.2 | 712.8 | 900 | yes |
| Guard rings, Verilog-A, quasi-static and datasheet checks | 4.1 | 4.5 | part of the whole | |
| Whole of `.ci/run` | 1070.2 | 1786.5 | 5100 | yes |

The built parts take 1719 CPU s of their 3500. The whole run is 30% of the 60 minutes.

signoff times each group of checks in wall seconds. The following table gives the groups of the two configurations in the same run.

| Configuration | lock | drc | lvs | pex | lef | rebuilt | spec | faults |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| envelope_detector | 0.0 | n/a | n/a | n/a | n/a | n/a | 125.8 | n/a |
| step_attenuator | 0.3 | 12.0 | 4.1 | 13.9 | 0.7 | 0.6 | 273.2 | 112.7 |

The envelope detector has no layout yet, so it has no checks of a layout and no faults.

## 4 Cost of each bench

The following table gives the CPU seconds of one run of each bench at tt 27 C, ngspice alone with one thread, before and after the changes of Section 5. The figures after are the median of three runs of the decks of the CI run above, each in a copy of its run folder. The figures before come from Detect bench at a fraction of its time points, Section 6, and from Sparam and compression decks of the step attenuator, Section 3. The post scripts add about 1.3 CPU s to a sparam run and less to the others.

| Bench | Runs in CI | Before (CPU s) | After (CPU s) |
|---|---|---:|---:|
| sparam | 9 corners, 30 samples and the step and loss faults | 12.4 | 3.7 |
| supply | 9 corners | 5.2 | 5.2 |
| compression | 9 corners | 73.3 | 31.2 |
| bias | 9 corners and 30 samples | 0.5 | 0.5 |
| baseband | 9 corners and 30 samples | 0.6 | 0.6 |
| detect | 9 corners and 30 samples | 313 | 5.5 |
| noise | 9 corners | 312 | 2.2 |

Every bench is now under the target of 30 CPU s a run of Section 9 but the compression bench, which misses it by about 1 CPU s, and whose nine runs take about 280 CPU s. The supply, bias and baseband benches did not change.

## 5 What was cut

Each cut keeps the checks that it touches. The following list gives each with the figure that holds it.

1. **Detector output strings.** RO and RR are two devices of 1260 um each instead of 26 segments of 100 um, so each time point evaluates 4 instances of the kit's xhigh_po model instead of 52 (Output resistors drawn as serpentines).
2. **Detect and noise benches.** The detect bench runs about 14,800 time points instead of 110,000, with explicit tolerances and a step and tolerance check on every run. The noise bench repeats only the first of its three runs, which the detect bench checks at the same corner. On the schematic of commit 7584d26 the rebuilt bench gives 9.058 mV against 8.994 mV from the old bench and 9.155 mV from the long transient (Detect bench at a fraction of its time points, Section 4).
3. **Sparam deck.** It sweeps 2.40, 2.45 and 2.50 GHz instead of 60 points from 0.05 to 3 GHz, and the phase difference is the wrapped difference at 2.45 GHz. At tt 27 C and ff 85 C every figure is the same to its last printed digit as from the old deck. The wide sweep of the datasheet's plots runs in `make datasheet`, outside CI.
4. **Compression deck.** It runs six powers (-10, 0, +4, +7, +9 and +10 dBm) instead of 21. At tt 27 C the gain at each of them is the same as from the old deck to the sixth decimal, and input_p1db_dbm is +10 dBm, a lower bound, in both.
5. **Width search of the stage.** The search of `make build` ends at 200 um instead of 320 um. It picks the same 160 um and writes the same record, but for the number of points that it tried (15 instead of 51). This took the sizing of the stage from 567 to 385 CPU s.
6. **pytest.** The loop test of the 4 dB case ran the sizing that every `make build` runs, whose record signoff's rebuilt check holds. It now reads the committed record instead. The 2 dB and 6 dB cases search up to 120 and 200 um instead of 320 um and pick the same widths (60 and 150 um) with the same loop results. The 2 dB case went from 292 to 63 CPU s. The 6 dB case took 277 CPU s with the old bound and 129 CPU s with a bound of 160 um, and its bound of 200 um leaves margin above the 150 um that it picks.

Before the last three cuts, a run of CI at commit b5a6fe4 in the same way took 1636 s and 2823 CPU s. Its build took 684 CPU s, over its share of 600, and its pytest 754 CPU s, over its share of 600, while the step attenuator took 895 CPU s.

## 6 Not run

The figures are those of one run. Repeated runs on this machine moved the CPU time of one bench by up to 20% when other work shared it, and the step attenuator's sign-off took 895 CPU s in the run at b5a6fe4 and 713 CPU s in the run above, with one compression power between them. No run was made on a machine of two cores alone. The time of installing apt packages is not in the figures, because the machine had them.
