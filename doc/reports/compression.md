# Compression of the step attenuator

## 1 Bench

The compression bench (benches/compression.sp, rendered from templates/compression.sp.j2) drives RFIN of the extracted block in the 0 dB state from a 50 ohm source at 2.45 GHz into a 50 ohm load. It steps the available power from -10 dBm to +10 dBm in 1 dB steps. Each power is a transient of its own from the operating point, with a largest step of 1/25 of a period, five settling cycles and ten measured cycles. The post script (`python3 -m fleck.spice.post compression`) takes the gain at each power as the output fundamental over half the source fundamental, both from the last ten cycles, and interpolates the input power at which the gain has fallen 1 dB below that of -10 dBm. Where the gain does not fall by 1 dB within the sweep, it prints the top of the sweep, +10 dBm, which is then a lower bound of the compression point.

The figures of Section 2 come from that deck of 21 powers. The bench now runs six of them, at -10, 0, +4, +7, +9 and +10 dBm, and at tt 27 C its gains agree with those of the 21-point deck to the sixth decimal (Sparam and compression decks of the step attenuator, Sections 1 and 4).

The bench runs with the KLU solver. On the extracted block at ss 85 C it took 1 min 31 s against about 4.5 min with the default solver, and the gains of the two runs differed by at most 0.001 dB.

## 2 Figures

The figures below come from `signoff run signoff/step_attenuator.toml` on this machine, with the stage of the committed record (M1 of 160 um and M2 of 50 um). The gain does not fall by 1 dB within the sweep at any corner, so input_p1db_dbm is +10 dBm at every corner, a lower bound, and the stretch row input_p1db (at least 0 dBm) is met. The following table gives the gain at the two ends of the sweep, the compression at +10 dBm, and the 0 dB loss of the sparam bench at the same corner.

| Corner | Gain at -10 dBm (dB) | Gain at +10 dBm (dB) | Compression at +10 dBm (dB) | sparam 0 dB loss (dB) |
|---|---:|---:|---:|---:|
| tt 27 C | -1.198 | -1.538 | 0.340 | 1.195 |
| tt -40 C | -1.087 | -1.281 | 0.195 | 1.085 |
| tt 85 C | -1.282 | -1.791 | 0.508 | 1.277 |
| ss -40 C | -1.175 | -1.367 | 0.192 | 1.173 |
| ss 27 C | -1.275 | -1.612 | 0.337 | 1.271 |
| ss 85 C | -1.360 | -1.866 | 0.505 | 1.355 |
| ff -40 C | -1.012 | -1.224 | 0.212 | 1.010 |
| ff 27 C | -1.115 | -1.464 | 0.349 | 1.112 |
| ff 85 C | -1.273 | -1.796 | 0.523 | 1.268 |

The gain at -10 dBm agrees with the 0 dB loss of the sparam bench within 0.006 dB at every corner. That is the second simulation of this figure: the transient and the small-signal analysis give the same loss where the block is linear. tests/test_post.py also runs the bench's deck on a 10 ohm series resistor in place of the block, which must not compress. Its gain stays within 0.001 dB over the sweep and equals -20 log(1 + 10/100) = -0.828 dB within 0.01 dB.

The bench settings were chosen from runs on the extracted block at tt 27 C. At +10 dBm, five settling cycles gave a gain 0.005 dB from that after forty. At -10 dBm, 50, 32 and 25 steps per cycle gave gains of -1.1975, -1.1978 and -1.1982 dB.

## 3 Not run

The compression of the 4 dB and 8 dB states, the mismatch samples and the crossing corners were not run with this bench. The sweep stops at +10 dBm, so the compression point itself is not found.
