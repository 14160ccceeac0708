# Drawn mixer block (nuklo_mixer)

The transconductor, both cores and the loads are one drawn cell, nuklo_mixer, which the top cell instantiates. `make layout` runs layout/nuklo_mixer.py, which parses the sizes and connections of ip/nuklo_mixer.spice and its three subcells, draws the transistors, taps and wiring with klayout.db, takes the resistors and MIMs from Magic's device generators, and writes build/layout/nuklo_mixer.gds together with a placement file of the matched units (build/layout/nuklo_mixer_placement.json). It then extracts the cell with Magic through `signoff extract layout/nuklo_mixer.base.toml nuklo_mixer` and merges the parallel fingers of every transistor (layout/merge_fingers.py), because Magic extracts each finger as a transistor of its own and the benches ran 18 times slower on 760 fingers than on 23 transistors. The merge keeps every capacitor, and one merged transistor draws one mismatch value for its whole width, as the schematic does. signoff/nuklo.toml and signoff/nuklo_mixer.toml name the merged netlist as the extracted view. `make symmetry` prints the balance of the drawing from the extraction and the placement file (symmetry notes).

## Floor plan

| region | contents |
|---|---|
| top | bleed sources in one row, the 22 bleed resistors in one row and the two load resistors on the axis, all in one n-well on VDD |
| below | four met5 LO lines between three met5 VSS shield lines |
| below | the eight LO coupling MIMs in one row, each in a tap ladder with met3 and met4 walls between neighbours, and a met3 shield under the GB capacitors |
| middle | the two cores, main on the left and compensation on the right, mirror images about the axis, with the gate bias resistors of each core in a ring at its outer side |
| middle | a tap guard row across the block between the cores and the input pair |
| lower | the input pair, the degeneration resistors in a ring of their own on the axis, the tail halves below in three rows |
| bottom | the RF coupling MIMs, two per side, with the gate bias resistors at the edges, each side in one ring |

The cell is 210.7 by 191.1 um, against 197.3 by 150.9 um before the redraw.

## Matching

Outside the quads, every matched transistor is split into four equal units per row, which are placed N P P N outwards from the axis on the left and P N N P on the right. Both centroids then lie on the axis, the right side is the mirror image of the left with P and N exchanged, and every device has one unit at the axis and one at a row end. The input pair uses 15-finger units, the tail halves three such rows of 10-finger units, and the bleed sources 22-finger units. The 22 bleed resistors sit in one row at a 5 um pitch, the first at 15 um from the axis, in the order P N P P N P N P N P N outwards on the left and the opposite on the right. With eleven per side no order centres both groups at an arbitrary spacing, so the script searches the orders for one that puts both centroids on the axis with the fewest neighbours alike, and sets the first resistor's distance from it. The tracks of these pairs (TAILP and TAILN, GP and GN, BSP and BSN) cross over at the axis, so that each net of a pair sees the same crossings.

Each quad row is drawn D 1 2 3 4 D D 4 3 2 1 D, where D is a two-finger dummy (xmdb1 to xmdb4 and xmdt1 to xmdt4 in ip/nuklo_core.spice, every terminal on VSS). Every unit, the centre ones included, is 0.6 um from its neighbours, so every switch has a neighbour 1.5 um away (diffusion to diffusion) on both sides and no switch faces the row end or the centre. The dummies tie their gate bar and stripes to the quad's tap ring in met1.

## LO and the pairs around it

The cores, their capacitors and everything near the LO are drawn so that the right half is the mirror image of the left with I and Q exchanged, as the two cores are. The SP/SN and OUTP/OUTN pairs therefore twist at each core's centre, not at the axis, so that both cores see the same track beside them. The GT pair of each core twists at the core's centre and once more half-way along the stretch that runs outside the core, so that GTP and GTN lie next to the capacitor row for about the same length.

Each LO line runs on met5 only between its own two drops, as before the redraw. The order upwards is a VSS shield, LOIN, LOIP, a VSS shield, LOQP, LOQN and a VSS shield, each line 4.8 um from the next. Each line then has a shield on one side and its antiphase line on the other, over the same share of its length, and no quadrature pair runs side by side. Every drop climbs to the top line, so each phase crosses every other phase's line twice. The shields span the whole row and are tied to the capacitor ladders at both ends. The walls between the LO capacitors (met1 to met4 on a tap strip, 1.5 um from each capacitor, which keeps the met3 at 1.34 um from the next capm) stop the top plate of one capacitor from coupling to the bottom plate of the next, which was worth 0.5 fF between LOIN and the compensation core's GTN gate with met3 walls alone.

