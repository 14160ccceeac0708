# Model

The model (`nuklo/model.py`) composes the conversion gain, the noise figure and
the nominal 2LO isolation from block benches at one corner. Its bench (`benches/model.py`, the command
bench `model`) runs those benches through the configured netlists, so it sees
the extracted core, and runs its own copy of the conversion deck for the
transistor gain that it is compared with. No parameter is taken from that
whole-circuit gain.

## Frozen LO phases

The LO is frozen at 16 phases over its period. The conversion run records the
eight switch gates (`xmain_gtp` to `xcomp_gbn` inside the drawn block), and
each gate is folded over 305 LO periods into one level per phase. Each block
bench then holds every gate at its level through a 1 H inductor from a DC
source. The inductor sets the operating point and is open at the RF and the
IF, so each gate keeps its own source impedance (the LO coupling capacitor to
the polyphase, and the bias resistor) in the AC and noise runs.

| deck | drive | read |
|---|---|---|
| gm | RF source, SP and SN held by 1 F to ground | g_m, differential current into SP/SN per RF pin voltage |
| core | 1 A differential into SP and SN, outputs held | eta, output current per injected current |
| load | 1 A differential into OUTP and OUTN at 12 MHz | Z_L, output voltage per current, and the follower gain A_f |
| rf | RF source, outputs held | whole-path current per source voltage, and the RF-band noise |
| reverse | 1 V differential on SP and SN at 2.44 GHz | RF pin voltage per SP/SN voltage |
| polynomial | DC across the input gates about VCM, SP and SN clamped | i = a1 v + a2 v^2 + a3 v^3 of the transconductor |
| path | as polynomial, outputs clamped, every phase | a1 and a3 of the whole path at each phase |
| residue | operating points, outputs, SP and SN free, gates at levels built from the LO | SP and SN against the LO phase |
| node0, node1 | 1 A into SP, then into SN, at 2.44 GHz and at 1 Hz | impedance matrix of SP and SN |
| reverse_cm | 1 V on SP and on SN together at 2.44 GHz | RF pin voltages per common-mode volt |
| pins0, pins1 | 1 A into RFP, then into RFN, at 2.44 GHz (nuklo_divlo only) | impedance matrix of the RF pins |

## Equations

With phi_k = 2 pi k / 16 the LO phase of the k-th freeze, the upper-sideband
and image coefficients of the cores are

    eta_usb = mean_k eta(phi_k) exp(+j 2 phi_k)
    eta_lsb = mean_k eta(phi_k) exp(-j 2 phi_k)

The current efficiency is max |eta|, and the commutation coefficient is
|eta_usb| / max |eta| (2/pi for an ideal square wave at 2LO). The conversion
gain from the RF pins to the IF ports is

    G = |g_m| * max|eta| * commutation * |Z_L| * |A_f|

where Z_L is the inverse of the mean output admittance over the phases. The
bench also forms the gain straight from the whole-path current of the rf deck
(`direct_gain_db`), which checks the split into g_m and eta.

The IIP3 comes from the 2LO coefficients A1 and A3 of the path's a1 and a3:
the gate amplitude at the intercept is sqrt(4/3 |A1/A3|), referred to the
source through the input network. The transconductor's own a1 and a3 give
`gm_iip3_dbm`.

## Noise

ngspice has no periodic noise analysis, so `.noise` runs at every frozen
phase and the output densities are averaged over the phases. For white
sources the average of the frozen densities is the time average of the
squared transfer, which is what reaches the IF. Two bands are used:

- RF band (2.452 GHz, outputs held): every device but the load resistors and
  the followers, with its output current density. These are the sources that
  reach the IF through the cores, among them the RF source, the gate bias
  resistors, the transconductor, the bleed and the switches.
- IF band (12 MHz, outputs free): the load resistors and the followers, with
  the IF output voltage density.

The RF source's own contribution is scaled from the simulation temperature to
290 K. The double-sideband noise figure is

    F = [(S_rf,devices + S_rf,source) |Z_L A_f|^2 + S_if] / [4 k T0 R_s |g_m V_pin/V_s|^2 (|eta_usb|^2 + |eta_lsb|^2) |Z_L A_f|^2]

