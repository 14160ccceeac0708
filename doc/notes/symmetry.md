# Symmetry of the drawn block

The drawn block must be balanced in three ways that no mismatch seed shows. Each P/N pair of nets must carry the same capacitance, the four LO phases must couple alike onto SP, SN, OUTP and OUTN and alike onto one another, and every matched device must see the same surroundings as its partner. `make symmetry` prints a table of all three from the extracted netlist (build/extracted/nuklo_mixer.spice, capacitance only) and the placement file that the layout script writes beside the GDS (build/layout/nuklo_mixer_placement.json). The code is nuklo/symmetry.py, and you can point it at other files with `python3 -m nuklo.symmetry --netlist FILE --placement FILE`.

## Reading the table

The second harmonics of LOIP and LOIN are in phase, and those of LOQP and LOQN are in antiphase to them. The 2LO-weighted coupling onto a net is therefore C from LOIP plus C from LOIN minus C from LOQP minus C from LOQN. It is a 2LO source only where it differs between the P and N nets of a pair, because the cores cancel a common-mode share. Each gate net follows its LO net through the 0.8 pF coupling capacitor, so the table gives every coupling twice: once from the LO nets alone, and once from each phase's LO net together with the two gate nets that it drives (LOIP drives xmain_gtp and xcomp_gbp, LOQP drives xmain_gbp and xcomp_gtp, LOIN drives xmain_gtn and xcomp_gbn, LOQN drives xmain_gbn and xcomp_gtn).

Between the LO phases, the figure that matters is the difference between a phase's couplings to its two quadrature neighbours, because the LO drivers' outputs are capacitive dividers of high impedance and an unequal share pulls the phase towards the stronger neighbour. Coupling to the antiphase net only lowers the amplitude. The table lists the neighbours before and after each phase in the order LOIP, LOQP, LOIN, LOQN.

The neighbour distances are taken between diffusion edges within each switch row. A unit with no neighbour on one side reads "row end", and a unit whose neighbour lies across the row's centre line reads "centre gap". The centroids weigh each unit by its channel width (transistors) or its resistor width.

## Before the redraw

`make symmetry` at commit edf4e88, which draws the block of 1d1015c unchanged and adds only the placement file:

Total capacitance of each pair (fF)

| pair | P | N | P - N | P - N (%) |
|---|---|---|---|---|
| SP / SN | 107.19 | 106.27 | +0.92 | +0.86 |
| OUTP / OUTN | 35.60 | 35.35 | +0.25 | +0.71 |
| xmain_midp / xmain_midn | 25.31 | 24.90 | +0.41 | +1.64 |
| xcomp_midp / xcomp_midn | 25.31 | 24.90 | +0.41 | +1.64 |
| xmain_gbp / xmain_gbn | 70.84 | 71.08 | -0.24 | -0.34 |
| xmain_gtp / xmain_gtn | 73.10 | 72.22 | +0.88 | +1.21 |
| xcomp_gbp / xcomp_gbn | 70.84 | 71.18 | -0.35 | -0.49 |
| xcomp_gtp / xcomp_gtn | 73.10 | 72.35 | +0.74 | +1.02 |
| xgm_gp / xgm_gn | 185.57 | 185.54 | +0.04 | +0.02 |
| xgm_tailp / xgm_tailn | 76.23 | 76.23 | -0.00 | -0.00 |
| xload_bsp / xload_bsn | 50.48 | 50.41 | +0.07 | +0.13 |
| RFP / RFN | 135.30 | 135.30 | +0.00 | +0.00 |

Coupling onto SP, SN, OUTP and OUTN, LO nets alone (fF)

| from | SP | SN | OUTP | OUTN |
|---|---|---|---|---|
| LOIP | 0.244 | 0.242 | 0.845 | 0.249 |
| LOQP | 0.524 | 0.317 | 0.252 | 0.849 |
| LOIN | 0.248 | 0.245 | 0.256 | 0.252 |
| LOQN | 0.242 | 0.245 | 0.249 | 0.252 |
| 2LO-weighted | -0.273 | -0.075 | +0.601 | -0.600 |

2LO-weighted, P - N: SP - SN -0.198 fF, OUTP - OUTN +1.201 fF

Coupling onto SP, SN, OUTP and OUTN, LO nets and their gate nets (fF)

