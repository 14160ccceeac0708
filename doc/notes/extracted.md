# Schematic against extracted core

The tables below were taken on the first drawing of the block. The redrawn block's figures are in the drawn block notes (Results on the redrawn block).

Every figure below is from the first drawing at its final sizes, run with `signoff sim signoff/nuklo.toml BENCH` over all corners, once with `--schematic` (the drawn block as its schematic, which has no wire loads of its own) and once on the extracted block (Magic, capacitance only, fingers merged). The polyphase, the bias and the followers are schematic with estimated wire loads in both. Isolation and IIP2 are the worst of ten seeds, IIP2 at tt only.

| figure | limit | view | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion gain (dB) | at least 6 | schematic | 10.98 | 11.86 | 10.18 | 9.37 |
| | | extracted | 8.72 | 9.86 | 7.50 | 6.67 |
| 2LO isolation, worst seed (dB) | at least 50 | schematic | 78.7 | 85.8 | 80.7 | 84.0 |
| | | extracted | 86.2 | 82.9 | 80.6 | 82.5 |
| IIP3 (dBm) | at least -10 | schematic | -8.82 | -8.18 | -7.39 | -9.74 |
| | | extracted | -8.62 | -8.13 | -7.11 | -9.07 |
| IIP2, worst seed (dBm) | at least +35 at tt | schematic | +30.2, two seeds n/e | | | |
| | | extracted | +33.0, three seeds n/e | | | |
| supply current (mA) | at most 7 at tt | extracted | 4.17 | 4.11 | 4.13 | 4.24 |
| polyphase phase error (deg) | | schematic | 1.34 | 0.32 | 0.99 | 0.46 |
| | | extracted | 0.70 | 0.95 | 1.63 | 1.09 |
| polyphase output, peak (V) | | schematic | 0.464 | 0.461 | 0.458 | 0.467 |
| | | extracted | 0.371 | 0.367 | 0.364 | 0.377 |

Schematic IIP2 seeds 1 to 10: 37.9, n/e, 39.3, 30.2, 46.6, 66.0 (bound), 43.1, 50.6, n/e, 35.6. Extracted: 37.6, 42.7, 40.9, 33.0, n/e, 46.0 (bound), n/e, 47.2, 44.8, n/e. The IF offset stretch row reads up to 10.8 mV on the schematic and 15.9 mV extracted.

## What the parasitics cost

The extracted block loses 2.0 to 2.7 dB of conversion gain, most at the hot corners. Deleting groups of extracted capacitors from the first drawing's netlist showed where it goes: the LO nets and switch gates cost 1.8 dB, SP and SN 1.3 dB, the mid nodes 0.9 dB, the RF gates 0.2 dB and the tail nodes nothing. Each LO phase now carries about 93 fF, which the polyphase's 750 ohm second section must drive at 1.22 GHz, so the peak at the filter outputs falls from 0.46 to 0.37 V and the switches steer more softly. SP and SN carry 107 fF each, about 600 ohm at 2.45 GHz against a switch input impedance of a few hundred ohm, so part of the RF current never reaches the switches. The same loss of RF current into the switches is why IIP3 improves by 0.1 to 0.7 dB after extraction.

The layout of the four LO phases is balanced to 0.65% in total capacitance, but the phases see slightly different neighbours, so the extracted filter shows a 0.03 dB amplitude error and a different phase error at each corner. The isolation moves with it, up at tt and down at ss_cold and ff_hot, and stays 30 dB over its limit everywhere.

Gain and IIP3 are the binding pair at ff_hot: 0.67 dB and 0.93 dB of margin on the extracted core. Cutting the degeneration buys gain for IIP3 at about 1 dB for 0.8 dB, and doubling the LO coupling bought 0.5 dB of gain at no IIP3 cost, which is where the final sizes came from (ff_hot, first and reworked drawings, plain ngspice on copies of the run deck):

| change | gain at ff_hot (dB) | IIP3 at ff_hot (dBm) |
|---|---|---|
| first drawing, 119 ohm, 0.4 pF | 3.99 | -8.01 |
| first drawing, 0.8 pF | 4.46 | -8.04 |
| first drawing, 96 ohm | 4.70 | -8.59 |
| first drawing, 82 ohm | 5.21 | -9.02 |
| reworked drawing, 119 ohm, 0.4 pF | 5.86 | -8.47 |
| reworked drawing, 96 ohm, 0.8 pF | 6.87 | -9.09 |
| reworked drawing, 82 ohm, 0.8 pF | 7.39 | -9.53 |
| final drawing (20 um MIMs drawn), 96 ohm, 0.8 pF | 6.67 | -9.07 |

## Block row

The drawn block's own configuration, signoff/nuklo_mixer.toml, runs benches/mixer_block.sp: the block with its real bias and followers, driven by four exact quadrature phases of 0.55 V behind 300 ohm and the RF tone at -40 dBm. Its block_gain row asks for 7.5 dB, because the polyphase costs 1.1 to 1.5 dB against exact quadrature and the whole circuit needs 6 dB. It read 9.86, 10.93 and 8.16 dB at tt, ss_cold and ff_hot on the extracted block when it was added. On the present bench the first drawing reads 10.81, 8.69 and 9.62 dB, and the redrawn block 10.70, 8.58 and 9.49 dB (drawn block notes, Results on the redrawn block).
