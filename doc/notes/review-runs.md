# Design review runs

These runs were made once outside CI on the first cut, on the schematic with
estimated wire loads. Each names its testbench and corner. The operating point
runs of findings R1 and R2 are in the core notes, and the polyphase runs of R4
are in the polyphase notes.

## LO swing and core current (R3)

Testbench `lo_swing` (whole circuit, LO only, RF source terminated), run with
`signoff sim signoff/nuklo.toml lo_swing --corner CORNER --schematic`. The swing
is the peak differential LO between the two gates of a switch pair over the
last ten LO periods of 60 ns. The core current is the mean of the summed drain
currents of the core's top quad.

| corner | main bottom (V) | main top (V) | comp bottom (V) | comp top (V) | main core (mA) | comp core (mA) |
|---|---|---|---|---|---|---|
| tt | 0.407 | 0.416 | 0.407 | 0.416 | 0.376 | 0.373 |
| ss_cold | 0.409 | 0.418 | 0.409 | 0.418 | 0.415 | 0.413 |
| ss_hot | 0.405 | 0.413 | 0.405 | 0.413 | 0.392 | 0.392 |
| ff_hot | 0.404 | 0.413 | 0.404 | 0.413 | 0.333 | 0.332 |

The swing is about 0.40 V at every corner, which is twice the voltage that
steers 95% of the 0.4 mA switch current (0.18 to 0.20 V from a DC sweep of one
pair) but only 1.4 to 1.8 times the voltage for 99%. R3 asks for twice the
full-steering voltage at the worst corner, so this is short at ff_hot on a
strict reading. No LO buffer was added. The conversion gain still stays above
7.5 dB at every corner (below), so the soft commutation costs no row yet.

## Whole-circuit figures at the corners

Nominal runs, `signoff sim signoff/nuklo.toml BENCH --corner CORNER --samples 0`.

| corner | gain_db | idd_ma | lo2_isolation_db | iip3_dbm |
|---|---|---|---|---|
| tt | 8.98 | 4.00 | 72.8 | -8.32 |
| ss_cold | 9.50 | 3.97 | 78.8 | -7.79 |
| ss_hot | 7.82 | 3.98 | 85.2 | -7.13 |
| ff_hot | 7.55 | 4.04 | 84.6 | -9.40 |

With 10 mismatch seeds the isolation is at least 71.3 dB at tt, 76.0 dB at
ss_cold, 80.9 dB at ss_hot and 80.3 dB at ff_hot (`leakage` bench, seeds 1 to
10 of each corner).

## Two-tone floor and bound at tt (R6)

Testbench `twotone` at tt without mismatch. The table gives the IF products
in dBV and the floor of each, read from the odd bins beside it in the same
record.

| level (dBm per tone) | fundamental | IM3 at 8 MHz | its floor | IM2 at 4 MHz | its floor |
|---|---|---|---|---|---|
| -35 | -27.3 | -80.7 | -146.7 | -145.4 | -150.8 |
| -45 | -37.3 | -110.7 | -156.7 | -159.2 | -160.7 |
| -55 | -47.2 | -140.5 | -166.7 | -171.0 | -170.7 |

Without mismatch IM2 lies within 20 dB of the floor at the upper level, so
the bench prints the bound that the floor allows, IIP2 of at least +68.5 dBm.
That bound is better than the stretch limit of +45 dBm, as R6 requires. IM3
rises 30.0 dB between the upper two levels and gives IIP3 = -8.3 dBm.

Two bench faults were found on the way and are fixed in the deck. With 50 ns
of settling, the tones carried a skirt 20 to 30 dB above the numerical floor,
which set the IM2 floor and made IIP2 read as a bound of only +37 dBm. The
skirt fell by 31 dB when the settling grew from 150 to 300 ns, while tighter
tolerances (reltol 1e-6) changed nothing, so the gain is still settling with a
time constant of about 40 ns after the LO starts. A fourfold smaller gate bias
resistor in the transconductor did not remove the skirt, so that node is not
the cause, and the node was not found. At ff_hot without mismatch, a product
on 4 MHz stood 20 dB over its floor at -35 dBm and rose 35 dB for 10 dB, which
is the fifth-order product 3f1-2f2. The bench now records a third level 10 dB
lower and takes IIP2 from the next pair down where the upper pair misses its
2:1 slope.

## IIP2 over mismatch (first attempt)

Testbench `twotone` at tt with seeds 1 to 10. The figures are the IIP2 that the
bench printed for each seed, with the level pair it came from.

| seed | iip2_dbm | from |
|---|---|---|
| 1 | 32.8 | -35 and -45 dBm |
| 2 | 38.9 | -35 and -45 dBm |
| 3 | 41.1 | -35 and -45 dBm |
| 4 | 44.7 | -35 and -45 dBm |
| 5 | not established | IM2 rose 19.2 dB over the upper pair and stood only 9.1 dB over its floor at -55 dBm |
| 6 | 44.4 | -35 and -45 dBm |
| 7 | 55.4 (floor bound) | -45 and -55 dBm |
| 8 | 37.8 | -35 and -45 dBm |
| 9 | not established | IM2 rose 19.5 dB over both pairs |
| 10 | 37.6 | -35 and -45 dBm |

The iip2 row (at least +35 dBm at every seed) is missed by seed 1, and two seeds
give no figure, so the row stays pending. Its best figure over the seeds is
the worst seed, 32.8 dBm. Seeds 5 and 9 show an IM2 that rises about 0.5 dB
less than 2:1 between -35 and -45 dBm, which points to a fourth-order term
that compresses IM2 at the upper level. No change to the circuit has been made
for IIP2 yet, so this counts as the first of the three recorded attempts.

## Crossings

The shortest benches of the blocks and the conversion bench ran once at the
crossings that the ranges allow. `ff, 1.71 V, 85 C` used `--corner ff_hot --at
vdd=1.71`. The two crossings of transistors and passives at opposite corners
ran in plain ngspice on the run decks of ss_cold with their model includes
changed, because no sign-off corner has them.

| crossing | gain_db | SP idle (V) | OUT idle (V) | bottom / top switch margin (V) | LO swing (V) | core current (mA) | IF DC (V) |
|---|---|---|---|---|---|---|---|
| ff, 1.71 V, 85 C, res and cap low | 7.38 | 0.355 | 1.337 | 0.106 / 0.738 | 0.402 | 0.335 | 0.425 |
| ff, 1.71 V, 85 C, res and cap high | 8.33 | 0.399 | 1.143 | 0.107 / 0.493 | 0.402 | 0.370 | 0.425 |
| ss, 1.71 V, -20 C, res and cap low | 8.79 | 0.292 | 1.295 | 0.093 / 0.799 | 0.409 | 0.388 | 0.317 |

Every block works at the three crossings and the gain stays above 6 dB. The IF
DC column is from the `buf` bench, whose core outputs are held at VDD - 0.55 V.
The polyphase crossings are in the polyphase notes.
