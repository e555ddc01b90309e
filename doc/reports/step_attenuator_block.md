# Step attenuator block after extraction

## 1 Block

The step_attenuator cell contains two copies of the sized pi stage (designs/pi_stage.record.toml), one above the other, and one control inverter per stage (nfet and pfet of W = 1 um and L = 0.5 um, drawn by the kit generator with their own tap rings). A met3 strap joins the output bar of stage 1 to the input bar of stage 2. The shunt legs of both stages return to the VSS port through a met3 spine over each stage's left ring and a met3 plate over the inverters. A p+ ring with li1 and met1 surrounds the block and is joined to the stage rings by met1 bands. The block measures 5830 um2 (pi_stage alone 2462.4 um2).

## 2 Figures at the locked corners

These are the figures of the first drawn block, before the changes to its stage that Through-state capacitance of the pi stage (Section 4) records with the block's figures after them. The figures below come from `signoff run signoff/step_attenuator.toml` on the netlist that Magic extracts with R and C, run on this machine after `make views` on the committed sources. Every binding row was met. The following table gives each corner.

| Corner  | Step error (dB) | 0 dB loss (dB) | Return loss (dB) | Output return loss (dB) | Phase spread (deg) | Static current (nA) |
|---------|-------|-------|--------|--------|-------|--------|
| tt 27 C | 0.034 | 1.645 | 11.585 | 11.631 | 7.673 | 0.0047 |
| tt -40 C| 0.185 | 1.512 | 11.683 | 11.730 | 7.588 | 0.0047 |
| tt 85 C | 0.141 | 1.745 | 11.503 | 11.548 | 7.663 | 0.0110 |
| ss -40 C| 0.103 | 1.698 | 11.204 | 11.252 | 7.326 | 0.0047 |
| ss 27 C | 0.055 | 1.822 | 11.117 | 11.165 | 7.389 | 0.0047 |
| ss 85 C | 0.165 | 1.927 | 11.043 | 11.090 | 7.369 | 0.0083 |
| ff -40 C| 0.296 | 1.341 | 12.290 | 12.336 | 7.742 | 0.0047 |
| ff 27 C | 0.092 | 1.461 | 12.182 | 12.226 | 7.817 | 0.0047 |
| ff 85 C | 0.216 | 1.636 | 12.049 | 12.091 | 7.881 | 0.0157 |

The worst figure of each row and its corner are listed below.

| Row | Limit | Worst | Corner |
|-----|-------|-------|--------|
| step_error | at most 0.5 dB | 0.296 dB | ff -40 C |
| step_error_mismatch | at most 0.5 dB | 0.061 dB | tt 27 C, sample 19 of 30 |
| insertion_loss | at most 3 dB | 1.927 dB | ss 85 C |
| return_loss | at least 10 dB | 11.04 dB | ss 85 C |
| phase_difference | at most 8 deg | 7.88 deg | ff 85 C |
| static_current | at most 100 nA | 0.0157 nA | ff 85 C |
| area | at most 20000 um2 | 5830 um2 | |
| sparam_crosscheck | at most 0.05 dB | 3.4e-6 dB | tt -40 C |
| insertion_loss_stretch | at most 2 dB | 1.927 dB | ss 85 C |
| output_return_loss (stretch) | at least 10 dB | 11.09 dB | ss 85 C |
| input_p1db (stretch) | at least 0 dBm | not measured | the compression bench is not built yet |

The phase spread leaves 0.12 deg of margin and the 0 dB loss 0.07 dB against the stretch row. Both are set by the capacitance of the RF nodes in the 0 dB state.

The static current at -40 C and 27 C, 4.7 pA, is the floor that ngspice's default gmin conductances give at 1.8 V and not device leakage. The supply deck of the tt 27 C run, rerun with gmin = 1e-15 S, gave 0.25 to 1.11 pA over the four states.

## 3 Ground return of the shunt legs

In the first drawn block the VSS port sat on the block ring, and the shunt legs returned through the stages' 0.8 um met1 rings. At tt 27 C (`signoff sim signoff/step_attenuator.toml sparam --corner tt_27c` on the extracted block, with the earlier stage record) the 8 dB step was 7.536 dB, against 7.934 dB for two extracted stages with ideal gate drives and the stage's own VSS port, and the phase spread was 8.58 deg. With the met3 spine and plate, the same run gave 7.975 dB and 7.69 deg. The stage now carries its VSS port on its spine, so the loop's two-stage proxy and the block return their shunt current alike. After the loop re-centred the stage, its proxy gave a worst step error of 0.273 dB at ff -40 C and a phase spread of up to 7.96 deg, against 0.296 dB and 7.88 deg for the block in the run of Section 2.

## 4 Not run

The compression bench, the mismatch run of 300 samples and the crossing corners were not run on this block. Compression of the step attenuator, Step error on 300 mismatch samples and Step attenuator at the crossing corners record them on the block after the changes to its stage.