The SP and SN trunks run up the axis at 1.8 um and the OUTP and OUTN trunks at 3.7 um, 0.3 um wide on met4. Each crosses every LO line once at the same width, and the walls at the inner ends of the capacitor rows hide the capacitors from them.

## Parasitics

Totals from the extracted netlist at commit fdc9e49 (`python3 -m nuklo.symmetry` and the netlist itself), against the drawing before the redraw:

| net | before the redraw | redrawn |
|---|---|---|
| each LO phase | 93.0 to 93.6 fF, 1.07 to 4.60 fF to a quadrature neighbour | 97.9 to 98.2 fF, 0.61 to 0.69 fF to a quadrature neighbour |
| switch gates | 71 to 73 fF | 74.2 to 76.4 fF |
| SP, SN | 107.2, 106.3 fF (7.7 fF between them) | 115.5 fF each (9.1 fF between them) |
| mid nodes | 24.9 to 25.3 fF | 24.7 fF |
| OUTP, OUTN | 35.6, 35.4 fF | 40.8 fF each |
| input gates | 185.6 fF | 205.8 fF |
| tail nodes | 76.2 fF | 81.4 fF |
| bleed degeneration nodes | 50.5 fF | 71.5 fF |

Most of the added capacitance comes from interleaving. Both nets of each pair now reach both sides of the block: the SP and SN collectors span the whole bleed row, the GP and GN tracks reach the RF drops at both edges, and the BSP and BSN tracks span the resistor row. The dummies widen each core by 11 um, which lengthens the supply and output pairs, and the shields and walls add about 5 fF to each LO net and 3 fF to each gate net. The input pair's drains, the bottom quads' sources and the bleed drains are tied to their tracks by one stub per unit, where the old units had two to six, and the guard row carries li only where the bottom-quad stubs cross it, which took 13 fF off SP and SN.

## Results on the redrawn block

Every figure below comes from `signoff sim CONFIG BENCH --corner X -j 1` at commit fdc9e49 (nominal, `--samples 0` for the rows with seeds), extracted block, polyphase, drivers, bias, followers and trim on the schematic. The column "before" gives the figures of the README's run of ab6f616 for conversion and lodrv. The block row and the two isolation figures were rerun on the drawing of ab6f616 with the same commands (a copy of the configuration pointing at its merged netlist), because the block figures in the schematic-against-extracted notes predate the present bench and the README gives no nominal isolation.

| row | corner | before | redrawn | limit |
|---|---|---|---|---|
| block_gain (dB) | tt | 10.81 | 10.70 | at least 7.5 |
| | ss_cold | 8.69 | 8.58 | |
| | ff_hot | 9.62 | 9.49 | |
| conversion_gain (dB) | tt | 8.64 | 8.37 | at least 6 |
| | ff_hot | 6.58 | 6.29 | |
| divlo_conversion_gain (dB) | tt | 11.72 | 11.53 | at least 6 |
| lo2_rf_isolation, nominal (dB) | tt | 88.08 | 82.42 | at least 50 |
| divlo_lo2_rf_isolation, nominal (dB) | tt | 76.66 | 115.15 | at least 50 |
| lodrv_quadrature (deg) | tt, ss_cold, ss_hot, ff_hot | 1.83, 1.76, 1.77, 1.89 | 0.061, 0.062, 0.063, 0.067 | at most 0.5 |

The two-tone benches and the seeds were not run on the redrawn block. The conversion gain drops by 0.27 dB at tt and 0.29 dB at ff_hot, which leaves 0.29 dB of margin at ff_hot. A netlist copy with the added SP/SN capacitance removed read 0.27 dB more at ff_hot, and one with the added LO capacitance removed 0.20 dB more, on the first cut of the redraw. The divide-by-two variant's isolation rises by 38 dB nominal because its drivers now keep the four phases in quadrature. The polyphase variant's falls by 5.7 dB, still 32 dB over its limit.

