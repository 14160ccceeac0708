* core operating point
vsup vdd 0 {vdd}
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vg g 0 0.9
vd vdd d 0
.control
set num_threads=1
op
print i(vd)
.endc
.end
