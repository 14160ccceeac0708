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
