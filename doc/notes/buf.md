# IF followers

Each output of the switching cores drives an NMOS source follower with an NMOS
sink of six bias-mirror units (0.3 mA). The follower is wide (16 fingers of
2 um at L = 0.15 um) because its threshold carries about 0.2 V of body effect at
a source near 0.45 V, and every millivolt of Vgs comes out of the sink's
headroom.

## First cut: IF level too low

Cause: with 8 fingers the follower needed Vgs = 0.85 V at 0.3 mA, so IFP sat at
0.41 V at tt and 0.31 V at ss_hot (`buf` bench, schematic, core outputs held at
VDD - 0.55 V).

Fix: doubled the follower width. The `buf` bench then gives these figures
(schematic, sink reference from one mirror unit at 50 uA):

| corner | IF DC (V) | follower gain (dB) | bench supply current (uA) |
|---|---|---|---|
| tt | 0.451 | -1.32 | 626 |
| ss_cold | 0.318 | -1.59 | 613 |
| ss_hot | 0.363 | -1.66 | 611 |
| ff_hot | 0.589 | -1.13 | 633 |

The IF level at ss_cold still leaves the sink only about 0.3 V, and less where
the core outputs sit lower than VDD - 0.55 V. The whole-circuit benches show the
real levels.
