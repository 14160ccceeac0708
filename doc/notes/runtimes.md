# Bench run times

## First cut

Each bench was timed once at tt, nominal, on one ngspice thread, with `signoff
sim signoff/nuklo.toml BENCH --corner tt --samples 0` on an 8-core machine
that ran nothing else heavy at the time. The times include the model load and
the post script.

| bench | simulated span | wall time |
|---|---|---|
| conversion | 300 ns | 23 s |
| leakage | 141 ns | 11 s |
| twotone | 3 levels of 800 ns | 188 s |
| lo_swing | 60 ns | 6 s |

The whole CI run (`.ci/run` on a clean clone, 8 cores, empty HOME) took 7 min
16 s of wall time and 50 CPU minutes, of which the sign-off took 429 s.

## Extracted core

The figures below come from `signoff sim` over all corners and samples of each
bench on the extracted block (fingers merged), with the machine shared between
the runs. CPU time per run is the command's user time over its runs.

| bench | runs | simulated span | wall time | CPU per run |
|---|---|---|---|---|
| conversion | 4 | 300 ns | 50 s | 28 s |
| leakage | 44 | 141 ns | 134 s | 12 s |
| twotone | 14 | 3 levels of 650 ns | 415 s | 159 s |
| ppf | 4 | 33 ns | 16 s | 8 s |
| mixer_block | 3 | 300 ns | 39 s | 23 s |

On the first drawing, with every finger a transistor of its own (728 in the
block), one conversion run took 356 s against 22 s with the fingers merged.
The layout itself (`make layout`: drawing, Magic extraction and the merge)
takes about 5 s, and DRC, LVS and extraction in the sign-off about 15 s.