DRC and LVS: `signoff run signoff/nuklo_mixer.toml --only drc,lvs` passes both. The planted layout fault tests/faults/comp_lo_as_main.patch applies to the script (`patch -p1 --dry-run`), and a patched copy drawn with `make gds` in a scratch folder fails `signoff extract layout/nuklo_mixer.base.toml nuklo_mixer` on the compensation core's four gate nets.

## Design failures

| problem | cause | fix |
|---|---|---|
|---|---|---|
| LVS: SP shorted to VSS | the input pair ring's met1 tie ran into a bottom-quad source strap | the tie ends at the quad ring |
| LVS: SP shorted to VSS | the compensation core's switch halves were mirrored one by one | the same flips as the main core, because the 1234 4321 row is already symmetric |
| LVS: top quad drawn with the bottom quad's unit | the bottom quad grew to 24 fingers for a while | a unit of its own for each quad |
| DRC via.1a, Magic via1 width | via centres on a 2.5 nm grid snapped edge by edge to 0.145 and 0.155 um cuts | the centre is snapped first |
| DRC via2.1a, via2.2, m2.2 | stubs landed side by side on one track | a clash check refuses any stub within spacing of another unless they coincide |
| DRC m4.2 | the crossover's met4 via pad left a 0.2 um notch | crossover half-length 0.8 um, axis trunks at 1.8 and 3.4 um |
| DRC m4.2 | a top-gate drop hit the core crossover once the quad widened | the top-gate caps sit astride the core centre |
| Magic capm.11 | LO caps 1.0 um apart, 1.34 um needed to unrelated met3 | 1.5 um |
| DRC m2.2 | crossover pads 0.03 um from the centre units' gate stubs | quad centre gap from 2 to 3 um |
| DRC m2.2 | pads of neighbouring stubs on one track too close | the clash check covers the whole stub outline |
| DRC m5.2 | via4 landings on the shields 1.4 um from the LO lines | flat 1.6 um landings |
| DRC m2.5, met2.5 | the 0.3 um drain strap enclosed via1 by 0.075 um at its ends | a 0.32 um strap |
| DRC m3.2, Magic met3.2 | with 20 um MIMs the inner top-gate drop landed 0.15 um from the top-gate pair's crossover pad at the core centre | the top-gate caps move 1.5 um outwards, and the bottom-gate caps with them, so each phase keeps its summed distance from the axis |
| redraw: conversion gain 5.91 dB at ff_hot, under 6 | the first LO routing of the redraw balanced the phases by running all four lines over the whole row, in a different order in each quarter with crossovers between, which put 107 fF on each LO net, and SP and SN carried 130 fF | lines between their own drops only, with shields so that only antiphase lines are neighbours, and one stub per terminal on the interleaved units |
| redraw: 102 fF on each LO net | a shield line between every two LO lines | antiphase lines side by side and three shields |
| LVS: BSP shorted to BSN | the bleed resistors' stubs were drawn after the bleed sources' stubs and landed on a stub of the other net | the resistors are stubbed first, so the sources' stubs keep clear of them |
| DRC psdm.1 | the degeneration resistors' ring 0.55 um from the tail rings, and the guard row 0.5 um from the quad rings | the inner units 5.9 um from the axis, the guard 0.7 um from the rings |
| DRC licon.1, licon.2, ct.2 | the met1 contacts on the li-only guard row drew cuts over its own cuts and over a bias ring's | the contacts add met1 and mcon only, and the guard row abuts the rings |
| 0.58 fF of 2LO-weighted coupling onto OUTP and the opposite onto OUTN | the output trunks ran 2.5 um from the inner LO capacitors' top plates, LOIP on one side and LOQP on the other | a wall at the inner end of each capacitor row |
| 0.65 and 0.77 fF from GTP to the GB gates against 0.08 fF from GTN | the GT pair runs under the GB capacitors with GTP on top | a met3 shield under the GB capacitors |
| GTP 2.9 fF over GTN | GTP was the upper GT track for 74 um and GTN for 21 um | a second twist of the GT pair outside the core |
| the merged dummy read a junction perimeter of 1.23 um | Magic lumps the VSS node's diffusion onto one dummy finger and writes its perimeter as 1.23072k, whose suffix the merge dropped | the merge reads SPICE suffixes and fails on an unknown one |
