* a finger whose perimeter carries an unknown suffix
.subckt pair A G S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8x as=0.8 ps=5.6 w=2.5 l=0.15
.ends pair
