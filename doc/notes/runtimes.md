# Bench run times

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

The sign-off runs 4 conversion runs, 44 leakage runs (10 seeds and the nominal
run at each corner) and 14 two-tone runs (4 corners and 10 seeds at tt). That
is about 2 + 8 + 44 = 54 CPU minutes of simulation.

The whole CI run (`.ci/run` on a clean clone, 8 cores, empty HOME) took 7 min
16 s of wall time and 50 CPU minutes, of which the sign-off took 429 s.
