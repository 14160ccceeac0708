# NUKLO datasheet

NUKLO is a sub-harmonic direct-conversion mixer for the 2.4 GHz body-area
radio of a wearable health patch, in SKY130 at 1.8 V. It takes a differential
RF input and a differential LO at half the RF (or at the RF frequency in the
variant nuklo_divlo, which divides it on chip), and delivers a differential IF
from source followers. Two stacked-LO switching cores commutate the RF current
at twice the LO frequency, so no signal at the RF frequency is made on chip.
Its main figure is the isolation between 2LO and the RF port, which the
specification sets at 50 dB or more under the available LO power, so that LO
self-mixing does not turn into drifting DC offset and second-order products in
your baseband.

## Circuit

```
            LOP LON (1.22 GHz, +3 dBm available from 50 ohm differential)
                 |
         +----------------+   LOIP LOQP LOIN LOQN
         | nuklo_ppf      |--------------------------+
         | 2-section RC   |                          |
         +----------------+                          |
                                  +------------------+------------------+
                                  | top LOI / bottom LOQ   top LOQ / bottom LOI
 VDD --[nuklo_load]--+-- OUTP,OUTN --+----------------------+
        R loads      |             [nuklo_core main]   [nuklo_core comp]
        PMOS bleed --+-- SP,SN ------+----------------------+
                     |
 RFP RFN --[nuklo_gm]+  degenerated NMOS pair, NMOS tail
                                  OUTP,OUTN --[nuklo_buf]-- IFP IFN
 IREF --[nuklo_bias]-- tail, bleed and sink gates, VCM, VBB and VBT
```

The RF reaches a degenerated NMOS differential pair (nuklo_gm) through on-chip
MIM coupling capacitors. Its drain currents, less the PMOS bleed currents of
nuklo_load, flow into the common source nodes SP and SN of two stacked-LO
switching cores (nuklo_core) in parallel. The main core takes LOI on its top
quad and LOQ on its bottom quad, and the compensation core has them swapped.
The 2LO ripple that one core leaves at SP and SN is in antiphase with that of
the other and cancels, as does the DC term of the switching function, while
the 2LO commutation of the two cores adds. The cores drive res_high_po loads,
and NMOS source followers (nuklo_buf) buffer the outputs to IFP and IFN. The
technique follows "15 GHz High-Isolation Sub-Harmonic Mixer With Delay
Compensation" (Syu and Meng, Section II.A), moved from SiGe HBTs to NMOS.

A two-section RC polyphase filter (nuklo_ppf) makes the four LO phases from
the differential drive at LOP and LON. Its poles lie near 0.97 and 1.49 GHz
at tt. Each phase reaches its switch gates through a 0.8 pF MIM capacitor, and
the gates are biased from VBB and VBT through resistors. The 2LO residue at SP
and SN, and so the isolation, follows the quadrature error of the filter.

The bias block (nuklo_bias) takes the reference current at IREF and sets the
tail, bleed and follower sink currents and the levels VCM, VBB and VBT.

A second top cell, nuklo_divlo in ip/nuklo_divlo.spice, has the same ports and
the same cells apart from the LO path. The polyphase is replaced by a
divide-by-two (nuklo_divider), a master-slave pair of current-mode latches
whose master and slave outputs are in quadrature, and four LO drivers
(nuklo_lodrv), one for each LO input of the block. Each driver compares its
phase pair in a differential stage, squares it in an inverter held at its own
trip point, and drives the LO net through a series MIM capacitor ahead of the
block's own coupling, so the switch gates see steep edges of reduced swing.
The bias cell is instantiated with lower switch gate levels (VBB and VBT)
because a square LO lifts SP, SN and the mid nodes of the stack.

## Modes of use

You choose the LO path at integration by the top cell that you instantiate.
Neither top cell carries a mode switch or the load of the other LO path.

| top cell | LO at LOP and LON | LO path | supply current at tt |
|---|---|---|---|
| nuklo | 1.22 GHz, +3 dBm available from 50 ohm differential | two-section RC polyphase | about 4.2 mA |
| nuklo_divlo | 2.44 GHz, +3 dBm available from 50 ohm differential | divide-by-two and four LO drivers | about 6.6 mA |

### Polyphase LO (nuklo)

Drive LOP and LON with a differential sine at 1.22 GHz from a 50 ohm
differential source at +3 dBm available. The IF is the RF frequency minus twice the LO frequency, 12 MHz for RF at 2.452 GHz.
The polyphase filter has no DC path of its own, so the LO source sets the DC
level of LOP and LON (0 V in every testbench). If you AC-couple the LO at the
pins, you must add a DC reference to LOP and LON.

