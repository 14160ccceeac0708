# Testbenches

## Tone frequencies

Every RF and leakage deck states its frequencies as plain numeric `.param` lines and uses them in its sources:

| parameter | value | meaning | decks |
|---|---|---|---|
| f_rf | 2.452e9 | RF tone | conversion, mixer_block |
| f_rf1, f_rf2 | 2.452e9, 2.456e9 | two-tone pair | twotone |
| f_lo | 1.22e9 | LO source | all |
| f_lo2 | 2.44e9 | frequency at which the cores commutate | all |

The post scripts read these values from the run deck `run.sp` in the run folder (`nuklo/deck.py`) and fail on a parameter that is missing, set twice, not a plain number, or changed by `alterparam`. f_lo2 must equal f_lo or twice f_lo, because a divided LO's source runs at f_lo2 itself. The IF bins follow from the deck (IF at f_rf - f_lo2, IM2 at f_rf2 - f_rf1, IM3 at 2 f_rf1 - f_rf2 - f_lo2 and 2 f_rf2 - f_rf1 - f_lo2), and a tone off a bin of its record fails the script. The record spans stay constants of the measurement modules (250 ns, 500 ns, and 50 periods of 1.22 GHz for the leakage record, where a 2.44 GHz source is bin 100 as 2LO is). The leakage bench reads the available LO power at f_lo and the power at the RF port at f_lo2. The model bench checks that f_rf and f_lo of its conversion deck are the frequencies of its own block benches. `signoff sim signoff/nuklo.toml model --corner tt -j 1 --out build/signoff/im2_model` still runs (157 s) and reads a transistor gain of 8.6358 dB and a gain error of 0.2763 dB.

`signoff sim signoff/nuklo.toml conversion --corner tt -j 1 --out build/signoff/im2_conversion` reads a gain of 8.6358 dB and 4.1844 mA with the frequencies from the deck, the same as before the change, and `signoff sim signoff/nuklo.toml leakage --corner tt -j 1 --out build/signoff/im2_leakage` reads 88.079 dB of isolation and 0.00996 mV of offset (2LO on bin 100). The post scripts of commit d85c930 print the same figures to the last digit from the same records.

## Two-tone deck

Each two-tone deck runs one transient. After its lead-in it writes four 500 ns records in turn: -35 dBm per tone, the same with both RF tones inverted, then -45 dBm plain and inverted. The four tone sources are B-sources behind the 50 ohm source halves, and a PWL control voltage v(amp) scales all of them to +1, -1, +0.3162 and -0.3162 for the four records, so the available power per tone at the upper level is the one that `prf_dbm` sets. The post script reads -35.02 and -45.02 dBm per tone from the records, as it did with the earlier sine sources (IIP2 notes). Each change is a 20 ns ramp at the start of the guard after a record, so no step reaches the circuit. The record timing is set by these parameters, in ns:

| parameter | value | meaning |
|---|---|---|
| t_lead | 560 | lead-in before the first record, the slowest settling figure of either top cell with 20 ns of margin |
| t_record | 500 | one record, the span that the post script reads |
| t_guard | 40 | gap between two records |
| t_ramp | 20 | change of v(amp) at the start of each guard |
| records | 4 | records run and written, in the order above |

ngspice has no cutout command, so the control section linearizes the transient onto the 10 ps grid, copies the 50001 samples of each record into a plot of its own whose scale is its own time vector, and writes that plot with wrdata into the file that the post script reads (`twotone_upper.txt`, `twotone_upper_inverted.txt`, `twotone_lower.txt`, `twotone_lower_inverted.txt`). The maximum step is 10 ps. A deck with fewer records stops the transient early and writes only the first ones. The model's running pairs use 2 (model IIP2 notes), and the IIP2 term and trim studies use 1.

The source nodes v(rfsp) and v(rfsn) of each record are written from the B-sources' own expression on the record's 10 ps grid, with the record's mean control voltage v(amp), which is flat within a record. The simulated nodes, linearly interpolated between time points up to 10 ps apart, lose up to 0.02 dB of a 2.45 GHz tone, and unequally in each record, so a run of the deck with the drivers behind the polyphase failed the post script's level check (0.01 dB) at ss_cold and ss_hot. The IF nodes are written as simulated.

