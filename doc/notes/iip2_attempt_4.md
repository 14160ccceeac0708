# IIP2 attempt 4: LO drivers behind the polyphase

## Change

The four polyphase outputs (renamed PPIP, PPQP, PPIN and PPQN) each went into
one nuklo_lodrv, as in nuklo_divlo, and the drivers' outputs drove the drawn
block's LOIP, LOQP, LOIN and LOQN. The drivers were placed after xmix and
ahead of the followers and the trim. The bias took the square LO's levels
(`nuklo_bias lbb=23 lbt=35`). The driver was used with the sizes in its own
notes, unchanged.

## Reasoning

The dominant IM2 term is a bottom switch's threshold offset, which moves its
switching instants by the offset over the LO slope at the crossing. The
polyphase alone gives a sine of about 0.4 V peak differential at the gates.
The driver's edges (about 70 ps at tt) are several times steeper, so the same
offset moves the instants less.

## Run

Every figure below is from the whole circuit with the drawn block extracted
(fingers merged) and the other cells on the schematic.

| rows | command |
|---|---|
| conversion gain, supply current at tt | `signoff sim signoff/nuklo.toml conversion --corner tt --samples 0 -j 2 --out build/signoff/a4_conversion_tt` |
| conversion gain at the other corners | `signoff sim signoff/nuklo.toml conversion --corner ss_cold,ss_hot,ff_hot --samples 0 -j 1 --out build/signoff/a4_conversion` |
| isolation, IF offset at tt | `signoff sim signoff/nuklo.toml leakage --corner tt -j 2 --out build/signoff/a4_leakage_tt` |
| isolation, IF offset at ss_hot, ff_hot | `signoff sim signoff/nuklo.toml leakage --corner ss_hot,ff_hot -j 2 --out build/signoff/a4_leakage` |
| isolation, IF offset at ss_cold | `signoff sim signoff/nuklo.toml leakage --corner ss_cold -j 1 --out build/signoff/a4_leakage_ss_cold` |
| IIP2, IIP3 at tt | `signoff sim signoff/nuklo.toml twotone --corner tt -j 2 --out build/signoff/a4_twotone`, stopped after the nominal run (below) |

A two-tone run with the drivers took about 21 minutes on one thread, against
about 3.5 minutes without them, so the ten seeds (about four hours of CPU)
were not run. The sign-off run was stopped after its nominal run, and seed 4,
the worst seed of the present design, was run alone with plain ngspice on the
sign-off's own run deck of seed 1 with `.option seed=4`. Both records were read
with `benches/post_twotone.py`.

The drivers changed the netlist, so every seed is a new draw. The cells ahead
of the drivers keep their instance order, but the followers and the trim
follow four more cells.

## The ten seeds

| seed | nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| present design (dBm) | 60.2 | 38.3 | 43.4 | 42.0 | 33.0 | 51.4 | 53.5 | 48.6 | 48.5 | 45.8 | 53.0 |
| with the drivers (dBm) | 44.8 bound | not run | not run | not run | 43.4 bound | not run | not run | not run | not run | not run | not run |

At seed 4 the even-order part at -35 dBm per tone fell from -95.65 to
-106.22 dBV (+4.875 uV in phase with the beat), 10.6 dB less IM2. Taken from
that part itself, its IIP2 would be +46.6 dBm. The part stands only 16.75 dB
over its floor, so the two-tone rules print the floor's bound, +43.4 dBm.

The floor of the 4 MHz bin rose from about -148 dBV to -123 dBV at the upper
level, and it rises by 10 dB for each 10 dB of tone level. It is the skirt of
the IF tones, not a product. In the nominal upper record the 12 MHz tone is
1.4e-4 smaller in the second 250 ns than in the first (0.0594455 against
0.0594374 V), so the gain is still settling after the 150 ns lead-in, and that
drift spreads the tones over the neighbouring bins.

## The other rows

