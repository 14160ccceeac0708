# Settling

Each top cell has a settling bench, benches/settle.sp for nuklo and
benches/settle_divlo.sp for nuklo_divlo. VDD and the 50 uA reference rise from
zero in 10 ns, and the LO (50 ohm differential, +3 dBm available) and both RF
tones of the two-tone bench's upper level (-35 dBm per tone at 2.452 and
2.456 GHz, 100 ohm differential) run from t = 0. The IF outputs carry 1 pF
each and the trim code is zero. The divide-by-two bench has the variant's
usual 5 uA, 1 ns kick into IP at 1 ns. It falls inside the ramp, so the
divider is started by numerical asymmetry once the bias is up, as in the
start-up bench, and the state it picks does not change the IF. Each bench
keeps the tolerances of its top cell's two-tone bench (reltol 1e-4, 10 ps
maximum step) and records the differential IF, the
block's four LO input nets (LOIP, LOQP, LOIN, LOQN), VBB, VBT and VCM from
t = 0, for 900 ns.

## Measurement

benches/post_settle.py (code in nuklo/settle.py) slides 250 ns windows over
the record in steps of 10 ns. A window holds a whole number of periods of both
IF tones, the LO and the RF tones. In every window it takes the amplitude of
each IF tone (12 and 16 MHz) and the mean of each recorded node. A quantity
settles at the start of the first window after which every later window stays
within its bound of the last window.

| quantity | bound |
|---|---|
| amplitude of each IF tone | 2 pi 10^(-125/20) V, about 3.5 uV |
| mean of each LO input net, VBB and VBT | the tone bound over the larger final tone amplitude, times 1 V |

A linear drift of 3.5 uV in a tone's amplitude across a 500 ns record puts
about -125 dBV into each 2 MHz bin beside the tone. In the measured records
the gain moved by about its own value per volt of the common drift of VBB,
VBT and the switch gates, which gives the nodes' bound (53 to 89 uV over the
corners). VCM is printed with the same bound but not judged, because it moves
the IF tones little.

| figure | meaning |
|---|---|
| settle_if_ns | later of the two IF tones |
| settle_lo_ns | latest of the four LO input nets |
| settle_vbb_ns, settle_vbt_ns | VBB, VBT |
| settle_ns | largest of the four above |

The script fails, and prints no figure, when fewer than 100 ns of windows
follow a settling time, when a column is missing, when the record is garbled,
does not start at t = 0 or holds fewer than two windows, and when an IF tone
ends under 1 mV (a mixer that never converted would meet every bound).

The rows `settling` and `divlo_settling` hold settle_ns at every corner to the
lead-in of the top cell's two-tone bench.

## Figures

Schematic of the bias, LO path, followers and trim with the extracted block,
nominal, from `signoff sim signoff/nuklo.toml settle_divlo --corner CORNER
--samples 0 -j 1` and the same for settle. The CPU times were taken on a
machine shared with other jobs.

nuklo_divlo:

| corner | IF (ns) | LO nets (ns) | VBB (ns) | VBT (ns) | settle_ns | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 440 | 400 | 380 | 410 | 440 | 164 |
| ss_cold | 540 | 480 | 460 | 490 | 540 | 144 |
| ss_hot | 540 | 490 | 470 | 510 | 540 | 146 |
| ff_hot | 320 | 310 | 290 | 320 | 320 | 192 |

nuklo, before the drivers went behind the polyphase (reltol 1e-5, 850 ns):

| corner | IF (ns) | LO nets (ns) | VBB (ns) | VBT (ns) | settle_ns | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 320 | 240 | 310 | 350 | 350 | 80 |
| ss_cold | 480 | 290 | 390 | 430 | 480 | 80 |
| ss_hot | 490 | 290 | 400 | 430 | 490 | 74 |
| ff_hot | 270 | 180 | 240 | 270 | 270 | 77 |

After the ramp every recorded quantity of nuklo_divlo decays with the same
tail as VCM, about 50 ns at tt. VCM starts 276 mV under its final level in
the first window at tt and comes within 62 uV only after about 450 ns.

