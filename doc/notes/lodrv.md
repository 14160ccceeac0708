# LO driver (nuklo_lodrv)

## Design

nuklo_lodrv turns one differential LO phase pair at 1.22 GHz into a steep, reduced-swing LO at one LO input of the drawn block. Four instances are used, one per phase. The driver for LOIP takes (IP, IN), the one for LOIN takes (IN, IP), and likewise for Q.

Both inputs are AC-coupled and biased at VCM, so the divider's unknown DC level and the polyphase's 0 V level are both accepted. A pair over three half units of the tail reference compares INP with INN, so neither the input common mode nor a trip point sets the crossing. Its D1 output is AC-coupled into an inverter held at its own trip point by a feedback resistor, which cancels the inverter's threshold offset. A predriver and an output inverter follow. The output inverter swings rail to rail into an 87 fF series MIM ahead of the block's own 0.8 pF couplings. The LO input net is the middle node of that capacitive divider and is biased to VSS through about 30 kohm.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, a supply of its own in the testbenches |
| INP, INN | input | one LO phase pair at 1.22 GHz, AC-coupled, about 12 fF each |
| OUT | output | one LO input net of nuklo_mixer (LOIP, LOQP, LOIN or LOQN) |
| NTAIL | bias | tail reference gate from nuklo_bias, three half units (75 uA) |
| VCM | bias | input gate level from nuklo_bias |

## Sizes

| device | size | reason |
|---|---|---|
| input coupling | MIM 5 x 5 um, 52 fF | 87% of the input reaches the gate |
| gate bias | res_high_po 0.35 x 77 um, about 100 kohm | coupling corner near 30 MHz |
| pair | nfet w=2.5 l=0.15 nf=2 | 37.5 uA a side, source near the tail reference's drain level |
| tail | three half units, nfet w=6 l=0.5 nf=2 each | 75 uA |
| loads | res_high_po 0.69 x 26.7 um, 12.9 kohm | about 1 V of swing at full steering |
| inverter coupling | MIM 4 x 4 um, 33 fF | |
| feedback | res_high_po 0.35 x 77 um | holds the trip point |
| first inverter | n 1 um, p 3 um | |
| predriver | n 3.5 um, p 7.5 um | strong NMOS for the slower rising LO edge |
| output inverter | n 6 um, p 18 um | edges under 80 ps at ss_cold |
| series capacitor | MIM 6.5 x 6.5 um, 87 fF | gate swing about 0.24 V peak |
| LO net bias | res_high_po 0.35 x 11 um, about 15 kohm | settles with about 28 ns against the block's couplings |

The input capacitance of each input is about 12 fF (the coupling capacitor in series with the gate, its bottom plate and 3 fF of wiring), against about 0.25 pF for the block's own LO input.

## Results

All figures come from `signoff sim signoff/nuklo.toml BENCH --corner CORNER --samples 0`, with the drawn block's extracted netlist and the driver, bias, followers, trim and polyphase on the schematic. Rise and fall are 10% to 90% at each LO input net, worst of the four. The levels of each edge are the lowest and highest value within a quarter period before and after its midpoint crossing (see Design failures). The phase error is the quadrature error added by the drivers, worst of the differential I against Q and the four neighbouring single-ended phases, from the fundamentals at the driver inputs and at the LO nets. The current is that of all four drivers from their own supply. The gate swing is the peak over the mean, lowest of the eight switch gate nets.

Testbench lodrv, divider stand-in (four trapezoids of 0.4 V peak differential, 100 ps edges, 1.2 V DC, behind 1 kohm):

