# DC signal path: transconductor, cores, loads and bias

The signal path is a stack of four devices between the rails. Each half of the NMOS tail (30 units of the bias reference, 1.5 mA) feeds one input device, and the degeneration resistor joins the two tail drains, so it carries signal current only. A degenerated PMOS bleed takes 0.95 mA per side into SP and SN, and the trim DAC adds 0.15 mA at code zero, which leaves about 0.4 mA per side for the two cores. The bottom quads of both cores share SP and SN, the top quads hand the current to the res_high_po loads.

The bias block sets the tail from IREF through a reference unit whose drain sits under an input-pair unit biased from VCM, so the 60:1 tail mirror sees the same Vds as the tail. The bleed reference is one eleventh of a bleed side, with its sink cascoded the same way. VCM, VBB and VBT come from replica stacks: an input-pair unit at the input-pair density, a bottom switch unit and a top switch unit at the idle switch density, each with its source on a resistor at the level of the node that it copies. The replica current is half a copy of IREF and half (VDD - Vgs)/R (see Design failures).

## Sizes

| device | size | reason |
|---|---|---|
| input pair | nfet w=150 l=0.15 nf=60 | 10 uA/um at 1.5 mA, gm about 16 mS |
| degeneration | two res_high_po 5.73 x 2.9 um in parallel, 119 ohm | R_S of about 60 ohm per side |
| tail half | nfet w=180 l=0.5 nf=60 | 30 units of w=6 nf=2, saturated at 0.18 V |
| bleed | pfet w=440 l=0.25 nf=88, eleven 2 kohm units in its source | 2.5 uA/um keeps PBLEED above 0.33 V at ss_cold |
| load | res_high_po 2.85 x 10.8 um, 1.37 kohm | 0.51 V drop at tt |
| bottom switch | nfet w=30 l=0.15 nf=12 | |
| top switch | nfet w=30 l=0.15 nf=12 | |
| LO coupling | MIM 14 x 14 um, 0.40 pF | about 9% of the LO lost to the gates |
| gate bias | res_high_po 0.69 x 20 um, 10 kohm | 4.5 ns settling with the coupling capacitor |
| RF coupling | MIM 38 x 38 um, 2.9 pF | |

The follower sink unit is nfet_01v8 w=6 l=0.5 nf=2, which carries 50 uA from NSINK at the tail drain Vds of 0.18 V. NSINK is NTAIL through 10 kohm, so a sink at higher Vds runs high (0.358 mA for six units at 0.74 V, ff_hot).

## Figures

