* Two hand-made cells with renumbered devices, as an extraction leaves them
.subckt blk VDD VSS SP SN OUTP OUTN GBP PB
XM3 SP gbp_int xmid VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
XM1 xmid GBP SN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=12
X7 VDD OUTP VDD sky130_fd_pr__res_high_po_2p85 l=10.8
XM2 SP PB bsp VDD sky130_fd_pr__pfet_01v8 w=440 l=0.25 nf=88
X9 gbp_int GBP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends blk
.subckt drv VDD VSS INP OUT
xm1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2
.ends drv