Drive RFP and RFN differentially. The RF inputs are AC-coupled on chip and
biased from VCM. IFP and IFN are DC-coupled follower outputs, each with a
0.3 mA sink, whose DC level moves with the corner. The IF DC offset is not
trimmed (see the if_offset_stretch row).

### Divide-by-two LO (nuklo_divlo)

Drive LOP and LON with a differential sine at 2.44 GHz, twice the LO frequency
of the cores, from a 50 ohm differential source at +3 dBm available. The
divider makes the four phases at 1.22 GHz, and the IF is the RF frequency
minus the LO source frequency, 12 MHz for RF at 2.452 GHz. LOP and LON reach
the divider through on-chip MIM capacitors, so you may AC-couple the LO at the
pins. The divider divides at the specified drive at every corner. Loaded by
its four drivers, it fails to divide at some of the levels at which the
divider testbench of the results (30 fF in place of the drivers) still
divides. The RF and IF ports are used as in nuklo.

The LO source of this variant runs at exactly 2LO, which neither core
cancels, so its coupling to RFP and RFN sets a floor on the 2LO isolation.
The divider and drivers are not drawn yet, and nuklo_divlo carries an
estimate of that coupling from the floor plan as labelled capacitors: 0.3 fF
from each of LOP and LON, and 0.1 fF from each of the divider's clock nets CKP
and CKN, to each of RFP and RFN. The floor plan places each pair so that both
RF nets see its two nets equally, and the antiphase currents of a pair then
cancel on each RF net. With the extracted core at tt (`make coupling`), a
near-far difference of 1.5 fF or a P/N skew of about
1.6 fF brings the isolation down to 56 dB, which is the coupling budget of
the layout. A case of 5 fF near and 1 fF far reads 47.6 dB.

## IIP2 trim