| from | SP | SN | OUTP | OUTN |
|---|---|---|---|---|
| LOIP | 1.302 | 0.989 | 3.276 | 1.801 |
| LOQP | 1.272 | 1.373 | 1.781 | 3.302 |
| LOIN | 1.274 | 0.977 | 2.580 | 1.844 |
| LOQN | 0.974 | 1.270 | 1.842 | 2.575 |
| 2LO-weighted | +0.330 | -0.677 | +2.234 | -2.232 |

2LO-weighted, P - N: SP - SN +1.007 fF, OUTP - OUTN +4.465 fF

Coupling between the LO phases, LO nets alone (fF)

| phase | to previous | to next | next - previous | to antiphase |
|---|---|---|---|---|
| LOIP | 3.156 (LOQN) | 2.082 (LOQP) | -1.073 | 1.151 (LOIN) |
| LOQP | 2.082 (LOIP) | 1.069 (LOIN) | -1.014 | 0.625 (LOQN) |
| LOIN | 1.069 (LOQP) | 4.604 (LOQN) | +3.535 | 1.151 (LOIP) |
| LOQN | 4.604 (LOIN) | 3.156 (LOIP) | -1.448 | 0.625 (LOQP) |

Largest quadrature imbalance: +3.535 fF at LOIN

Coupling between the LO phases, LO nets and their gate nets (fF)

| phase | to previous | to next | next - previous | to antiphase |
|---|---|---|---|---|
| LOIP | 4.335 (LOQN) | 3.954 (LOQP) | -0.381 | 17.193 (LOIN) |
| LOQP | 3.954 (LOIP) | 2.508 (LOIN) | -1.446 | 16.407 (LOQN) |
| LOIN | 2.508 (LOQP) | 8.363 (LOQN) | +5.855 | 17.193 (LOIP) |
| LOQN | 8.363 (LOIN) | 4.335 (LOIP) | -4.028 | 16.407 (LOQP) |

Largest quadrature imbalance: +5.855 fF at LOIN

Total load of each LO net (fF)

| net | total | from mean (%) |
|---|---|---|
| LOIP | 93.00 | -0.27 |
| LOQP | 92.96 | -0.31 |
| LOIN | 93.43 | +0.20 |
| LOQN | 93.60 | +0.38 |

Neighbours of each switch unit (um, diffusion edge to diffusion edge)

| row | unit | x | left | right |
|---|---|---|---|---|
| xmain bottom quad | xmain.xmb1 | -44.44 | row end | 1.50 to xmb2 |
| xmain bottom quad | xmain.xmb2 | -39.73 | 1.50 to xmb1 | 1.50 to xmb3 |
| xmain bottom quad | xmain.xmb3 | -35.02 | 1.50 to xmb2 | 1.50 to xmb4 |
| xmain bottom quad | xmain.xmb4 | -30.31 | 1.50 to xmb3 | centre gap |
| xmain bottom quad | xmain.xmb4 | -23.20 | centre gap | 1.50 to xmb3 |
| xmain bottom quad | xmain.xmb3 | -18.49 | 1.50 to xmb4 | 1.50 to xmb2 |
| xmain bottom quad | xmain.xmb2 | -13.78 | 1.50 to xmb3 | 1.50 to xmb1 |
| xmain bottom quad | xmain.xmb1 | -9.07 | 1.50 to xmb2 | row end |
| xmain top quad | xmain.xmt1 | -44.44 | row end | 1.50 to xmt2 |
| xmain top quad | xmain.xmt2 | -39.73 | 1.50 to xmt1 | 1.50 to xmt3 |
| xmain top quad | xmain.xmt3 | -35.02 | 1.50 to xmt2 | 1.50 to xmt4 |
| xmain top quad | xmain.xmt4 | -30.31 | 1.50 to xmt3 | centre gap |
| xmain top quad | xmain.xmt4 | -23.20 | centre gap | 1.50 to xmt3 |
| xmain top quad | xmain.xmt3 | -18.49 | 1.50 to xmt4 | 1.50 to xmt2 |
| xmain top quad | xmain.xmt2 | -13.78 | 1.50 to xmt3 | 1.50 to xmt1 |
| xmain top quad | xmain.xmt1 | -9.07 | 1.50 to xmt2 | row end |
| xcomp bottom quad | xcomp.xmb1 | 5.86 | row end | 1.50 to xmb2 |
| xcomp bottom quad | xcomp.xmb2 | 10.57 | 1.50 to xmb1 | 1.50 to xmb3 |
| xcomp bottom quad | xcomp.xmb3 | 15.28 | 1.50 to xmb2 | 1.50 to xmb4 |
| xcomp bottom quad | xcomp.xmb4 | 19.99 | 1.50 to xmb3 | centre gap |
| xcomp bottom quad | xcomp.xmb4 | 27.10 | centre gap | 1.50 to xmb3 |
| xcomp bottom quad | xcomp.xmb3 | 31.81 | 1.50 to xmb4 | 1.50 to xmb2 |
| xcomp bottom quad | xcomp.xmb2 | 36.52 | 1.50 to xmb3 | 1.50 to xmb1 |
| xcomp bottom quad | xcomp.xmb1 | 41.23 | 1.50 to xmb2 | row end |
| xcomp top quad | xcomp.xmt1 | 5.86 | row end | 1.50 to xmt2 |
| xcomp top quad | xcomp.xmt2 | 10.57 | 1.50 to xmt1 | 1.50 to xmt3 |
| xcomp top quad | xcomp.xmt3 | 15.28 | 1.50 to xmt2 | 1.50 to xmt4 |
| xcomp top quad | xcomp.xmt4 | 19.99 | 1.50 to xmt3 | centre gap |
| xcomp top quad | xcomp.xmt4 | 27.10 | centre gap | 1.50 to xmt3 |
| xcomp top quad | xcomp.xmt3 | 31.81 | 1.50 to xmt4 | 1.50 to xmt2 |
| xcomp top quad | xcomp.xmt2 | 36.52 | 1.50 to xmt3 | 1.50 to xmt1 |
| xcomp top quad | xcomp.xmt1 | 41.23 | 1.50 to xmt2 | row end |