## Lead-ins

The two-tone benches first took the worst corner's figure as their lead-in
(540 ns for twotone_divlo at ss_cold and ss_hot, 490 ns for twotone at
ss_hot), with four separate transients that each had the lead-in. The two-tone benches now run their four records
in one transient behind one lead-in (testbench notes, Two-tone deck), which
is 560 ns in both, and the settling rows hold every corner's figure to it.

With the drivers behind the polyphase (IIP2 attempt 5, since reverted), the
settling bench of nuklo read
(`signoff sim signoff/nuklo.toml settle --corner CORNER --samples 0 -j 1`,
reltol 1e-4 as in its two-tone bench, 900 ns, machine shared with other
jobs):

| corner | IF (ns) | LO nets (ns) | VBB (ns) | VBT (ns) | settle_ns | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 360 | 380 | 360 | 400 | 400 | 210 |
| ss_cold | 520 | 460 | 440 | 480 | 520 | 181 |
| ss_hot | 530 | 470 | 450 | 490 | 530 | 175 |
| ff_hot | 290 | 300 | 280 | 310 | 310 | 236 |

The polyphase variant as it stands, without drivers, reads 490 ns at its
slowest corner (table above), inside the 560 ns lead-in. With the
divide-by-two variant's switch levels set from its own stack levels
(lbb=21.5, lbt=37.5), settle_divlo read 540 ns at ss_cold and at ss_hot
again (196 and 203 s of CPU).

With four separate transients of 540 and 490 ns of lead-in, before the drivers
went behind the polyphase, the two-tone benches read:

| run | lead-in | CPU | IIP3 | IIP2 | even-order floor, upper level |
|---|---|---|---|---|---|
| twotone_divlo, tt | 540 ns | 717 s (11.9 min) | -7.59 dBm, established | +64.36 dBm, measured, 2:1 slope | -164.6 dBV, bound +84.7 dBm |
| twotone_divlo, ss_hot | 540 ns | 620 s (10.3 min) | -6.74 dBm, established | +69.22 dBm, measured, 2:1 slope | -199.8 dBV, bound +119.2 dBm |
| twotone, tt | 490 ns | 347 s (5.8 min) | -8.27 dBm, established | +70.97 dBm, measured, 2:1 slope | -194.5 dBV, bound +111.4 dBm |

The commands were `signoff sim signoff/nuklo.toml twotone_divlo --corner
CORNER --samples 0 -j 1` and the same for twotone at tt. Before, with 400 ns
and 150 ns of lead-in, a run took about 11 and 3.5 CPU minutes (Bench run
times, Divide-by-two variant). Those runs were not repeated here. The floor bound is
the IIP2 that the even-order floor plus 20 dB would give. The polyphase
variant's two-tone bench was run at tt only, and its seeds were not run with
the new lead-in.

## Cost against the budget

A two-tone run of nuklo_divlo at tt costs 11.9 CPU minutes with the lead-in
from the ramp, over the 8 minutes of the budget. At the measured 0.172 CPU
seconds per simulated ns, 8 minutes allow four transients of about 700 ns,
so a lead-in of at most about 190 ns with the 500 ns record.

The two-tone decks start from the DC operating point, where the bias is
already up, and most of the ramp's figure is VCM coming up. The same deck
run from the operating point (VDD and the reference held at their values,
everything else alike, plain ngspice on the sign-off's run deck of
settle_divlo) gives:

| corner | IF (ns) | LO nets (ns) | VBB (ns) | VBT (ns) | settle_ns | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 80 | 150 | 120 | 150 | 150 | 139 |
| ss_cold | 170 | 200 | 170 | 200 | 200 | 129 |
| ss_hot | 180 | 210 | 170 | 200 | 210 | 127 |

With a lead-in of 210 ns, the worst of these, the four transients of
twotone_divlo (plain ngspice on the sign-off's run deck, tran lines changed
from 1040n 540n to 710n 210n) read:

