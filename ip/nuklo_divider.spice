* NUKLO divide-by-two LO divider

.subckt nuklo_divider VDD VSS LOP LON CKP CKN IP QP IN QN NTAIL VCM

* input coupling and clock bias
* 0.53 pF against about 45 fF of clock gates and wiring passes 92% of the
* LO, and 10 kohm to VCM settles in 5 ns. The clock pairs then sit at the
* density of the VCM replica, so the tail drains land near 0.2 V.
xcinp LOP CKP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcinn LON CKN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrckp CKP VCM VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrckn CKN VCM VSS sky130_fd_pr__res_high_po w=0.69 l=20

* master latch, transparent while CKP is high, output I
* six tail units, 0.3 mA
xmtail MTAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54
* 10 uA/um at the clock crossing, like the VCM replica
xmcktrk MTRK CKP MTAIL VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
xmckhld MHLD CKN MTAIL VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
* data pair takes the slave outputs crossed, which inverts the feedback
* 4 um keeps the gate load on the other latch small.
xmdatp IN QN MTRK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmdatn IP QP MTRK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* cross-coupled hold pair
* At 4 um the hold loop had too little gain to free-run at ff_hot (low R,
* hot), and 6 um keeps the ring oscillating at every corner.
xmhldp IN IP MHLD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmhldn IP IN MHLD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 1.5 kohm loads, 0.45 V of swing at 0.3 mA
xrmp VDD IP VSS sky130_fd_pr__res_high_po w=1.41 l=5.3
xrmn VDD IN VSS sky130_fd_pr__res_high_po w=1.41 l=5.3

* slave latch, transparent while CKN is high, output Q
xstail STAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54
xscktrk STRK CKN STAIL VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
xsckhld SHLD CKP STAIL VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
xsdatp QN IP STRK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsdatn QP IN STRK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xshldp QN QP SHLD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xshldn QP QN SHLD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xrsp VDD QP VSS sky130_fd_pr__res_high_po w=1.41 l=5.3
xrsn VDD QN VSS sky130_fd_pr__res_high_po w=1.41 l=5.3

* wire loads
* The kit's MIM model has no bottom-plate capacitance. About 8 fF per
* coupling capacitor is added on LOP and LON, whose bottom plates face the
* source.
cwlop LOP VSS 12f
cwlon LON VSS 12f
cwckp CKP VSS 10f
cwckn CKN VSS 10f
cwip IP VSS 8f
cwin IN VSS 8f
cwqp QP VSS 8f
cwqn QN VSS 8f
cwmtail MTAIL VSS 4f
cwstail STAIL VSS 4f
cwmtrk MTRK VSS 2f
cwmhld MHLD VSS 2f
cwstrk STRK VSS 2f
cwshld SHLD VSS 2f

.ends nuklo_divider
