# cam_core layout

cam_core is the drawn part of the macro: the bias generator, the trip detector, the replica source, and the
charging sources and sense latches of rows 0 and 1. `make layout` runs layout/cam_core.tcl in Magic
headless and writes build/layout/cam_core.gds. The script places the kit's device generators and draws
every wire itself. Device sizes, nets and the reference capacitor's size are read from spice/ at run time,
so the layout follows the circuit when a size changes. The bias generator and the trip detector come from
layout/core_bias.tcl, which the script sources.

![cam_core](cam_core_layout.png)

The picture was made by `make layout-png` from the layout that layout/cam_core.tcl draws with the circuit
of this tree (136.8 um x 73.1 um).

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

The latch is a mirror image of itself about its centre, each device opposite its twin, so ML and ref, the
input pair's drains and the regenerative nodes each see the same wiring as their twin. The input row holds
the tail's two halves, the regenerative pfets and the input pair, interleaved as XM10 XM12 XM11 XM13 since
an ABBA pair cannot be its own mirror image once ML and ref swap sides. The nfets sit in the row above, with
the regenerative and reset nfets in the middle, so missed and matched reach them across one row. The clocks'
pfets, the output latch's pfets and the output buffer's pfet form the top row. The reference capacitor sits
beside the input row on the latch's outer side, and because latch 1 mirrors latch 0, the two capacitors and
the two match-line entries lie symmetrically about the core's centre.

In the three channels that carry the pair's nets, the twins take a group of tracks at the bottom of the
channel with an empty track on each side, and each net's track is the mirror image of its twin's. Twins
that must cross lie on neighbouring tracks in mirrored order. The risers of sae_b, the drains and the
regenerative nodes stand in fixed columns about the centre. The extracted couplings of each twin agree
within about 0.4 fF, and the mean offset fell from 25 to 69 mV to under 8 mV at every corner. The note on
the latch's systematic offset tells how we got there.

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

From `signoff run signoff/cam_core.toml` on the extracted core, parasitic capacitance only. The first
table is the current circuit; the offset table below it was measured on the latch as first mirrored,
before its regenerative nfets grew to 0.72 um2 and before the bias cell gained its second VBC sink.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS against spice/cam_core.spice and its blocks | match |
| Area | 9996 um2 (136.8 um x 73.1 um) |
| Planted fault (reference capacitor's via left out) | caught by LVS |

| Corner | Offset sigma, row 0 (limit 10 mV) | Mean offset, row 0 | Sigma, row 1 | Mean, row 1 |
|---|---|---|---|---|
| tt | 8.01 mV | 4.8 mV | 7.77 mV | 1.9 mV |
| ss_cold | 7.03 mV | 4.7 mV | 6.12 mV | 2.4 mV |
| ff_hot | 8.97 mV | 7.3 mV | 8.98 mV | 2.9 mV |

The sign-off row holds row 0 only. Each figure comes from 30 fixed seeds, and a sigma of 30 samples
spreads by about 13 % on its own. Another 60 seeds at ff_hot gave 9.66 mV for row 0 and 10.33 mV for row 1,
so the true sigma at ff_hot is close to the limit. The note on the offset sigma's draws has the details.
With the current circuit the run gives 7.5 mV (tt), 5.9 mV (ss_cold) and 9.1 mV (ff_hot) for row 0, and
11.5 mV for row 1 at ff_hot, over the limit; row 1's row stands open in signoff/pending. The latch's true
sigma at ff_hot is 10.47 mV (the datasheet's sensitivity sum), so row 0's draw passes by luck.

Wire capacitance of the core's nets from the extraction, and the devices' own capacitance at the bench's
reset point (arm and sense low, latch tail off), from the kit's models at tt:

| Net | Wire | Devices |
|---|---|---|
| ML0 | 27.2 fF | 3.6 fF |
| ML1 | 19.3 fF | 3.6 fF |
| RML | 18.5 fF | 4.3 fF |
| VBP | 29.4 fF | 18.8 fF |
| VBC | 34.5 fF | 20.3 fF |
| SAE_R | 36.5 fF | 9.8 fF |
| ARM_R | 32.1 fF | 2.7 fF |

VREF carries 32.3 fF of wire, and each latch's reference node 12.7 fF. ML0 carries 8.0 fF more wire than
ML1, because it runs beside VDD across the source row and in the lower band. Mirrored risers and one shared
band track brought the two lines to 19.3 and 17.8 fF, but that layout is not kept, for the reason the note
on match-line balance gives.
