# cam_core layout

cam_core is the drawn part of the macro: the bias generator, the trip detector, the replica source, and the
charging sources and sense latches of rows 0 and 1. `make layout` runs layout/cam_core.tcl in Magic
headless and writes build/layout/cam_core.gds. The script places the kit's device generators and draws
every wire itself. Device sizes, nets and the reference capacitor's size are read from spice/ at run time,
so the layout follows the circuit when a size changes. The bias generator and the trip detector come from
layout/core_bias.tcl, which the script sources.

![cam_core](cam_core_layout.png)

The picture was made by `make layout-png` from the layout that layout/cam_core.tcl draws at commit
1a5718d (133.2 um x 62.2 um).

## Floorplan

The charging sources sit at the bottom in one row of units, D A B R R B A D. A and B are the units of rows
0 and 1, R the replica's, and D a dummy unit with every terminal on VDD. A unit is its enable switch,
mirror device and cascode side by side, so the three match lines' sources share one centroid and the same
neighbours. The discharge devices sit in a short row below.

The sense latch of row 0 is on the left above the sources and the latch of row 1 is its mirror image on the
right. The bias generator sits between them and the trip detector beside the sources, under latch 1.

Two metal4 bands join the blocks. The lower one, between the sources and the latches, carries ML0, ML1, RML,
VREF, VBP, VBC, VBT, IBIAS and the supplies. The upper one, above the latches, carries SAE_R, ARM_R, the two
flags, the supplies and BIASEN.

## Devices and wiring

Every device is one finger in its own guard ring, so each one has its substrate or well tap beside it and
Magic's full rules hold without extra taps. Wide devices are drawn as parallel fingers (the tail and the
sense-clock pfet of each latch in two halves), which LVS merges. Within a block, source and drain strips
leave each row upward and gates downward into channels of metal2 tracks, and metal3 risers join the
channels.

Some lines are kept off neighbouring tracks because they would couple into the decision:

- ML0, ML1 and RML run side by side across the source row, so they never share a track edge there.
- In the lower band the match lines, RML, VREF, VBP and VBC keep an empty track between each other.
- BIASEN falls at the trip, while the latches sense. It goes round latch 1 through the upper band instead of
  running beside the match lines, where it coupled about 3.5 fF into ML1.

## Sense latch

The input pair is drawn as XM10 XM12 XM13 XM11 (ABBA), flanked by the regenerative pfets and the two
halves of the tail. The reference capacitor sits beside the input row on the latch's outer side. Because
latch 1 mirrors latch 0, the two capacitors and the two match-line entries lie symmetrically about the
core's centre. The rows above hold the regenerative nfets, the sense and arm clocks, the reference switch
and the output latch.

The routing inside the latch is not mirror-symmetric, and the extracted latch flips about 25 to 70 mV above
VREF, depending on the corner. The note on the latch's systematic offset gives the cause and what was tried.

## Ports

Every port is labelled in the top cell with the schematic's name.

| Port | Metal | Where |
|---|---|---|
| ML0, ML1, RML, VREF, VBP, VBC, IBIAS | metal4 | tracks of the lower band |
| SAE_R, ARM_R, MATCH0, MATCH1, VDD, VSS | metal4 | tracks of the upper band |
| CHGB_R, MLRST_R | metal3 | pads under the source row |
| CLK, DONE, CHGB, MLRST, ARM | metal2 | left edge of the trip detector |
| SAE | metal2 | right edge of the trip detector |

VSS is a single net, which also taps the substrate in every nfet's guard ring.

## Results

From `signoff run signoff/cam_core.toml` on the extracted core, parasitic capacitance only.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS against spice/cam_core.spice and its blocks | match |
| Area | 8285 um2 (133.2 um x 62.2 um) |
| Planted fault (reference capacitor's via left out) | caught by LVS |

| Corner | Offset sigma, row 0 (limit 10 mV) | Mean offset, row 0 | Sigma, row 1 | Mean, row 1 |
|---|---|---|---|---|
| tt | 8.09 mV | 47.9 mV | 7.34 mV | 44.7 mV |
| ss_cold | 6.88 mV | 25.2 mV | 5.92 mV | 24.4 mV |
| ff_hot | 9.49 mV | 69.0 mV | 10.02 mV | 64.0 mV |

The row holds row 0 only. The schematic gives 8.31 mV of sigma at ff_hot on the same bench and seeds.

Wire capacitance of the core's nets from the extraction, and the devices' own capacitance at the bench's
reset point (arm and sense low, latch tail off), from the kit's models at tt:

| Net | Wire | Devices |
|---|---|---|
| ML0 | 26.0 fF | 3.6 fF |
| ML1 | 18.2 fF | 3.6 fF |
| RML | 18.5 fF | 4.3 fF |
| VBP | 29.4 fF | 18.8 fF |
| VBC | 34.5 fF | 20.3 fF |
| SAE_R | 31.4 fF | 9.8 fF |
| ARM_R | 29.1 fF | 2.7 fF |

ML0 carries 7.8 fF more wire than ML1, because the A units sit at both ends of the source row and latch 0's
input is farther from the row's centre.