| figure | budget | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| lodrv_rise_ps | < 80 at ss_cold | 58.5 | 76.6 | 72.5 | 49.8 |
| lodrv_fall_ps | < 80 at ss_cold | 57.5 | 68.3 | 74.9 | 51.0 |
| lodrv_phase_error_deg | 0.5 | 1.83 | 1.76 | 1.77 | 1.89 |
| lodrv_idd_ma | 1.6 at tt | 1.581 | 1.461 | 1.549 | 1.816 |
| lodrv_gate_swing_v | | 0.228 | 0.231 | 0.227 | 0.215 |
| lodrv_sp_v | | 0.494 | 0.471 | 0.505 | 0.508 |
| lodrv_mid_v | | 0.683 | 0.638 | 0.679 | 0.718 |
| lodrv_out_v | | 1.260 | 1.062 | 1.053 | 1.457 |
| lodrv_top_vds_min_v | | 0.547 | 0.392 | 0.345 | 0.710 |

Testbench lodrv_ppf, behind the real nuklo_ppf from the 50 ohm, +3 dBm LO source:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lodrv_rise_ps | 54.6 | 73.0 | 69.2 | 47.8 |
| lodrv_fall_ps | 55.4 | 66.1 | 73.4 | 51.7 |
| lodrv_in_phase_error_deg | 1.34 | 0.32 | 0.99 | 0.47 |
| lodrv_phase_error_deg | 1.82 | 1.76 | 1.76 | 1.88 |
| lodrv_idd_ma | 1.585 | 1.469 | 1.555 | 1.813 |
| lodrv_gate_swing_v | 0.224 | 0.222 | 0.220 | 0.216 |
| lodrv_top_vds_min_v | 0.551 | 0.403 | 0.352 | 0.709 |

Testbench lodrv_stage, AC run of the first stage at its operating point with the rest of the driver and the block as its load, differential out over differential in at the pins. The first cut's figures are given for comparison.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lodrv_stage_gain_db at 1.22 GHz | 9.74 | 10.45 | 9.26 | 8.78 |
| same, first cut (two whole units, 9.7 kohm) | 9.69 | 10.54 | 9.34 | 8.70 |
| lodrv_stage_bw_hz | 1.93e9 | 1.78e9 | 1.60e9 | 2.21e9 |
| lodrv_stage_x1_gain_db (to the inverter input) | 1.02 | 1.51 | 0.41 | 0.03 |

The lodrv and lodrv_ppf benches take about 37 s a corner on one thread (60 LO periods, the last 10 measured), and lodrv_stage about 2 s. No mismatch seed was run.

## Results on the redrawn block

The redrawn block balances the coupling between the four LO nets (symmetry notes), and the drivers' added quadrature error falls to 0.06 degrees. Figures from `signoff sim signoff/nuklo.toml lodrv --corner CORNER --samples 0 -j 1` at commit fdc9e49, extracted block. The column "old drawing" is the same command at tt on the drawing of ab6f616 (a copy of the configuration pointing at its merged netlist), run on the same day, so that both use the present bench. The stack levels of the earlier table were taken before the bench took the divide-by-two top cell's bias (fc56731), which is why they differ from both columns.

| figure | budget | old drawing, tt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| lodrv_rise_ps | at most 80 | 58.5 | 59.4 | 76.9 | 72.6 | 50.5 |
| lodrv_fall_ps | at most 80 | 57.6 | 57.4 | 68.5 | 75.2 | 51.0 |
| lodrv_phase_error_deg | at most 0.5 | 1.83 | 0.061 | 0.062 | 0.063 | 0.067 |
| lodrv_idd_ma | at most 1.6 at tt | 1.581 | 1.587 | 1.469 | 1.557 | 1.821 |
| lodrv_gate_swing_v | | 0.227 | 0.221 | 0.222 | 0.216 | 0.210 |
| lodrv_sp_v | | 0.408 | 0.402 | 0.383 | 0.409 | 0.413 |
| lodrv_top_vds_min_v | | 0.653 | 0.667 | 0.507 | 0.470 | 0.834 |

Every row holds at every corner where it applies. The current row is set at tt, and its 1.82 mA at ff_hot is printed as a miss only because the command forces that corner. The shields and walls of the redraw add about 5 fF to each LO net, which costs 3% of gate swing and 0.9 ps of rise at tt. lodrv_ppf and lodrv_stage were not rerun. Each lodrv run took 47 to 53 s on one thread with two runs side by side.

