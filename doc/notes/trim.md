# IIP2 trim DAC

The IIP2 trim adds a small DC current into one of the transconductor drains, SP or SN, beside the bleed sources. The cell nuklo_trim is a binary PMOS current DAC with fifteen units of 2.5 uA, steered by NMOS switches under a 5-bit sign and magnitude code. A positive code steers the current into SN, a negative one into SP, and code zero leaves both sides without trim current. The current that the DAC adds on one side is taken from that side's switches, because the tail half is fixed.

The DAC stays schematic with estimated wire loads. Every whole-circuit figure below uses the extracted core (nuklo_mixer) with the bias, polyphase, followers and trim as schematics, at tt unless a corner is named.

## Ports

nuklo_trim is instantiated last in the top cell, after the followers. The top cell has five new ports after IREF: `.subckt nuklo VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0`. Every bench ties them to ground (code zero).

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | |
| NTAIL | input | tail mirror gate from nuklo_bias, sets the reference |
| VCM | input | cascode gate of the reference tap |
| SP, SN | output | trim current into the transconductor drains |
| TRIM4 | input | sign, CMOS level: high steers into SP, low into SN |
| TRIM3 to TRIM0 | input | magnitude, CMOS levels, binary with TRIM0 as one LSB |

| code | TRIM4 | TRIM3 to TRIM0 | current |
|---|---|---|---|
| 0 | 0 | 0000 | none |
| +1 to +15 | 0 | magnitude | magnitude times the LSB into SN |
| -1 to -15 | 1 | magnitude | magnitude times the LSB into SP |

TRIM4 high with a magnitude of zero also gives no current. In the circuit without mismatch, current into SN raises the IM2 product in phase with the f2-f1 beat and current into SP lowers it.

## Circuit

A tap of half a tail reference unit mirrors NTAIL and copies 25 uA of IREF. Its drain is cascoded from VCM like the bleed reference sink, so the tap sees the Vds of the reference unit. The tap feeds a PMOS diode of ten units (PTRIM), and each of the fifteen unit sources (1, 2, 4 and 8 units for TRIM0 to TRIM3) carries 2.5 uA. The drain of each bit goes to two NMOS switches, one to SP and one to SN, so both sides see the same structure and capacitance. A static CMOS decode drives the switch gates: GNk is TRIMk and not TRIM4, GPk is TRIMk and TRIM4. A bit that is off opens both of its switches, and its sources pull their drain to VDD at no current.

| device | size | reason |
|---|---|---|
| reference tap | nfet w=6 l=0.5 nf=2 | half a tail reference unit, 25 uA |
| tap cascode | nfet w=2.5 l=0.15 | 10 uA/um like the other cascodes of the bias block |
| diode | pfet w=10 l=1 nf=10 | ten units of 1 um |
| unit source | pfet w=1 l=1, fifteen instances | 2.5 uA, L of 1 um for matching and output resistance |
| switch, bits 0 to 2 | nfet w=0.42 l=0.15 | minimum width, at most 24 uA/um |
| switch, bit 3 | nfet w=0.5 l=0.15 | 40 uA/um |
| decode | nfet w=0.42, pfet w=0.84, l=0.15 | static code, speed does not matter |
| decoupling | MIM 10 x 10 um from PTRIM to VDD | |
| wire loads | 5 fF on SP and on SN, 10 fF on each code pin | DAC beside the bleed sources |

PMOS switches would not work here: with its source near SP (0.41 V) a PMOS switch has too little Vsg to carry the bit current. The full scale is held to 37.5 uA by the conversion gain at ff_hot (see Attempts).

The DAC draws 25 uA of its own at every code, which is the reference. Its output current replaces switch current on one side, so the supply current hardly moves with code (4.2684 mA at code zero and 4.2707 mA at +15, ff_hot). The supply current row reads 4.1989 mA at tt against 7 mA.

## Step sizes

The `trim_dac` bench drives the code pins from a swept code, holds SP and SN at 0.41 V (their mean is 0.406 V in the conversion run at tt, extracted core) and prints the current into each side in uA. It needs no row and takes about 2 s. Run it with `signoff sim signoff/nuklo.toml trim_dac --corner CORNER` (schematic).

| figure (uA) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lsb_ua (full scale over 15) | 2.4924 | 2.3995 | 2.4322 | 2.5766 |
| bit0_ua | 2.4937 | 2.4013 | 2.4346 | 2.5778 |
| bit1_ua | 4.9869 | 4.8017 | 4.8681 | 5.155 |
| bit2_ua | 9.9711 | 9.5996 | 9.7311 | 10.308 |
| bit3_ua | 19.934 | 19.19 | 19.449 | 20.608 |
| full_scale_ua (into SN) | 37.386 | 35.993 | 36.483 | 38.649 |
| worst_step_error_ua | 0.0097 | 0.0120 | 0.0168 | 0.0091 |
| code_zero_ua (SP and SN together) | 3.3e-06 | 3.3e-06 | 5.6e-06 | 5.6e-06 |
| reference_ua | 24.87 | 24.47 | 24.67 | 25.29 |

