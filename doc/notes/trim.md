# IIP2 trim DAC

The IIP2 trim moves DC current between the bleed and the switches of one side, SP or SN. Each side's bleed is split: eleven degenerated units in the drawn block carry 0.95 mA, and the cell nuklo_trim adds a pedestal of fifteen PMOS units of 10 uA beside them, so each side still takes 1.1 mA at code zero. A code turns units off on one side, and their current then flows through that side's switches. A positive code turns them off on the SP side, a negative one on the SN side, and code zero leaves both sides as they were.

The DAC stays schematic with estimated wire loads. Every whole-circuit figure below uses the extracted core (nuklo_mixer) with the bias, polyphase, followers and trim as schematics, at tt unless a corner is named.

## Ports

nuklo_trim is instantiated last in the top cell, after the followers, so that the other blocks keep their mismatch draws for a given seed. The top cell has five ports after IREF: `.subckt nuklo VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0`. Every bench ties them to ground (code zero).

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | |
| NTAIL | input | tail mirror gate from nuklo_bias, sets the reference |
| VCM | input | cascode gate of the reference tap |
| SP, SN | output | pedestal current into the transconductor drains |
| TRIM4 | input | sign, CMOS level: low takes units off SP, high off SN |
| TRIM3 to TRIM0 | input | magnitude, CMOS levels, binary with TRIM0 as one LSB |

| code | TRIM4 | TRIM3 to TRIM0 | current into SP | current into SN |
|---|---|---|---|---|
| 0 | either | 0000 | 15 LSB | 15 LSB |
| +1 to +15 | 0 | magnitude | (15 - magnitude) LSB | 15 LSB |
| -1 to -15 | 1 | magnitude | 15 LSB | (15 - magnitude) LSB |

A positive code raises the IM2 product in phase with the f2-f1 beat, which is the convention of the search.

## Circuit

A tap of half a tail reference unit mirrors NTAIL and copies 25 uA of IREF. Its drain is cascoded from VCM like the bleed reference sink. The tap feeds a PMOS diode of 2.5 units (PTRIM), and each unit source carries 10 uA. Each side has its own fifteen units (1, 2, 4 and 8 for TRIM0 to TRIM3), whose drains join at CP or CN and reach SP or SN through a PMOS cascode with its gate at ground. A bit is turned off at its gates: an NMOS pass device connects them to PTRIM while the bit is on, and a PMOS pull-up takes them to VDD when it is off, so no switch sits in the current path. A static CMOS NAND per side and bit drives both (ONPk = not (TRIMk and not TRIM4), ONNk = not (TRIMk and TRIM4)).

The bias block's bleed reference sink is cut from 24 to 20.72 um (100 to 86.3 uA), so the eleven bleed units of a side carry 0.95 mA and the pedestal makes up the 1.1 mA.

| device | size | reason |
|---|---|---|
| reference tap | nfet w=6 l=0.5 nf=2 | half a tail reference unit, 25 uA |
| tap cascode | nfet w=2.5 l=0.15 | like the other cascodes of the bias block |
| diode | pfet w=10 l=1 nf=5 | 2.5 units |
| unit source | pfet w=4 l=1 nf=2, fifteen instances a side | 10 uA, L of 1 um for matching and output resistance |
| cascode | pfet w=10 l=0.15 nf=2, gate at ground | one small drain at SP and SN instead of fifteen unit drains |
| gate pass | nfet w=0.42 l=0.15 | passes PTRIM, under 1 V |
| gate pull-up | pfet w=0.84 l=0.15 | |
| decode | nfet w=0.42, pfet w=0.84, l=0.15 | static code, speed does not matter |
| decoupling | MIM 10 x 10 um from PTRIM to VDD | |
| wire loads | 5 fF on SP and on SN, 10 fF on CP and CN, 10 fF on each code pin | DAC beside the bleed sources |

The DAC draws 25 uA of its own at every code, which is the reference. The supply current row reads 4.1844 mA at tt against 7 mA.

## Step sizes

The `trim_dac` bench drives the code pins from a swept code, holds SP and SN at 0.41 V (their mean in the conversion run at tt, extracted core) and prints, in uA, the pedestal on each side, the current taken off each side and the steps. It needs no row and takes about 2 s. Run it with `signoff sim signoff/nuklo.toml trim_dac --corner CORNER`.

| figure (uA) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pedestal_sp_ua (code zero, each side) | 146.72 | 142.26 | 144.78 | 150.27 |
| lsb_ua (full scale over 15) | 9.781 | 9.4842 | 9.6522 | 10.018 |
| bit0_ua | 9.7341 | 9.4202 | 9.5909 | 9.9331 |
| bit1_ua | 19.474 | 18.849 | 19.192 | 19.92 |
| bit2_ua | 38.972 | 37.732 | 38.415 | 39.908 |
| bit3_ua | 78.041 | 75.599 | 76.957 | 79.945 |
| full_scale_ua (taken off SP at +15) | 146.72 | 142.26 | 144.78 | 150.27 |
| worst_step_error_ua | 0.0703 | 0.0885 | 0.0876 | 0.0848 |
| wrong_side_ua | 0.0016 | 0.00002 | 0.0081 | 0.197 |
| reference_ua | 24.835 | 24.421 | 24.624 | 25.194 |

