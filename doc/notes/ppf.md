# LO polyphase filter (nuklo_ppf)

## Design

nuklo_ppf is a two-section RC polyphase filter that turns the differential LO at LOP and LON into four phases. The first section has its inputs tied in pairs (LOP on two nodes, LON on the other two), so its outputs have equal amplitude and only the phase between I and Q varies with frequency. The second section removes most of the remaining error. LOQ lags LOI by 90 degrees.

| section | R | C | pole at tt |
|---|---|---|---|
| first (input) | 560 ohm, res_high_po w=2.85 l=3.65 | 316 fF, cap_mim_m3_1 12.42 um square | 0.90 GHz |
| second (output) | 750 ohm, res_high_po w=2.85 l=5.32 | 125 fF, cap_mim_m3_1 7.75 um square | 1.70 GHz |

The resistor values include the head resistance of the kit model (115 ohm at w=2.85), which has no temperature coefficient, so the RC product moves less with temperature than the body alone would. The parasitic capacitance of the resistors and every load at the outputs are shunt capacitances of equal size on the four nodes. They change the swing but not the quadrature, which is set by the two RC products alone. Quadrature therefore depends on matching of the eight R and eight C and on equal loads at LOIP, LOQP, LOIN and LOQN, which the top cell gives by driving one top quad and one bottom quad from every phase.

The low pole is placed in the first section. With the high pole first, the swing at the switch gates is 15 to 25% lower, because the large second-section capacitors then load the first section. The second-section resistor was chosen for the most swing at the gates with the core's coupling and gate capacitance (0.39 V peak in an AC sweep at tt, flat between 650 and 750 ohm and falling off on both sides).

The kit's MIM model has no bottom-plate capacitance. The bottom plates face the driven side of each section, and their estimated capacitance (4.4 fF and 2.1 fF) is part of the wire loads at the end of the file, together with 15 fF per output for the route to the two cores.

The filter has no DC path of its own. Its DC level is the one of the LO source (0 V in every bench), and all nodes swing about 0.45 V either side of it, which poly on field oxide and MIM tolerate. If the LO is ever AC-coupled at the pin, you must add a DC reference to LOP and LON.

## Pole placement over corners

With res_high_po and MIM at their corners and the body's temperature coefficient, the poles move as follows (from the kit's model equations for these sizes).

| corner | R1, C1 | R2, C2 | poles |
|---|---|---|---|
| tt | 559 ohm, 316 fF | 749 ohm, 125 fF | 0.90, 1.70 GHz |
| ss_cold (res and cap high, -20 C) | 624 ohm, 358 fF | 836 ohm, 143 fF | 0.71, 1.34 GHz |
| ss_hot (res and cap high, 85 C) | 652 ohm, 358 fF | 876 ohm, 143 fF | 0.68, 1.28 GHz |
| ff_hot (res and cap low, 85 C) | 492 ohm, 277 fF | 659 ohm, 108 fF | 1.17, 2.23 GHz |
| ss, -20 C, res and cap low | 471 ohm, 277 fF | 630 ohm, 108 fF | 1.22, 2.33 GHz |

The LO at 1.22 GHz stays between the poles at every signoff corner. At the cold corner with low passives the first pole sits exactly on the LO. Note that the first-section R falls to 492 ohm at ff_hot and 471 ohm at that crossing, just under the 500 ohm target, while the input still receives 90% of the open-circuit LO.

## Results

Every figure below comes from benches/ppf.sp on the schematic, with the two nuklo_core instances of ip/nuklo_core.spice as it stood at the time of the run (30 um by 0.15 um switches in both quads, 0.4 pF coupling). The bench drives the filter from two 25 ohm halves at 0.447 V peak each (+3 dBm available), biases the cores at VBB 1.15 V, VBT 1.38 V, OUTP and OUTN 1.25 V and sinks 0.4 mA from SP and SN. It runs 40 LO periods and takes the last 10. A run takes about 4 s.

| corner | ppf_phase_err_deg | ppf_amp_err_db | ppf_in_pk_v | ppf_i_pk_v | lo_gate_pk_v |
|---|---|---|---|---|---|
| tt | 2.85 | 0.002 | 0.804 | 0.477 | 0.410 |
| ss_cold | 1.41 | 0.001 | 0.803 | 0.473 | 0.415 |
| ss_hot | 0.78 | 0.000 | 0.804 | 0.468 | 0.410 |
| ff_hot | 0.78 | 0.000 | 0.806 | 0.482 | 0.405 |
| ff, 1.71 V, 85 C, res and cap high | 0.66 | 0.000 | 0.805 | 0.469 | 0.411 |
| ss, 1.71 V, -20 C, res and cap low | 0.07 | 0.000 | 0.804 | 0.489 | 0.414 |

