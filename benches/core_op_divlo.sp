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

* Read the levels over ten LO periods from 300 ns, and once more from 200 ns
* to show the drift. The LO nets behind the drivers' series capacitors are
* biased through about 30 kohm and settle for over 100 ns at ss_hot, and the
* switch gate levels follow. The nets inside the drawn block carry the
* extracted names (xmain_midp), so run it on the extracted core.
.control
set num_threads=1
save xdut.sp xdut.sn xdut.outp xdut.outn xdut.vbb xdut.vbt vsup#branch
+ xdut.xmix.xmain_midp xdut.xmix.xmain_midn xdut.xmix.xcomp_midp xdut.xmix.xcomp_midn
+ xdut.xmix.xgm_tailp xdut.xmix.xgm_tailn
tran 10p 308.2n 0 10p
if length(time) < 2
  echo "core_op: transient failed"
  quit 1
end
* average levels
meas tran sp avg v(xdut.sp) from=300n to=308.2n
meas tran sn avg v(xdut.sn) from=300n to=308.2n
meas tran mid_main avg v(xdut.xmix.xmain_midp) from=300n to=308.2n
meas tran mid_comp avg v(xdut.xmix.xcomp_midp) from=300n to=308.2n
meas tran outp avg v(xdut.outp) from=300n to=308.2n
meas tran vbb avg v(xdut.vbb) from=300n to=308.2n
meas tran vbt avg v(xdut.vbt) from=300n to=308.2n
let pairvds = v(xdut.sp) - v(xdut.xmix.xgm_tailp)
meas tran pair_vds_min min pairvds from=300n to=308.2n
let lidd = -1000*i(vsup)
meas tran idd_ma avg lidd from=300n to=308.2n

* lowest Vds of any top or bottom switch of each core
* The lower of two nets is (a + b - |a - b|)/2 and the higher (a + b + |a - b|)/2.
let outlow = (v(xdut.outp) + v(xdut.outn) - abs(v(xdut.outp) - v(xdut.outn)))/2
let shigh = (v(xdut.sp) + v(xdut.sn) + abs(v(xdut.sp) - v(xdut.sn)))/2
let midhigh = (v(xdut.xmix.xmain_midp) + v(xdut.xmix.xmain_midn) + abs(v(xdut.xmix.xmain_midp) - v(xdut.xmix.xmain_midn)))/2
let midlow = (v(xdut.xmix.xmain_midp) + v(xdut.xmix.xmain_midn) - abs(v(xdut.xmix.xmain_midp) - v(xdut.xmix.xmain_midn)))/2
let topvds_main = outlow - midhigh
let botvds_main = midlow - shigh
meas tran top_vds_min_main min topvds_main from=300n to=308.2n
meas tran bottom_vds_min_main min botvds_main from=300n to=308.2n
meas tran top_vds_200ns_main min topvds_main from=200n to=208.2n
meas tran bottom_vds_200ns_main min botvds_main from=200n to=208.2n
let midhigh = (v(xdut.xmix.xcomp_midp) + v(xdut.xmix.xcomp_midn) + abs(v(xdut.xmix.xcomp_midp) - v(xdut.xmix.xcomp_midn)))/2
let midlow = (v(xdut.xmix.xcomp_midp) + v(xdut.xmix.xcomp_midn) - abs(v(xdut.xmix.xcomp_midp) - v(xdut.xmix.xcomp_midn)))/2
let topvds_comp = outlow - midhigh
let botvds_comp = midlow - shigh
meas tran top_vds_min_comp min topvds_comp from=300n to=308.2n
meas tran bottom_vds_min_comp min botvds_comp from=300n to=308.2n
meas tran top_vds_200ns_comp min topvds_comp from=200n to=208.2n
meas tran bottom_vds_200ns_comp min botvds_comp from=200n to=208.2n
.endc
.end
