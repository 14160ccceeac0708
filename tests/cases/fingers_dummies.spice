* two dummy fingers with every terminal on VSS, one carrying the node's area with a k suffix
.subckt dummies A G S VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=182.16 ps=1.23072k w=2.5 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.66 as=0 ps=0 w=2.5 l=0.15
X2 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
.ends dummies
