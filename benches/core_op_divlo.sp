NUKLO core levels under the divide-by-two LO
.include ip/nuklo_divlo.spice

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 50u

* RF source, terminated without signal
rrfp rfp 0 50
rrfn rfn 0 50

* LO source at 2LO, 50 ohm differential, +3 dBm available
.param vlo = {sqrt(8 * 50 * 1e-3 * pwr(10, 3 / 10))}
vlop losp 0 dc 0 sin(0 {vlo / 2} 2.44e9)
vlon losn 0 dc 0 sin(0 {-vlo / 2} 2.44e9)
rlop losp lop 25
rlon losn lon 25
cifp ifp 0 1p
cifn ifn 0 1p

* symmetry kick
ikick 0 xdut.ip pulse(0 5u 1n 20p 20p 1n 1)

* trim code zero
xdut vdd 0 rfp rfn lop lon ifp ifn iref 0 0 0 0 0 nuklo_divlo

* Read the levels over ten LO periods after 30 ns. The nets inside the drawn
* block carry the extracted names (xmain_midp), so run it on the extracted core.
.control
set num_threads=1
save xdut.sp xdut.outp xdut.xmix.xmain_midp xdut.xmix.xmain_midn xdut.vbb xdut.vbt vsup#branch
tran 5p 38.2n 0 10p
meas tran sp avg v(xdut.sp) from=30n to=38.2n
meas tran midp avg v(xdut.xmix.xmain_midp) from=30n to=38.2n
meas tran outp avg v(xdut.outp) from=30n to=38.2n
meas tran vbb avg v(xdut.vbb) from=30n to=38.2n
meas tran vbt avg v(xdut.vbt) from=30n to=38.2n
let topvds = v(xdut.outp) - v(xdut.xmix.xmain_midp)
meas tran top_vds_min min topvds from=30n to=38.2n
let botvds = v(xdut.xmix.xmain_midp) - v(xdut.sp)
meas tran bottom_vds_min min botvds from=30n to=38.2n
let lidd = -1000*i(vsup)
meas tran idd_ma avg lidd from=30n to=38.2n
.endc
.end
