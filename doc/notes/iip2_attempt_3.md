# IIP2 attempt 3: narrow switches and a fast input bias

## Change

As attempt 2, with the bottom switches back at 30 by 0.15 um, the RF gate bias
resistors cut to about 2.5 kohm (7 ns against the input coupling), and 150 ns
of two-tone settling.

## Reasoning

Attempt 2's wide switches bought less IM2 than their smaller offset suggested
(60 um switches with 2 mV on one gate still gave 2.26 uV against 3.20 uV) and
cost IIP3. Returning them to 30 um keeps the IIP3 margin, and the faster input
bias lets the floor of the 4 MHz bin settle within the record's lead-in, so the
seeds are measured rather than bounded.

## Run

`signoff sim signoff/nuklo.toml twotone --corner tt` with seeds 1 to 10, on the
schematic. A bound is the figure that the floor allows at the lower pair of
levels, and n/e means that no pair of levels gave an established figure.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| IIP2 (dBm) | 39.1 | 50.3 bound | 40.2 | 31.3 | 48.4 | 62.9 bound | 44.2 | 51.4 | n/e | 36.5 |

IIP3 at tt, nominal: -8.18 dBm.

The same design, after the drawn core's gain repair (degeneration 119 to 96
ohm, LO coupling 0.4 to 0.8 pF) and on the extracted core, reads:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| IIP2 (dBm) | 37.6 | 42.7 | 40.9 | 33.0 | n/e | 46.0 bound | n/e | 47.2 | 44.8 | n/e |

## Result

Missed at seed 4 (+31.3 dBm on the schematic, +33.0 dBm extracted). Seed 9 on
the schematic, and seeds 5, 7 and 10 extracted, gave no figure because their
4 MHz product rose 18.2 to 19.3 dB for each 10 dB step. The combined
bottom-switch term has a standard deviation of about 7 uV at -35 dBm, so the
worst of ten seeds lands near +31 to +35 dBm, and no size tried moved it by
more than 1 dB without losing IIP3 or gain.
