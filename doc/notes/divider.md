# Divide-by-two LO divider (nuklo_divider)

## Design

nuklo_divider takes the LO at 2.44 GHz on LOP and LON and makes four quadrature phases at 1.22 GHz. It is a master-slave flip-flop of two current-mode (CML) latches with inverted feedback. The master is transparent while CKP is high and the slave while CKN is high, so the master output (I) changes on one clock edge and the slave output (Q) half an input period later, which is a quarter of the output period. Q lags I by 90 degrees, as LOQ lags LOI in the polyphase variant.

Each latch is a clock pair over a tail, with a data pair on the clock pair's track side, a cross-coupled hold pair on its hold side, and res_high_po loads to VDD. The master's data pair takes the slave outputs crossed (QN on the device that pulls IN down), which inverts the feedback around the loop. The slave's data pair takes the master outputs straight.

The input network is a MIM coupling capacitor from each LO pin to the clock net (CKP, CKN) and 10 kohm from each clock net to VCM. The clock nets carry only the gates of the two clock pairs, so the input is high in impedance and 93% of the open-circuit LO reaches the clock pairs (0.825 V of 0.892 V peak differential at tt, divider bench at +3 dBm). The two bias resistors meet at VCM in antiphase, so little 2.44 GHz reaches VCM.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| LOP, LON | input | LO at 2.44 GHz, +3 dBm available from 50 ohm differential, AC-coupled on chip |
| CKP, CKN | internal | clock nets at the latches' clock inputs, brought out so that the top cell can hang their estimated coupling to the RF nets |
| IP, IN | output | master output (I), 1.22 GHz |
| QP, QN | output | slave output (Q), 1.22 GHz, lags I by 90 degrees |
| NTAIL | bias | tail unit gate from nuklo_bias |
| VCM | bias | clock pair gate level from nuklo_bias |

The port order is `VDD VSS LOP LON CKP CKN IP QP IN QN NTAIL VCM`.

### Why current-mode latches

At ss_cold (1.71 V, -20 C) an inverter held near its trip point has little gain, because the NMOS and PMOS together need more than the supply to reach a useful current density (design review D4). A static CMOS divider clocked from -3 dBm may then fail to divide. The CML latches need only the clock pair's steering voltage from the LO, and no PMOS is in the signal path. No static CMOS latch was built or simulated for comparison.

The run that decides is the divider bench at ss_cold from 6 dB below the drive (`signoff sim signoff/nuklo.toml divider --corner ss_cold --samples 0 --at plo_dbm=-3`, schematic). It divides with 0.098 degrees of quadrature error, 0.525 V peak differential of swing at 1.22 GHz, and every I half-period within 0.003% of the LO period. The sensitivity bench, with 30 fF in place of the drivers, shows division at ss_cold down to -23 dBm.

### Sizes

| device | size | reason |
|---|---|---|
| tail (each latch) | nfet w=72 l=0.5 nf=24 | six tail units, 0.3 mA |
| clock pair | nfet w=15 l=0.15 nf=6 | 10 uA/um at the clock crossing, the density of the VCM replica, so the tail drain sits near the reference's |
| data pair | nfet w=4 l=0.15 nf=2 | small gate load on the other latch |
| hold pair | nfet w=6 l=0.15 nf=2 | enough loop gain to free-run at ff_hot (see Design failures) |
| load | res_high_po w=1.41 l=5.3, 1.5 kohm | 0.45 V of swing at 0.3 mA |
| input coupling | cap_mim_m3_1 16 x 16 um, about 0.53 pF | 93% of the LO reaches the clock nets |
| clock bias | res_high_po w=0.69 l=20, about 10 kohm | 5 ns against the coupling |

