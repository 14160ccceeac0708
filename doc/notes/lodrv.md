# LO driver (nuklo_lodrv)

## Design

nuklo_lodrv turns one differential LO phase pair at 1.22 GHz into a steep, reduced-swing LO at one LO input of the drawn block. Four instances are used, one per phase. The driver for LOIP takes (IP, IN), the one for LOIN takes (IN, IP), and likewise for Q.

Both inputs are AC-coupled and biased at VCM, so the divider's unknown DC level and the polyphase's 0 V level are both accepted. A pair over two tail units compares INP with INN, so neither the input common mode nor a trip point sets the crossing. Its D1 output is AC-coupled into an inverter held at its own trip point by a feedback resistor, which cancels the inverter's threshold offset. A predriver and an output inverter follow. The output inverter swings rail to rail into an 87 fF series MIM ahead of the block's own 0.8 pF couplings. The LO input net is the middle node of that capacitive divider and is biased to VSS through about 30 kohm.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, a supply of its own in the testbenches |
| INP, INN | input | one LO phase pair at 1.22 GHz, AC-coupled, about 12 fF each |
| OUT | output | one LO input net of nuklo_mixer (LOIP, LOQP, LOIN or LOQN) |
| NTAIL | bias | tail reference gate from nuklo_bias, two units (100 uA) |
| VCM | bias | input gate level from nuklo_bias |

## Sizes

| device | size | reason |
|---|---|---|
| input coupling | MIM 5 x 5 um, 52 fF | 87% of the input reaches the gate |
| gate bias | res_high_po 0.35 x 77 um, about 100 kohm | coupling corner near 30 MHz |
| pair | nfet w=2.5 l=0.15 nf=2 | 50 uA a side, source near the tail reference's drain level |
| tail | two units, nfet w=12 l=0.5 nf=4 each | 100 uA |
| loads | res_high_po 0.69 x 20 um, 9.7 kohm | about 1 V of swing at full steering |
| inverter coupling | MIM 4 x 4 um, 33 fF | |
| feedback | res_high_po 0.35 x 77 um | holds the trip point |
| first inverter | n 1 um, p 3 um | |
| predriver | n 3 um, p 9 um | |
| output inverter | n 7 um, p 21 um | edges near 80 ps at ss_cold |
| series capacitor | MIM 6.5 x 6.5 um, 87 fF | gate swing about 0.24 V peak |
| LO net bias | res_high_po 0.35 x 23 um, about 30 kohm | 11 ns against the divider |

The input capacitance of each input is about 12 fF (the coupling capacitor in series with the gate, its bottom plate and 3 fF of wiring), against about 0.25 pF for the block's own LO input.

## Results

All figures come from `signoff sim signoff/nuklo.toml BENCH --corner CORNER --samples 0`, with the drawn block's extracted netlist and the driver, bias, followers, trim and polyphase on the schematic. Rise and fall are 10% to 90% of the swing at each LO input net, worst of the four. The phase error is the quadrature error added by the drivers, worst of the differential I against Q and the four neighbouring single-ended phases, from the fundamentals at the driver inputs and at the LO nets. The current is that of all four drivers from their own supply. The gate swing is the peak over the mean, lowest of the eight switch gate nets.

Testbench lodrv, divider stand-in (four trapezoids of 0.4 V peak differential, 100 ps edges, 1.2 V DC, behind 1 kohm):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lodrv_rise_ps | 77.5 | 85.1 | 82.7 | 122.5 |
| lodrv_fall_ps | 59.1 | 64.9 | 72.6 | 60.1 |
| lodrv_phase_error_deg | 1.84 | 1.77 | 1.77 | 1.90 |
| lodrv_idd_ma | 1.751 | 1.649 | 1.721 | 1.976 |
| lodrv_gate_swing_v | 0.243 | 0.250 | 0.241 | 0.229 |
| lodrv_sp_v | 0.503 | 0.483 | 0.515 | 0.515 |
| lodrv_mid_v | 0.698 | 0.660 | 0.698 | 0.731 |
| lodrv_out_v | 1.258 | 1.059 | 1.051 | 1.456 |
| lodrv_top_vds_min_v | 0.531 | 0.368 | 0.325 | 0.699 |