Testbench core_op, schematic, `signoff sim signoff/nuklo.toml core_op --corner CORNER --schematic` (the switch margins need device names). The first group is the operating point with the LO idle. The second group is the time average over 8.2 ns (ten LO periods) after 21.8 ns of transient with the LO running, 0.25 V peak per phase behind 300 ohm. The switch margin (Vds - Vdsat) is from the idle operating point and is the same for every switch of a quad. The nuklo_buf followers are connected and count in the supply current.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VBT (V) | 1.310 | 1.331 | 1.337 | 1.284 |
| VBB (V) | 1.153 | 1.182 | 1.172 | 1.120 |
| VCM (V) | 1.012 | 1.048 | 1.028 | 0.978 |
| VBT replica PMOS Vsd (V) | 0.490 | 0.379 | 0.374 | 0.606 |
| VBB replica PMOS Vsd (V) | 0.647 | 0.528 | 0.538 | 0.770 |
| VCM replica PMOS Vsd (V) | 0.788 | 0.662 | 0.682 | 0.912 |
| PBLEED (V) | 0.558 | 0.337 | 0.500 | 0.804 |
| tail half (mA) | 1.455 | 1.467 | 1.466 | 1.444 |
| bleed per side (mA) | 1.100 | 1.072 | 1.092 | 1.132 |
| SP, SN idle (V) | 0.366 | 0.332 | 0.382 | 0.402 |
| mid nodes idle (V) | 0.544 | 0.490 | 0.551 | 0.601 |
| OUTP, OUTN idle (V) | 1.312 | 1.106 | 1.110 | 1.511 |
| tail drain idle (V) | 0.177 | 0.161 | 0.189 | 0.194 |
| supply current idle (mA) | 3.98 | 3.95 | 3.96 | 4.02 |
| bottom switch margin (V) | 0.111 | 0.096 | 0.086 | 0.126 |
| top switch margin (V) | 0.711 | 0.562 | 0.483 | 0.848 |
| SP, SN with LO (V) | 0.448 | 0.413 | 0.457 | 0.482 |
| mid nodes with LO (V) | 0.627 | 0.575 | 0.630 | 0.680 |
| OUTP, OUTN with LO (V) | 1.286 | 1.078 | 1.081 | 1.487 |
| tail drain with LO (V) | 0.184 | 0.167 | 0.195 | 0.201 |
| supply current with LO (mA) | 4.01 | 3.97 | 3.98 | 4.04 |
| main core current (mA) | 0.374 | 0.414 | 0.393 | 0.332 |
| compensation core current (mA) | 0.374 | 0.414 | 0.392 | 0.332 |
| bottom gate LO, differential peak-to-peak (V) | 0.799 | 0.816 | 0.819 | 0.778 |
| top gate LO, differential peak-to-peak (V) | 0.814 | 0.829 | 0.827 | 0.794 |
| peak bottom switch current (mA) | 0.315 | 0.348 | 0.318 | 0.276 |
| peak top switch current (mA) | 0.361 | 0.409 | 0.357 | 0.305 |

With the LO running, the stack holds its headroom at every corner. The top switch keeps 0.45 V of Vds at ss_hot (1.081 - 0.630 V), the bottom switch keeps 0.16 V or more, and the input pair keeps 0.25 V or more. The load drop is 0.51 V at tt and 0.63 V at ss_cold and ss_hot. VBT stays 0.38 V under VDD at ss_cold, so the top quads stay on the common substrate.

Note that SP and the mid nodes rise by about 0.08 V when the LO starts, because they follow the highest gate of each quad. The replicas are set at the idle density, and the resistor levels are chosen so that the running values land on the budget.

## Open points

- The switch current is 0.37 mA per side at tt and 0.33 mA at ff_hot (the plan has 0.40 mA). The bleed runs 3% (tt) to 5% (ff_hot) high against the tail because its Vsd is larger than that of its reference, and each 1% of bleed is 3% of the switch current.
- The bottom switches steer 84% of the side current at the peak of their phase at tt (0.315 of 0.374 mA) and 83% at ff_hot. The top switches reach 96% and 92%. Wider switches gain little at this LO amplitude and load the polyphase more. The commutation coefficient must come from the conversion bench.
- Each LO input of a core presents the 0.40 pF coupling capacitor in series with two switch gates of about 20 fF each (Cgg at the idle operating point, tt), with 10 kohm to VBB or VBT.
- The gain ratio R_L/(R_S + 1/gm) has not been measured yet. A small-signal run of the transconductor is the next step.

## Second cut

The second cut keeps the topology and changes these sizes. Every figure in the sections above belongs to the first cut.

| device | first cut | second cut | reason |
|---|---|---|---|
| tail half | nfet w=180 l=0.5 nf=60 | w=360 l=0.5 nf=120 | out of triode at 0.18 V (see IIP2 over mismatch) |
| tail reference unit | w=6 nf=2 | w=12 nf=4 | 30:1 with the wider tail |
| bleed reference sink | w=12 nf=4 | w=24 nf=8 | two units |
| follower sinks | w=36 nf=12 | w=72 nf=24 | six units |
| VBB and VBT replicas | 10 um PMOS, 7.5 um NMOS, 0.69 um resistor | 40 um PMOS, 30 um NMOS, 2.85 um resistor | four times the current, settles in 60 ns |
| RF gate bias | res_high_po 0.69 x 20 um | 0.69 x 5 um, about 2.5 kohm | 7 ns against the coupling |
| RF coupling | one MIM 38 x 38 um per side | two MIM 27 x 27 um per side | a MIM may be at most 30 um square |
| followers | body on VSS | body on source, isolated p-well | no body effect, gain 0.95 |
| degeneration | two res_high_po 5.73 x 2.9 um, 119 ohm | 5.73 x 2.1 um, 96 ohm | gain back after extraction, at 0.6 dB of IIP3 at ff_hot |
| LO coupling | MIM 14 x 14 um, 0.4 pF | 20 x 20 um, 0.8 pF | 0.5 dB of gain after extraction at no IIP3 cost |