Untrimmed IIP2 misses the specification's limit at some mismatch seeds, and
the dominant term is the threshold offset of the bottom switches against the
RF voltage at SP and SN (design notes "IIP2 over mismatch", section "Finding
the dominant term"). One side usually dominates, and more switch current on
that side shrinks its term. The trim DAC (nuklo_trim) therefore supplies part
of each side's bleed current: fifteen PMOS units of 10 uA per side run beside
the bleed sources at code zero, and a code turns units off on one side, whose
switches then carry that current. The 5-bit sign-magnitude code is applied on
TRIM4 to TRIM0.

| pin | function |
|---|---|
| TRIM4 | sign (low takes units off SP, high off SN) |
| TRIM3 to TRIM0 | magnitude, 8, 4, 2 and 1 units of 10 uA in that order |

The code runs from -15 to +15 (TRIM4 set for a negative code), and a positive
code raises the in-phase IM2. Code zero leaves 15 units on each side whatever
TRIM4 is. The step sizes at each corner and the IM2 against code are in the
design notes "IIP2 trim DAC". On the extracted core at tt, one LSB moves the
IM2 by about 0.8 uV at -35 dBm per tone, and the trim run brought seed 4 from
+33.0 to +45.2 dBm and seed 1 from +38.4 to at least +64.8 dBm
(`make trim-run SEED=4`, design notes "IIP2 trim DAC", section "Trim run"). The iip2 rows of the table below are untrimmed.

The calibration logic (nuklo_trim_sar) finds the code by a
successive-approximation search on the polarity of the in-phase IM2 at 4 MHz,
taken against the f2-f1 beat of a two-tone test signal. It is clocked at
10 MHz, has a synchronous reset, and drives trim_code[4:0] onto TRIM4 to TRIM0.
NUKLO contains no IM2 detector, so your baseband must supply the polarity
(im2_positive) and a flag that it is valid for the present code (im2_valid).
After each code change the search asserts measure_request and waits for
im2_valid low, then high, and reads im2_positive only on a clock edge where
im2_valid is high. With valid four clocks after each request, a search ends
26 clocks (2.6 us) after start. The code it finds lies within one step of the
zero crossing of IM2, or at the end of the range where the offset lies beyond
it. The search assumes that a positive code raises the in-phase IM2, which the
IM2 study of the DAC on transistors shows at seeds 1 and 4.

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | 10 MHz clock, rising edge |
| reset | input | 1 | synchronous reset, active high |
| start | input | 1 | starts a search when idle or done, ignored during a search |
| im2_positive | input | 1 | high when the in-phase IM2 is above zero, read only while im2_valid is high |
| im2_valid | input | 1 | high when im2_positive holds the polarity of the present code |
| measure_request | output | 1 | asks for a measurement of the present code |
| done | output | 1 | high from the end of a search until the next start |
| trim_code | output | 5 | sign (bit 4) and magnitude (bits 3 to 0), to TRIM4 to TRIM0 |

Every input must be synchronous to clk. A signal from another clock domain
needs a synchroniser ahead of the port. Every output is a register and is
defined from the first clock edge with reset asserted.

## Ports

The top cell is the subcircuit nuklo in ip/nuklo.spice, or nuklo_divlo in
ip/nuklo_divlo.spice with the same ports in the same order.

| port | direction | description |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |
| RFP, RFN | input | RF, differential, AC-coupled on chip |
| LOP, LON | input | LO at half the RF, differential, DC level set by the source (2.44 GHz and AC-coupled on chip in nuklo_divlo) |
| IFP, IFN | output | IF, differential, from NMOS source followers |
| IREF | input | 50 uA reference current delivered into the pin and sunk by the mixer |
| TRIM4 | input | IIP2 trim sign, CMOS level, tie low for code zero |
| TRIM3 to TRIM0 | input | IIP2 trim magnitude, CMOS levels, tie low for code zero |

## Operating conditions

Every testbench applies these conditions, and the figures hold only under
them.

| parameter | condition |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -20 to 85 C |
| reference current | 50 uA from a current source fed by VDD into IREF |
| LO | 1.22 GHz sine (2.44 GHz for nuklo_divlo), +3 dBm available from 50 ohm differential (25 ohm per side), 0 V DC |
| RF source | 100 ohm differential (50 ohm per side), 0 V DC |
| RF frequency | 2.452 GHz, and 2.452 with 2.456 GHz for two-tone figures |
| IF load | 1 pF from each of IFP and IFN to ground |
| trim logic clock | 10 MHz |

The sign-off runs four corners. Where a row has mismatch samples, it runs ten
fixed seeds at each of its corners.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -20 C | high |
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_hot | ff | 1.89 V | 85 C | low |

The figures are defined as follows.

| figure | definition |
|---|---|
| conversion gain | differential IF voltage at 12 MHz over differential RF pin voltage, one tone at -40 dBm available |
| 2LO isolation | available LO power over the 2LO power delivered into both halves of the RF source, common mode included |
| IIP3, IIP2 | available power per tone from the 100 ohm source, two tones at -35 and -45 dBm per tone, each level run a second time with both tones inverted |
| supply current | mean VDD current with LO and RF applied, the reference current included |
| IF DC offset | magnitude of the mean differential IF voltage with the LO running and the RF source terminated |
| noise figure | double sideband, an estimate from .noise composed by the model |
| model gain agreement | magnitude of the model's conversion gain minus that of the transistors at the same corner |

IIP3 is extrapolated from IM3 at 8 and 20 MHz, the worse of the two, and only
where IM3 rises 3 dB for each dB of input within 0.5 dB between the two
levels. IIP2 is taken at the upper level from the even-order part of the 4 MHz
product, the half-sum of the product in the run as it is and in the run with
both tones inverted, which leaves out odd-order products such as 3f1-2f2.
Each testbench reads its floor from the empty bins beside the product in the
same record. Where the even-order part stands 20 dB over its floor at both
levels and rises 2 dB for each dB within 0.5 dB, the figure is measured. Where
it misses that slope, the worse of the two levels' figures is given. Where it
stands clear at the upper level only, the upper level's figure is given
without the slope check. Only where it lies within 20 dB of its floor at the
upper level is the figure the bound that the floor allows, and never better
than the measured part.

ngspice has no periodic noise analysis, and its devices are silent in
transient. The model therefore takes noise densities from .noise with the LO
frozen at 16 phases of its period, at the gate levels that the transient
shows, and averages them. The noise figure in this datasheet is that
estimate, not a noise simulation with the LO running.

The model's 2LO isolation is nominal, without mismatch. It is the 2LO that
the cores leave at SP and SN for the LO measured at the switch gates, carried
through a common-mode and a differential reverse path into both halves of the
RF source, and in nuklo_divlo the direct coupling of the 2.44 GHz nets
through the top cell's labelled capacitances. The model's IIP2 and IF offset
over mismatch come from the IM2 and offset per unit offset of each matched
group at tt and the PDK's mismatch deviations at the drawn sizes, and are
given as the figures that 90% of seeds meet. The loads and followers are read
with the LO frozen, which overstates their IM2 against the same offset with
the LO running (model notes "IIP2 terms of the model"), so the model's IIP2
of the divide-by-two variant is pessimistic.

## Results

The block below is written by doc/make_datasheet.py (`make datasheet`, with
`RUN=` naming a sign-off run folder) from the sign-off run that it names
above the table, together with the plots under doc/plots. It refuses a run
that did not end SIGNOFF OPEN or SIGNOFF PASS. Rerun it on the run that
you want to document rather than editing the block. Rows with mismatch
samples are summarised by their worst seed at each corner, and rows run at
several conditions (for example `kick_node=1`) get a line for each. The table
holds the rows of the polyphase variant, then those of the divide-by-two
variant (divlo_), then the project's own rows of the divider and the drivers,
then the logic and the drawn block. The view column tells where a figure
comes from:

| view | source of the figure |
|---|---|
| extracted core | whole circuit with the drawn block extracted and every other block on the schematic |
| schematic | a testbench of the divider and the bias, all on the schematic, with 30 fF in place of the four drivers |
| schematic, drawn core extracted | a testbench of the four drivers on the schematic, driving the drawn block extracted |
| model | the model (noise figure, gain agreement, nominal 2LO isolation, and the IIP2 and IF offset that 90% of mismatch seeds meet) |
| Icarus, OpenROAD | the calibration logic in its testbench or through the flow |

The run named in the block is `.ci/run` on a clean clone. It ended SIGNOFF
OPEN for nuklo, where only the pending iip2 row failed, and SIGNOFF PASS for
nuklo_mixer, with every planted fault caught. The ten IIP2 seeds of the
polyphase variant in that run read, in dBm per tone, untrimmed: 35.65, 47.87,
48.48, 45.72, 64.77, 34.22, 42.10, 40.06, 40.26 and 40.23, and those of the
divide-by-two variant 44.68, 72.66, 65.86, 56.84, 56.64, 72.02, 56.46, 58.99,
49.16 and 55.80.

<!-- generated by doc/make_datasheet.py from build/signoff/nuklo of `make check` at commit 37bd763, do not edit by hand -->

The figures below come from `make check` (which `.ci/run` calls) at commit 37bd763, run in build/signoff/nuklo and build/signoff/nuklo_mixer. The nuklo configuration ended SIGNOFF OPEN, and 1 of its 33 input files differ from this tree or are absent (build/layout/nuklo_mixer.gds). The nuklo_mixer configuration ended SIGNOFF PASS, and 1 of its 10 input files differ from this tree or are absent (build/layout/nuklo_mixer.gds).

| row | corner | figure | limit | margin | unit | status | view |
|---|---|---|---|---|---|---|---|
| function_tt | tt | 8.37 | at least 6 | +2.37 | dB | met | extracted core |
| conversion_gain | tt | 8.37 | at least 6 | +2.37 | dB | met | extracted core |
| conversion_gain | ss_cold | 9.54 | at least 6 | +3.54 | dB | met | extracted core |
| conversion_gain | ss_hot | 7.12 | at least 6 | +1.12 | dB | met | extracted core |
| conversion_gain | ff_hot | 6.29 | at least 6 | +0.29 | dB | met | extracted core |
| lo2_rf_isolation | tt, worst of 10 seeds (seed 2) | 81.37 | at least 50 | +31.37 | dB | met | extracted core |
| lo2_rf_isolation | ss_cold, worst of 10 seeds (seed 2) | 88.02 | at least 50 | +38.02 | dB | met | extracted core |
| lo2_rf_isolation | ss_hot, worst of 10 seeds (seed 3) | 84.62 | at least 50 | +34.62 | dB | met | extracted core |
| lo2_rf_isolation | ff_hot, worst of 10 seeds (seed 2) | 86.84 | at least 50 | +36.84 | dB | met | extracted core |
| iip3 | tt | -8.26 | at least -10 | +1.74 | dBm | met | extracted core |
| iip3 | ss_cold | -7.84 | at least -10 | +2.16 | dBm | met | extracted core |
| iip3 | ss_hot | -6.79 | at least -10 | +3.21 | dBm | met | extracted core |
| iip3 | ff_hot | -8.67 | at least -10 | +1.33 | dBm | met | extracted core |
| iip2 | tt, worst of 10 seeds (seed 6) | 34.24 | at least 35 | -0.76 | dBm | missed, pending | extracted core |
| supply_current | tt | 4.18 | at most 7 | +2.82 | mA | met | extracted core |
| noise_figure (DSB, estimate from .noise) | tt | 14.91 | at most 18 | +3.09 | dB | met | model |
| noise_figure (DSB, estimate from .noise) | ss_cold | 14.02 | at most 18 | +3.98 | dB | met | model |
| noise_figure (DSB, estimate from .noise) | ss_hot | 17.37 | at most 18 | +0.63 | dB | met | model |
| noise_figure (DSB, estimate from .noise) | ff_hot | 16.29 | at most 18 | +1.71 | dB | met | model |
| model_gain_agreement | tt | 0.28 | at most 0.5 | +0.22 | dB | met | model |
| model_gain_agreement | ss_cold | 0.25 | at most 0.5 | +0.25 | dB | met | model |
| model_gain_agreement | ss_hot | 0.35 | at most 0.5 | +0.15 | dB | met | model |
| model_gain_agreement | ff_hot | 0.28 | at most 0.5 | +0.22 | dB | met | model |
| iip2_stretch | tt, worst of 10 seeds (seed 6) | 34.24 | at least 45 | -10.76 | dBm | stretch, missed | extracted core |
| if_offset_stretch | tt, worst of 10 seeds (seed 8) | 13.08 | at most 3 | -10.08 | mV | stretch, missed | extracted core |
| divlo_conversion_gain | tt | 11.49 | at least 6 | +5.49 | dB | met | extracted core |
| divlo_conversion_gain | ss_cold | 12.82 | at least 6 | +6.82 | dB | met | extracted core |
| divlo_conversion_gain | ss_hot | 10.87 | at least 6 | +4.87 | dB | met | extracted core |
| divlo_conversion_gain | ff_hot | 9.32 | at least 6 | +3.32 | dB | met | extracted core |
| divlo_lo2_rf_isolation | tt, worst of 10 seeds (seed 2) | 75.43 | at least 50 | +25.43 | dB | met | extracted core |
| divlo_lo2_rf_isolation | ss_cold, worst of 10 seeds (seed 5) | 70.15 | at least 50 | +20.15 | dB | met | extracted core |
| divlo_lo2_rf_isolation | ss_hot, worst of 10 seeds (seed 5) | 74.01 | at least 50 | +24.01 | dB | met | extracted core |
| divlo_lo2_rf_isolation | ff_hot, worst of 10 seeds (seed 5) | 77.44 | at least 50 | +27.44 | dB | met | extracted core |
| divlo_iip3 | tt | -7.66 | at least -10 | +2.34 | dBm | met | extracted core |
| divlo_iip3 | ss_cold | -7.71 | at least -10 | +2.29 | dBm | met | extracted core |
| divlo_iip3 | ss_hot | -6.88 | at least -10 | +3.12 | dBm | met | extracted core |
| divlo_iip3 | ff_hot | -8.14 | at least -10 | +1.86 | dBm | met | extracted core |
| divlo_iip2 | tt, worst of 10 seeds (seed 1) | 44.48 | at least 35 | +9.48 | dBm | met | extracted core |
| divlo_supply_current | tt | 6.41 | at most 7 | +0.59 | mA | met | extracted core |
| divlo_noise_figure (DSB, estimate from .noise) | tt | 13.29 | at most 18 | +4.71 | dB | met | model |
| divlo_noise_figure (DSB, estimate from .noise) | ss_cold | 12.48 | at most 18 | +5.52 | dB | met | model |
| divlo_noise_figure (DSB, estimate from .noise) | ss_hot | 15.15 | at most 18 | +2.85 | dB | met | model |
| divlo_noise_figure (DSB, estimate from .noise) | ff_hot | 14.49 | at most 18 | +3.51 | dB | met | model |
| divlo_model_gain_agreement | tt | 0.20 | at most 0.5 | +0.30 | dB | met | model |
| divlo_model_gain_agreement | ss_cold | 0.16 | at most 0.5 | +0.34 | dB | met | model |
| divlo_model_gain_agreement | ss_hot | 0.03 | at most 0.5 | +0.47 | dB | met | model |
| divlo_model_gain_agreement | ff_hot | 0.03 | at most 0.5 | +0.47 | dB | met | model |
| divlo_iip2_stretch | tt, worst of 10 seeds (seed 1) | 44.48 | at least 45 | -0.52 | dBm | stretch, missed | extracted core |
| divlo_if_offset_stretch | tt, worst of 10 seeds (seed 1) | 14.42 | at most 3 | -11.42 | mV | stretch, missed | extracted core |
| divlo_model_iip2_p90 | tt | 46.70 | at least 35 | +11.70 | dBm | stretch, met | model |
| divlo_model_if_offset_p90 | tt | 8.16 | at most 3 | -5.16 | mV | stretch, missed | model |
| divlo_model_lo2_isolation (nominal) | tt | 111.06 | at least 50 | +61.06 | dB | met | model |
| divlo_model_lo2_isolation (nominal) | ss_cold | 112.97 | at least 50 | +62.97 | dB | met | model |
| divlo_model_lo2_isolation (nominal) | ss_hot | 113.76 | at least 50 | +63.76 | dB | met | model |
| divlo_model_lo2_isolation (nominal) | ff_hot | 109.74 | at least 50 | +59.74 | dB | met | model |
| divlo_settling | tt | 440.00 | at most 560 | +120.00 | ns | met | extracted core |
| divlo_settling | ss_cold | 540.00 | at most 560 | +20.00 | ns | met | extracted core |
| divlo_settling | ss_hot | 540.00 | at most 560 | +20.00 | ns | met | extracted core |
| divlo_settling | ff_hot | 320.00 | at most 560 | +240.00 | ns | met | extracted core |
| model_iip2_p90 | tt | 34.10 | at least 35 | -0.90 | dBm | stretch, missed | model |
| model_if_offset_p90 | tt | 9.84 | at most 3 | -6.84 | mV | stretch, missed | model |
| lodrv_rise | tt | 60.55 | at most 80 | +19.45 | ps | met | schematic, drawn core extracted |
| lodrv_rise | ss_cold | 77.87 | at most 80 | +2.13 | ps | met | schematic, drawn core extracted |
| lodrv_rise | ss_hot | 73.23 | at most 80 | +6.77 | ps | met | schematic, drawn core extracted |
| lodrv_rise | ff_hot | 52.54 | at most 80 | +27.46 | ps | met | schematic, drawn core extracted |
| lodrv_fall | tt | 58.20 | at most 80 | +21.80 | ps | met | schematic, drawn core extracted |
| lodrv_fall | ss_cold | 69.18 | at most 80 | +10.82 | ps | met | schematic, drawn core extracted |
| lodrv_fall | ss_hot | 75.69 | at most 80 | +4.31 | ps | met | schematic, drawn core extracted |
| lodrv_fall | ff_hot | 51.89 | at most 80 | +28.11 | ps | met | schematic, drawn core extracted |
| lodrv_current | tt | 1.59 | at most 1.6 | +0.01 | mA | met | schematic, drawn core extracted |
| lodrv_quadrature | tt | 0.07 | at most 0.5 | +0.43 | deg | met | schematic, drawn core extracted |
| lodrv_quadrature | ss_cold | 0.07 | at most 0.5 | +0.43 | deg | met | schematic, drawn core extracted |
| lodrv_quadrature | ss_hot | 0.07 | at most 0.5 | +0.43 | deg | met | schematic, drawn core extracted |
| lodrv_quadrature | ff_hot | 0.07 | at most 0.5 | +0.43 | deg | met | schematic, drawn core extracted |
| model_lo2_isolation (nominal) | tt | 81.43 | at least 50 | +31.43 | dB | met | model |
| model_lo2_isolation (nominal) | ss_cold | 94.12 | at least 50 | +44.12 | dB | met | model |
| model_lo2_isolation (nominal) | ss_hot | 85.69 | at least 50 | +35.69 | dB | met | model |
| model_lo2_isolation (nominal) | ff_hot | 90.96 | at least 50 | +40.96 | dB | met | model |
| divider_sensitivity | tt | -20.00 | at most -3 | +17.00 | dBm | met | schematic |
| divider_sensitivity | ss_cold | -23.00 | at most -3 | +20.00 | dBm | met | schematic |
| divider_sensitivity | ss_hot | -22.00 | at most -3 | +19.00 | dBm | met | schematic |
| divider_sensitivity | ff_hot | -15.00 | at most -3 | +12.00 | dBm | met | schematic |
| divider_quadrature | tt | 0.09 | at most 1 | +0.91 | deg | met | schematic |
| divider_quadrature | ss_cold | 0.10 | at most 1 | +0.90 | deg | met | schematic |
| divider_quadrature | ss_hot | 0.10 | at most 1 | +0.90 | deg | met | schematic |
| divider_quadrature | ff_hot | 0.06 | at most 1 | +0.94 | deg | met | schematic |
| divider_current | tt | 0.63 | at most 0.8 | +0.17 | mA | met | schematic |
| divider_startup | tt, kick_node=0 | 36.99 | at most 60 | +23.01 | ns | met | schematic |
| divider_startup | tt, kick_node=1 | 36.99 | at most 60 | +23.01 | ns | met | schematic |
| divider_startup | ss_cold, kick_node=0 | 42.30 | at most 60 | +17.70 | ns | met | schematic |
| divider_startup | ss_cold, kick_node=1 | 42.71 | at most 60 | +17.29 | ns | met | schematic |
| divider_startup | ss_hot, kick_node=0 | 42.70 | at most 60 | +17.30 | ns | met | schematic |
| divider_startup | ss_hot, kick_node=1 | 42.70 | at most 60 | +17.30 | ns | met | schematic |
| divider_startup | ff_hot, kick_node=0 | 32.06 | at most 60 | +27.94 | ns | met | schematic |
| divider_startup | ff_hot, kick_node=1 | 32.06 | at most 60 | +27.94 | ns | met | schematic |
| divider_startup_seeds | tt, kick_ua=0, worst of 3 seeds (seed 3) | 36.17 | at most 60 | +23.83 | ns | met | schematic |
| settling | tt | 350.00 | at most 560 | +210.00 | ns | met | extracted core |
| settling | ss_cold | 480.00 | at most 560 | +80.00 | ns | met | extracted core |
| settling | ss_hot | 490.00 | at most 560 | +70.00 | ns | met | extracted core |
| settling | ff_hot | 270.00 | at most 560 | +290.00 | ns | met | extracted core |
| trim_logic_bench | tt | 0 | at most 0 | +0 |  | met | Icarus |
| trim_logic_reset | tt | 0 | at most 0 | +0 |  | met | Icarus |
| trim_flow_violations | tt | 0 | at most 0 | +0 |  | met | OpenROAD |
| trim_setup_slack_slow | tt | 76.55 | at least 0 | +76.55 | ns | met | OpenROAD |
| trim_hold_slack_slow | tt | 1.04 | at least 0 | +1.04 | ns | met | OpenROAD |
| trim_setup_slack_fast | tt | 78.74 | at least 0 | +78.74 | ns | met | OpenROAD |
| trim_hold_slack_fast | tt | 0.18 | at least 0 | +0.18 | ns | met | OpenROAD |
| block_gain | tt | 10.70 | at least 7.5 | +3.20 | dB | met | extracted core |
| block_gain | ss_cold | 8.58 | at least 7.5 | +1.08 | dB | met | extracted core |
| block_gain | ff_hot | 9.49 | at least 7.5 | +1.99 | dB | met | extracted core |

The sign-off reported these rows as failed, not measured or missed:

- iip2: 34.2357 dBm (at least 35) at tt sample 6; 10 values from 34.236 to 66.543, 1 outside. Pending: missed on the extracted core at tt, untrimmed as the row asks: best figure +34.2 dBm at seed 6 on the redrawn block (even-order part), every other seed +35.6 dBm or more; out of reach after three recorded attempts (IIP2 attempts 1 to 3); attempt 5 (the LO drivers behind the polyphase) met +35 dBm at all ten seeds (worst +42.1 dBm, a floor bound) and every other row, but its benches would take CI to about 75 minutes or more against the project's 60 (run-time notes), so it was reverted; the trim lifted seed 4 of the earlier drawing to +45.2 dBm on transistors (trim notes), which the row does not count.
- iip2_stretch: 34.2357 dBm (at least 45) at tt sample 6; 10 values from 34.236 to 66.543, 6 outside.
- if_offset_stretch: 13.082 mV (at most 3) at tt sample 8; 10 values from 0.81286 to 13.082, 7 outside.
- divlo_iip2_stretch: 44.4819 dBm (at least 45) at tt sample 1; 10 values from 44.482 to 72.917, 1 outside.
- divlo_if_offset_stretch: 14.418 mV (at most 3) at tt sample 1; 10 values from 0.071721 to 14.418, 7 outside.
- divlo_model_iip2_p90: 46.7043 dBm (at least 35) at tt.
- divlo_model_if_offset_p90: 8.15924 mV (at most 3) at tt.
- model_iip2_p90: 34.0974 dBm (at least 35) at tt.
- model_if_offset_p90: 9.83846 mV (at most 3) at tt.

The layout checks of nuklo_mixer in the same nuklo_mixer run:

| check | status | result |
|---|---|---|
| drc of nuklo_mixer | pass | no violation |
| lvs of nuklo_mixer | pass | 86 devices and 17 ports match |
| pex of nuklo_mixer | pass | 2387 fF and 0 resistors of wiring in build/signoff/nuklo_mixer/netlists/nuklo_mixer.spice |

### Plots

Conversion gain at every corner (extracted core, from the run above):

![Conversion gain over corners](plots/conversion_gain.png)

Differential IF spectrum of the two-tone testbench at tt, upper level of -35.0 dBm per tone, in 2 MHz bins. The tones lie at 12 and 16 MHz, IM2 at 4 MHz and IM3 at 8 and 20 MHz (extracted core, from the run above):

![Two-tone IF spectrum](plots/twotone_spectrum.png)

2LO isolation at each of 10 mismatch seeds at every corner (extracted core, from the run above):

![2LO isolation over seeds](plots/lo2_isolation.png)

In-phase IM2 against trim code from the plant table of the model, at the case offset of +8.6 uV nearest seed 1's untrimmed term (model, plant table of run build/signoff/nuklo):

![IIP2 trim IM2 against code](plots/trim_im2.png)

Peak differential I output of the divider, with 30 fF on each output in place of the drivers, at 1.22 GHz against the available power of its 2.44 GHz source, from +3 dBm down in 1 dB steps to the first level that does not divide, at every corner. A star marks the sensitivity, the last level that divides (schematic, from the run above):

![Divider sensitivity](plots/divider_sensitivity.png)

<!-- end of the block generated by doc/make_datasheet.py, do not edit by hand -->

## Layout

The transconductor, both switching cores and the loads (nuklo_gm, the two
nuklo_core instances and nuklo_load) are drawn as one block, nuklo_mixer, by a
klayout.db script with the kit's resistors and MIM capacitors from Magic's
device generators. Each switch quad is common-centroid with dummies at its
row ends and centre, the input pair, tail halves, bleed sources and bleed
resistors are interleaved about the axis, the two cores are mirror images,
and the four LO lines run between VSS shield lines so that each phase couples
alike to its two quadrature neighbours. The block is 210.7 by 191.1 um. Magic
extracts its capacitance, and every whole-circuit testbench simulates that
extracted netlist in place of the four schematics.

![Drawn block nuklo_mixer](nuklo_mixer_layout.png)

The picture is made from the drawn GDS by layout/plot_layout.py.

The bias (nuklo_bias), the polyphase filter (nuklo_ppf), the divider
(nuklo_divider), the LO drivers (nuklo_lodrv), the IF followers (nuklo_buf)
and the trim DAC (nuklo_trim) stay schematic, with junction areas and
estimated wire capacitances. The calibration logic is synthesised, placed
and routed on its own by the stock OpenROAD flow on sky130hd in a 70 um square
die, and its timing is checked at the slow (ss, 1.60 V, 100 C) and fast (ff,
1.95 V, -40 C) Liberty corners with a 5% derate. No top-level layout joins the
blocks yet.

## Bias and start-up

No block contains a feedback amplifier, and no block is self-biased. IREF
enters the tail reference unit, which sits under an input-pair unit as its
cascode, and sets NTAIL. The tail halves, the bleed reference and the follower
sinks are mirrored from NTAIL. The replicas that make VCM, VBB and VBT are fed
from a mirror that takes half its current from a copy of IREF and half from a
resistor from VDD into a diode-connected NMOS. That resistor branch conducts as
soon as VDD rises, so VCM, which biases the cascode of the IREF reference,
cannot rest at zero, and no start-up circuit is needed. NUKLO has no enable
input and no power-down state.

The divider of nuklo_divlo has no reset. It starts from power-up in either of
two states 180 degrees apart, which change no figure, because 180 degrees of
the 1.22 GHz phases is a whole period of the 2.44 GHz commutation. The
start-up testbench ramps VDD and the reference current from zero over 10 ns
with the LO running, and the divider with nuklo_bias divides within 43 ns of
the start of the ramp at every corner (schematic). Most of that time is taken
by the bias cell bringing VCM up. The nominal netlist is exactly symmetric, so a
noiseless transient could hold the divider at its balance point. The
testbench therefore breaks the symmetry by a stated kick of 5 uA for 1 ns
into one master output, into IP for one state and into IN for the other, and
the mismatch seeds start without it.

## What was not simulated

- Wiring resistance. The drawn block is extracted for capacitance only, and
  the schematic blocks carry estimated wire capacitances only.
- Inductance, coupling through the substrate, the package, bond wires, pads
  and ESD protection. The IP contains no pad or ESD device.
- A supply ramp of the whole circuit. Only the start-up testbench of the
  divider with the bias cell ramps the supply, and every other testbench
  starts from the DC operating point.
- Coupling through the supply. Every testbench feeds VDD and VSS from an
  ideal source, so coupling through them, above all of the divider's
  2.44 GHz current, is not simulated.
- The layout of the divider and the drivers. They are not drawn, so their
  coupling to the RF nets is the estimate given with the divide-by-two LO.
- Noise in transient. The noise figure is the model's estimate from .noise at
  frozen LO phases, which holds for white noise. Flicker noise that the
  switching moves to the IF is not in it.
- RF and LO frequencies other than those listed above, LO levels other than
  +3 dBm, and the port impedances (no input match or output impedance is
  characterised). The IF load was only 1 pF per side. Only the divider with
  the bias cell was run at lower LO levels, down to its sensitivity.
- Blockers and compression on transistors. Long records with blockers run
  only on the model, and no 1 dB compression point is given.
- Mismatch beyond ten fixed seeds, and mismatch in the gain, IIP3 and supply
  current rows, which run without it.
- Fast transistors at -20 C, and any crossing of the ranges other than the
  three in the design notes "Crossings", which were run once outside the
  sign-off.
- Nonzero trim codes in any sign-off run, and the whole circuit with the
  calibration logic acting. Every sign-off bench ties the code to zero. The
  logic was simulated in Icarus against a Python plant whose step weights and
  IM2 per LSB (0.8 uV) come from the DAC's step bench and the IM2 study, and
  the trim run applied the code that it found to the transistors at seeds 4
  and 1 only, at tt.
