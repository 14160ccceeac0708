# Divide-by-two variant (nuklo_divlo)

## Top cell

nuklo_divlo has the ports of nuklo and the same bias, drawn block, followers
and trim. LOP and LON take the LO at 2.44 GHz, twice the switching frequency,
from a 50 ohm differential source at +3 dBm available. nuklo_divider divides it
into I (IP, IN) and Q (QP, QN) at 1.22 GHz, and four nuklo_lodrv instances
drive the block's LO inputs: LOIP from (IP, IN), LOIN from (IN, IP), and
likewise LOQP and LOQN. The divider and the drivers are described in the
divider notes and the LO driver notes.

## Bias levels for the square LO

A square LO holds the highest gate of each quad for half the period, so SP,
SN and the mid nodes rise by nearly its peak. With the polyphase variant's
VBB and VBT (replica resistors lbb=31, lbt=44.2 in nuklo_bias) the drivers'
LO left the top switches 0.33 V of Vds at ss_hot and 0.37 V at ss_cold, under
the 0.44 V that the stack needs there. nuklo_bias takes the lengths of the two
replica source resistors as parameters. nuklo_divlo first set lbb=23 and
lbt=35, which lowers VBB by about 95 mV and VBT by about 105 mV and brings SP
and the mid nodes back near the polyphase variant's levels under its sine LO.
It now sets lbb=21.5 and lbt=37.5 (below).

Levels under the running LO, from `signoff sim signoff/nuklo.toml
core_op_divlo --corner CORNER --samples 0` (extracted core, 30 to 38.2 ns):