Centroids of the matched groups (um)

| group | units P / N | P centroid | N centroid | distance |
|---|---|---|---|---|
| input pair | 1 / 1 | -20.21, 47.37 | 20.21, 47.37 | 40.43 |
| tail halves | 2 / 2 | -30.71, 37.06 | 30.71, 37.06 | 61.43 |
| bleed sources | 1 / 1 | -31.14, 129.06 | 31.14, 129.06 | 62.27 |
| bleed resistors | 11 / 11 | -31.13, 139.55 | 31.13, 139.55 | 62.27 |
| load resistors | 1 / 1 | -3.70, 141.18 | 3.70, 141.18 | 7.40 |

The design review's figures are reproduced. Its net 2LO coupling of +0.33 fF on SP and -0.68 fF on SN counts the gate nets with their phases; the LO nets alone read -0.27 and -0.08 fF. LOIP couples 0.85 fF to OUTP and 0.25 fF to OUTN, as the review states. The review set 4.6 fF from LOIN to LOQN against 0.62 fF from LOQN to LOQP, which is the antiphase pair. LOIN's other quadrature neighbour, LOQP, takes 1.07 fF, so LOIN's imbalance is 3.5 fF from the LO nets alone and 5.9 fF with the gate nets. Device 1 of every quad sits at the row ends and device 4 beside the 3 um centre gap, so each faces a discontinuity that the other switches of its quad do not. The centroids of the input pair, the tail halves and the bleed sources lie 40.4, 61.4 and 62.3 um apart.

## After the redraw

`make symmetry` at commit fdc9e49 (the redrawn block, 210.7 by 191.1 um):

Total capacitance of each pair (fF)

| pair | P | N | P - N | P - N (%) |
|---|---|---|---|---|
| SP / SN | 115.46 | 115.52 | -0.06 | -0.05 |
| OUTP / OUTN | 40.79 | 40.76 | +0.03 | +0.07 |
| xmain_midp / xmain_midn | 24.74 | 24.67 | +0.07 | +0.27 |
| xcomp_midp / xcomp_midn | 24.74 | 24.67 | +0.07 | +0.27 |
| xmain_gbp / xmain_gbn | 74.33 | 74.17 | +0.16 | +0.22 |
| xmain_gtp / xmain_gtn | 76.43 | 75.32 | +1.11 | +1.46 |
| xcomp_gbp / xcomp_gbn | 74.33 | 74.18 | +0.15 | +0.20 |
| xcomp_gtp / xcomp_gtn | 76.42 | 75.33 | +1.09 | +1.44 |
| xgm_gp / xgm_gn | 205.76 | 205.71 | +0.05 | +0.03 |
| xgm_tailp / xgm_tailn | 81.39 | 81.43 | -0.03 | -0.04 |
| xload_bsp / xload_bsn | 71.23 | 71.20 | +0.02 | +0.03 |
| RFP / RFN | 135.45 | 135.45 | +0.00 | +0.00 |

