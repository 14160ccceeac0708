# Crossings

The specification's ranges allow corners that the sign-off does not run: slow transistors cold with low passives, and fast transistors hot at the low supply with passives at either extreme. `make crossings` (studies/crossings.py) runs the shortest bench of each block at those three points once, outside CI. It starts each run from a sign-off corner with `--at vdd=1.71`, and where the passives must differ from that corner it copies the run deck, swaps the kit's res and cap includes, and reruns it in plain ngspice.

The figures below are from the final design. `ppf`, `buf` and `conversion` ran on the extracted block (fingers merged), and `core_op` and `lo_swing` on its schematic, because they read device currents by name. core_op prints the idle operating point only in this script, because its LO-running figures are measures and not echoed.

| figure | ss, 1.71 V, -20 C, res and cap low | ff, 1.71 V, 85 C, res and cap high | ff, 1.71 V, 85 C, res and cap low |
|---|---|---|---|
| ppf phase error (deg), extracted | 1.88 | 1.75 | 1.09 |
| ppf output, peak (V), extracted | 0.382 | 0.361 | 0.376 |
| SP idle (V) | 0.276 | 0.370 | 0.326 |
| tail drain idle (V) | 0.135 | 0.183 | 0.158 |
| mid nodes idle (V) | 0.429 | 0.549 | 0.501 |
| OUTP idle (V) | 1.285 | 1.126 | 1.313 |
| bottom switch margin Vds - Vdsat (V) | 0.091 | 0.102 | 0.100 |
| top switch margin (V) | 0.806 | 0.509 | 0.748 |
| tail half (mA) | 1.464 | 1.464 | 1.444 |
| bleed per side (mA) | 1.093 | 1.103 | 1.118 |
| IF DC level (V) | 0.367 | 0.470 | 0.470 |
| follower gain (dB) | -0.41 | -0.47 | -0.47 |
| LO at the bottom and top gates, peak (V), schematic | 0.435, 0.441 | 0.425, 0.429 | 0.427, 0.433 |
| core current, main and compensation (mA) | 0.391, 0.393 | 0.376, 0.377 | 0.349, 0.350 |
| conversion gain (dB), extracted | 8.77 | 7.65 | 6.51 |
| supply current (mA), extracted | 4.18 | 4.10 | 4.16 |

No block stops working and no row is missed at the crossings. The tightest points are the slow, cold corner with low passives, where the tail drain sits at 0.135 V idle and the bottom switch keeps 0.09 V over Vdsat, and the fast, hot corner at 1.71 V with low passives, where the extracted gain keeps 0.51 dB over its limit. The whole run took 2 min 53 s.
