* NUKLO LO driver

.subckt nuklo_lodrv VDD VSS INP INN OUT NTAIL VCM

* input coupling and gate bias
* 52 fF against about 8 fF of gate keeps 87% of the input. About 100 kohm
* to VCM puts the coupling corner near 30 MHz and settles in 6 ns.
xcinp GP INP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinn GN INN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrgp GP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=77
xrgn GN VCM VSS sky130_fd_pr__res_high_po w=0.35 l=77

* first stage, pair over three half units
* The pair compares INP with INN, so the crossing does not depend on the
* input level. Three half units of the tail reference (w=6 nf=2 each, 75 uA)
* leave the same swing into 12.9 kohm as two whole units gave into 9.7 kohm,
* at three quarters of the current.
xm1 D1 GP TAIL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xm2 D2 GN TAIL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xmtail1 TAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmtail2 TAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmtail3 TAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 12.9 kohm loads, about 1 V of swing at full steering
* One whole tail unit into 7.8 kohm was too slow to switch the first
* inverter at ss_cold.
xrl1 VDD D1 VDD sky130_fd_pr__res_high_po w=0.69 l=26.7
xrl2 VDD D2 VDD sky130_fd_pr__res_high_po w=0.69 l=26.7

* self-biased inverter, AC-coupled from the first stage
* The feedback resistor holds the input at the inverter's own trip point,
* so its threshold offset does not move the crossings.
xcc X1 D1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrf X1 Y1 VSS sky130_fd_pr__res_high_po w=0.35 l=77
xmn1 Y1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 Y1 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* predriver, NMOS strong for the rising output
* The rising LO edge is the slower one, so the predriver's NMOS, which turns
* the output PMOS on, is sized half of its PMOS rather than a third.
xmn2 Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmp2 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16

* output inverter, sized for 80 ps edges at ss_cold
xmn3 DRV Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp3 DRV Y2 VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* series capacitor and LO net bias
* 87 fF over the block's LO input divides the rail swing to about 0.55 V
* peak-to-peak. The block has no DC path on its LO inputs, so about 15 kohm
* to VSS sets the level. Against the block's couplings that settles with
* about 28 ns. 30 kohm drifted with 55 ns and held the IF tones 230 ns off
* their final amplitude, while 10 kohm droops enough between edges to cost
* 1.7 ps of rise at ss_cold.
xcs OUT DRV sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xrb OUT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11

* wire loads
* The bottom plates of the MIMs face INP, INN, D1 and DRV and are counted here.
cwinp INP VSS 3f
cwinn INN VSS 3f
cwtail TAIL VSS 3f
cwd1 D1 VSS 5f
cwd2 D2 VSS 5f
cwx1 X1 VSS 2f
cwy1 Y1 VSS 2f
cwy2 Y2 VSS 3f
cwdrv DRV VSS 5f
cwout OUT VSS 5f

.ends nuklo_lodrv