## Where the current goes

A copy of the first cut with one supply source per stage (plain ngspice on the lodrv deck at tt, extracted block, outside the project) read, per driver: 100.7 uA in the first stage, 47.9 uA in the self-biased inverter, 99.3 uA in the predriver and 190.1 uA in the output inverter, 438 uA in all. The self-biased inverter is overdriven by the first stage's 1 V swing, so most of its current charges the predriver's gates rather than flowing at the trip point. Every inverter of the chain spends about its load capacitance times VDD times the LO frequency, so the chain's current follows the size of the output inverter. The charge into the LO net itself is the block's load times the net's swing, about 0.14 mA per phase, whatever the series capacitor, because the divider delivers the same charge to the block that it takes from the driver.

The second cut saves 170 uA at tt. The first stage runs at 75 uA with 12.9 kohm loads, which keeps its gain at 1.22 GHz (10.45 dB at ss_cold against 10.54 dB) and costs about 3 ps of rise. The output inverter is 10% narrower, and its predriver drives the rising LO edge harder than the falling one, which wins back the rise.

## Stack levels under the square LO

The square LO lifts SP, SN and the mid nodes, because they follow the highest gate of each quad for most of the period. Under the polyphase's sine the first cut read SP 0.448 V and mid nodes 0.627 V at tt (core notes, core_op). Under the driver they read 0.503 V and 0.698 V. The lowest instantaneous Vds of the top switches (lowest OUT minus highest mid node) is 0.325 V at ss_hot and 0.368 V at ss_cold, below the 0.44 V asked for the top switches. The bias was not changed, so VBB and VBT still need a setting for this LO path.

## Quadrature error against a lower LO net impedance

The added error scales with the coupling capacitance between the LO nets over the total capacitance at each net, because the driver holds DRV at a rail between edges and the net is a capacitive divider of the series capacitor and the block's LO input (about 0.3 pF in all with 87 fF in series, from the LO net's fundamental over the rail's). A loss of 1.8 to 0.5 degrees asks for about 3.6 times that capacitance, or an equivalent resistance of about 120 ohm at the net.

| option | estimate | outcome |
|---|---|---|
| resistive termination of the LO net, about 120 ohm to a mid level | 0.24 V over 120 ohm, about 2 mA per phase | far over the 1.6 mA budget, not simulated |
| larger series capacitor (about 0.9 pF) with a 0.68 V output swing | a PMOS from a 0.68 V rail has no drive at ss_cold, so the pull-up must be an NMOS with its own complementary gate drive, about 470 uA per driver from the chain's charge per stage | over the budget, not simulated |
| series capacitor of 260 fF from a 1 V rail | error 1.84 x 0.3 / 0.47, about 1.2 degrees | short of 0.5 degrees, not simulated |
| NMOS pull-up and pull-down to an ideal 0.45 V rail (first cut, outside the project) | | 0.09 degrees at tt, 0.12 at ss_cold, but the rail is ideal |

No lower-impedance output fits the current budget with the present block, so the cell keeps the series capacitor. The estimates above are hand calculations from the measured current breakdown and the extracted capacitances. None of the first three was simulated in this pass. The block's redraw balanced the coupling between the four LO nets instead (results on the redrawn block), so the cell keeps its output.

## Open points

- The added quadrature error was 1.8 to 1.9 degrees on the first drawing of the block and is 0.061 to 0.067 degrees on the redrawn block. With the block on the schematic (`--schematic`, first sizes of the driver) the same bench read 0.004 degrees at tt.
- The gate swing is 0.215 to 0.231 V, against 0.24 to 0.25 V in the first cut, because the skewed predriver moves the duty cycle of the LO a little. A larger series capacitor would restore it at about 12 uA per driver.
- The rise at ss_cold is 76.9 ps against 80 ps, and the current at tt 1.587 mA against 1.6 mA (redrawn block), so both margins are small.
- The top switches' Vds fell below 0.44 V at ss_hot and ss_cold with the polyphase variant's levels (stack levels above). Each top cell now sets VBB and VBT for the drivers' LO from a core_op run of its own on its real LO source, reading both cores after 300 ns (divide-by-two notes, and IIP2 attempt 5 for nuklo).
- No mismatch run has been made. An offset of the pair moves the crossings on the input slope.

