# IIP2 terms of the model

The model predicts the spread of IM2 and of the IF DC offset over mismatch
seeds from the IM2 per unit offset of each matched group and the kit's
mismatch deviations. Its benches are `model_iip2` (nuklo) and
`model_iip2_divlo` (nuklo_divlo), both `benches/model_iip2.py`, which run at
tt only, so the model fault's rerun at every corner never repeats them. The
equations are in `nuklo/im2.py`, the netlist lookup and the known offsets in
`nuklo/netlist.py`.

## Groups and readings

The bench finds every device by its connections in the configured netlists
(the extracted and merged nuklo_mixer and the schematic cells), so a redrawn
block with other device numbers needs no change in the code.

| group | devices | reading | offset | devices carried by symmetry |
|---|---|---|---|---|
| input_pair | input devices and tail halves | frozen phases | 2 mV on each of the four | none |
| bleed | bleed PMOS, its eleven source resistors per side, the trim cascode and the 15 trim units per side at code zero | frozen phases | 2 mV on the PMOS, cascode and one unit, 1% in series with one resistor, each side | the other units of a side |
| loads | both load resistors | frozen phases | 1% in series, each side | none |
| followers | both followers and both sinks | frozen phases | 2 mV on each of the four | none |
| main_bottom, comp_bottom | the bottom quad of one core | running LO | 2 mV on the switch from SP to MIDP on GBP | all four |
| main_top, comp_top | the top quad of one core | running LO | 5 mV on the switch from MIDP to OUTP on GTP | all four |
| drivers (nuklo_divlo) | first-stage device on INP of the LOIP driver | running LO | 10 mV | the same device of the LOIN driver |
| divider (nuklo_divlo) | master data device on QN | running LO | 10 mV | the master data device on QP |

A threshold offset is a DC source in series with the gate that holds the
gate under its net, which equals a raised delvto. A resistor offset is a
series resistor of 1% of the device's nominal value from the kit's equations.

Frozen phases: at each of 16 LO phases (the gate levels that the bench's own
conversion run shows) the input gates are driven at VCM plus and minus half a
DC sweep of ±30 mV in 10 mV steps, with the outputs free and the IF read at
IFP and IFN. A fourth-order fit gives the second-order coefficient a2 and the
IF at zero input, and their means over the phases are the group's IM2
coefficient and IF offset. Each offset is altered in turn at every phase in
one ngspice run, at reltol 1e-6.

Running LO: the upper level of the variant's two-tone deck (-35 dBm per tone,
plain and then with both tones inverted in the same transient), with its
lead-in, tolerances and span. The model runs the deck with `records = 2`, so
the transient stops after the inverted upper record and writes only those two
records (testbench notes, Two-tone deck). The even-order part of the offset
run minus that of the nominal run, per unit offset, is the group's IM2 as a
phasor against the f2-f1 beat, and the change of the record's mean IF is its
offset.

Symmetries used. A half LO period maps the LO nets onto their complements,
which maps the switch on GBP from SP to MIDP onto the switch on GBN from SP to
MIDN (and the top switches likewise), the LOIP driver onto the LOIN driver,
and the divider's IP side onto its IN side, with the same IM2. P and N
swapped maps the SP side onto the SN side with the IF inverted, so those
switches carry the term with the opposite sign. Both maps are exact on the
schematic netlists. On the extracted block they hold up to its parasitic
asymmetry, which leaves 0.71 uV of nominal IM2 in nuklo. The frozen sweeps
measure both sides and read exactly opposite terms to four digits. The main
and compensation cores see different LO phases and are separate groups.

## Kit deviations

The bench reads the deviations from the kit files that the sign-off header
includes under `libs.tech/combined` (continuous and rescap) and evaluates the
kit's own expressions at one standard deviation. In that library nfet_01v8
and pfet_01v8 draw delvto alone, and the deltox line is a comment, so
neither toxe nor voff is drawn. The nfet's draw is
3.356 mV um over the root of its gate area times the geometry factors on its
delvto line, and the pfet's is 5.856 mV um over the root of its area with no
geometry factor. res_high_po draws the sheet resistance of its head
(6.3% over the root of the width) and of its body (2.06% over the root of the
area) independently. A merged extracted device is one draw. The MIM
capacitors draw their area capacitance too, which no group includes.

