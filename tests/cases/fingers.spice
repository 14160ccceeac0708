* four fingers of one device in alternating orientation, a second device, a capacitor
.subckt pair A B G S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.8 ps=5.6 w=2.5 l=0.15
X1 S G A VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X2 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X3 S G A VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.6 as=0.4 ps=2.8 w=2.5 l=0.15
X4 B G S VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=2 l=0.3
C0 A VSS 1.5e-15
.ends pair
