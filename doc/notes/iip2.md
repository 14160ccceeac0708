# IIP2 over mismatch

The iip2 row asks for at least +35 dBm at every one of the ten mismatch seeds at tt, untrimmed. IM2 at 4 MHz vanishes without mismatch, so every figure below comes from a seed or from one known offset. All runs are on the schematic.

## Finding the dominant term

`studies/iip2_terms.py` is a design study that runs outside CI. It takes the model header of any `signoff sim` run folder, builds the cells from ip/, applies one edit at a time to a copy, runs the upper level of the two-tone deck (-35 dBm per tone) and prints IM2 at 4 MHz as a phasor against the f2-f1 beat, so that terms with opposite signs show up as such. Edits are known offsets (a DC source in series with one gate, one resistor or device 1% off) or the kit's `mismatch_factor` set to 0 on whole instances, which freezes their mismatch and leaves the rest of a seed in place. Its run folders carry the sign-off's `ngbehavior=hsa`. Without that setting the kit draws other mismatch values for the same seed, and the first table below was run that way.

```
make iip2-terms RUN=build/signoff/nuklo.sim.conversion/spec/conversion/tt
```

### First cut, one offset at a time (no hsa)

| edit | IM2 (uV, in phase) | IIP2 (dBm) |
|---|---|---|
| none | -0.05 | 84.3 |
| load resistor xrlp 1% long | +1.83 | 52.5 |
| input gate +5 mV | +1.90 | 52.1 |
| bleed xmbp 1% wide | -0.14 | 74.8 |
| tail half xmtailp 1% wide | +0.07 | 80.1 |
| both gates of one bottom pair +5 mV | -0.04 | 84.3 |
| both gates of one top pair +5 mV | -0.05 | 84.3 |

An offset on both gates of a pair moves the SP and SN sides alike and makes no IM2, so those two rows test nothing. The single-device rows below replace them.

### First cut, blocks frozen at one seed (no hsa, seed 3)

| blocks with mismatch | IM2 (uV) |
|---|---|
| all | -6.48 |
| loads only | -2.54 |
| main core only | +0.94 |
| compensation core only | -3.77 |
| followers only | -1.57 |
| transconductor, bias or polyphase only | under 0.05 each |

A probe of the nominal circuit at -35 dBm per tone showed 56 uV of common-mode IM2 at OUTP and OUTN, 310 uV at SP and SN, 45 uV at the tail nodes and 231 uV at IFP and IFN. The load, core and follower terms all turn common-mode IM2 into differential IM2. The common-mode IM2 current came from the tail: at 0.18 V the tail halves sat at the edge of triode, so their output conductance turned the IM2 at the tail nodes into current. With an ideal bleed the common-mode IM2 at the outputs rose to 102 uV, and with twice the tail width it fell to 25 uV.

### After the tail change, single devices (hsa, nominal)

| edit | IM2 (uV) | IIP2 (dBm) |
|---|---|---|
| none | +0.01 | 78.9 |
| bottom switch xmb1 of the main core, +2 mV on its gate | +3.20 | 48.7 |
| top switch xmt1 of the main core, +2 mV | +0.75 | 61.1 |
| input device xminp, +1 mV (no hsa) | +0.23 | 70.3 |
| xmb1 +2 mV with four exact quadrature phases in place of the filter | +2.10 | 52.8 |
| xmb1 +2 mV with 0.5 pF added at SP and SN (no hsa) | +1.11 | 53.1 |
| xmb1 +2 mV with 60 um bottom switches (no hsa) | +2.26 | 50.3 |

A bottom switch is four times as sensitive as a top switch. The kit's threshold mismatch is 3.356 mV um over the root of the gate area, 1.58 mV for a 30 by 0.15 um switch, and eight bottom switches share SP and SN. An offset in a bottom switch moves its switching instants against the RF voltage at SP and SN, and the product of the two lands on 4 MHz. Exact quadrature removes about a third of the sensitivity. Extra capacitance at SP and SN removes more IM2 than gain but costs conversion gain. Wider switches help less than their smaller offset suggests.