with R_s = 100 ohm. It is an estimate from `.noise`, not a periodic noise
simulation. The gain of the switches during their crossings is kept in the
averages, but the noise that the LO transitions themselves inject is not.

Every device of both noise runs counts once, by its total: ngspice names a
resistor's density `onoise_<device>` with the parts `_thermal` and `_1overf`,
and a transistor's `onoise.<device>` with `.id`, `.1overf`, `.rd` and more.
The bench fails where a device's parts do not add up to its total, where all
the devices do not add up to ngspice's `onoise_spectrum` (within 1e-4), or
where a poly resistor shows no thermal part above zero.
`source_noise_check` is the RF source's density over 4kTR times the squared
source transfer from the AC run, and reads 1.

## Figures

The model benches `model` and `model_divlo` of the sign-off run of commit 37bd763 on a clean clone (`.ci/run`), with the core extracted and the trim at code zero. nuklo:

| corner | transistor gain (dB) | model gain (dB) | direct gain (dB) | gain error (dB) | NF DSB, estimate (dB) | model IIP3 (dBm) |
|---|---|---|---|---|---|---|
| tt | 8.37 | 8.09 | 8.28 | 0.28 | 14.91 | -8.07 |
| ss_cold | 9.54 | 9.29 | 9.46 | 0.25 | 14.02 | -7.99 |
| ss_hot | 7.12 | 6.77 | 6.95 | 0.35 | 17.37 | -7.86 |
| ff_hot | 6.29 | 6.01 | 6.23 | 0.28 | 16.29 | -8.11 |

nuklo_divlo (32 phases):

| corner | transistor gain (dB) | model gain (dB) | direct gain (dB) | gain error (dB) | NF DSB, estimate (dB) | model IIP3 (dBm) |
|---|---|---|---|---|---|---|
| tt | 11.49 | 11.69 | 11.89 | 0.20 | 13.29 | -8.00 |
| ss_cold | 12.82 | 12.98 | 13.14 | 0.16 | 12.48 | -7.88 |
| ss_hot | 10.87 | 10.90 | 11.09 | 0.03 | 15.15 | -7.78 |
| ff_hot | 9.32 | 9.29 | 9.52 | 0.03 | 14.49 | -8.17 |

Shares of the output noise of the same runs, from the bench's `rf_noise_share`, `follower_noise_share`, `load_noise_share` and `source_noise_share`:

| top cell, corner | RF-band devices | followers | load resistors | RF source |
|---|---|---|---|---|
| nuklo, tt | 71% | 21% | 5% | 3% |
| nuklo, ss_cold | 73% | 19% | 4% | 4% |
| nuklo, ss_hot | 76% | 17% | 5% | 2% |
| nuklo, ff_hot | 65% | 26% | 7% | 2% |
| nuklo_divlo, tt | 77% | 13% | 4% | 6% |
| nuklo_divlo, ss_cold | 78% | 12% | 3% | 7% |
| nuklo_divlo, ss_hot | 81% | 11% | 4% | 3% |
| nuklo_divlo, ff_hot | 71% | 18% | 6% | 4% |

The RF-band devices are every device of the circuit and its testbench but the RF source, the loads and the followers, among them the input pair, the tail halves, the bleed sources, the trim DAC, the switches and the gate bias resistors. The noise figure meets 18 dB at every corner of both top cells, by 0.63 dB at nuklo ss_hot, its least margin. The bench prints no split among the RF-band devices.

At tt the model of nuklo reads g_m 9.06 mS, current efficiency 0.501, commutation 0.508, Z_L 1155 ohm and A_f 0.953. The current efficiency falls to 0.41 at ss_hot and 0.43 at ff_hot, where the switches carry the least current and the SP/SN capacitance takes a larger share of the RF current. The model's split into g_m and eta reads 0.17 to 0.22 dB under the whole-path figure at every corner, because g_m is measured into held nodes. The two-tone bench of the same run reads IIP3 of -8.26, -7.84, -6.79 and -8.67 dBm. The transconductor alone would allow +1.4 to +3.0 dBm, so the switching path sets the intercept.

## Long record with blockers