Coupling onto SP, SN, OUTP and OUTN, LO nets alone (fF)

| from | SP | SN | OUTP | OUTN |
|---|---|---|---|---|
| LOIP | 0.195 | 0.195 | 0.201 | 0.205 |
| LOQP | 0.195 | 0.195 | 0.201 | 0.205 |
| LOIN | 0.195 | 0.195 | 0.204 | 0.201 |
| LOQN | 0.195 | 0.195 | 0.204 | 0.201 |
| 2LO-weighted | +0.000 | +0.000 | +0.000 | +0.000 |

2LO-weighted, P - N: SP - SN +0.000 fF, OUTP - OUTN +0.000 fF

Coupling onto SP, SN, OUTP and OUTN, LO nets and their gate nets (fF)

| from | SP | SN | OUTP | OUTN |
|---|---|---|---|---|
| LOIP | 1.157 | 0.949 | 2.488 | 1.909 |
| LOQP | 1.157 | 0.951 | 2.481 | 1.915 |
| LOIN | 0.951 | 1.149 | 1.901 | 2.587 |
| LOQN | 0.951 | 1.146 | 1.900 | 2.588 |
| 2LO-weighted | +0.001 | +0.001 | +0.009 | -0.007 |

2LO-weighted, P - N: SP - SN -0.000 fF, OUTP - OUTN +0.015 fF

Coupling between the LO phases, LO nets alone (fF)

| phase | to previous | to next | next - previous | to antiphase |
|---|---|---|---|---|
| LOIP | 0.606 (LOQN) | 0.685 (LOQP) | +0.079 | 4.253 (LOIN) |
| LOQP | 0.685 (LOIP) | 0.694 (LOIN) | +0.009 | 4.165 (LOQN) |
| LOIN | 0.694 (LOQP) | 0.615 (LOQN) | -0.079 | 4.253 (LOIP) |
| LOQN | 0.615 (LOIN) | 0.606 (LOIP) | -0.009 | 4.165 (LOQP) |

Largest quadrature imbalance: +0.079 fF at LOIP

Coupling between the LO phases, LO nets and their gate nets (fF)

| phase | to previous | to next | next - previous | to antiphase |
|---|---|---|---|---|
| LOIP | 0.936 (LOQN) | 0.910 (LOQP) | -0.026 | 15.271 (LOIN) |
| LOQP | 0.910 (LOIP) | 1.050 (LOIN) | +0.141 | 15.157 (LOQN) |
| LOIN | 1.050 (LOQP) | 0.980 (LOQN) | -0.070 | 15.271 (LOIP) |
| LOQN | 0.980 (LOIN) | 0.936 (LOIP) | -0.044 | 15.157 (LOQP) |

Largest quadrature imbalance: +0.141 fF at LOQP

Total load of each LO net (fF)

| net | total | from mean (%) |
|---|---|---|
| LOIP | 97.91 | -0.10 |
| LOQP | 97.91 | -0.09 |
| LOIN | 98.17 | +0.17 |
| LOQN | 98.02 | +0.02 |

Neighbours of each switch unit (um, diffusion edge to diffusion edge)