The worst seed of the later runs, seed 4, was taken apart the same way (hsa): compensation core alone +25.4 uV, main core alone +3.3 uV, loads +0.9 uV, followers -0.5 uV, transconductor -0.3 uV, bias and polyphase 0. Its compensation core has bottom-switch threshold shifts of +1.1, +3.8, -4.3 and -3.9 mV, more than twice the standard deviation in three of four devices. Widening its bottom switches to 45 um raised its IIP2 by 0.7 dB, and doubling the LO coupling capacitors changed it by -0.5 dB.

## Attempts

Each recorded attempt has a note of its own with its change, its reasoning, its
command and its ten seeds: the first cut (IIP2 attempt 1), the common-mode
sources with wide bottom switches (IIP2 attempt 2), and narrow switches with a
fast input bias (IIP2 attempt 3). Every attempt ran
`signoff sim signoff/nuklo.toml twotone --corner tt` with seeds 1 to 10. The
seeds of different attempts are not the same draws, because the netlist changed
between them.

A fourth attempt put four LO drivers (nuklo_lodrv) between the polyphase and
the block (IIP2 attempt 4). It cut the IM2 of seed 4 by 10.6 dB but was not
kept, because the two-tone deck no longer establishes IIP3 at tt with the
drivers in place and only seed 4 and the nominal run were measured.

After attempt 3 the drawn core lost about 2.5 dB of gain to its parasitics, so the degeneration was cut from 119 to 96 ohm (two 5.73 by 2.1 um resistors) and the LO coupling doubled to 0.8 pF. Neither change aims at IIP2. The ten seeds of that final design on the extracted core (`signoff sim signoff/nuklo.toml twotone`) read:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| IIP2 (dBm) | 37.6 | 42.7 | 40.9 | 33.0 | n/e | 46.0 bound | n/e | 47.2 | 44.8 | n/e |

Seeds 5, 7 and 10 give no figure: their 4 MHz product rises 19.1 to 19.3 dB for the upper step and 18.2 to 18.7 dB for the lower one, so some part of it does not grow with the square of the input.

With the trim DAC added and its code at zero, the sign-off run of commit b4c31ec (`.ci/run` on a clean clone) reads:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| IIP2 (dBm) | 38.4 | 43.5 | 41.9 | 33.0 | n/e | 44.9 bound | n/e | 48.3 | 46.0 | n/e |

The row stays pending with +33.0 dBm at seed 4 (extracted) as its best figure. The analysis above puts the untrimmed IIP2 of this topology near the limit: the combined bottom-switch term has a standard deviation of about 7 uV at -35 dBm, the worst of ten seeds lands near +31 to +35 dBm, and no size tried moves it by more than 1 dB without losing IIP3 or gain. The IIP2 trim (nuklo_trim) takes part of the bleed current off the dominant side, which shrinks that side's term. It brings seed 4 from +33.0 to +45.2 dBm on the extracted core (IIP2 trim DAC, Trim run), but the row is judged untrimmed.

## Even-order measurement

The 4 MHz bin of a two-tone record holds IM2, the fifth-order product 3f1-2f2 after conversion, and the floor. The two-tone testbench therefore records each level twice in one transient, as it is and with both RF tones inverted, so that the mismatch draw is the same in both. Each 4 MHz phasor is referred to the f2-f1 beat of its own record. That beat does not change sign when both tones are inverted, so the even-order part keeps its sign against it and the odd-order part flips. The half-sum of the two phasors is the even-order part and the half-difference the odd-order part. Each part's floor is read on the odd bins beside 4 MHz, each record's bins referred to its own beat, in the same combination as the part, the half-sum for the even-order part and the half-difference for the odd-order part. The inverted record starts 540 ns after the plain one, and the referred products do not depend on where a record starts. An IF tone that has not quite settled drifts in amplitude and leaves a skirt beside it. That skirt is first order in the RF and inverts with the tones. Where both records start together and drift alike, as with the earlier deck that gave each record its own lead-in, it cancels from the even-order part's floor as it does from the part itself and stays in the odd-order part's floor. With one shared lead-in it has decayed by the inverted record, so it does not cancel, and the lead-in must cover the settling (testbench notes, Two-tone deck). Earlier runs gave both parts the rms of the two records' own floors, which keeps the skirt. The seed figures below come from those runs and have not been read again with the new floor.

IIP2 comes from the even-order part at the upper level (-35 dBm per tone). The rules are applied in this order:

