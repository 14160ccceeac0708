# IIP2 attempt 1: the first cut

## Change

None aimed at IIP2. The first cut had tail halves of w=180 l=0.5, bottom and
top switches of 30 by 0.15 um, followers with their bodies on VSS, VBB and VBT
replicas at the first cut's current, and 300 ns of two-tone settling.

## Reasoning

The first cut sized the transconductor, switches and loads for gain, clipping
level and headroom. Its IIP2 over the ten seeds is the reference that the later
attempts are measured against.

## Run

`signoff sim signoff/nuklo.toml twotone --corner tt` with seeds 1 to 10, on the
schematic with estimated wire loads. IIP2 was taken at the upper pair of levels
(-35 and -45 dBm per tone) where IM2 held its 2:1 slope, else at the lower pair.

| seed | IIP2 (dBm) | from |
|---|---|---|
| 1 | 32.8 | -35 and -45 dBm |
| 2 | 38.9 | -35 and -45 dBm |
| 3 | 41.1 | -35 and -45 dBm |
| 4 | 44.7 | -35 and -45 dBm |
| 5 | not established | IM2 rose 19.2 dB over the upper pair and stood 9.1 dB over its floor at -55 dBm |
| 6 | 44.4 | -35 and -45 dBm |
| 7 | 55.4 (floor bound) | -45 and -55 dBm |
| 8 | 37.8 | -35 and -45 dBm |
| 9 | not established | IM2 rose 19.5 dB over both pairs |
| 10 | 37.6 | -35 and -45 dBm |

IIP3 at tt, nominal: -8.32 dBm.

## Result

Missed at seed 1 (+32.8 dBm), with two seeds unmeasured. The one-offset study
that followed (IIP2 notes) found the tail halves at the edge of triode, which
turned the IM2 at the tail nodes into common-mode current, and the followers'
body effect as a second common-mode source.