| row | unit | x | left | right |
|---|---|---|---|---|
| xmain bottom quad | xmain.xmb1 | -50.41 | 1.50 to dummy | 1.50 to xmb2 |
| xmain bottom quad | xmain.xmb2 | -45.70 | 1.50 to xmb1 | 1.50 to xmb3 |
| xmain bottom quad | xmain.xmb3 | -40.99 | 1.50 to xmb2 | 1.50 to xmb4 |
| xmain bottom quad | xmain.xmb4 | -36.28 | 1.50 to xmb3 | 1.50 to dummy |
| xmain bottom quad | xmain.xmb4 | -25.99 | 1.50 to dummy | 1.50 to xmb3 |
| xmain bottom quad | xmain.xmb3 | -21.28 | 1.50 to xmb4 | 1.50 to xmb2 |
| xmain bottom quad | xmain.xmb2 | -16.57 | 1.50 to xmb3 | 1.50 to xmb1 |
| xmain bottom quad | xmain.xmb1 | -11.86 | 1.50 to xmb2 | 1.50 to dummy |
| xmain top quad | xmain.xmt1 | -50.41 | 1.50 to dummy | 1.50 to xmt2 |
| xmain top quad | xmain.xmt2 | -45.70 | 1.50 to xmt1 | 1.50 to xmt3 |
| xmain top quad | xmain.xmt3 | -40.99 | 1.50 to xmt2 | 1.50 to xmt4 |
| xmain top quad | xmain.xmt4 | -36.28 | 1.50 to xmt3 | 1.50 to dummy |
| xmain top quad | xmain.xmt4 | -25.99 | 1.50 to dummy | 1.50 to xmt3 |
| xmain top quad | xmain.xmt3 | -21.28 | 1.50 to xmt4 | 1.50 to xmt2 |
| xmain top quad | xmain.xmt2 | -16.57 | 1.50 to xmt3 | 1.50 to xmt1 |
| xmain top quad | xmain.xmt1 | -11.86 | 1.50 to xmt2 | 1.50 to dummy |
| xcomp bottom quad | xcomp.xmb1 | 8.65 | 1.50 to dummy | 1.50 to xmb2 |
| xcomp bottom quad | xcomp.xmb2 | 13.36 | 1.50 to xmb1 | 1.50 to xmb3 |
| xcomp bottom quad | xcomp.xmb3 | 18.07 | 1.50 to xmb2 | 1.50 to xmb4 |
| xcomp bottom quad | xcomp.xmb4 | 22.78 | 1.50 to xmb3 | 1.50 to dummy |
| xcomp bottom quad | xcomp.xmb4 | 33.07 | 1.50 to dummy | 1.50 to xmb3 |
| xcomp bottom quad | xcomp.xmb3 | 37.78 | 1.50 to xmb4 | 1.50 to xmb2 |
| xcomp bottom quad | xcomp.xmb2 | 42.49 | 1.50 to xmb3 | 1.50 to xmb1 |
| xcomp bottom quad | xcomp.xmb1 | 47.20 | 1.50 to xmb2 | 1.50 to dummy |
| xcomp top quad | xcomp.xmt1 | 8.65 | 1.50 to dummy | 1.50 to xmt2 |
| xcomp top quad | xcomp.xmt2 | 13.36 | 1.50 to xmt1 | 1.50 to xmt3 |
| xcomp top quad | xcomp.xmt3 | 18.07 | 1.50 to xmt2 | 1.50 to xmt4 |
| xcomp top quad | xcomp.xmt4 | 22.78 | 1.50 to xmt3 | 1.50 to dummy |
| xcomp top quad | xcomp.xmt4 | 33.07 | 1.50 to dummy | 1.50 to xmt3 |
| xcomp top quad | xcomp.xmt3 | 37.78 | 1.50 to xmt4 | 1.50 to xmt2 |
| xcomp top quad | xcomp.xmt2 | 42.49 | 1.50 to xmt3 | 1.50 to xmt1 |
| xcomp top quad | xcomp.xmt1 | 47.20 | 1.50 to xmt2 | 1.50 to dummy |

Centroids of the matched groups (um)

| group | units P / N | P centroid | N centroid | distance |
|---|---|---|---|---|
| input pair | 4 / 4 | 0.00, 59.76 | 0.00, 59.76 | 0.00 |
| tail halves | 12 / 12 | 0.00, 39.31 | 0.00, 39.31 | 0.00 |
| bleed sources | 4 / 4 | -0.00, 167.28 | 0.00, 167.28 | 0.00 |
| bleed resistors | 11 / 11 | -0.00, 179.76 | 0.00, 179.76 | 0.00 |
| load resistors | 1 / 1 | -3.70, 181.39 | 3.70, 181.39 | 7.40 |

Every P/N pair now carries the same capacitance within 0.3%, except the GT gate nets of each core, where GTP carries 1.1 fF (1.5%) more than GTN. GTP drives the innermost capacitor, which faces the axis and the output trunks, and the GT pair's second twist (layout notes) can only be placed near, not at, the middle of its run outside the core. The 2LO-weighted coupling onto SP, SN, OUTP and OUTN is zero to the last printed digit from the LO nets alone, and within 0.015 fF with the gate nets, because every LO line crosses each trunk once at the same width, the shield lines and capacitor walls hide the lines and plates from everything else, and the cores and their capacitors are mirror images of each other with I and Q swapped. The largest quadrature imbalance is 0.08 fF from the LO nets alone and 0.14 fF with the gate nets, against 3.5 and 5.9 fF before. The four LO loads lie within 0.2% of their mean. Every switch unit has a neighbour 1.50 um away on both sides, a dummy at the row ends and at the centre gap, and the centroids of the input pair, the tail halves, the bleed sources and the bleed resistor groups coincide on the axis. The two load resistors are a mirror pair 7.4 um apart and were not split.