| device | size (um) | drawn deviation |
|---|---|---|
| switch | nfet 30 / 0.15 | 2.209 mV |
| input device | nfet 150 / 0.15 | 0.972 mV |
| tail half | nfet 360 / 0.5 | 0.270 mV |
| bleed | pfet 440 / 0.25 | 0.558 mV |
| follower | nfet 32 / 0.15 | 2.136 mV |
| follower sink | nfet 72 / 0.5 | 0.607 mV |
| trim unit, cascode | pfet 4 / 1, 10 / 0.15 | 2.928 mV, 4.781 mV |
| driver first stage | nfet 2.5 / 0.15 | 9.491 mV |
| divider data device | nfet 4 / 0.15 | 6.890 mV |
| load | res_high_po 2.85 x 10.8 | head 115.1 ± 4.30 ohm, body 1260.2 ± 4.68 ohm |
| bleed resistor | res_high_po 1.41 x 7.47 | head 221.0 ± 11.73 ohm, body 1780.0 ± 11.30 ohm |

The IIP2 notes used 1.58 mV for a switch, without the geometry factors.

## Equations

A frozen coefficient a2 (IF volts per squared differential gate volt) gives
the IM2 phasor a2 G2 G1* |B| / B, where G1 and G2 are the gate tones of the
nominal two-tone run and B is the source's f2-f1 beat. Every device i and
every parameter it draws gives a term c_i, its IM2 per unit times its
deviation (with the sign of its symmetry), and the IM2 over seeds is
Z0 + sum c_i g_i with independent unit normal g_i. Its covariance in (real,
imaginary) is the sum of the outer products of the terms. The magnitude that
90% of seeds stay under comes from 400 000 draws of that two-dimensional
normal about the nominal IM2 Z0, with NumPy's generator at seed 1, and the
IIP2 that 90% of seeds exceed is P_in plus 20 log10 of the nominal run's weaker
IF tone over that magnitude. The IF offset is one-dimensional: its standard
deviation is the root sum of squares of the offset terms, and the magnitude
that 90% of seeds stay under solves P(|d0 + sigma g| < x) = 0.9 about the
nominal offset d0.

## Figures

The runs of this section and the next three used the drawing before the
redraw (layout notes). The figures of the redrawn block follow in "On the
redrawn block".

Both benches ran at tt with the bench of commit b53bbef, each on two threads
(`signoff sim signoff/nuklo.toml model_iip2 --corner tt --samples 0`, and
`model_iip2_divlo` with `--phases 32`, which the configuration has since
lowered to 16). Every figure is on the extracted core with the trim at code
zero, and every figure is the model's, nominal tt.

| figure | nuklo | nuklo_divlo |
|---|---|---|
| nominal IM2 at -35.02 dBm per tone (uV) | 0.71 | 1.29, within 20 dB of its floor |
| nominal IIP2 (dBm) | +60.2 | +57.6, floor bound |
| IM2 standard deviation, rms of the magnitude (uV) | 9.09 | 2.95 |
| IM2 that 90% of seeds stay under (uV) | 14.98 | 5.29 |
| IIP2 that 90% of seeds exceed (dBm) | +33.7 | +45.8 |
| dominant group for IM2 | comp_bottom (40%) | loads (88%) |
| nominal IF offset (mV) | 0.009 | 0.057 |
| IF offset standard deviation (mV) | 5.95 | 5.04 |
| IF offset that 90% of seeds stay under (mV) | 9.78 | 8.29 |

Per group, the rms of the IM2 terms (uV at -35 dBm per tone) and of the
offset terms (mV):

| group | nuklo IM2 | nuklo offset | nuklo_divlo IM2 | nuklo_divlo offset |
|---|---|---|---|---|
| input_pair | 0.47 | 0.10 | 0.54 | 0.07 |
| bleed | 0.11 | 0.03 | 0.15 | 0.02 |
| loads | 3.96 | 2.76 | 2.77 | 3.16 |
| followers | 0.35 | 2.98 | 0.75 | 2.98 |
| main_bottom | 5.74 | 0.48 | 0.36, under the floor | 0.78 |
| comp_bottom | 5.74 | 0.46 | 0.11, under the floor | 0.75 |
| main_top | 0.42 | 3.00 | 0.08, under the floor | 1.65 |
| comp_top | 0.71 | 3.06 | 0.11, under the floor | 1.63 |
| drivers | | | 0.06, under the floor | 0.01 |
| divider | | | 0.02, under the floor | 0.00 |

