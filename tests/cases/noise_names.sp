NUKLO test deck: the names that ngspice gives the .noise of a transistor and a kit resistor
* The test puts the kit's library path in place of {lib}. rrfp is named as the
* model's RF source half, so that the model counts it as the source.
.lib {lib} tt
vdd vdd 0 1.8
vrf src 0 dc 0.8 ac 1
rrfp src g 50
xm1 out g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr1 vdd out 0 sky130_fd_pr__res_high_po_0p35 l=3
.control
set num_threads=1
set filetype=ascii
noise v(out) vrf lin 1 2.452e9 2.452e9 1
write noise.raw all
.endc
.end