## Design failures

**First inverter did not switch at ss_cold.** With one tail unit and 7.8 kohm loads, the first stage gave 0.35 V peak-to-peak to the self-biased inverter, which at ss_cold had too little gain, and the gate swing fell to 0.03 V (single driver into a lumped load, plain ngspice). Two tail units and 9.7 kohm loads give about 1 V, and the chain switches at every corner.

**Edges set by the predriver.** The first sizes (output n 4 um, p 12 um, a 1 um predriver) gave 120 ps edges at tt, because the predriver's own edges were slow. The predriver and the output inverter were widened at a taper of about three.

**Slow rise read at ff_hot.** The first cut's bench took the 10% and 90% levels from the lowest and highest value over the ten measured periods, and read 122.5 ps of rise at ff_hot. The edge itself was 54 ps. The block's 10 kohm gate bias resistors sit behind its 0.8 pF couplings and load the high-impedance LO net, so the net droops by about 50 mV between edges (res low at ff_hot makes it worst). The lowest value is then a dip just after each falling edge, and the 10% threshold fell on the slow recovery ahead of the next rising edge. The bench now takes each edge's levels within a quarter period either side of its midpoint crossing. With that fix the first cut read 76.6 ps at ss_cold and 54.4 ps at ff_hot. The droop itself is real and stays.

**Edges slowed by a shrunk chain.** Narrowing the self-biased inverter (n 0.5, p 1.5 um) and the predriver (n 2, p 6 um) saved only 25 uA a driver and slowed the rise at ss_cold to 87.3 ps, because the chain's current is mostly charge into the next stage's gates, not class-A current at the trip point. Shrinking every stage by a fifth gave 88.3 ps. The fix kept the chain and took the current from the first stage and the output inverter, with the predriver's NMOS made stronger for the rising edge.

**Quadrature error from the LO net coupling.** The first drawing of the block coupled LOIN to LOQN by 4.6 fF and to LOQP by 1.07 fF. The redraw of the block fixed it (0.061 to 0.067 degrees). See also the section on a lower LO net impedance. A hard output tried outside the project (an NMOS pull-down and an NMOS pull-up to an ideal 0.45 V rail, extracted block) cut the added error to 0.09 degrees at tt and 0.12 degrees at ss_cold, at 65 and 75 ps of rise. The ideal rail was not replaced by a transistor rail that works. A follower from VBT left the rail too low and the driver too slow at ss_cold, so that variant is not in the cell.

**The LO nets settled too slowly.** With about 30 kohm from each LO net to VSS, the net settled with about 55 ns against the block's 0.8 pF couplings, and VBB, VBT and the switch gates followed. The IF tones of nuklo_divlo stayed more than 3.5 uV off their final amplitude for 230 ns, so the two-tone deck needed 400 ns of lead-in. Runs of the upper two-tone level at tt from the operating point (plain ngspice on the sign-off's run deck of conversion_divlo, 800 ns, reltol 1e-4) compared three values:

| LO net bias | IF tones within 3.5 uV from | rise at ss_cold (ps) |
|---|---|---|
| 30 kohm (0.35 x 23 um) | 230 ns | 76.92 |
| 15 kohm (0.35 x 11 um) | 80 ns | 77.81 |
| 10 kohm (0.35 x 7.4 um) | 80 ns | 78.57 |

The rise comes from `signoff sim signoff/nuklo.toml lodrv --corner ss_cold --samples 0`. The net now has 15 kohm, because 10 kohm settles no faster at the IF and its droop between edges costs more of the rise margin.