The wire loads inside nuklo_gm, nuklo_core and nuklo_load are gone, because those cells are drawn and extracted as nuklo_mixer.

Testbench core_op, schematic, second cut before the degeneration and coupling changes, with the LO running (same windows as above):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tail half, idle (mA) | 1.473 | 1.481 | 1.483 | 1.466 |
| bleed per side, idle (mA) | 1.109 | 1.085 | 1.103 | 1.137 |
| SP, SN (V) | 0.426 | 0.399 | 0.437 | 0.452 |
| tail drain (V) | 0.180 | 0.164 | 0.189 | 0.196 |
| core current, main (mA) | 0.378 | 0.410 | 0.393 | 0.343 |
| supply current, idle (mA) | 4.16 | 4.10 | 4.12 | 4.23 |

The tail now holds 1.466 to 1.483 mA over the corners. The switch current still moves from 0.343 to 0.410 mA, because the bleed moves from 1.085 to 1.137 mA. The bleed devices sit at about 0.3 V more Vsd than their diode reference at ff_hot, and the difference shrinks to nothing at ss_cold. A cascode on the bleed has no headroom at ss_hot (0.48 V of Vsd for two devices), and a longer bleed channel doubles the capacitance at SP and SN. The switch current therefore does not track the tail by construction yet, and IIP3 at ff_hot is the row that shows it (-9.11 dBm on the schematic).

## IF offset

The if_offset_stretch row reads up to 10.1 mV at tt (leakage bench, ten seeds, schematic). At the worst seed (4), freezing the mismatch of all blocks but one (`make iip2-terms` with `--deck leakage --seed 4`, hsa) splits the -10.1 mV into -5.9 mV from the compensation core, +2.1 mV from the main core, -3.9 mV from the followers and -2.2 mV from the loads. The transconductor, the bias and the polyphase add under 0.05 mV. The dominant source is the threshold mismatch of the switches, whose offsets leave a DC term in the switching function, followed by the followers (1.5 mV standard deviation each at 32 by 0.15 um).

## Design failures

**Bleed current drifted with Vsd.** The first cut used pfet_01v8 at L = 0.15 um for the bleed and its reference. At ff_hot the bleed ran at 1.38 mA against a 1.45 mA tail half, which left 0.07 mA for the switches (core_op, ff_hot, schematic). The cause is channel-length modulation: the bleed has about 0.5 V more Vsd than its diode-connected reference at ff_hot, and 0.2 V at tt. The fix was L = 0.25 um at half the current density (pfet w=440 nf=88), which brought the bleed to 1.13 mA at ff_hot and 1.10 mA at tt. A longer L needs too much Vsg for the cascoded reference sink at ss_cold (PBLEED is 0.34 V there with L = 0.25 um).

**Levels followed the resistor corner.** With replica currents copied from IREF, every resistor-defined level rose by 17% at res high. At ss_hot the mid nodes sat at 0.75 V with the LO running while the outputs fell to 1.05 V, which left the top switch 0.31 V of Vds (core_op, ss_hot, schematic). A replica current of (VDD - Vgs)/R alone made the levels resistor ratios, but then the tail drain fell to 0.13 V at ss_cold and the tail lost 5% of its current. The fix feeds the replica mirror half from IREF and half from (VDD - Vgs)/R and lowers the level resistors, which gives the figures above.

**Op point did not converge.** The load cell has no VSS port, and its first wire loads went to a local VSS node that floated. ngspice fell back to a transient operating point. The wire loads of nuklo_load now go to VDD.