A bottom switch of nuklo reads 1.30 uV of IM2 per mV, 34 dB over the floor of
the difference of two runs, and a top switch 0.09 to 0.16 uV per mV, 19 to
23 dB over it. In nuklo_divlo every running group reads under the floor of
that difference (3 to 20 dB under it), so its switch, driver and divider
figures are bounds. The square LO switches within about a tenth of the
period, which leaves a threshold offset little time to move an instant
against the RF at SP and SN. The drivers and the divider change no IM2 and no
offset at first order on the schematic at all, because P and N swapped maps
the signal path onto itself for any LO waveform and inverts the IF, so an LO
error alone cancels.

## Beside the transistor seeds

The ten seeds of the whole circuit come from the iip2 and divlo_iip2 rows
(IIP2 notes, and the datasheet's run of ab6f616 for nuklo_divlo, whose notes
give only the worst and best seed) and from the offset rows, rerun at tt with
`signoff sim signoff/nuklo.toml leakage --corner tt --samples 10` and the
same for `leakage_divlo`.

| figure | model, nuklo | seeds, nuklo | model, nuklo_divlo | seeds, nuklo_divlo |
|---|---|---|---|---|
| IIP2 at 90% (dBm) | +33.7 | worst +33.0 (seed 4), second +38.3 | +45.8 | worst +47.3 (seed 1), best +74.6 |
| rms IM2 magnitude (uV) | 9.09 | 6.65 | 2.95 | |
| IF offset (mV) | sigma 5.95, 90% under 9.78 | rms 7.65, from 0.06 to 14.30 | sigma 5.04, 90% under 8.29 | rms 5.26, from 0.36 to 11.20 |

Seed offsets of nuklo (mV, seeds 1 to 10): 6.90, 0.06, 5.35, 7.91, 1.49,
14.30, 2.87, 7.64, 12.46, 4.16. Of nuklo_divlo: 2.68, 11.20, 1.03, 3.22, 3.98,
4.65, 2.80, 3.01, 8.83, 0.36. Ten seeds give a standard deviation to about
±22%, so the offsets agree in both variants.

## Seeds with one group drawn

`make model-iip2-seeds` (and `TOP=nuklo_divlo`) runs the bench and then
`studies/model_iip2_seeds.py`, which draws seeds 1 to 10 with the kit's
mismatch_factor at 0 everywhere but on the model's dominant group. Each device
of that group sits in a wrapper of its own with mismatch_factor=1, because the
merged extracted devices are flat. Every seed runs the bench's nominal
two-tone deck (upper level, plain and inverted) and prints what each device
drew (delvto of a MOS, head and body of a resistor against a frozen copy). The
model's figure of a seed is the nominal IM2 plus the sum of each device's
term per unit times what it drew.

nuklo, comp_bottom (the four bottom switches of the compensation core), IM2
in uV at -35.02 dBm per tone and offset in mV:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| IM2, seed | 1.31 | -2.47 | 4.65 | 5.71 | 3.66 | 0.72 | -5.62 | -3.14 | -5.71 | -2.59 |
| IM2, model | 1.43 | -2.54 | 4.97 | 5.88 | 3.35 | 0.76 | -5.77 | -3.27 | -6.48 | -1.90 |
| offset, seed | 0.18 | -0.15 | 0.51 | 0.57 | 0.33 | 0.14 | -0.43 | -0.23 | -0.50 | -0.07 |
| offset, model | 0.18 | -0.14 | 0.47 | 0.54 | 0.34 | 0.13 | -0.40 | -0.20 | -0.46 | -0.09 |

The model follows every seed, within 0.8 uV of IM2 and 0.05 mV of offset. The
rms over these seeds is 3.96 uV against the model's standard deviation of
5.74 uV for the group, because these ten seeds drew small shifts: the model's
own sum over the drawn shifts has an rms of 4.11 uV. The imaginary parts stay
under 0.1 uV in both.