The SP side prints the same bit currents and full scale, within 1e-11 uA. The current into the side that should carry none stays under 3e-06 uA at every code.

The steps hold while SP stays low enough for the largest switch. At ss_cold, with `--at vside=0.55`, every step is within 1% (worst step error 0.043 uA), and at 0.6 V bit 3 falls 3.6% short. SP and SN sit at 0.40 to 0.45 V with the LO running over the corners (DC signal path: transconductor, cores, loads and bias, Second cut, schematic), so you have at least 0.1 V of margin.

With mismatch, ten seeds of the same deck at tt (the run folder's deck with `MC_MM_SWITCH=1` and `.option seed` from 1 to 10, run by hand with ngspice) gave an LSB of 2.31 to 2.66 uA and a worst step error of 0.75 uA (0.3 LSB, seed 2), so the DAC stays monotonic. These draws belong to this bench alone and are not those of the whole-circuit seeds.

## Code zero

Code zero must leave every row as it was. The figures before come from the same benches on commit 9ce5bea, the figures after from this cell with the code pins tied to ground.

| figure | run | before | after |
|---|---|---|---|
| conversion gain (dB) | conversion, tt | 8.7203 | 8.6640 |
| supply current (mA) | conversion, tt | 4.1740 | 4.1989 |
| conversion gain (dB) | conversion, ff_hot | 6.6745 | 6.6125 |
| 2LO isolation (dB), seed 1 | leakage, tt, `--samples 2` | 87.7053 | 87.7832 |
| 2LO isolation (dB), seed 2 | leakage, tt, `--samples 2` | 87.9143 | 87.9932 |
| IF offset (mV), seed 1 | leakage, tt, `--samples 2` | 6.8375 | 6.8372 |
| IF offset (mV), seed 2 | leakage, tt, `--samples 2` | 0.0192 | 0.0197 |
| IIP2 (dBm), seed 4 | twotone before, trim study at code 0 after | 33.0 | 33.04 |

The supply current rises by the 25 uA reference. The gain falls by 0.06 dB, because the DAC adds capacitance at SP and SN, where the RF current is shared with the switches. In the first cut (1 um switches for every bit) the 5 fF wire loads alone cost 0.044 dB and the switches 0.028 dB at tt. The IF offsets agree to 0.6 uV, which shows that placing the DAC last in the top cell keeps the mismatch draws of the other blocks for the same seed.

## IM2 against code

`benches/trim_study.py` runs the upper level of the two-tone deck (-35 dBm per tone) on the whole circuit at tt, with the header and cells (extracted core included) of a `signoff sim` run folder, the sign-off's `ngbehavior=hsa` .spiceinit, a mismatch seed and the code pins driven to each code. It prints the IF tone, IM2 at 4 MHz as a phasor against the f2-f1 beat, and IIP2 from the magnitude of IM2. One code takes about 2 minutes on one thread, and the script runs at most three at a time. Run it with

```
make trim-study SEED=4
make trim-study SEED=1
make trim-study CODES="-15 0 15"
```

The target runs `signoff sim signoff/nuklo.toml conversion --corner tt` first and takes its run folder. The current column is the code times the nominal LSB at tt.

| code | current (uA) | seed 4 IF (dBV) | seed 4 IM2 (uV) | seed 4 IIP2 (dBm) | seed 1 IF (dBV) | seed 1 IM2 (uV) | seed 1 IIP2 (dBm) |
|---|---|---|---|---|---|---|---|
| -15 | 37.4 into SP | -27.82 | -18.825 | 31.68 | -28.36 | +9.203 | 37.35 |
| -8 | 19.9 into SP | -27.66 | -17.964 | 32.25 | -28.17 | +9.178 | 37.58 |
| -4 | 10.0 into SP | -27.61 | -17.273 | 32.64 | -28.10 | +9.290 | 37.54 |
| 0 | none | -27.54 | -16.614 | 33.04 | -28.00 | +9.361 | 37.57 |
| +4 | 10.0 into SN | -27.61 | -16.710 | 32.93 | -28.08 | +9.796 | 37.09 |
| +8 | 19.9 into SN | -27.65 | -16.813 | 32.83 | -28.14 | +10.225 | 36.66 |
| +15 | 37.4 into SN | -27.80 | -16.883 | 32.65 | -28.32 | +10.549 | 36.22 |

Without mismatch (`make trim-study CODES="-15 0 15"`):

| code | IF (dBV) | IM2 (uV) | IIP2 (dBm) |
|---|---|---|---|
| -15 | -28.04 | -1.646 | 52.61 |
| 0 | -27.75 | -0.796 | 59.21 |
| +15 | -28.04 | -0.005 | at the floor (-149.1 dBV) |

The quadrature part of IM2 stays under 0.25 uV in every run, and the floor of the 4 MHz bin lies under -148 dBV.

## What the trim corrects

The trim corrects an IM2 term that does not depend on the switch current of either side, such as the -0.8 uV that the extracted core leaves without mismatch. Full scale moves that term by about +0.8 and -0.85 uV at -35 dBm per tone, and code +15 cancels it. A term of that size alone would give an IIP2 of about +59 dBm.

The IM2 of a mismatch seed mostly comes from the threshold offsets of the bottom switches against the RF voltage at SP and SN (see IIP2 over mismatch). In the runs above each side's part grew as that side's switch current fell, which fits the switches' impedance, and with it the RF voltage at SP or SN, rising. A current into one side therefore scales that side's part up, whatever its sign. Seed 4 (-16.6 uV) comes mostly from the SP side: 37.4 uA into SP adds -2.2 uV, while the same current into SN moves it by -0.3 uV. Seed 1 (+9.4 uV) comes mostly from the SN side: 37.4 uA into SN adds +1.2 uV, and the same current into SP removes only 0.2 uV. In both seeds the best IIP2 is at or next to code zero (33.04 and 37.58 dBm), so the trim cannot bring seed 4 to the +35 dBm that the specification asks (a limit that it judges untrimmed in any case). The IF tone also falls by 0.26 to 0.36 dB at full scale, which costs IIP2 as well.

A trim that raises the switch current of the dominant side does cancel. An ideal 75 uA DC sink from SP brought seed 4 to -10.0 uV and +37.5 dBm, and a sink from SN brought seed 1 to +2.7 uV and +48.5 dBm (code zero, -35 dBm). At -45 dBm the two products fell by 20.1 and 19.7 dB, so both keep the 2:1 slope of IM2. The sink is a study device that the script adds to the top cell:

```
python3 benches/trim_study.py build/signoff/nuklo.sim.conversion/spec/conversion/tt --seed 4 --codes 0 --sink SP
python3 benches/trim_study.py build/signoff/nuklo.sim.conversion/spec/conversion/tt --seed 1 --codes 0 --sink SN
```

Add `--tone-dbm -45` for the lower level. Such a trim takes current from the bleed of one side, or adds a sink, and raises that side's load drop by up to 0.1 V (75 uA through 1.37 kohm), which the top switch headroom at ss_hot must allow. It changes the architecture and needs a review before it is built.

## Attempts

Each attempt is the same circuit with a larger LSB, and with the switch widths of its time. The IM2 figures are in phase with the beat, in uV, from `benches/trim_study.py` at -35 dBm per tone.

| code | seed 4, 10 uA LSB | seed 4, 5 uA LSB | seed 1, 10 uA LSB | seed 1, 5 uA LSB |
|---|---|---|---|---|
| -15 | -19.141 | -20.811 | +10.450 | +8.930 |
| -8 | -21.769 | -19.438 | +8.422 | +8.846 |
| -4 | -19.609 | -18.034 | +8.700 | +9.113 |
| 0 | -16.576 | -16.604 | +9.344 | +9.357 |
| +4 | -16.948 | -16.812 | +11.475 | +10.357 |
| +8 | -16.943 | -16.950 | +12.280 | +11.216 |
| +15 | -14.817 | -16.905 | +6.482 | +11.368 |

Without mismatch, the 5 uA LSB gave -2.555 uV at -15, -0.795 uV at 0 and +0.777 uV at +15.

## Failures

**IM2 folded back at a 150 uA full scale.** With a 10 uA LSB, IM2 turned back beyond about 80 uA on either side (seed 1: +12.28 uV at +8, +6.48 uV at +15), the IF tone fell by 1.3 to 1.6 dB at full scale, and at -45 dBm seed 1's product at +15 rose only 18.8 dB for the 10 dB step (`benches/trim_study.py`, seeds 1 and 4). The starved side then carries 0.22 of its 0.37 mA and compresses. The LSB was halved to 5 uA.

**Gain missed at ff_hot with a 75 uA full scale.** With a 5 uA LSB the conversion gain at ff_hot fell from 6.61 dB at code zero to 6.43 dB at +4, 6.26 dB at +8 and -8, and 5.83 dB at +15 and -15, under the 6 dB of the conversion gain row (`signoff sim signoff/nuklo.toml conversion --corner ff_hot`, with the tied code pins of the run deck set to VDD by hand). The switch current there is only 0.34 mA per side. The LSB was halved again to 2.5 uA, and at +15 and -15 the gain at ff_hot now reads 6.214 and 6.216 dB (same method).

**Largest bit short of its current.** With one switch size for every bit and a 10 uA LSB, a 0.5 um switch passed 55.6 of 77.8 uA for bit 3 at ss_cold, and a 1 um switch fell to 71.5 uA once SP rose to 0.55 V (`trim_dac`, ss_cold, `--at vside=0.55`). The switch's gate drive is VDD less SP less a threshold raised by body effect, which is least at 1.71 V and -20 C. The switch widths now follow the bit current at no more than 40 uA/um.

## Open points

- The trim cannot bring the worst seeds to the IIP2 row, as explained above. The iip2 row stays pending.
- The successive-approximation search acts on the sign of IM2, and the IM2 of a seed is not monotonic in the code everywhere (seed 4 falls on both sides of code zero, seed 1 has a 0.03 uV step the wrong way between -15 and -8). A search that assumes one sign change can end at a full-scale code.
- The DAC is schematic, and its wire loads are estimates.