Testbench lodrv_ppf, behind the real nuklo_ppf from the 50 ohm, +3 dBm LO source:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lodrv_rise_ps | 71.5 | 79.5 | 77.4 | 123.4 |
| lodrv_fall_ps | 57.4 | 60.7 | 69.5 | 61.1 |
| lodrv_in_phase_error_deg | 1.34 | 0.32 | 0.99 | 0.47 |
| lodrv_phase_error_deg | 1.83 | 1.77 | 1.77 | 1.89 |
| lodrv_idd_ma | 1.757 | 1.660 | 1.730 | 1.977 |
| lodrv_gate_swing_v | 0.238 | 0.239 | 0.236 | 0.230 |
| lodrv_top_vds_min_v | 0.537 | 0.384 | 0.334 | 0.699 |

Testbench lodrv_stage, AC run of the first stage at its operating point with the rest of the driver and the block as its load, differential out over differential in at the pins:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lodrv_stage_gain_db at 1.22 GHz | 9.69 | 10.54 | 9.34 | 8.70 |
| lodrv_stage_bw_hz | 2.48e9 | 2.25e9 | 2.03e9 | 2.83e9 |
| lodrv_stage_x1_gain_db (to the inverter input) | 1.32 | 1.96 | 0.84 | 0.31 |

The lodrv and lodrv_ppf benches take about 37 s a corner on one thread (60 LO periods, the last 10 measured), and lodrv_stage about 2 s.

## Stack levels under the square LO

The square LO lifts SP, SN and the mid nodes, because they follow the highest gate of each quad for most of the period. Under the polyphase's sine the first cut read SP 0.448 V and mid nodes 0.627 V at tt (core notes, core_op). Under the driver they read 0.503 V and 0.698 V. The lowest instantaneous Vds of the top switches (lowest OUT minus highest mid node) is 0.325 V at ss_hot and 0.368 V at ss_cold, below the 0.44 V asked for the top switches. The bias was not changed, so VBB and VBT still need a setting for this LO path.

## Open points

- The added quadrature error is 1.8 to 1.9 degrees at every corner, against 0.5 degrees. With the block on the schematic (`--schematic`, first sizes of the driver) the same bench read 0.004 degrees at tt, so the error comes from the extracted coupling between the LO input nets (for example 4.6 fF from LOIN to LOQN and 0.62 fF from LOQN to LOQP). The LO net in the middle of a capacitive divider has a high impedance, so a coupled step from a neighbouring phase stays on it for half a period.
- The supply current of the four drivers is 1.75 mA at tt, against 1.6 mA.
- Rise at ss_cold is 85 ps against 80 ps. At ff_hot the rise reads 122 ps, which has not been looked into.
- The top switches' Vds falls below 0.44 V at ss_hot and ss_cold (above).
- No mismatch run has been made. An offset of the pair moves the crossings on the input slope.

## Design failures

**First inverter did not switch at ss_cold.** With one tail unit and 7.8 kohm loads, the first stage gave 0.35 V peak-to-peak to the self-biased inverter, which at ss_cold had too little gain, and the gate swing fell to 0.03 V (single driver into a lumped load, plain ngspice). Two tail units and 9.7 kohm loads give about 1 V, and the chain switches at every corner.

**Edges set by the predriver.** The first sizes (output n 4 um, p 12 um, a 1 um predriver) gave 120 ps edges at tt, because the predriver's own edges were slow. The predriver and the output inverter were widened at a taper of about three.

**Quadrature error from the LO net coupling.** See the open points. A hard output tried outside the project (an NMOS pull-down and an NMOS pull-up to an ideal 0.45 V rail, extracted block) cut the added error to 0.09 degrees at tt and 0.12 degrees at ss_cold, at 65 and 75 ps of rise. The ideal rail was not replaced by a transistor rail that works. A follower from VBT left the rail too low and the driver too slow at ss_cold, so that variant is not in the cell.
