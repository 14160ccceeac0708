* NUKLO bias

.subckt nuklo_bias VDD VSS IREF NTAIL NSINK PBLEED VCM VBB VBT lbb=31 lbt=44.2

* tail reference
* The unit (w=12 l=0.5 nf=4, 50 uA) sits under an input-pair unit biased
* from VCM, so its drain lands near the tail drain potential and each 30:1
* tail half sees nearly the same Vds. The unit is twice as wide as the first
* cut's, so the tail keeps its output resistance 0.18 V above ground.
xmrefcas IREF VCM REFX VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmref REFX NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xrref IREF NTAIL VSS sky130_fd_pr__res_high_po w=1.41 l=3.3

* replica mirror reference
* Half of the replica current is a copy of IREF and half is (VDD - Vgs)/R.
* The levels below then move by half the res corner and rise with VDD, so
* the stack keeps headroom both at ss_hot (res high, long load drop) and
* at ss_cold (high thresholds).
xrrep VDD NREP VSS sky130_fd_pr__res_high_po w=0.69 l=38
xmnrep NREP NREP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmprep PREP PREP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
xmnprep PREP NREP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmtprep PREP NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* bleed reference, one eleventh of a bleed side
* The sink runs at 86.3 uA, so the eleven units of a side carry 0.95 mA and
* the trim DAC's 150 uA at code zero makes up the 1.1 mA.
xrbref VDD PBS VDD sky130_fd_pr__res_high_po w=1.41 l=7.47
xmpbref PBLEED PBLEED PBS VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmbcas PBLEED VCM BREFX VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xmbref BREFX NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20.72 l=0.5 nf=8 ad=3.0 as=3.75 pd=23.04 ps=28.8

* VCM replica, input-pair unit over the tail drain level
xmpcm VCM PREP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xmcm VCM VCM VCMS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xrcm VCMS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16.1

* VBB replica, bottom switch unit at idle density over the SP level
* The LO shifts VBB through the nonlinear gate capacitance of the quads, and
* the shift settles with the replica's impedance against its decoupling.
* Four times the first cut's current cut that time constant from about 40 ns.
xmpbb VBB PREP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
xmbb VBB VBB VBBS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xrbb VBBS VSS VSS sky130_fd_pr__res_high_po w=2.85 l={lbb}

* VBT replica, top switch unit at idle density over the mid node level
xmpbt VBT PREP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
xmbt VBT VBT VBTS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xrbt VBTS VSS VSS sky130_fd_pr__res_high_po w=2.85 l={lbt}

* follower sink gate
* Six tail units (w=72 nf=24) sink 0.3 mA from NSINK.
xrsink NTAIL NSINK VSS sky130_fd_pr__res_high_po w=0.69 l=20

* decoupling
xcntail NTAIL VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvbb VBB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvbt VBT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcpbleed PBLEED VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire loads
cwntail NTAIL VSS 40f
cwnsink NSINK VSS 40f
cwnrep NREP VSS 5f
cwpbleed PBLEED VSS 30f
cwvcm VCM VSS 20f
cwvbb VBB VSS 30f
cwvbt VBT VSS 30f

.ends nuklo_bias