The first four rows were run with `signoff sim signoff/nuklo.toml ppf --corner CORNER`. The two crossings were run in plain ngspice with the run deck of ff_hot and its model includes changed by hand. They are not signoff corners.

The phase error is largest at tt, where 1.22 GHz lies at the geometric centre of the two poles and the rejection of the unwanted sequence is weakest (about -32 dB). At the corners one pole moves towards the LO, so the error shrinks.

A mismatch spot check at tt with 10 fixed seeds (MC_MM_SWITCH=1, seeds 1 to 10, plain ngspice) gave an I-to-Q phase of 92.63 to 93.11 degrees (standard deviation 0.16 degrees) and an amplitude error of at most 0.03 dB. The seeds vary the cores as well as the filter.

## Swing at the switch gates

The gate swing is 0.405 V peak differential at the worst corner (ff_hot). The steering voltage of one switch pair was taken from a DC sweep outside the project benches (30 um by 0.15 um, 0.4 mA tail, VBB and VBT per corner from the operating-point budget, ff_hot at the tt levels). The core's own bench should give the figure that counts.

| corner | steers 95% | steers 99% | gate swing over 95% value | gate swing over 99% value |
|---|---|---|---|---|
| tt | 0.179 V | 0.255 V | 2.29 | 1.61 |
| ss_cold | 0.161 V | 0.229 V | 2.58 | 1.81 |
| ss_hot | 0.190 V | 0.272 V | 2.16 | 1.51 |
| ff_hot | 0.204 V | 0.292 V | 1.99 | 1.39 |

The target of a gate swing of twice the full-steering voltage is therefore met only where full steering is read as 95% of the current, and at ff_hot it is just missed even then (1.99). At tt about 46% of the open-circuit LO reaches the gates. The losses are the input divider (90%), the two sections with their load (59%) and the core's coupling capacitor against its gates (86%). No LO buffer was added.

## Design iterations

| case | cause | fix | figures |
|---|---|---|---|
| second-section R sized against the stand-in load | The first cut used a stand-in of 300 fF into two 8 um gates per input, for which 1.1 kohm gave the most swing (0.58 V at tt). The real core loads each output with two 0.4 pF couplings into 30 um gates, where 1.1 kohm loses more to the load. | R2 lowered to 750 ohm and C2 raised to 125 fF, so the pole stays at 1.7 GHz | ppf bench at tt, core with 20 um bottom switches: 0.423 V before, 0.436 V after |
| exploration deck with a coupling cap shorted | The stand-in used a port G and an internal node g, which SPICE reads as one node. | internal node renamed | none kept |

## Open point on the pole pair

The pole pair of 0.9 and 1.7 GHz keeps the LO between the poles at every corner, but the worst phase error (2.85 degrees at tt) comes from that spread. A pair chosen for the smallest worst-case error over the same RC range, 0.97 and 1.49 GHz (C1 293 fF, C2 142 fF, resistors unchanged), was run on the same bench. It leaves the LO outside the poles at the RC extremes, but its worst error over the six runs is 1.32 degrees against 2.85, for 1% less swing. Because phase error between LOI and LOQ leaves 2LO ripple at SP and SN, this is worth a decision before the leakage bench is closed.

| corner | phase error, 0.9 and 1.7 GHz | phase error, 0.97 and 1.49 GHz | lo_gate_pk_v, 0.97 and 1.49 GHz |
|---|---|---|---|
| tt | 2.85 | 1.32 | 0.407 |
| ss_cold | 1.41 | 0.48 | 0.410 |
| ss_hot | 0.78 | 1.17 | 0.407 |
| ff_hot | 0.78 | 0.35 | 0.403 |
| ff, 1.71 V, 85 C, res and cap high | 0.66 | 1.30 | 0.407 |
| ss, 1.71 V, -20 C, res and cap low | 0.07 | 1.12 | 0.407 |

## Second cut: poles at 0.97 and 1.49 GHz

The 2LO residue at SP and SN scales with the quadrature error, so the filter now uses the pair with the least worst-case error: C1 293 fF (MIM 11.92 um square) and C2 142 fF (8.24 um square), resistors unchanged. The LO leaves the pair at the RC extremes, which costs nothing here.