| even-order part over its floor | figure | kind |
|---|---|---|
| at least 20 dB at both levels, 2:1 slope within 0.5 dB | upper level | measured |
| at least 20 dB at both levels, slope missed | worse of the two levels | slope missed, worse level |
| at least 20 dB at the upper level only | upper level, slope not checked | measured at the upper level |
| under 20 dB at the upper level | floor + 20 dB taken as the product, or a clear lower level's figure where that is worse | floor bound |

A missed slope means the part is not purely second order, so the worse reading is printed rather than none. The bound is always worse than the figure that the buried part itself would give, so a seed can never pass on the floor alone. IIP3 is read from the plain runs of the two levels, with its 3:1 slope check. The -55 dBm level is gone.

The ten seeds on the extracted core at tt (`signoff sim signoff/nuklo.toml twotone --corner tt -j 2 --out build/signoff/im2_twotone`) read as below. Levels are in dBV at the differential IF, upper level -35.02 dBm and lower level -45.02 dBm per tone.

| seed | IIP2 (dBm) | kind | even, upper | odd, upper | floor, upper | even, lower | odd, lower | floor, lower |
|---|---|---|---|---|---|---|---|---|
| 1 | 38.3 | measured | -101.30 | -139.94 | -148.23 | -121.25 | -164.20 | -156.58 |
| 2 | 43.4 | measured | -106.10 | -147.58 | -148.68 | -126.02 | -163.37 | -157.29 |
| 3 | 42.0 | measured | -104.78 | -143.91 | -147.53 | -124.85 | -163.75 | -155.02 |
| 4 | 33.0 | measured | -95.65 | -145.12 | -148.69 | -115.59 | -166.82 | -158.87 |
| 5 | 51.4 | measured | -114.19 | -144.16 | -147.82 | -133.94 | -166.21 | -157.30 |
| 6 | 53.5 | measured at the upper level | -116.06 | -146.61 | -145.31 | -136.70 | -162.32 | -148.81 |
| 7 | 48.6 | measured | -111.22 | -145.42 | -147.69 | -130.86 | -166.18 | -155.05 |
| 8 | 48.5 | measured | -110.97 | -147.86 | -148.31 | -131.25 | -166.18 | -155.28 |
| 9 | 45.8 | measured at the upper level | -108.71 | -140.80 | -145.41 | -129.25 | -167.46 | -147.54 |
| 10 | 53.0 | measured at the upper level | -115.73 | -141.45 | -147.02 | -135.13 | -167.63 | -154.75 |

Every seed now prints a figure. Seeds 5, 7 and 10, which gave none with the three-level deck, read +48.6 to +53.4 dBm, and the odd-order part lies 25.7 dB or more under the even-order part at every seed and at most 8.3 dB over its floor. The misses of the old deck came from the floor at the lower levels, not from a fifth-order product. The nominal run (no mismatch) reads +60.2 dBm, measured at the upper level, with the even-order part at -122.97 dBV. The extracted layout is not exactly symmetric, so IM2 no longer vanishes without mismatch. Where both levels qualify, the even-order part rises 19.64 to 20.28 dB for the 10.00 dB step.

The row is still missed at seed 4 (+33.0 dBm, untrimmed), which is unchanged from the three-level deck.

The model's IIP2 terms, their spread over seeds and a check of that spread against seeds of one group are in the model IIP2 notes.

## Redrawn block

The redrawn block (layout notes) changes the mismatch draws of every seed,
because its merged netlist holds the dummies and other device numbers. The
sign-off run of `.ci/run` on a clean clone of commit 4a76ed4 reads, untrimmed,
at tt:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| IIP2, nuklo (dBm) | 35.65 | 47.87 | 48.48 | 45.72 | 64.77 | 34.22 | 42.10 | 40.06 | 40.26 | 40.23 |
| IIP2, nuklo_divlo (dBm) | 44.68 | 72.66 | 65.86 | 56.84 | 56.64 | 72.02 | 56.46 | 58.99 | 49.16 | 55.80 |

The row is still missed, at seed 6 (+34.2 dBm), and stays out of reach. The
model's IIP2 that 90% of seeds exceed reads +34.1 dBm for nuklo and +47.3 dBm
for nuklo_divlo in the same run (model IIP2 notes).