Note that an inverted record starts 540 ns after its plain one. The post script therefore turns each plain tone phasor by 2 pi f times that delay before it checks that the inverted record's tones are the plain ones inverted, within 1e-3 of the tone. Each record's 4 MHz product and the floor bins beside it are referred to that record's own f2-f1 beat before the half-sum and half-difference are taken. A product at 4 MHz keeps its phase against the beat wherever the record starts, so the even-order and odd-order parts read as they would from records that start together. A skirt of an IF tone that still drifts no longer cancels from the even-order part, because it has decayed by the time the inverted record starts, so the lead-in must cover the settling.

The nominal runs at tt on the extracted core (the drawn block extracted, every other cell a schematic) read:

| bench | command | CPU time | IIP3 (dBm) | IIP2 (dBm) |
|---|---|---|---|---|
| twotone_divlo | `signoff sim signoff/nuklo.toml twotone_divlo --corner tt --samples 0 -j 1 --out build/signoff/shared_tt` | 562.5 s | -7.59, measured | +64.4, measured, 2:1 slope |
| twotone | `signoff sim signoff/nuklo.toml twotone --corner tt --samples 0 -j 1 --out build/signoff/shared_tt_nuklo` | 273.9 s | -8.27, measured | +70.9, measured, 2:1 slope |

The CPU time is the user and system time of the whole command under `/usr/bin/time`, so it includes the netlisting and the post script. The parts and floors that the post script printed, in dBV at the differential IF:

| bench | level (dBm) | even-order part | its floor | odd-order part | its floor |
|---|---|---|---|---|---|
| twotone_divlo | -35.02 | -124.35 | -189.81 | -136.69 | -187.56 |
| twotone_divlo | -45.02 | -144.15 | -181.71 | -181.52 | -180.88 |
| twotone | -35.02 | -133.99 | -187.57 | -140.84 | -191.62 |
| twotone | -45.02 | -153.99 | -190.62 | -169.52 | -185.02 |

The records of both runs had settled. In each record the 12 MHz IF tone read the same amplitude in its first and second 250 ns to within 0.00001 dB, and the IF offset the same to 0.1 uV, and every odd bin from 1 to 11 of each record's baseband stood at -171 dBV or lower. The odd-order part of nuklo_divlo at -35 dBm therefore comes from the circuit, not from settling. It lies at its floor at -45 dBm, at least 44 dB lower for the 10 dB step, as a high-order product does.

Before the lead-in was shared, the polyphase variant's deck ran four transients, each with 150 ns of settling and a 500 ns record. Side by side on the same machine, the upper level alone took 103 s with 5 ps and 54 s with 10 ps, with the same floor of the 4 MHz bin (-148.3 and -148.5 dBV at tt without mismatch) and IIP3 within 0.01 dB. The runs of that deck below are kept for the seeds in the IIP2 notes.

| run | command | wall time |
|---|---|---|
| tt, nominal | `signoff sim signoff/nuklo.toml twotone --corner tt --samples 0 -j 2 --out build/signoff/im2_twotone_nominal` | 205 s |
| ss_cold, nominal | same with `--corner ss_cold -j 1` | 218 s |
| ss_hot, nominal | same with `--corner ss_hot -j 1` | 205 s |
| ff_hot, nominal | same with `--corner ff_hot -j 1` | 204 s |
| tt, nominal and ten seeds | `signoff sim signoff/nuklo.toml twotone --corner tt -j 2 --out build/signoff/im2_twotone` | 20 min 49 s, 2282 s of CPU (207 s a run) |

The machine was shared with other jobs during these runs, so they are slower than the three-level deck's 159 s of CPU a run in the run-time notes, which was measured on a quieter machine. The nominal figures on the extracted core are:

| corner | IIP3 (dBm) | IIP2 (dBm) | IIP2 kind |
|---|---|---|---|
| tt | -8.47 | +60.2 | measured at the upper level |
| ss_cold | -8.02 | +61.3 | floor bound (16.8 dB over the floor) |
| ss_hot | -6.98 | +59.6 | floor bound (2.9 dB over the floor) |
| ff_hot | -8.92 | +60.5 | measured, 2:1 slope |

At ff_hot, where the three-level deck met a 4 MHz product that rose 35 dB for 10 dB, the odd-order part stands at -136.4 dBV, 24 dB over its floor and 11 dB under the even-order part at -35 dBm, and the even-order part rises 19.8 dB for the 10 dB step. The split therefore separates the fifth-order product there as intended.

The seeds are in the IIP2 notes (Even-order measurement).

## Failures

### Leakage record off its bins

Cause: the first leakage deck computed its step as 50 / 1.22e9 / 4096 with
`let` and passed it to `tran` through `$&`, which prints six digits. The record
then held 4096 steps of 10.0058 ps, which is not 50 LO periods, and the reader
refused it (`leakage` bench, tt, all ten seeds).

