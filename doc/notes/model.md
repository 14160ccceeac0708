# Model

The model (`nuklo/model.py`) composes the conversion gain and the noise figure
from block benches at one corner. Its bench (`benches/model.py`, the command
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

The bench checks that the poly resistors make thermal noise: every resistor
in both noise runs must show a thermal part above zero, or the bench fails.
`source_noise_check` is the RF source's density over 4kTR times the squared
source transfer from the AC run, and reads 1.

## Figures

The model bench of the sign-off run of commit b4c31ec on a clean clone (`.ci/run`), with the core extracted and the trim at code zero:

| corner | transistor gain (dB) | model gain (dB) | direct gain (dB) | gain error (dB) | NF DSB, estimate (dB) | model IIP3 (dBm) |
|---|---|---|---|---|---|---|
| tt | 8.64 | 8.36 | 8.55 | 0.28 | 6.74 | -8.13 |
| ss_cold | 9.78 | 9.54 | 9.70 | 0.24 | 5.94 | -8.05 |
| ss_hot | 7.41 | 7.07 | 7.25 | 0.34 | 8.01 | -7.92 |
| ff_hot | 6.58 | 6.31 | 6.54 | 0.27 | 7.91 | -8.19 |

At tt the model reads g_m 9.12 mS, current efficiency 0.511, commutation 0.509, Z_L 1157 ohm and A_f 0.953. The current efficiency falls to 0.43 at ss_hot and ff_hot, where the switches carry the least current and the SP/SN capacitance takes a larger share of the RF current. The model's split into g_m and eta reads 0.2 dB under the whole-path figure at every corner, because g_m is measured into held nodes. Of the output noise at tt, 46% comes through the RF band from devices, 32% from the load resistors and about 21% from the source. The two-tone bench of the same run reads IIP3 of -8.47, -8.01, -6.98 and -8.91 dBm. The transconductor alone would allow +1.3 to +2.9 dBm, so the switching path sets the intercept.

## Long record with blockers

`make blocker` runs the model bench at one corner and then
`python3 -m nuklo.blocker` on its parameters: a 20 us record at 19.52 GS/s
of the wanted tone (-60 dBm at 2.452 GHz) with blockers in the 2.4 GHz band
that a body-area receiver shares. The model is a cubic at the input gates
times the 2LO coefficient of the path, and an IM2 term scaled to a given IIP2
(+33 dBm, the worst untrimmed seed on the extracted core). From the tt parameters (model.json) of the sign-off run above:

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

## Failures met

- The first transconductor deck held the nets `xdut.spp` and `xdut.snn`, which
  do not exist, so ngspice reported a singular matrix at the held nodes and
  the AC run read zero current. Each deck now names a pair by its stem (`s`, `out`),
  and the template adds p and n.
- ngspice writes an empty line between the points of a real-valued ASCII raw
  file and none in a complex one. The reader skips those lines, and a test
  covers both.
- A bleed reference resistor at twice its value starves the switches at
  every corner (transistor gain -137 dB at tt). The planted fault
  `bleed_reference_narrow` uses that slip. A 13% longer resistor cost 1 dB of
  gain and 0.4 dB of noise figure, and 27% longer cost 3.2 dB and 1.4 dB, with
  the model within 0.26 dB of the transistors in both.