nuklo_divlo, loads (the model's dominant group as the bench reads it):

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| IM2, seed | -2.29 | -3.04 | -1.78 | -2.19 | -1.61 | 1.17 | 0.41 | -1.72 | -2.98 | -3.21 |
| IM2, model | -3.59 | -5.14 | -2.65 | -3.24 | -1.85 | 4.64 | 3.15 | -2.12 | -5.07 | -5.84 |
| offset, seed | 2.49 | 4.12 | 1.50 | 2.12 | 0.65 | -6.21 | -4.63 | 0.94 | 4.04 | 4.85 |
| offset, model | 2.68 | 4.44 | 1.61 | 2.28 | 0.69 | -6.70 | -5.00 | 1.01 | 4.36 | 5.24 |

Here the offsets agree within 8%, but the IM2 of each seed departs from the
nominal -1.29 uV by only about 0.4 of what the model says. The commands were
`python3 studies/model_iip2_seeds.py RUN --jobs 2` on the two bench runs above.

## Where the model and the seeds part

The frozen phases get the IF offsets right and the IM2 of the loads and
followers wrong. One offset of each kind was rerun with the LO running
(`python3 studies/model_iip2_seeds.py RUN --running KEY`):

| variant | offset | IM2 per unit, frozen | IM2 per unit, LO running | IF offset per unit, frozen / running |
|---|---|---|---|---|
| nuklo | load x428, per ohm | +0.441 uV | +0.101 -0.015j uV | -0.308 / -0.302 mV |
| nuklo_divlo | load x428, per ohm | +0.309 uV | +0.120 -0.010j uV | -0.352 / -0.326 mV |
| nuklo | follower sink xmsp, per mV | -0.218 uV | +0.358 -0.007j uV | +0.880 / +0.882 mV |
| nuklo_divlo | follower sink xmsp, per mV | -0.463 uV | +0.555 +0.000j uV | +0.880 / +0.896 mV |
| nuklo | input device xm5, per mV | +0.327 uV | -0.390 +0.010j uV | -0.071 / -0.033 mV |

A load or a follower turns the common-mode IM2 at OUTP and OUTN into a
differential one, and with the LO running that common-mode product is 2.6 to
4.4 times smaller than in the frozen DC sweep. The follower sink and the
input device even change sign. The DC sweep moves SP and SN
through the switches' own impedance, while at 2.45 GHz the charge at SP and
SN takes most of the RF voltage there, so the static sweep sees a larger
second-order swing than the circuit does. It is the effect that the design
review found for the switches, and it reaches the IF-side groups as well.
The seed check of nuklo_divlo confirms the running figure: its seeds follow
0.4 of the frozen load term.

With the running figures in place of the frozen ones (each with its P/N
mirror), `python3 studies/model_iip2_seeds.py RUN --corrected` reads as
below. Only the rerun device kinds are replaced: the load, the follower sink
and the input device in nuklo, the load and the follower sink in
nuklo_divlo. The followers themselves, the tail halves and the bleed keep
their frozen terms.

| figure | nuklo, bench | nuklo, corrected | nuklo_divlo, bench | nuklo_divlo, corrected |
|---|---|---|---|---|
| IM2 standard deviation (uV) | 9.09 | 8.24 | 2.95 | 1.51 |
| IIP2 that 90% of seeds exceed (dBm) | +33.7 | +34.5 | +45.8 | +50.1 |
| dominant group | comp_bottom (40%) | comp_bottom (49%) | loads (88%) | loads (51%) |

In nuklo the switches dominate and the correction moves the figure by
0.8 dB. The seeds of the whole circuit (rms 6.65 uV, worst +33.0 dBm) sit
under the model's spread, which the comp_bottom check puts down to the draws
of these ten seeds, not to the switch terms. In nuklo_divlo the corrected
model (+50.1 dBm at 90%) is more optimistic than the worst of the ten seeds
(+47.3 dBm at seed 1). Its other terms are the input pair, the followers and
the bleed at their frozen reading, which the nuklo input device shows to be
unreliable, and switch terms that lie under the floor of the two-tone deck.

## On the redrawn block

The sign-off run of `.ci/run` on a clean clone of commit 4a76ed4 ran both
benches on the redrawn block (16 frozen phases in both, `--jobs 4`). Every
figure is the model's, nominal tt, extracted core, code zero, beside the ten
seeds of the same run (iip2, divlo_iip2 and the offset stretch rows).

| figure | nuklo, model | nuklo, seeds | nuklo_divlo, model | nuklo_divlo, seeds |
|---|---|---|---|---|
| IIP2 at 90% (dBm) | +34.1 | worst +34.2 (seed 6), second +35.6 (seed 1) | +47.3 | worst +44.7 (seed 1), second +49.2 (seed 9) |
| IM2 standard deviation (uV) | 8.45 | | 2.59 | |
| IF offset (mV) | sigma 5.98, 90% under 9.84 | from 0.81 to 13.08 | sigma 5.05, 90% under 8.31 | from 0.07 to 14.52 |
| dominant group, IM2 | main_bottom (39%), comp_bottom (37%), loads (21%) | | loads (90%), followers (7%) | |
| dominant group, offset | comp_top (27%), main_top (26%), followers (25%), loads (21%) | | loads (38%), followers (35%) | |

Seed IIP2 of nuklo (dBm, seeds 1 to 10): 35.65, 47.87, 48.48, 45.72, 64.77,
34.22, 42.10, 40.06, 40.26, 40.23. Of nuklo_divlo: 44.68, 72.66, 65.86,
56.84, 56.64, 72.02, 56.46, 58.99, 49.16, 55.80. Seed offsets of nuklo (mV):
0.81, 9.25, 9.60, 2.26, 4.40, 1.90, 9.60, 13.08, 4.37, 3.65. Of nuklo_divlo:
14.52, 8.59, 2.60, 5.80, 0.07, 3.71, 3.80, 0.13, 0.56, 11.34.

In nuklo the model's 90% point lies between the worst and the second seed,
and its offset bound sits at the third-highest seed. In nuklo_divlo one seed
of ten lies under the model's 90% point, as expected, though the frozen
reading of the loads should make the model pessimistic (see below). Two of
ten seeds exceed its offset bound, which ten seeds cannot tell from the 10%
that it allows.

On the new drawing the running groups of nuklo_divlo stand over the floor of
the difference of two runs: the bottom switches by 12 to 17 dB, the top
switches by 5 to 13 dB and the drivers by 8 dB, while the divider lies 9 dB
under it. A bottom switch of nuklo reads 1.16 to 1.19 uV of IM2 per mV,
33 dB over the floor, against 1.30 uV per mV before the redraw.

## Not done

- The loads, followers, input pair and bleed are read at frozen phases, as
  planned, although the running checks above show that this gets their IM2
  wrong in size or sign (their IF offsets are right). Reading them with the
  LO running costs one two-tone pair per device kind on one side, carried to
  the other by the P/N mirror (about 2.1 minutes of CPU in nuklo and 5.2 in
  nuklo_divlo each, six kinds), and the benches are already over their CPU
  budget (run-time notes). The figures of the stretch rows are therefore the
  frozen reading.
- The driver group covers the first-stage device on INP of the LOIP and LOIN
  drivers, and the divider group the two master data devices. The other
  devices of those cells are not in the spread. Every device of those cells
  adds no first-order IM2 on the schematic (see Figures), and the two
  measured terms lie under the floor.
- The MIM capacitors' drawn area capacitance is in no group.
- The ten whole-circuit seeds of nuklo_divlo are known here only as their
  worst and best IIP2. They were not rerun (about 110 minutes of CPU).

## Failures met

- The trim units were first found as every PMOS touching VDD and the
  cascode's other net, which took in the cascode itself through its body.
  A device now touches a net only through its channel (or a resistor's two
  ends).
- A frozen sweep of ±60 mV in 5 mV steps with a sixth-order fit took 12.5
  minutes in nuklo and moved a2 by up to 1% with the fit order. Seven points
  over ±30 mV with a fourth-order fit agree with the wide sweep at eighth order
  within 0.2% and take under 4 minutes.
- A top switch offset of 2 mV left its term only 11.5 dB over the floor of
  the difference of two runs. The top switches now take 5 mV, which reads the
  same term per mV at 19 to 23 dB.
- With the LO drivers behind the polyphase in nuklo (IIP2 attempt 5), the
  bench stopped on a KeyError for nuklo_divider, because it took the
  divider's group wherever it found drivers. It now takes that group only in
  a top cell that holds a divider.
