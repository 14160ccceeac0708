* NUKLO stacked-LO switching core

.subckt nuklo_core SP SN OUTP OUTN TOPP TOPN BOTP BOTN VBB VBT VSS

* LO coupling, 0.8 pF against about 50 fF of gates and wiring per input
* Twice the first cut's 0.4 pF: the drawn core adds about 17 fF of bottom plate
* and wiring to each gate net, and the larger capacitor keeps the gate swing.
xcbp BOTP GBP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbn BOTN GBN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xctp TOPP GTP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xctn TOPN GTN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias
xrbp GBP VBB VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrbn GBN VBB VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrtp GTP VBT VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrtn GTN VBT VSS sky130_fd_pr__res_high_po w=0.69 l=20

* bottom quad, SP and SN into the mid nodes
xmb1 MIDP GBP SP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xmb2 MIDN GBN SP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xmb3 MIDP GBN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xmb4 MIDN GBP SN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06

* top quad, mid nodes into the outputs
xmt1 OUTP GTP MIDP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xmt2 OUTN GTN MIDP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xmt3 OUTP GTN MIDN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
xmt4 OUTN GTP MIDN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06

* Dummies at both ends of each quad row and on both sides of its centre gap,
* every terminal on VSS, so that no switch faces an edge that its partner
* does not. The layout script places the xmdb units in the bottom row and the
* xmdt units in the top row.
xmdb1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmdb2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmdb3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmdb4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmdt1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmdt2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmdt3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmdt4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

.ends nuklo_core