`make blocker` runs the model bench at one corner and then
`python3 -m nuklo.blocker` on its parameters: a 20 us record at 19.52 GS/s
of the wanted tone (-60 dBm at 2.452 GHz) with blockers in the 2.4 GHz band
that a body-area receiver shares. The model is a cubic at the input gates
times the 2LO coefficient of the path, and an IM2 term scaled to a given IIP2
(+33 dBm, the worst untrimmed seed on the extracted core). From the tt parameters (model.json) of the sign-off run of commit b4c31ec on a clean clone:

| blocker | offset (MHz) | level (dBm) | gain change (dB) | product, input-referred (dBm) |
|---|---|---|---|---|
| one tone | 3, 10, 30 | -40 | -0.01 | |
| one tone | 3, 10, 30 | -30 | -0.11 | |
| one tone | 3, 10, 30 | -20 | -1.21 | |
| pair, IM3 on the wanted IF | 5, 20 | -45 each | -0.02 | -118.7 |
| pair, IM3 on the wanted IF | 5, 20 | -35 each | -0.40 | -88.7 |
| pair 12 MHz apart, IM2 on the wanted IF | 12 | -45 each | 0.00 | -123.0 |
| pair 12 MHz apart, IM2 on the wanted IF | 12 | -35 each | -0.01 | -103.0 |

A -20 dBm blocker costs 1.2 dB of gain, and a pair of -35 dBm blockers puts
an IM3 product 28.7 dB under a -60 dBm wanted signal.

The record reads the same at every offset, which is a limit of the model and
not of the circuit: the model has no selectivity in the RF band, and it reads
the IF at a single bin, so the followers' and the loads' roll-off above the IF
does not enter. The IM2 term is not derived from the circuit, because the IM2
depends on the seed's offsets. It is scaled from a measured IIP2 instead.

## 2LO leakage

The model's 2LO leakage is the 2LO that the cores leave at SP and SN for the
LO measured at the switch gates, carried to the RF pins through a
common-mode and a differential reverse path. In nuklo_divlo the direct
coupling of the 2.44 GHz nets to the RF nets is added as phasors. The
isolation is the available LO power over the 2LO power delivered into both
50 ohm halves of the RF source, which is what the leakage bench counts. The
figure is nominal and is printed as such, because mismatch sets the worst
seeds of the isolation rows and the model has none.

### LO at the gates

The level and the fundamental phasor of each of the eight switch gates are
taken over the 250 ns record of the model's conversion run. The four gates of
the top quads (and likewise of the bottom quads) carry one LO phase each, and
each is placed on its quarter period by its measured phase. For each quad,
with I the quarter-0 gate minus the quarter-2 gate and Q the quarter-1 gate
minus the quarter-3 gate, the bench prints

    quadrature error = arg(I / Q) - 90 deg,   amplitude error = 20 log |I| / |Q|

and each gate's phase from the exact grid. The exact grid keeps the quad's
mean level and the mean of its four fundamentals, each turned back by its
own quarter, and places the gates exactly a quarter period apart. The worst
quad gives `lo_quadrature_error_deg` and `lo_amplitude_error_db`, and the
worst gate `lo_gate_phase_error_deg`.

### Residue at SP and SN

The residue deck runs one operating point of the whole circuit at each of
16 LO phases phi_k, with every gate held at level + Re(V1 exp(j phi_k)) and
the outputs, SP and SN free. The 2LO harmonic of each node is

    v_qs = 2 mean_k v(phi_k) exp(-j 2 phi_k)

The same deck runs the gates at exact quadrature, which leaves under 0.01 uV
at every corner (the bench fails above 1% of the residue or 0.01 uV,
whichever is larger), with the phase errors alone, with the amplitude errors
alone, and at the recorded gate levels that the other decks use.

An operating point has no charge at SP and SN. The cores drive both nodes as
a Norton source, whose current the operating point turns into voltage
through the nodes' DC impedance, while at 2LO their own capacitance shunts
it. The node decks give the phase-averaged 2x2 impedance matrices of SP and
SN at 1 Hz and at 2.44 GHz, and

    v = Z(2LO) Z(0)^-1 v_qs