The whole CI run on the extracted core (`.ci/run` on a clean clone with the
specification's folder beside it, 8 cores, empty HOME, commit 58af94e) took
6 min 54 s of wall time and 44 CPU minutes. The sign-off of signoff/nuklo.toml
spent 352 s on its rows and 24 s on the circuit fault, and the drawn block's
configuration 21 s on its row and 3 s on the layout fault.


With the model, the trim DAC and the trim logic added, the same CI run on
commit b4c31ec took 21 min 52 s of wall time and 138 CPU minutes. The sign-off
of signoff/nuklo.toml spent 954 s on its rows and 316 s on its three faults
(the model fault reruns the model bench at every corner). The model bench
takes about 50 s per corner on one thread, the trim logic bench about 1 s and
the flow about 75 s on two cores.

The two-tone deck has since become four transients of 650 ns with a 10 ps maximum step, two levels each run plain and with both tones inverted. Its times are in the testbench notes (Two-tone deck).

## Divide-by-two variant

`.ci/run` on a clean clone of commit ab6f616, with both top cells, the
inverted two-tone runs and the divider and driver rows, took 2840 s (47 min)
on 8 cores, of which the rows of signoff/nuklo.toml took 2528 s and its faults
287 s. A two-tone run of the divide-by-two variant takes about 11 minutes of
CPU (four transients of 900 ns at reltol 1e-4), against about 3.5 minutes for
the polyphase variant. The model bench of the variant takes about 6 minutes a
corner with 32 frozen phases.

## Model with the 2LO leakage

The model's leakage decks (operating points of SP and SN, their impedance,
the common-mode reverse path and, in nuklo_divlo, the RF pins' impedance)
add 28 to 36 s per corner to the model bench and 68 to 78 s to model_divlo,
from `signoff sim signoff/nuklo.toml model --corner tt,ss_cold,ss_hot,ff_hot
-j 1` and the same for model_divlo at commit e746ef0, on a machine shared
with other work. The whole model bench then took 144 to 218 s per corner and
model_divlo 383 to 534 s. With the planted model fault's rerun at every
corner, that is about 9 CPU minutes more for CI, or a little over a minute on
8 cores. The whole `.ci/run` was not repeated with these decks.

## Model IIP2 terms

The IIP2 term benches run at tt only, once per sign-off, on two threads here
(`signoff sim signoff/nuklo.toml BENCH --corner tt --samples 0`, bench of
commit b53bbef, machine shared with other jobs):

| bench | ngspice runs | wall time | CPU time |
|---|---|---|---|
| model_iip2 | conversion, one frozen deck of 16 phases with 19 sweeps each, five two-tone pairs of 650 ns | 7 min 50 s | 14.1 min |
| model_iip2_divlo, 32 frozen phases | conversion, one frozen deck, seven two-tone pairs of 900 ns | 29 min 14 s | 53.0 min |

A two-tone pair (plain and inverted, upper level) takes about 2.1 minutes of
CPU in nuklo and 5.2 in nuklo_divlo, and the two variants' twelve pairs take
about 47 minutes of CPU together. The frozen deck took 7 minutes of the
divide-by-two bench at 32 phases. The configuration now runs it at 16 phases,
which was not timed and should save about half of that. The two benches add
about 63 minutes of CPU to CI, over the 45 minutes that were set aside for
them. A first frozen deck with 25 sweep points took 12.5 minutes in nuklo
against under 4 with the 7 points kept.

## Redrawn block and the model's IIP2 terms

`.ci/run` on a clean clone of commit 4a76ed4, with the specification's folder
beside it, an empty HOME and 8 cores, passed in 3684 s (61.4 minutes), over
the project's 60 minutes. The rows of signoff/nuklo.toml took 3250 s and its
four faults 370 s. The sign-off starts runs in the order of the rows, so
model_iip2_divlo, whose rows stood after the drivers' among the project's
own, started at 2396 s and ended the rows at 3250 s, with four of its nine
decks at a time and the machine otherwise idle for its last ten minutes.
Its rows now stand first among the project's own, and each model IIP2 bench
runs every deck at once (`--jobs 6` and `--jobs 9`).

## Settling benches and the longer lead-ins

Each run below is one corner, nominal, on one ngspice thread, on a machine
shared with other jobs (`signoff sim signoff/nuklo.toml BENCH --corner CORNER
--samples 0 -j 1`). CPU time is the command's user time.

| bench | simulated span | CPU per run |
|---|---|---|
| settle | 850 ns | 80 s at tt and ss_cold, 74 s at ss_hot, 77 s at ff_hot |
| settle_divlo | 900 ns | 164 s at tt, 144 s at ss_cold, 146 s at ss_hot, 192 s at ff_hot |
| twotone, 490 ns lead-in | four transients of 990 ns | 347 s at tt |
| twotone_divlo, 540 ns lead-in | four transients of 1040 ns | 717 s at tt, 620 s at ss_hot |

The two settling benches add about 16 CPU minutes to CI over their eight
runs. The longer lead-ins raise the cost of every two-tone run and of the
model IIP2 benches' two-tone pairs, which copy the two-tone decks' upper
level. From the per-run times above, and not from a CI run, the fourteen
runs of each two-tone bench would add about 28 CPU minutes for nuklo (52%
more simulated time) and about 21 for nuklo_divlo (16% more), and the twelve
model IIP2 pairs about 11. With the 16 minutes of the settling benches that
is about 75 CPU minutes, or about 10 minutes of wall time on 8 cores, over
the 61.4 minutes of the last CI run.
`.ci/run` was not run with these changes.

## One lead-in for the four two-tone records

With the four records in one transient behind one 600 ns lead-in and 40 ns
guards (testbench notes, Two-tone deck), each two-tone run simulates 2720 ns.
The runs below were timed at tt, nominal, with `/usr/bin/time` around the
whole command on one ngspice thread, on an 8-core machine whose load average
stood at 4 to 5 from other jobs:

| bench | command | wall time | CPU time | CPU per simulated ns |
|---|---|---|---|---|
| twotone_divlo | `signoff sim signoff/nuklo.toml twotone_divlo --corner tt --samples 0 -j 1 --out build/signoff/shared_tt` | 9 min 22 s | 562.5 s | 0.21 s |
| twotone | `signoff sim signoff/nuklo.toml twotone --corner tt --samples 0 -j 1 --out build/signoff/shared_tt_nuklo` | 4 min 33 s | 273.9 s | 0.10 s |

The divide-by-two variant's run took about 11 minutes of CPU with four lead-ins
of 400 ns (3600 ns simulated) and now takes 9.4 minutes. That is still
82.5 s over the budget of 8 CPU minutes a two-tone run. At 0.21 s per ns the
budget allows about 2300 ns, which four 500 ns records, three guards and a
600 ns lead-in exceed. The polyphase variant's deck gave each record 150 ns of
settling before, 2600 ns in all, so the shared 600 ns lead-in makes it 120 ns
longer. The other corners and the seeds were not run with the new deck.

## Drivers behind the polyphase

IIP2 attempt 5 put the LO drivers behind the polyphase and gave the polyphase
two-tone deck the divide-by-two deck's 400 ns of lead-in at reltol 1e-4. Each
bench of nuklo that a row uses was run once at every corner with `signoff sim
signoff/nuklo.toml BENCH --corner CORNER` (commands in the attempt's notes),
on a machine shared with other work. CPU time is the command's user time.

| bench | runs in CI | CPU per run | CPU in CI | before |
|---|---|---|---|---|
| twotone | 14 | 604 s at tt, 564 to 801 s elsewhere | 143 min | about 3.5 min a run, 49 min |
| leakage | 40 | 35 to 38 s | 24 min | 12 s a run on the first extraction |
| conversion | 4 | 72 to 78 s | 5 min | 28 s a run on the first extraction |
| model, 32 phases | 4, and 4 more in the model fault's rerun | 357 to 474 s | 58 min | 144 to 218 s a corner at 16 phases |
| model_iip2 | 1 | 2544 s | 42 min | 14.1 min |

A two-tone run with the drivers takes about 10 CPU minutes at tt, over the
8 minutes budgeted for it. The five benches above add about 170 CPU minutes
to CI. The whole `.ci/run` was not repeated. The run of 4a76ed4 already took
61.4 minutes on 8 cores, so with these benches CI will exceed the project's
60 minutes unless the two-tone lead-in is shortened.

## Count for the drivers behind the polyphase

Every bench that the drivers behind the polyphase, the settling benches and
the shared lead-in change is counted below at its measured CPU time per run,
times its runs in CI (rows, seeds and the planted faults' reruns). The times
come from single-thread runs of `signoff sim` on a machine shared with other
jobs (IIP2 attempt 5 notes, settling notes and the sections above). Where the
final deck was not timed, the time is scaled from a measured run by the
simulated span, and the table says so.

| bench | runs in CI | CPU per run before | CPU per run now | CPU minutes before | CPU minutes now |
|---|---|---|---|---|---|
| twotone | 14 | 210 s | about 450 s (604 s for 3600 ns, scaled to 2680 ns) | 49 | 105 |
| twotone_divlo | 14 | about 690 s | about 560 s (562.5 s for 2720 ns) | 161 | 131 |
| model (32 phases, fault rerun at every corner) | 8 | 144 to 218 s | 357 to 474 s | 24 | 57 |
| model_iip2 | 1 | 14.1 min | 42.4 min (2544 s) | 14 | 42 |
| leakage (10 ps maximum step) | 44 | 12 s | about 27 s (36 s at 5 ps) | 9 | 20 |
| leakage_divlo (10 ps maximum step) | 44 | about 40 s | about 30 s | 29 | 22 |
| conversion (fault rerun at every corner) | 8 | 28 s | 72 to 78 s | 4 | 10 |
| settle | 4 | none | 175 to 236 s | 0 | 14 |
| settle_divlo | 4 | none | 144 to 203 s | 0 | 12 |

These benches move from about 290 to about 413 CPU minutes, so CI grows from
about 370 to about 490 CPU minutes. On 8 cores that is at least 61 minutes
even if every core were busy throughout, and the last CI runs kept about 6.4
cores busy on average, which gives about 75 minutes. The count therefore
says that CI cannot stay under 60 minutes with the drivers behind the
polyphase and the benches as they are. The largest terms are the two
two-tone benches (236 CPU minutes), the model benches with their IIP2 terms
(about 170) and the settling benches (26). The model's running pairs of the
next step are not in the count. A maximum step of 20 ps instead of 10 ps in
the divide-by-two two-tone deck ran slower, not faster (one record took
287 s against about 180 s, plain ngspice at tt on the sign-off's run deck),
so the step is no lever.

A clean-clone run of `.ci/run` on commit a62401f, with the drivers behind the
polyphase, confirmed the count: with three other ngspice jobs on the machine,
each two-tone run of nuklo took 1143 to 1425 s of wall time. The run was
stopped after 36 minutes, and the drivers were taken out of nuklo again (IIP2
attempt 5 notes). Without them nuklo's benches keep their earlier cost, and
the count falls to about 360 CPU minutes.

## CI with the settling benches and the shared lead-in

`.ci/run` on a clean clone of commit 868671a, with the specification's folder
beside it, an empty HOME and 8 cores, passed in 73 min 21 s of wall time and
463 CPU minutes (user time of the whole run). nuklo ended SIGNOFF OPEN with
only the iip2 row failing, in 3908 s for its rows and 413 s for its four
faults, and the drawn block SIGNOFF PASS. For its first 35 minutes or so the
machine also ran one to three other ngspice jobs. The run is over the
project's 60 minutes. Each two-tone run of nuklo took 338 to 450 s of wall
time, and the model IIP2 benches, whose rows stand first among the project's
own but start only after every locked row has started, began at about 48
minutes and ended at about 59 and 65. The divide-by-two variant's two-tone runs with
the shared 560 ns lead-in cost about 9.4 CPU minutes each at tt (shared lead-in
section above), against the budget of 8 minutes.


## CI with every device in the model's noise

`.ci/run` on a clean clone of commit 37bd763, with the specification's folder
beside it, an empty HOME and 8 cores, passed in 64 min 9 s of wall time and
458 CPU minutes (user time of the whole run), with no other job on the
machine. nuklo ended SIGNOFF OPEN with only the iip2 row failing, in 3345 s
for its rows and 422 s for its four faults, and the drawn block SIGNOFF PASS.
The model's noise change adds no simulation. The run of 868671a shared the
machine with other jobs for its first 35 minutes, which is the likely cause
of most of its 9 further minutes; this was not tested. The run is still over
the project's 60 minutes.
