# Output resistors drawn as serpentines

## 1 Design

The envelope detector's output strings RO and RR are each two devices of sky130_fd_pr__res_xhigh_po_0p35, 1260 um long, in series. Each device is to be drawn as a serpentine of one poly strip, with dummy strips at the ends of the array. Before the detector layout is written, one device was drawn alone with the kit's Magic generator and extracted, to show that extraction gives it back as one device of the drawn length.

## 2 Generator call

The kit's generator draws a serpentine when `snake` is 1, and `nx` is then the number of folds. Its `l` is the length of one fold, not of the device. The call that draws the 1300 um device is the following:

    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 R0 l 99.79 nx 13 snake 1 guard 0

Magic extracts a length of nx l + 1.20 + 0.13 (nx - 1) um. The 1.20 um are the poly beyond the contacts at both ends and the extraction rule's own allowance, and each bend adds 0.13 um. This relation fits all six fold counts that were drawn. The script works the fold length back from the wanted total and rounds it to 0.01 um.

The generator has a `dummy` key in its defaults, but its drawing procedure does not use it. The dummies are therefore drawn as separate straight strips of the fold length plus 1.20 um, so that their heads line up with those of the serpentine, and are tied to VSS.

## 3 Results

The following table lists the devices that were drawn, each alone in its top cell with a substrate tap, written to GDS, read back, extracted with `ext2spice lvs` and compared by netgen with the kit's setup against one schematic line of the total length.

| Total length | Folds x fold length | Device (w x h) | Extracted l | DRC errors | LVS |
|---|---|---|---:|---:|---|
| 1000 um | 10 x 99.76 um | 7.82 x 105.1 um | 999.97 um | 0 | match |
| 1260 um | 13 x 96.71 um | 10.31 x 102.07 um | 1259.99 um | 0 | match |
| 1300 um | 13 x 99.79 um | 10.31 x 105.15 um | 1300.03 um | 0 | match |
| 1300 um | 26 x 49.83 um | 21.10 x 55.2 um | 1300.03 um | 0 | match |
| 1300 um | 2 x 649.33 um | 1.18 x 654.7 um | 1299.99 um | 0 | match |
| 1500 um | 15 x 99.80 um | 11.97 x 105.16 um | 1500.02 um | 0 | match |

Each serpentine extracts as one device, and the strip is not split at its bends. Two 1300 um devices side by side at a 0.48 um gap, with a dummy strip at each end tied to VSS, take 22.76 x 105.15 um. They extract as two devices of 1300.03 um and two dummies of 100.99 um with all terminals on VSS, and match a schematic that lists the dummies. netgen holds the length property: a schematic with l = 1200 gives a property error, and the kit's tolerance is 1% of l. Note that netgen adds the lengths of resistors in series, so a string of 13 segments of 100 um would match l = 1300 as well.

One 1300 um device was compared in ngspice with 13 segments of 100 um in series, at tt 27 C with the body at 0 V. With 10 mV across, the device gives 9.58850 Mohm and the segments 9.58593 Mohm (+0.027%). With 0.2 V across, the figures are 9.58850 and 9.58548 Mohm (+0.032%). The model shortens each segment by about 0.06 um and adds about 110 ohm at each end, which accounts for most of the difference.

## 4 Caveats

The following points were seen and are left to the detector layout:

1. The generator's own resistance estimate counts a full square for each bend, about 0.25% above the extracted and simulated value for 13 folds. The model knows nothing of the bends, so their real resistance is not checked here.
2. In the drawing session, extraction after `flatten` found no devices. Extraction is therefore run from the written GDS in a second Magic session.
3. After `drc style drc(full)`, GDS written in the same session read back as a generic poly resistor. The script writes the GDS first and sets `cif ostyle sky130()` explicitly.
4. An identical generator cell created over another and then moved was lost at `flatten`. The box is set to the target place before each `magic::gencell` call.

## 5 Runs

The scripts in output_serpentine/ beside this page made the figures: `serp_run.sh LENGTH FOLDS` draws a cell with serp_cell.tcl, extracts it with serp_extract.tcl and compares it with serp_lvs.sh, and serp_res.spice is the ngspice comparison. They were run on this machine against the sky130A PDK under PDK_ROOT. The route of the project's sign-off extraction (`signoff extract`) was not run on these cells, and no pins or routing beyond the test labels were drawn.