At tt the diagonal of Z(0) is 155 ohm and that of Z(2LO) 62 - 79j ohm, so
the nodes lower the quasi-static residue by 3.8 dB and turn it by 58
degrees. The bench prints the common-mode part (SP plus SN, halved) as
`lo2_sp_cm_uv` and the differential part (SP minus SN) as `lo2_sp_dm_uv`.

### Reverse paths and power

The common-mode path H_cm is the pair of RF pin voltages per volt on SP and
SN together (reverse_cm), and the differential path H_dm the pair per volt of
SP minus SN (reverse). Both are averages over the frozen phases. With v_cm
and v_dm the two parts of the residue, and the RF source's EMF zero at 2LO,

    V_pin = H_cm v_cm + H_dm v_dm
    P_2LO = (|V_rfp|^2 + |V_rfn|^2) / (2 * 50 ohm)
    P_LO = |V_oc|^2 / (8 * 50 ohm)

where V_oc is the LO source's open-circuit phasor at its own frequency in the
model's run (1.22 GHz for nuklo, 2.44 GHz for nuklo_divlo). The bench prints
`lo2_isolation_db` and the isolation of each part alone
(`lo2_isolation_cm_db`, `lo2_isolation_dm_db`, and `lo2_isolation_coupling_db`
in nuklo_divlo).

### Direct coupling in nuklo_divlo

The bench reads every capacitor of the top cell between another net and RFP
or RFN, takes its value from the cell's defaults and the deck's instance
parameters, and records the net in its conversion run (LOP, LON, CKP and CKN
for the eight labelled capacitances). Each capacitor injects j w C V into its
pin, and the pins' impedance matrix (pins0, pins1) turns those currents into
pin voltages, which add to the cores' before the power is taken. The leakage
bench of the variant defines the sweep parameters c_near, c_far and c_skew,
and the model evaluates the same instance expressions for the case of 5 fF
near with 1 fF far (`coupling_near_far_isolation_db`) and for 4 fF of skew
(`coupling_skew_isolation_db`). `make model-coupling RUN=.../model.json`
evaluates the whole sweep from a run's parameters.

### Figures beside the leakage bench

The model figures come from `signoff sim signoff/nuklo.toml model --corner
tt,ss_cold,ss_hot,ff_hot -j 1` and the same for `model_divlo`, at commit
e746ef0, extracted core of the drawing before the redraw (layout notes),
nominal. The bench figures come from `signoff sim
signoff/nuklo.toml leakage --corner X --samples 0` (and `leakage_divlo`) at
the same commit, and the SP/SN 2LO of the bench from `python3
studies/leakage_probe.py` on each of those runs, which reruns the bench's own
deck with SP and SN recorded (`make leakage-probe CORNER=X TOP=...`).

nuklo:

| corner | quadrature error (deg) | SP/SN CM, quasi-static (uV) | SP/SN CM, model (uV) | SP/SN CM, recorded gates (uV) | SP/SN CM, bench (uV) | isolation, model (dB) | isolation, bench (dB) | model minus bench (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.66 | 599 | 388 | 348 | 346 | 87.08 | 88.08 | -1.00 |
| ss_cold | 1.03 | 904 | 585 | 546 | 531 | 83.71 | 84.58 | -0.87 |
| ss_hot | 1.71 | 1428 | 822 | 766 | 758 | 80.73 | 81.46 | -0.73 |
| ff_hot | 1.19 | 1012 | 635 | 590 | 543 | 82.55 | 83.93 | -1.38 |

nuklo_divlo:

| corner | quadrature error (deg) | SP/SN CM, quasi-static (uV) | SP/SN CM, model (uV) | SP/SN CM, recorded gates (uV) | SP/SN CM, bench (uV) | isolation, model (dB) | isolation, bench (dB) | model minus bench (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.07 | 1896 | 1315 | 1368 | 1287 | 76.46 | 76.65 | -0.19 |
| ss_cold | 1.02 | 1948 | 1404 | 1416 | 1348 | 76.17 | 76.56 | -0.39 |
| ss_hot | 1.02 | 1863 | 1158 | 1188 | 1152 | 77.70 | 77.79 | -0.09 |
| ff_hot | 1.11 | 1733 | 1120 | 1224 | 1135 | 77.44 | 77.32 | +0.12 |

The common-mode part sets the isolation at every corner. The differential
residue alone would leave 145 to 152 dB (nuklo) and 141 to 142 dB
(nuklo_divlo), and the nominal direct coupling of the variant 183 to 194 dB,
because the four LO-pin capacitances are equal and LOP and LON are equal and
in antiphase to the printed precision (0.1 mV, 0.01 degrees). The model's
common-mode path reads -28.5 to -29.1 dB at every corner in both variants,
and the bench's ratio of RF common mode to SP/SN common mode reads -28.4 to
-29.2 dB, at +81.8 to +82.4 degrees.

In nuklo the residue follows the quadrature error: 480 to 590 uV per degree
over the corners, and the phase errors alone leave 97% of it (375 of 388 uV
at tt). The variant's quadrature error stays near 1 degree, and its phase
errors alone leave 99.9% of its residue, because the amplitude error of its
driven gates is 0.002 dB.

Coupling sweep at tt, the bench from `make coupling` (its three signoff
commands run with `-j 1`) and the model from `make model-coupling` on the
tt run above:

| case | bench (dB) | model (dB) |
|---|---|---|
| near-far 0.5 fF | 65.41 | 65.36 |
| near-far 1.0 fF | 59.62 | 59.60 |
| near-far 1.5 fF | 56.14 | 56.13 |
| near-far 2.0 fF | 53.66 | 53.65 |
| near-far 3.0 fF | 50.15 | 50.14 |
| skew 1 fF | 60.51 | 60.42 |
| skew 2 fF | 53.96 | 53.93 |
| skew 4 fF | 47.68 | 47.67 |
| skew 8 fF | 41.53 | 41.53 |
| 5 fF near, 1 fF far | 47.65 | 47.64 |

The bench figures repeat those of the first LO driver (divide-by-two notes,
Estimated coupling of the 2.44 GHz nets) within 0.1 dB.

### On the redrawn block

The redrawn block balances the LO coupling onto SP and SN (symmetry notes),
which moves both variants. The model figures below come from the sign-off run
of `.ci/run` on a clean clone of commit 4a76ed4, and the bench figures from
`signoff sim signoff/nuklo.toml leakage --corner tt,ss_cold,ss_hot,ff_hot
--samples 0 -j 4` (and `leakage_divlo`) on the same tree, extracted core,
nominal.

| corner | nuklo, model (dB) | nuklo, bench (dB) | nuklo_divlo, model (dB) | nuklo_divlo, bench (dB) |
|---|---|---|---|---|
| tt | 81.43 | 82.42 | 113.82 | 115.15 |
| ss_cold | 94.12 | 94.38 | 115.03 | 114.11 |
| ss_hot | 85.69 | 86.15 | 116.58 | 114.22 |
| ff_hot | 90.96 | 91.92 | 112.43 | 115.32 |

In nuklo the model stays within 1 dB under the bench. In nuklo_divlo the
isolation rose by about 38 dB with the redraw, and both sides now read
2.44 GHz powers near -111 dBm. The model parts from the bench there by up
to 2.9 dB either way. The split of that difference between the terms that
the model leaves out (the gates' own 2LO and the differential residue, see
below) was not traced on the new drawing.
The worst seeds of the sign-off run (70.2 dB for nuklo_divlo at ss_cold,
81.4 dB for nuklo at tt) are set by mismatch, which the nominal model does
not hold.

### Where the model and the bench part

- Without the node impedance the quasi-static residue stands 3.2 to 5.5 dB
  over the bench's at every corner, and 47 degrees ahead of it at tt
  (nuklo). With it, the model's common mode lies within 1.4 dB of the
  bench's in magnitude, and 11 degrees from it at tt (54 against 65
  degrees).
- The LO is built from each gate's fundamental. The gates also carry a 2LO
  of their own, in phase on the two gates of one LO pair and opposite
  between the I and the Q pairs (the probe study at tt: 4.5 mV on the top
  gates and 0.6 mV on the bottom gates of nuklo, 35 to 37 mV on every gate
  of the variant), which the fundamentals leave out. In nuklo it lowers the
  residue, so the model reads 0.7 to 1.4 dB under the bench's isolation,
  and the recorded gate levels come within 0.25 dB of the bench's residue at
  tt, ss_cold and ss_hot and within 0.7 dB at ff_hot. In the variant the
  recorded levels read 0.3 to 0.7 dB over the bench, and the fundamentals
  come closer.
- At nominal the operating points give SP equal to SN exactly, because the
  netlist is symmetric at DC, so the model's differential residue (0.5 to
  1.7 uV) comes from the node impedance alone. The bench shows 14 to 17 uV
  (nuklo) and 54 to 79 uV (nuklo_divlo) of differential 2LO at SP and SN, 2
  to 7% of the common mode and in phase with it in the variant. Its source
  was not traced. A likely one is the drawn block's unequal coupling of the
  LO-driven nets onto SP and SN (findings G7 and H0a of the design review),
  which no operating point can see. Its share of the power at the RF port is
  under 0.1%, because the pins' differential 2LO (0.5 to 2.6 uV) stands far
  under their common mode (12 to 47 uV).
