# Drawn mixer block (nuklo_mixer)

The transconductor, both cores and the loads are one drawn cell, nuklo_mixer, which the top cell instantiates. `make layout` runs layout/nuklo_mixer.py, which parses the sizes and connections of ip/nuklo_mixer.spice and its three subcells, draws the transistors, taps and wiring with klayout.db, takes the resistors and MIMs from Magic's device generators, and writes build/layout/nuklo_mixer.gds. It then extracts the cell with Magic through `signoff extract layout/nuklo_mixer.base.toml nuklo_mixer` and merges the parallel fingers of every transistor (layout/merge_fingers.py), because Magic extracts each finger as a transistor of its own and the benches ran 18 times slower on 728 fingers than on 22 transistors. The merge keeps every capacitor, and one merged transistor draws one mismatch value for its whole width, as the schematic does. signoff/nuklo.toml and signoff/nuklo_mixer.toml name the merged netlist as the extracted view.

## Floor plan

| region | contents |
|---|---|
| top | bleed sources and load resistors in one n-well on VDD, bleed resistors beside each bleed device |
| below | the eight LO coupling MIMs in one row, with the four met5 LO lines above it |
| middle | the two cores, main on the left and compensation on the right, mirror images about the input pair's axis |
| lower | the input pair astride the axis, the degeneration resistors on the axis, the tail halves below |
| bottom | the RF coupling MIMs, two per side, with the gate bias resistors at the edges |

Each switch is split into two halves, and each quad is drawn as 1 2 3 4 | 4 3 2 1. Track pairs (bottom gates, mid nodes and top gates of each core, SP and SN and OUTP and OUTN at the axis) change places at their centre, so each net of a pair sees the same crossings. The compensation core is the exact mirror of the main core. Every p-tap ring connects to VSS in metal.

## Parasitics

Each LO line runs only between the drops to its own two MIMs, on met5 above the row, the lines 4.8 um apart, so no line passes over another phase's plate. Every drop climbs to the top line, so all four phases have the same drop lengths, line lengths and six crossings, two with each other phase. The lines lie LOIN, LOQN, LOIP, LOQP upwards, which keeps the antiphase pairs two lines apart and the four totals within 0.4%.

Transistor drain stripes reach met1 and met2 at their middle only and join on a 0.32 um met2 strap, and source stripes reach met1 at their strap end only; li carries the current along the stripe. This halved the extracted capacitance of SP and SN with the other changes below, at the cost of about 2 ohm in each input device's source. The two tracks of each differential pair are 2 um apart, the core's gate, mid and output tracks are 0.3 um wide, the input gate tracks reach only the outer end of each gate bar, and the bleed sources' gate track lies below their drain collectors, so no drain stub crosses a gate track.

| net | first drawing, 0.4 pF coupling | reworked, 0.4 pF coupling | final, 0.8 pF coupling |
|---|---|---|---|
| each LO phase | 106 fF, 23 fF to the nearest phase | 53.5 fF, at most 3.6 fF to any phase | 93.0 to 93.6 fF, at most 4.6 fF to any phase |
| switch gates | 52 to 56 fF | 47 to 49 fF | 71 to 73 fF |
| SP, SN | 210 fF | 106 fF | 107 fF |
| mid nodes | 40.6 fF | 25.3 fF | 25.3 fF |
| OUTP, OUTN | 54.5 fF | 35.5 fF | 35.6 fF |

Most of the LO and gate figures in the last column is the larger MIM's own fringe between its plates, which sits in parallel with the coupling capacitor, and its met3 bottom plate over the substrate on the gate side. The cell is 197.3 by 150.9 um. The conversion bench on the extracted block read 6.3 dB at tt with the first drawing and 7.9 dB after the rework (5.9 dB at ff_hot). With the coupling doubled and the degeneration cut in the circuit, it reads 8.72 dB at tt and 6.67 dB at ff_hot (schematic-against-extracted notes).

## Design failures

| problem | cause | fix |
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