The SN side prints the same figures within 1e-6 uA, and the two pedestals agree within 1e-6 uA. The worst step error stays under 1% of an LSB, so the DAC is monotonic without mismatch. At ff_hot the side that the code leaves alone moves by 0.2 uA, because the pass devices of the bits turned off leak into PTRIM at 85 C.

## Code zero

Code zero must leave every row as it was. The figures before come from the same benches on commit 9ce5bea, before the trim existed.

| figure | run | before | after |
|---|---|---|---|
| conversion gain (dB) | conversion, tt | 8.7203 | 8.6358 |
| supply current (mA) | conversion, tt | 4.1740 | 4.1844 |
| conversion gain (dB) | conversion, ff_hot | 6.6745 | 6.5808 |
| noise figure, DSB estimate (dB) | model, tt | 6.77 | 6.74 |
| model gain error (dB) | model, tt | 0.27 | 0.28 |

The model's noise groups then left out every transistor (model notes, Failures met), so the noise figures here count only the resistors and the RF source; they were not rerun with every device counted. The gain falls by 0.08 to 0.09 dB, because the cascode drains and their wiring add capacitance at SP and SN, where the RF current is shared with the switches. The other rows come from the final sign-off run (datasheet). The supply current rises by the 25 uA reference, less the 13.7 uA that the bleed reference no longer takes.

## IM2 against code

`studies/trim_study.py` runs the upper level of the two-tone deck (-35 dBm per tone) on the whole circuit at tt, with the header and cells (extracted core included) of a `signoff sim` run folder, the sign-off's `ngbehavior=hsa` .spiceinit, a mismatch seed and the code pins driven to each code. It prints the IF tone, IM2 at 4 MHz as a phasor against the f2-f1 beat, and IIP2 from the magnitude of IM2. One code takes about 2 minutes on one thread, and the script runs at most three at a time.

```
make trim-study SEED=4 CODES="0 5 10 15"
make trim-study SEED=1 CODES="0 -5 -10 -15"
```

The runs below used the cell with the cascodes but with PMOS gate pass devices, whose pedestal at tt was 145.8 uA instead of 146.7 uA (see Failures). In-phase IM2 in uV, IIP2 from the upper level alone in dBm:

| code | seed 4 IM2 | seed 4 IIP2 | code | seed 1 IM2 | seed 1 IIP2 |
|---|---|---|---|---|---|
| 0 | -16.516 | 33.04 | 0 | +8.547 | 38.42 |
| +5 | -12.087 | 35.85 | -5 | +4.556 | 44.00 |
| +10 | -7.939 | 39.52 | -10 | +0.643 | 60.62 |
| +15 | -4.092 | 45.25 | -15 | -3.001 | 47.65 |

IM2 moves by 0.83 uV per LSB at seed 4 and 0.77 uV per LSB at seed 1, monotonic within the half of the range that the sign at code zero selects. The quadrature part stays under 0.3 uV and the floor of the 4 MHz bin under -143 dBV. In the other half the IM2 of seed 4 also rises, by 0.18 uV per LSB (trim run below), so the curve has its minimum at code zero. The search takes the half from the sign at code zero and never enters the other.

## What the trim corrects

The IM2 of a mismatch seed comes mostly from the threshold offsets of the bottom switches against the RF voltage at SP and SN (see IIP2 over mismatch), and one side usually dominates. More switch current on that side lowers its switch impedance, and with it the RF voltage at SP or SN that the offsets act on, so that side's term shrinks whatever its sign. Taking pedestal units off the dominant side does that, and the sign of IM2 at code zero tells which side it is, because the convention of the code follows the sign. The full scale of about 12 uV at -35 dBm per tone brings any seed whose untrimmed IM2 lies within it to a zero crossing. A seed beyond it, such as seed 4, ends at full scale with its term cut to a quarter.

## Trim run

`make trim-run SEED=4` runs the conversion bench at tt for its run folder and then `studies/trim_run.py`: the upper two-tone level at codes 0, +15 and -15 gives the seed's IM2 and its slope on each side, the search (`rtl/nuklo_trim_sar.sv` with its testbench in Icarus) runs on that table, and the whole two-tone deck, both levels with their inverted runs, runs at code zero and at the code found. IIP2 is read as the two-tone bench reads it. The iip2 rows of the specification stay untrimmed.

| seed | IM2 at code 0 (uV) | slope above 0 (uV per LSB) | slope below 0 (uV per LSB) | code found | IIP2 at code 0 (dBm) | IIP2 at the code found (dBm) |
|---|---|---|---|---|---|---|
| 4 | -16.625 | +0.835 | -0.181 | +15 | +33.0, measured | +45.2, measured |
| 1 | +8.564 | +0.240 | +0.775 | -11 | +38.4, measured | +64.8, floor bound |