- The frozen decks hold the gates through 1 H, so the model leaves out the
  Cgs feedback of SP, SN and the mid nodes onto the gates and the charge
  that the switches inject at their crossings. It also leaves out any 2LO
  that reaches the RF pins other than through SP and SN and the top cell's
  labelled capacitances (such as 2LO on VCM, NTAIL or the supply, which is
  ideal in every bench).
- The phase of the cores' residue matters only where the direct coupling is
  of similar size. In the sweep cases the coupling stands 29 dB or more over
  the cores, so an error of 11 degrees moves the sum by less than 0.06 dB.

### Run time

The decks above add 28 to 36 s to the model bench per corner (16 phases) and
68 to 78 s to model_divlo (32 phases, with a residue of 16 built phases),
from the runs above on a machine shared with other work. The whole bench
took 144 to 218 s per corner (nuklo) and 383 to 534 s (nuklo_divlo). The
planted fault `bleed_reference_narrow`, applied to a copy, ran the model
bench at tt in 202 s, with the noise figure at 163.7 dB against the
specification's 18 dB and the leakage decks complete (isolation 263 dB, the
switches carrying no current).

## Failures met

- The first transconductor deck held the nets `xdut.spp` and `xdut.snn`, which
  do not exist, so ngspice reported a singular matrix at the held nodes and
  the AC run read zero current. Each deck now names a pair by its stem (`s`, `out`),
  and the template adds p and n.
- ngspice writes an empty line between the points of a real-valued ASCII raw
  file and none in a complex one. The reader skips those lines, and a test
  covers both.
- The first residue at SP and SN was the frozen operating points alone. It
  stood 3.8 dB over the leakage bench's probe at tt (599 against 346 uV)
  and 47 degrees ahead, because an operating point has no charge at SP and
  SN. The node decks now carry it through the nodes' impedance, which brings
  it to 388 uV.
- A bleed reference resistor at twice its value starves the switches at
  every corner (transistor gain -137 dB at tt). The planted fault
  `bleed_reference_narrow` uses that slip. A 13% longer resistor cost 1 dB of
  gain and 0.4 dB of noise figure, and 27% longer cost 3.2 dB and 1.4 dB, with
  the model within 0.26 dB of the transistors in both. Those noise figures
  were read with the transistors left out of the noise groups (below).
- The noise groups kept only vectors named `onoise_<device>`, which is how
  ngspice names a resistor's noise (parts `_thermal`, `_1overf`). It names a
  transistor's `onoise.<device>` (parts `.id`, `.1overf`, `.rd` and more), so
  every transistor was dropped, and the noise figure read 5.9 to 8.1 dB over
  both top cells and every corner in place of 12.5 to 17.4 dB (`signoff sim
  signoff/nuklo.toml model model_divlo --corner tt,ss_cold,ss_hot,ff_hot` at
  commit c2bef16, extracted core, model). The unit test fed invented names, and nothing
  compared the kept sum with ngspice's `onoise_spectrum`. Each device now
  counts once by its total in either form, the bench fails where a device's
  parts or all the devices do not add up to ngspice's totals, and a test
  runs a real `.noise` deck of a kit transistor and resistor.
