NUKLO LO swing and core current bench
.include ip/nuklo.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF source halves, terminated and silent
vrfp rfsp 0 dc 0
vrfn rfsn 0 dc 0
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO source, 50 ohm differential, +3 dBm available
.param vlo = {sqrt(8 * 50 * 1e-3 * pwr(10, 3 / 10))}
vlop losp 0 dc 0 sin(0 {vlo / 2} 1.22e9)
vlon losn 0 dc 0 sin(0 {-vlo / 2} 1.22e9)
rlop losp lop 25
rlon losn lon 25

cifp ifp 0 1p
cifn ifn 0 1p
* trim code zero
xdut vdd 0 rfp rfn lop lon ifp ifn iref 0 0 0 0 0 nuklo

* Device probes need the schematic's names: run with --schematic.
.control
set num_threads=1
save v(xdut.xmix.xmain.gbp) v(xdut.xmix.xmain.gbn) v(xdut.xmix.xmain.gtp) v(xdut.xmix.xmain.gtn)
+ v(xdut.xmix.xcomp.gbp) v(xdut.xmix.xcomp.gbn) v(xdut.xmix.xcomp.gtp) v(xdut.xmix.xcomp.gtn)
+ @m.xdut.xmix.xmain.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmix.xmain.xmt2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmix.xmain.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmix.xmain.xmt4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmix.xcomp.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmix.xcomp.xmt2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmix.xcomp.xmt3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmix.xcomp.xmt4.msky130_fd_pr__nfet_01v8[id]
tran 5p 60n 0 5p

* peak differential LO at each switch pair over the last ten LO periods
let first = 60n - 10 / 1.22e9
let main_bot = v(xdut.xmix.xmain.gbp) - v(xdut.xmix.xmain.gbn)
let main_top = v(xdut.xmix.xmain.gtp) - v(xdut.xmix.xmain.gtn)
let comp_bot = v(xdut.xmix.xcomp.gbp) - v(xdut.xmix.xcomp.gbn)
let comp_top = v(xdut.xmix.xcomp.gtp) - v(xdut.xmix.xcomp.gtn)
meas tran main_bot_max max main_bot from=$&first to=60n
meas tran main_bot_min min main_bot from=$&first to=60n
meas tran main_top_max max main_top from=$&first to=60n
meas tran main_top_min min main_top from=$&first to=60n
meas tran comp_bot_max max comp_bot from=$&first to=60n
meas tran comp_bot_min min comp_bot from=$&first to=60n
meas tran comp_top_max max comp_top from=$&first to=60n
meas tran comp_top_min min comp_top from=$&first to=60n

* each core's current through its top quad
let main_i = @m.xdut.xmix.xmain.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmix.xmain.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmix.xmain.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmix.xmain.xmt4.msky130_fd_pr__nfet_01v8[id]
let comp_i = @m.xdut.xmix.xcomp.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmix.xcomp.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmix.xcomp.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmix.xcomp.xmt4.msky130_fd_pr__nfet_01v8[id]
meas tran main_core_a avg main_i from=$&first to=60n
meas tran comp_core_a avg comp_i from=$&first to=60n

let main_bottom_lo_pk_v = (main_bot_max - main_bot_min) / 2
let main_top_lo_pk_v = (main_top_max - main_top_min) / 2
let comp_bottom_lo_pk_v = (comp_bot_max - comp_bot_min) / 2
let comp_top_lo_pk_v = (comp_top_max - comp_top_min) / 2
let main_core_ma = main_core_a * 1000
let comp_core_ma = comp_core_a * 1000
echo "main_bottom_lo_pk_v = $&main_bottom_lo_pk_v"
echo "main_top_lo_pk_v = $&main_top_lo_pk_v"
echo "comp_bottom_lo_pk_v = $&comp_bottom_lo_pk_v"
echo "comp_top_lo_pk_v = $&comp_top_lo_pk_v"
echo "main_core_ma = $&main_core_ma"
echo "comp_core_ma = $&comp_core_ma"
.endc
.end