| row | tt | ss_cold | ss_hot | ff_hot | present design, worst |
|---|---|---|---|---|---|
| conversion gain (dB) | 11.87 | 13.04 | 11.24 | 10.00 | 6.58 at ff_hot |
| supply current (mA) | 5.95 | 5.79 | 5.88 | 6.23 | 4.18 at tt |
| isolation, worst of ten seeds (dB) | 70.86 (seed 9) | 67.98 (seed 7) | 70.89 (seed 7) | 71.78 (seed 9) | 80.71 at ss_hot |
| IF offset, worst of ten seeds (mV) | 8.42 (seed 8) | 9.44 (seed 4) | 9.08 (seed 8) | 7.29 (seed 8) | 14.30 at tt |
| IIP3 (dBm) | not established (-7.57 nominal, -6.80 at seed 4) | not run | not run | not run | -8.91 at ff_hot |

IIP3 at tt is not established by the two-tone rules: IM3 rises 29.42 to
29.53 dB for the 10 dB step, against 30 dB within 0.5 dB. IM3 at -45 dBm
stands only 16.5 dB over the raised floor, so the slope check reads the floor
as well as the product. Read at the upper level without the check, IIP3 is
-7.57 dBm nominal, 0.9 dB better than without the drivers.

The stack levels under the driven LO were read with a plain ngspice deck in
build/ (not part of the project) that runs the top cell nuklo from the 50 ohm
LO source at +3 dBm for 38.2 ns, on the sign-off's corner headers, and averages
from 30 ns. The committed core_op bench drives the block from its own sine
sources with the default bias levels, so it does not see this change and was
not run.

| level | ss_hot | ss_cold |
|---|---|---|
| SP (V) | 0.430 | 0.394 |
| main core mid node (V) | 0.587 | 0.538 |
| OUTP (V) | 1.070 | 1.027 |
| VBB, VBT (V) | 1.036, 1.191 | 1.062, 1.200 |
| lowest top switch Vds, main core (V) | 0.452 | 0.455 |
| lowest top switch Vds, compensation core (V) | 0.438 | 0.439 |
| lowest bottom switch Vds, main core (V) | 0.127 | 0.108 |

The compensation core's top switches keep 2 mV less than the 0.44 V asked, and
the bottom switches less than the 0.15 V of the budget.

The polyphase bench (`signoff sim signoff/nuklo.toml ppf --corner tt --samples 0
-j 1 --out build/signoff/a4_ppf`) probes the block's LO inputs, which are now
the drivers' outputs. It reads a quadrature error of 0.376 degrees and an
amplitude error of 0.002 dB at tt.

The model at tt (`signoff sim signoff/nuklo.toml model --corner tt --samples 0
-j 1 --out build/signoff/a4_model`, with nuklo_lodrv added to the model
bench's cells for the run) reads a DSB noise figure of 6.52 dB (an estimate
from .noise) against 6.74 dB without the drivers, and agrees with the
transistors on gain within 0.38 dB against 0.28 dB. The model was not run at
the other corners. The model's noise groups then left out every transistor (model notes, Failures met), so the noise figures here count only the resistors and the RF source; they were not rerun with every device counted.

## Result

Not kept. The polyphase variant keeps the polyphase driving the block
directly, with the default bias levels.

The drivers cut the IM2 of seed 4 by 10.6 dB, which would lift its IIP2 from
+33.0 to about +46.6 dBm, and they raise the gain by 3.2 to 3.8 dB at every
corner and IIP3 at tt by 0.9 dB, at 1.77 mA more supply current. Isolation
falls by 9 to 16 dB at the worst seed of each corner, and keeps 18.0 dB of
margin at the worst (ss_cold, seed 7). The attempt still fails the rule that
every row must hold. With the committed two-tone deck the iip3 row reads not established at tt, and
seed 4 and the nominal run print only floor bounds for IIP2, because the gain
is still settling when the record starts. Nine of the ten seeds and IIP3
at the other three corners were not run in the
time of this attempt (the two-tone run is six times slower with the drivers).

Before the drivers are tried again, the two-tone lead-in must be long enough
for the gain to settle with the drivers in place, and the run time of the ten
seeds must be budgeted. The divide-by-two variant met the same skirt and
found its node: the LO nets behind the drivers' series capacitors are biased
through about 30 kohm and settle with about 60 ns, and VBB, VBT and the gates
follow. Its two-tone deck settles 300 ns at reltol 1e-4, which clears the
skirt at about 10 minutes a run (divide-by-two notes, Two-tone deck).