| corner | SP (V) | mid node (V) | OUTP (V) | VBB (V) | VBT (V) | lowest top-switch Vds (V) | lowest bottom-switch Vds (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.411 | 0.578 | 1.280 | 1.036 | 1.183 | 0.664 | 0.139 |
| ss_cold | 0.392 | 0.542 | 1.081 | 1.075 | 1.216 | 0.505 | 0.119 |
| ss_hot | 0.418 | 0.578 | 1.076 | 1.049 | 1.205 | 0.468 | 0.138 |
| ff_hot | 0.421 | 0.608 | 1.477 | 0.995 | 1.145 | 0.830 | 0.155 |

For comparison, the polyphase variant reads SP 0.434 V, mid node 0.612 V and
OUTP 1.275 V at tt in `core_op` with its sine LO.

That table read the main core only, 30 ns after the start, while the LO nets
behind the drivers still moved. The bench now reads both cores over ten LO
periods from 300 ns, and again from 200 ns to show the drift (under 1 mV on
every figure below). The switch Vds is the lowest instantaneous drain-source
voltage of the four switches of each quad. With lbb=23 and lbt=35 the bottom
switches kept 0.123 V at ss_cold and 0.142 V at ss_hot, under the 0.15 V of the
stack budget. Each step of 1 um in lbb moves VBB by about 12 mV, and in lbt
VBT by about 11 mV, so a lower VBB and a higher VBT give the bottom switches
room from the top switches' excess. The levels are now lbb=21.5 and lbt=37.5.
The LO net bias was already 15 kohm in both runs.

| figure | ss_cold, 23/35 | ss_cold, 21.5/37.5 | ss_hot, 23/35 | ss_hot, 21.5/37.5 |
|---|---|---|---|---|
| VBB (V) | 1.071 | 1.052 | 1.045 | 1.024 |
| VBT (V) | 1.212 | 1.240 | 1.201 | 1.232 |
| SP (V) | 0.379 | 0.367 | 0.405 | 0.392 |
| OUTP (V) | 1.083 | 1.086 | 1.079 | 1.082 |
| lowest top-switch Vds, main, compensation (V) | 0.508, 0.506 | 0.486, 0.484 | 0.474, 0.471 | 0.449, 0.447 |
| lowest bottom-switch Vds, main, compensation (V) | 0.123, 0.124 | 0.159, 0.159 | 0.142, 0.142 | 0.181, 0.180 |
| lowest input-pair Vds (V) | 0.213 | 0.202 | 0.216 | 0.204 |
| supply current (mA) | 6.24 | 6.24 | 6.35 | 6.34 |

The figures come from `signoff sim signoff/nuklo.toml core_op_divlo --corner
CORNER --samples 0 -j 1` (extracted core), 42 to 45 CPU seconds a run, once
before and once after the change. The input pair keeps about 0.20 V, under the 0.25 V of the first cut's
budget, and lost 11 to 12 mV to the new levels. The lodrv and lodrv_stage
benches take this variant's bias and follow it.

With the new levels, `signoff sim signoff/nuklo.toml conversion_divlo --corner
CORNER --samples 0 -j 1` reads 11.49, 12.82, 10.88 and 9.32 dB at tt, ss_cold,
ss_hot and ff_hot, and 6.41 mA at tt (83 to 101 CPU seconds a run), against
11.53, 12.80, 10.87 and 9.42 dB and 6.41 mA in the README's table. The same
command for lodrv reads a rise of 60.6, 77.9, 73.2 and 52.5 ps, a fall of 58.2,
69.2, 75.7 and 51.9 ps, an added quadrature error of 0.066 to 0.070 degrees,
and 1.591 mA at tt. The nominal two-tone runs at the
corners that the levels move most (`signoff sim signoff/nuklo.toml
twotone_divlo --corner CORNER --samples 0 -j 1`, about 600 CPU seconds each)
read IIP3 of -7.73 dBm at ss_cold and -6.91 dBm at ss_hot, against -7.62 and
-6.73 dBm in the README's table, whose run also predates the drivers' 15 kohm
LO net bias. The leakage, model and seeded two-tone rows of this variant, and
its two-tone runs at tt and ff_hot, were not rerun with the new levels.

## Start-up and the two states

A nominal netlist holds the divider at its balanced point indefinitely, so
every bench of the variant starts it with a kick of 5 uA for 1 ns into IP at
1 ns, which is after the operating point and before the first measurement.
With mismatch the divider starts by itself and the kick only picks a state.
The start-up bench (divider notes) ramps the supply with the LO running and
shows division within 32 to 43 ns of the ramp at every corner, in both
states, and at three seeds without a kick. That time is under the lead-in of
every whole-circuit bench of the variant (conversion 50 ns, leakage 100 ns,
two-tone 600 ns), whose supply is up from the start.

The two start states give the same IF. `signoff sim signoff/nuklo.toml
conversion_divlo --corner tt --samples 0 --at kick_node=0,1` (kick into IP or
into IN) reads 11.717 dB and 6.4035 mA in both. A state 180 degrees away
shifts the LO by a whole 2LO period, so the commutation is the same.

## Estimated coupling of the 2.44 GHz nets

The divider's input runs at exactly 2LO at +3 dBm, and the cores do not
cancel it. Until the divider is drawn, the top cell carries the estimated
coupling of LOP and LON and of the clock nets CKP and CKN to RFP and RFN as
a labelled group of capacitors, all four of each pair. In the floor plan the
LO pair enters from the side of the block opposite the RF pins and runs
across the block's axis, so each RF net sees both nets of each pair at the
same distance: 0.3 fF for each LO pin and 0.1 fF for each clock net. Equal
capacitances cancel, so the estimate adds no 2LO at nominal.

The leakage bench of the variant takes the four LO-pin capacitances as
parameters: c_near (LOP to RFP and LON to RFN), c_far (the crossed pairs) and
c_skew (added to both capacitances of LOP and taken from both of LON).
`make coupling` runs it at tt (extracted core, nominal):

| near-far difference (fF) | 0.5 | 1.0 | 1.5 | 2.0 | 3.0 |
|---|---|---|---|---|---|
| isolation (dB) | 65.4 | 59.6 | 56.1 | 53.6 | 50.1 |
| IF offset (mV) | 1.26 | 2.54 | 3.81 | 5.09 | 7.64 |

| P/N skew (fF) | 1 | 2 | 4 | 8 |
|---|---|---|---|---|
| isolation (dB) | 60.7 | 54.0 | 47.7 | 41.5 |

The isolation falls to 56 dB at a near-far difference of 1.5 fF or a skew of
about 1.6 fF, which is the budget for the layout of the divider and its input
wiring. The case of 5 fF near and 1 fF far reads 47.6 dB, so the bench sees a
coupling of that size. The near-far difference also self-mixes into an IF
offset of about 2.5 mV per fF, which the skew does not. The sweep ran with
the first cut of the LO driver, and a rerun with the present driver read the
same within 0.1 dB (47.65 dB for 5 fF near with 1 fF far). The model
reproduces every point of the sweep within 0.1 dB from the capacitances of
the top cell and the LO pins' phasors (model notes, 2LO leakage). Coupling
through the supply is not simulated, because every bench feeds VDD from an
ideal source.

## Two-tone deck

The first two-tone deck of the variant copied the polyphase variant's 150 ns
of settling and reltol of 1e-5. One run took 21 minutes, and the nominal
record at tt showed a skirt of -106 dBV beside the IF tones, so IM3 rose only
29.4 dB for 10 dB at 8 MHz and IIP3 was not established, and the IM2 floor
allowed only a +41.8 dBm bound. The cause was settling, not the simulator.
The LO nets are biased through about 30 kohm behind the drivers' series
capacitors and settle with about 60 ns, and VBB, VBT and the gates follow
(1.8 mV on LOIP and 1.2 mV on a gate between 150 and 600 ns). Runs of one
level outside CI (tt, nominal) compared the settings:

| settling, reltol | CPU time (s) | floor beside the tones (dBV) |
|---|---|---|
| 150 ns, 1e-5 | 372 | -106 to -112 |
| 150 ns, 1e-4 | 159 | -106 to -112 |
| 300 ns, 1e-5 | 418 | -130 to -135 |
| 300 ns, 1e-4 | 153 | -125 to -134 |

With 300 ns the nominal run at ss_hot still showed a floor of -121.5 dBV at
4 MHz, and IM3 rose 29.0 dB for 10 dB, so IIP3 was not established there
(`signoff sim signoff/nuklo.toml twotone_divlo --corner ss_hot --samples 0`).
The resistors are high at that corner, so the LO nets settle more slowly. The
deck then settled 400 ns at reltol 1e-4 before each of its four records,
about 11 minutes of CPU a run. It now runs the four records in one transient
behind one lead-in of 600 ns (testbench notes, Two-tone deck), which took
562.5 s of CPU at tt.

## Model

The model bench runs on this top cell from the same code (`python3
benches/model.py --top nuklo_divlo`). It first froze the switch gates at 16
phases of the LO period, as for the polyphase variant. The square LO switches
within about a tenth of the period, so 16 phases stepped over most of each
edge, and the model's gain stood 0.54 to 0.58 dB over the transistors at
ss_cold, ss_hot and ff_hot (0.25 dB at tt), over the 0.5 dB limit. With 32
phases the differences are 0.25, 0.21, 0.07 and 0.01 dB at tt, ss_cold,
ss_hot and ff_hot (`signoff sim signoff/nuklo.toml model_divlo --samples 0`,
extracted core), at twice the run time of the block decks.