The ppf bench now loads the filter with the whole circuit (the drawn block's extracted netlist where the layout key is set) and reads the four phases at the top cell's LO nets. Figures from `signoff sim signoff/nuklo.toml ppf --corner CORNER` on the schematic, and from the crossings script:

| corner | ppf_phase_err_deg | ppf_i_pk_v |
|---|---|---|
| tt | 1.34 | 0.474 |
| ss_cold | 0.32 | 0.470 |
| ss_hot | 0.99 | 0.467 |
| ff_hot | 0.46 | 0.480 |
| ss, 1.71 V, -20 C, res and cap low | 1.27 | 0.484 |
| ff, 1.71 V, 85 C, res and cap high | 1.11 | 0.464 |
| ff, 1.71 V, 85 C, res and cap low | 0.46 | 0.479 |

The worst of ten seeds of the leakage bench at tt went from 71.3 dB with the first pair to 79.0 dB with this one (schematic, second cut).

With the drawn block's extracted LO wiring as the load (about 93 fF per phase with the 0.8 pF coupling), the output falls to 0.36 to 0.38 V peak and the phase error reads 0.70, 0.95, 1.63 and 1.09 degrees at tt, ss_cold, ss_hot and ff_hot, and at most 1.88 degrees at the crossings (schematic-against-extracted notes, crossings).


## Third cut: drivers behind the filter

In IIP2 attempt 5 the four outputs drive the inputs of the four LO drivers instead of the block's couplings. Each output sees two driver inputs (a 52 fF coupling capacitor into about 8 fF of gate, plus 3 fF of wiring each) and 10 fF of route, about 30 fF in all, against the two 0.8 pF couplings and 93 fF of extracted LO wiring before. Equal shunt loads on the four outputs change the swing but hardly the quadrature: an AC run with 10 fF or 15 fF of route gave the same phase error to 0.0001 degrees.

The capacitors were re-chosen for the least worst-case quadrature error with that load. The search used AC runs at 1.22 GHz of the filter with the four drivers and the bias cell (plain ngspice on the sign-off's corner headers, outside the project), over a grid of both capacitor sizes in steps of 0.05 and 0.025 um, at tt, ss_cold, ss_hot, ff_hot and the crossing of ss at -20 C with res and cap low. These are the five distinct passive conditions, because the other crossings share their passives with ss_hot or ff_hot. With R2 at 750, 912 and 1055 ohm and C2 scaled to each, the least worst-case error was 1.27, 1.28 and 1.29 degrees, so R2 stays at 750 ohm. The drivers' first stage already swings 79 to 91% of its full-steering 1.94 V at every corner (below), so the larger swing of a higher R2 buys little.

| corner | RC against tt | error, old sizes (deg) | error, new sizes (deg) |
|---|---|---|---|
| tt | 1.00 | +1.34 | +1.20 |
| ss_cold | 1.26 | -0.32 | -0.55 |
| ss_hot | 1.32 | -0.99 | -1.24 |
| ff_hot | 0.77 | -0.47 | -0.49 |
| ss, 1.71 V, -20 C, res and cap low | 0.74 | -1.27 | -1.27 |

The new sizes are C1 of 11.9 um square (290 fF) and C2 of 8.32 um square (143 fF), with the poles at 0.98 and 1.48 GHz at tt. The worst case falls from 1.34 to 1.27 degrees. The driver compares the two nets of one phase, so only the phase error moves its crossings, and the amplitude error (under 0.0001 dB) does not matter.

Figures from `signoff sim signoff/nuklo.toml ppf --corner CORNER --samples 0 -j 1` on the top cell with the drivers (schematic, drawn block extracted). ppf_phase_err_deg is read at the drivers' inputs, lo_phase_err_deg at the block's LO inputs, and ppf_stage_pp_v is the first stage's differential swing, peak-to-peak, lower of the I and Q drivers (1.94 V at full steering of 75 uA into 12.9 kohm).

| corner | ppf_phase_err_deg | lo_phase_err_deg | ppf_i_pk_v | ppf_stage_pp_v | CPU time (s) |
|---|---|---|---|---|---|
| tt | 1.20 | 1.22 | 0.642 | 1.66 | 41 |
| ss_cold | 0.55 | 0.55 | 0.639 | 1.74 | 38 |
| ss_hot | 1.24 | 1.23 | 0.640 | 1.77 | 39 |
| ff_hot | 0.49 | 0.48 | 0.649 | 1.53 | 39 |

The transient reads the same phase error as the AC search to 0.01 degrees, and the drivers add at most 0.02 degrees. The crossings were not run as transients.