Both IIP2 figures of seed 4 come from the upper pair of levels (-35 and -45 dBm). At seed 1 and code -11 the product at the lower pair sits near the floor of the 4 MHz bin, so the figure is the bound that the floor allows. Seed 4's offset lies beyond the reach of the DAC, and the search ends at full scale as it should. The runs are in `build/trim_run/seed4` and `build/trim_run/seed1` (`make trim-run SEED=4`, `make trim-run SEED=1`), and each takes about 10 minutes on three threads.

### Divide-by-two variant

The trim run on the divide-by-two variant's worst seed, seed 1
(`make trim-run SEED=1 TOP=nuklo_divlo`, extracted core, tt, two-tone deck
with 400 ns of settling), read IM2 of -3.474 uV at code 0, +0.161 uV per LSB
above and +0.214 uV per LSB below. The search found +15, full scale, because
the offset lies beyond the DAC's reach at that slope. The whole two-tone deck
read +48.1 dBm at code 0 (measured at the upper level) and +42.1 dBm at code
+15. The second figure is the floor's bound: at +15 the even-order part stands
only 2.7 dB over the floor of the 4 MHz bin, so the trim has moved IM2 into
the floor, and the deck's floor (about -122 dBV at the upper level) cannot
show by how much. From the plant's slope the IM2 at +15 is about -1.1 uV,
10 dB under code 0. A lower floor needs a longer settling of the variant's
two-tone deck (divide-by-two notes).

## Attempts

The first cut added current into one side, as a binary PMOS DAC steered into SP or SN with nothing at code zero. IM2 at -35 dBm per tone, in-phase, in uV (`studies/trim_study.py`, extracted core, tt):

| code | seed 4, 10 uA LSB | seed 4, 5 uA LSB | seed 4, 2.5 uA LSB | seed 1, 10 uA LSB | seed 1, 5 uA LSB | seed 1, 2.5 uA LSB |
|---|---|---|---|---|---|---|
| -15 (into SP) | -19.141 | -20.811 | -18.825 | +10.450 | +8.930 | +9.203 |
| -8 | -21.769 | -19.438 | -17.964 | +8.422 | +8.846 | +9.178 |
| -4 | -19.609 | -18.034 | -17.273 | +8.700 | +9.113 | +9.290 |
| 0 | -16.576 | -16.604 | -16.614 | +9.344 | +9.357 | +9.361 |
| +4 | -16.948 | -16.812 | -16.710 | +11.475 | +10.357 | +9.796 |
| +8 | -16.943 | -16.950 | -16.813 | +12.280 | +11.216 | +10.225 |
| +15 (into SN) | -14.817 | -16.905 | -16.883 | +6.482 | +11.368 | +10.549 |

Current into a side takes current away from that side's switches, so it scales that side's term up. Seed 4 is dominated by SP and seed 1 by SN, and in both the best IIP2 was at or next to code zero. Large currents also starved the switches: at a 10 uA LSB the IF tone fell by 1.3 to 1.6 dB at full scale and IM2 folded back, and at a 5 uA LSB the conversion gain at ff_hot fell to 5.83 dB at full scale. An ideal 75 uA sink from SP brought seed 4 to -10.0 uV, and from SN brought seed 1 to +2.7 uV, which led to the pedestal.

## Failures

**Added current scaled the seed's IM2 up.** See Attempts. Fix: the pedestal, so that a code takes current off a side.

**Pedestal capacitance cost 0.43 dB of gain.** With the units switched at their drains by NMOS switches into SP and SN, every unit's drain hung on SP and SN through a switch in triode at code zero, and the conversion gain at tt fell from 8.72 to 8.24 dB (`signoff sim signoff/nuklo.toml conversion --corner tt`). Fix: a PMOS cascode per side with its gate at ground, and the bits switched at their gates. The gain now reads 8.64 dB.

**Pedestal short at ss_cold.** With PMOS pass devices between PTRIM and the unit gates, the pedestal at ss_cold was 100.8 uA instead of about 142 uA (`trim_dac`, ss_cold). PTRIM sits under 1 V, where a PMOS pass device with its gate at ground has too little Vsg, so the unit gates floated. Fix: NMOS pass devices, driven by the same NAND output as the pull-up.

**Largest bit short of its current.** In the first cut, one switch size for every bit let bit 3 pass 55.6 of 77.8 uA at ss_cold. Fix then: switch widths that follow the bit current. The final cell has no switch in the current path.

**A study run read a run folder that another bench had emptied.** Every `signoff sim` empties its bench folder, and the trim run for seed 1 started while the conversion bench ran at ff_hot and found no run.sp. Fix: the trim-run target runs the conversion bench at tt itself, and nothing else runs that bench meanwhile.

## Open points

- The trim brings seed 4 from +33.0 to +45.2 dBm, but the iip2 rows are judged untrimmed, so the row stays pending.
- The DAC is schematic, and its wire loads are estimates.
- The trim was run at tt only. Over corners the LSB moves from 9.48 to 10.02 uA.
