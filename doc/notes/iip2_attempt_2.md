# IIP2 attempt 2: common-mode sources and wide bottom switches

## Change

- Tail halves twice as wide (w=360 l=0.5 nf=120), with every unit of the tail
  reference, the bleed reference sink and the follower sinks widened with them.
- Followers in isolated p-wells with the body on the source.
- VBB and VBT replicas at four times the current.
- Bottom switches 60 by 0.15 um (24 fingers), with the VBB replica widened to
  match.
- Two-tone settling 120 ns.

## Reasoning

The first attempt's study found common-mode IM2 current from the tail halves
near triode and from the followers' body effect, which the load, switch and
follower mismatch turns into IF IM2. Widening the tail and isolating the
followers cuts that current at its source. The bottom switches carry the
dominant term, a threshold offset that moves their switching instants against
the RF voltage at SP and SN, and a wider switch has a smaller offset and a
lower impedance at SP and SN.

## Run

`signoff sim signoff/nuklo.toml twotone --corner tt` with seeds 1 to 10, on the
schematic. A bound is the figure that the floor allows at the lower pair of
levels, and n/e means that no pair of levels gave an established figure.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| IIP2 (dBm) | 37.6 | 37.9 bound | 35.4 bound | 29.0 | 45.8 | 37.9 bound | 39.4 bound | 44.3 bound | n/e | 33.5 |

IIP3 at tt, nominal: -9.35 dBm.

## Result

Missed at seeds 4 and 10. The wide bottom switches cost 1.1 dB of IIP3 at tt
(-9.35 against -8.28 dBm with 30 um switches and everything else equal), which
leaves no margin at ff_hot. After 120 ns of settling the floor of the 4 MHz bin
was 10 dB higher than after 300 ns, because the RF input coupling (2.9 pF into
about 10 kohm) had not settled, so five seeds fell back to the floor bound.