The wire loads in the cell are estimates: 12 fF on LOP and LON (route and the MIM bottom plate, which the kit's model lacks), 10 fF on each clock net, 8 fF on each output, 4 fF on each tail drain and 2 fF on each clock-pair drain.

Note that VCM measures 1.01 V at tt and 1.05 V at ss_cold (operating point of nuklo_bias alone), because it is the gate level of an input-pair unit whose source sits near 0.2 V. The clock pairs therefore sit at 1.01 V, and the tail drains average 0.34 to 0.37 V with the LO running.

## Results

Every figure below comes from the schematic of nuklo_divider and nuklo_bias, with 30 fF on each output net as the estimate of two driver inputs. The benches feed the LO from two sources of 0.4467 V peak in antiphase, each behind 25 ohm (+3 dBm available unless stated), and supply the divider from a source of its own, so its current excludes the bias.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| quadrature error, +3 dBm (degrees) | 0.085 | 0.097 | 0.096 | 0.062 |
| quadrature error, -3 dBm (degrees) | 0.079 | 0.098 | 0.104 | 0.057 |
| amplitude error (dB) | 0.003 | 0.002 | 0.001 | 0.002 |
| swing, lesser of I and Q, peak differential at 1.22 GHz (V) | 0.499 | 0.554 | 0.561 | 0.432 |
| swing at -3 dBm (V) | 0.479 | 0.525 | 0.531 | 0.420 |
| output common mode (V) | 1.563 | 1.446 | 1.434 | 1.681 |
| divider supply current (mA) | 0.632 | 0.636 | 0.634 | 0.629 |
| sensitivity, least available LO that divides, with 30 fF in place of the drivers (dBm) | -20 | -23 | -22 | -15 |
| free-running frequency, referred to the input (GHz) | 3.62 | 3.33 | 3.12 | 4.01 |
| free-running frequency above 2.44 GHz (%) | 48 | 36 | 28 | 64 |
| start-up, kick into IP (ns) | 37.0 | 42.3 | 42.7 | 32.1 |
| start-up, kick into IN (ns) | 37.0 | 42.7 | 42.7 | 32.1 |
| state, kick into IP | +1 | +1 | -1 | +1 |
| state, kick into IN | -1 | -1 | +1 | -1 |

The commands were `signoff sim signoff/nuklo.toml BENCH --samples 0` for the benches divider, divider_sens, divider_free and startup (all four corners), and the divider bench again with `--at plo_dbm=-3`. The budget is met at every corner: at most 0.8 mA at tt (0.632 mA), quadrature error at most 1 degree, division from -3 dBm, and a free-running frequency at least 20% from 2.44 GHz at ss_cold and ff_hot.

The three mismatch seeds of the start-up bench without a kick (`signoff sim signoff/nuklo.toml startup --corner tt --samples 3`) divide after 35.8 to 36.2 ns, all in state -1.

With five mismatch seeds at tt (`signoff sim signoff/nuklo.toml divider --corner tt --samples 5`), the I-to-Q phase reads 89.29 to 90.32 degrees (standard deviation 0.44 degrees), the quadrature error at most 0.71 degrees and the amplitude error at most 0.17 dB. No row judges the divider over seeds yet, and at about three standard deviations the error would pass 1 degree. Wider latch devices would lower it at the cost of speed and current.

### Crossings

The divider, free-running, sensitivity and start-up decks were run once in plain ngspice at three crossings of the specification's ranges. These are not sign-off corners.

| crossing | quadrature error (degrees) | swing (V) | current (mA) | free-running (GHz) | sensitivity, with 30 fF in place of the drivers (dBm) | start-up (ns) |
|---|---|---|---|---|---|---|
| ff, 1.71 V, 85 C, res and cap high | 0.106 | 0.558 | 0.629 | 3.18 | -23 | 39.5 |
| ss, 1.71 V, -20 C, res and cap low | 0.049 | 0.439 | 0.642 | 4.13 | -17 | 35.7 |
| ff, 1.71 V, 85 C, res and cap low | 0.059 | 0.441 | 0.635 | 3.98 | -15 | 33.3 |

## Benches

| bench | what it prints | run time per corner |
|---|---|---|
| divider | `divider_quad_error_deg`, `divider_amp_error_db`, `divider_swing_v`, `divider_idd_ma`, levels and the worst half-period error | 2 s |
| divider_sens | `divider_sensitivity_dbm` | 30 to 37 s |
| divider_free | `divider_free_ghz` and its distance from 2.44 GHz | 2.5 s |
| startup | `divide_ns`, `divider_state`, the I phase | 12 s kicked, 7 s without a kick |

The times are for one ngspice thread with the machine shared. The divider bench runs 24 output periods and projects the last 12 of IP-IN and QP-QN on the 1.22 GHz phasor. A run fails unless the fundamental holds at least half the AC power of each pair and at least 50 mV, and every I half-period in the window lies within 10% of the LO period. The sensitivity bench repeats that check from +3 dBm down in 1 dB steps and stops at the first level that fails or at -25 dBm, and the figure is the last level that divided.

The free-running bench holds LOP and LON at DC through their 25 ohm halves, kicks IP with 5 uA for 1 ns at 1 ns, and times the I crossings over the last 20 ns of 40 ns. It fails when the ring does not oscillate.

### Start-up

The start-up bench ramps VDD and the 50 uA reference from zero over 10 ns from t = 0, with the LO running at +3 dBm from t = 0. `divide_ns` is the end of the last I half-period (the time between two I crossings, the first counted from t = 0) that is off the LO period by more than 10%, and the run fails unless at least 20 ns of steady division follow it. `divider_state` is +1 or -1 from the phase of I at 1.22 GHz over the last 12 output periods against a fixed 50 degrees. The two states lie 180 degrees apart.

The nominal netlist is exactly symmetric, and a kick (`kick_ua`, 5 uA for 1 ns into IP, or into IN with `kick_node = 1`) chooses the state. A kick only counts while the latches have gain, and the bias cell brings them up between about 32 and 44 ns, depending on the corner. The bench therefore runs first without the kick, finds where numerical asymmetry lets IP-IN leave 1 mV, and starts the kick 1 ns before that instant in a second run. Where the first run stays balanced, the kick starts at 50 ns. With `kick_ua = 0` the bench runs once, which is how the mismatch seeds run.

The start-up time is set by nuklo_bias, not by the divider. VCM, which carries about 1 pF of decoupling, reaches its level only 30 to 40 ns after the ramp starts, and NTAIL overshoots before it settles. The divider divides within about 1 ns of the kick. The project's row `divider_startup` holds `divide_ns` to 60 ns in both states at every corner, which leaves 17 ns over the worst corner (42.7 ns at ss_cold and ss_hot). The row `divider_startup_seeds` holds the same limit at tt over seeds 1 to 3 without a kick.

### Planted fault

`tests/faults/divider_feedback_uninverted.patch` gives the master's data pair the slave outputs uncrossed. The loop then holds a static state and never divides. On a copy of the project with the patch applied, `signoff sim signoff/nuklo.toml startup --corner CORNER --samples 0` at tt and at ss_cold ended with "startup: the I output never divides" in both kick states, and the row `divider_startup` was not measured, which fails it. `signoff run --only faults` was not run, because it reruns every fault of the project.

## Design failures

**No free-running at ff_hot.** With a hold pair of 4 um, like the data pair, the divider bench passed at every corner, but with no input the ring did not oscillate at ff_hot (I swing under 1 nV after a 5 uA kick, plain ngspice). The hold loop's gain falls there, with the load resistors low and the devices hot. A hold pair of 6 um free-runs at every corner (0.12 V peak at ff_hot) and moves the free-running frequency from 3.89 to 3.33 GHz at ss_cold, still 36% above 2.44 GHz.

**A kick at a fixed time did not choose the state.** With the kick at 8 to 28 ns, kicks into IP and into IN gave the same state at several corners. Before the latches have gain, the kick decays within a nanosecond, and the state is then set by numerical asymmetry of a few pV, which grows only once the bias is up (36 ns at tt, plain ngspice without a kick). No single time lay inside that window at every corner, since the instant at which a run without a kick leaves 1 mV moves from 32.9 ns at ff_hot to 43.3 ns at ss_cold. The fix times the kick from a first run without it (see Start-up).

**A measure on a vector that starts at its threshold.** ngspice's `meas ... when x=0 cross=k` failed for every k when x was exactly zero at the first samples, which is the case at power-up. The crossing vector is offset by 1 uV.

**Measure results read as figures.** Each `meas` prints its result as `name = value`, which the sign-off reads as a figure. Every `meas` in the divider decks now sends its printout to /dev/null and the value is checked in the deck.

## Open points

- The start-up row is set at 60 ns, because nuklo_bias takes 30 to 40 ns to bring VCM up after a 10 ns ramp. A faster start needs a change to the bias cell, which is shared with the polyphase variant.
- Every bench of this note loads each output with 30 fF in place of two driver inputs. In nuklo_divlo the four drivers load the outputs with less, so the latch ring runs faster, and the swing, the free-running frequency, the quadrature error and the sensitivity of this note hold for the testbench's load, not for the top cell.
- The divider is not drawn. Its coupling to the RF nets (design review D1) is for the top cell's estimate and, later, the layout.
- The supply is ideal in every bench, so coupling through the supply is not simulated.