| corner | CPU | IIP3 | IIP2 | odd-order floor at 4 MHz, upper level |
|---|---|---|---|---|
| tt | 484 s (8.1 min) | -7.26 dBm, established | +65.50 dBm, measured, 2:1 slope | -138.5 dBV |
| ss_hot | 444 s (7.4 min) | not established: IM3 at 8 MHz rises 30.56 dB for 10 dB | +69.45 dBm, measured, 2:1 slope | -130.0 dBV |

The IF tones are within the 3.5 uV bound at 210 ns, but the skirt that such a
drift leaves (about -125 to -130 dBV) is only 15 to 20 dB under the lower
level's IM3 (about -110 dBV at -45 dBm) and moves it by more than the slope
check's 0.5 dB. The -125 dBV bound serves the IIP2 floor, and IIP3 needs a
record settled further.

A lead-in of 300 ns, run through the sign-off on a copy of the deck with
`tran 10p 800n 300n 10p` (`signoff sim signoff/nuklo.toml twotone_divlo
--corner CORNER --samples 0 -j 1`), establishes IIP3 at both slow corners:

| corner | CPU | IIP3 | IIP2 | odd-order floor at 4 MHz, upper level |
|---|---|---|---|---|
| ss_hot | 504 s (8.4 min) | -6.74 dBm, established | +69.22 dBm, measured, 2:1 slope | -139.3 dBV |
| ss_cold | 510 s (8.5 min) | -7.64 dBm, established | +63.59 dBm, measured, 2:1 slope | -143.8 dBV |

At ss_hot this agrees with the 540 ns run within 0.01 dB for both figures.
The 300 ns run was not made at tt. At the rate measured there it would take
about 550 s (9.2 min), which is still over the budget.

No lead-in holds every row within 8 minutes with the present circuit. The
budget allows about 190 ns, and 210 ns already loses IIP3 at ss_hot. From the
operating point the LO nets, VBB, VBT and VCM still decay with about 60 ns
at ss_hot, so the cheapest change that holds every row is in two steps:

1. Judge the lead-in from the settling bench started at the operating point,
   which is how every deck that uses the lead-in starts, with a bound that
   also holds the lower level's IM3 (about -135 dBV beside the tones rather
   than -125 dBV). With the 60 ns tail that is about 280 ns at ss_hot, and
   300 ns holds both rows at ss_hot and ss_cold for about 9.2 CPU minutes at
   tt. The ramp run stays as the start-up check.
2. Shorten that 60 ns tail by about 1.6 times, which brings the lead-in near
   190 ns and the run under 8 minutes. The LO net bias alone does not set it,
   because 10 kohm instead of 15 kohm did not settle the IF tones earlier
   (LO driver notes). The tail is common to VCM, VBB, VBT and the LO nets,
   and its source in the bias cell or the gate bias network was not isolated.

## Open points

- From the ramp at tt, nuklo_divlo ended in a steady state other than the one
  it reaches from its operating point: VBB 1.0319 V against 1.0127 V, VBT
  1.1785 V against 1.1585 V, VCM 1.0094 V against 1.0131 V, IF tones of
  56.7 mV against 53.4 mV, and an IF offset of -1.38 mV against -0.12 mV. A
  second ramp run of the same deck, which differed only in the vectors it
  wrote (all nodes from 290 to 300 ns), read VBB 1.0142 V at 295 ns against
  1.0334 V in the first and was heading for the operating point's state. The
  two divider states cannot explain it, because they lie a whole 2.44 GHz
  period apart: a run from the operating point with the kick into IN ends at
  the same VBB (1.01269 V) as with the kick into IP. The cause was not found.
  The bias cell alone reaches the operating point's levels from the same ramp.
- The polyphase variant's two-tone seeds, its corners other than tt, and the
  divide-by-two variant's seeds and ff_hot were not run with the new lead-ins.
  The ss_cold run of twotone_divlo was made at 300 ns only.