Fix: the step and stop time are written out in full in the `tran` line.

### Two-tone floor set by settling

Cause: 50 ns of settling left a skirt around the tones, so the IIP2 floor
bound read only +37 dBm and the IM3 slope missed its 0.5 dB window on half the
seeds (`twotone` bench, tt, -30 and -40 dBm).

Fix: 300 ns of settling and levels of -35, -45 and -55 dBm. The runs behind the
fix are in the design review runs.

### Fifth-order product on 4 MHz

Cause: at ff_hot without mismatch a 4 MHz product rose 35 dB for a 10 dB step
between -35 and -45 dBm, so IIP2 was not established and the run gave no
figure, IIP3 included (`twotone` bench, ff_hot).

Fix: a third level, and IIP2 from the next pair down where the upper pair
misses its 2:1 slope.
The third level has since been replaced by a second run at each level with
both tones inverted, which puts the fifth-order product in the odd-order part
and leaves IM2 in the even-order part (IIP2 notes, Even-order measurement).

### Two-tone floor set by the RF input coupling

Cause: with the switch-gate levels settling in about 60 ns, the two-tone
settling was cut from 300 to 120 ns. The floor of the 4 MHz bin then rose from
-154.5 to -139.1 dBV at tt without mismatch, and five of ten seeds fell back to
the floor bound at the lower pair (`twotone` bench, tt, and the IIP2 study
decks). The slow node was the RF input coupling: 2.9 pF into about 10 kohm of
gate bias, 28 ns.

Fix: gate bias of about 2.5 kohm (7 ns) and 150 ns of settling. The floor at
120 ns is then -149.0 dBV.

### Compensation core that settles slowly

Cause: VBB moved 4.1 mV and VBT 1.8 mV between 10 and 200 ns after the LO
started, with a time constant near 50 ns (probe deck at tt, conversion stimulus).
The LO shifts both levels through the nonlinear gate capacitance of the quads,
and the replicas settled that shift through about 17 kohm against their 1 pF of
decoupling.

Fix: both replicas run at four times the current with a quarter of the source
resistance. VBB and VBT now settle within 60 ns.

### IIP3 voided by IIP2 at a nominal corner

Cause: at ff_hot without mismatch the 4 MHz product rose 21.3 dB for the upper
10 dB step and stood only 14.9 dB over its floor at -55 dBm, so IIP2 was not
established. The post script then exited non-zero and the run gave no IIP3
either, although IIP3 measured -9.07 dBm with both slopes in their window
(`twotone` bench, ff_hot, extracted core). No row judges IIP2 at ff_hot.

Fix: the post script prints every figure that is established, reports the
others on stderr, and exits non-zero only when no figure is established. A
row that judges a figure left out reads it as not measured and fails.

### Block benches that named cells no longer listed

Cause: once nuklo_gm, nuklo_core and nuklo_load became subcells of the drawn
block, the sign-off stopped including their schematics, so `core_op` and `ppf`,
which instantiated them one by one, failed with "unknown subckt" at every
corner.

Fix: `core_op` instantiates nuklo_mixer and reads each core's current from its
top switches by device name (`--schematic`), and `ppf` loads the filter with
the whole top cell, so it sees the drawn block's extracted LO wiring.

### Two-tone floor set by a long maximum step

Cause: with the maximum step raised from 10 to 20 ps, the floor of the 4 MHz
bin rose from -148.5 to -126.5 dBV and the IM3 floors by 16 dB (upper level
alone, tt without mismatch, extracted core). The run time did not fall.

Fix: the deck keeps 10 ps.


## Sweep parameter inside an expression

Cause: the leakage bench of the divide-by-two variant passed its coupling
estimate to the top cell as `{c_near + c_skew / 2}` and `{c_far + c_skew / 2}`.
`signoff sim ... --at c_skew=...` refused the sweep, saying the deck never uses
{c_skew}, because the sign-off looks for the parameter at the start of a brace.

Fix: one of the expressions is written `{c_skew / 2 + c_far}`.

## Planted divider fault read as an error

Cause: under the uninverted-feedback fault the start-up bench quit with exit
code 1 when the I output never divided, so every run gave no value, and the
sign-off did not count the row as going from pass to fail (`.ci/run`, commit
ab6f616).

Fix: where the divider never divides, or does not divide steadily by the end
of the record, the bench prints the record length (98.4 ns) as divide_ns, a
bound that fails the 60 ns row.
