# Testbench failures

## Leakage record off its bins

Cause: the first leakage deck computed its step as 50 / 1.22e9 / 4096 with
`let` and passed it to `tran` through `$&`, which prints six digits. The record
then held 4096 steps of 10.0058 ps, which is not 50 LO periods, and the reader
refused it (`leakage` bench, tt, all ten seeds).

Fix: the step and stop time are written out in full in the `tran` line.

## Two-tone floor set by settling

Cause: 50 ns of settling left a skirt around the tones, so the IIP2 floor
bound read only +37 dBm and the IM3 slope missed its 0.5 dB window on half the
seeds (`twotone` bench, tt, -30 and -40 dBm).

Fix: 300 ns of settling and levels of -35, -45 and -55 dBm. The runs behind the
fix are in the design review runs.

## Fifth-order product on 4 MHz

Cause: at ff_hot without mismatch a 4 MHz product rose 35 dB for a 10 dB step
between -35 and -45 dBm, so IIP2 was not established and the run gave no
figure, IIP3 included (`twotone` bench, ff_hot).

Fix: a third level, and IIP2 from the next pair down where the upper pair
misses its 2:1 slope.

## Two-tone floor set by the RF input coupling

Cause: with the switch-gate levels settling in about 60 ns, the two-tone
settling was cut from 300 to 120 ns. The floor of the 4 MHz bin then rose from
-154.5 to -139.1 dBV at tt without mismatch, and five of ten seeds fell back to
the floor bound at the lower pair (`twotone` bench, tt, and the IIP2 study
decks). The slow node was the RF input coupling: 2.9 pF into about 10 kohm of
gate bias, 28 ns.

Fix: gate bias of about 2.5 kohm (7 ns) and 150 ns of settling. The floor at
120 ns is then -149.0 dBV.

## Compensation core that settles slowly

Cause: VBB moved 4.1 mV and VBT 1.8 mV between 10 and 200 ns after the LO
started, with a time constant near 50 ns (probe deck at tt, conversion stimulus).
The LO shifts both levels through the nonlinear gate capacitance of the quads,
and the replicas settled that shift through about 17 kohm against their 1 pF of
decoupling.

Fix: both replicas run at four times the current with a quarter of the source
resistance. VBB and VBT now settle within 60 ns.

## IIP3 voided by IIP2 at a nominal corner

Cause: at ff_hot without mismatch the 4 MHz product rose 21.3 dB for the upper
10 dB step and stood only 14.9 dB over its floor at -55 dBm, so IIP2 was not
established. The post script then exited non-zero and the run gave no IIP3
either, although IIP3 measured -9.07 dBm with both slopes in their window
(`twotone` bench, ff_hot, extracted core). No row judges IIP2 at ff_hot.

Fix: the post script prints every figure that is established, reports the
others on stderr, and exits non-zero only when no figure is established. A
row that judges a figure left out reads it as not measured and fails.

## Block benches that named cells no longer listed

Cause: once nuklo_gm, nuklo_core and nuklo_load became subcells of the drawn
block, the sign-off stopped including their schematics, so `core_op` and `ppf`,
which instantiated them one by one, failed with "unknown subckt" at every
corner.

Fix: `core_op` instantiates nuklo_mixer and reads each core's current from its
top switches by device name (`--schematic`), and `ppf` loads the filter with
the whole top cell, so it sees the drawn block's extracted LO wiring.
