NUKLO 2LO leakage bench
.include ip/nuklo.spice

* LO frequencies, read by the post script
.param f_lo = 1.22e9
.param f_lo2 = 2.44e9

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF source halves, terminated and silent
vrfp rfsp 0 dc 0
vrfn rfsn 0 dc 0
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO source, 50 ohm differential, +3 dBm available
.param plo_dbm = 3
.param vlo = {sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10))}
vlop losp 0 dc 0 sin(0 {vlo / 2} {f_lo})
vlon losn 0 dc 0 sin(0 {-vlo / 2} {f_lo})
rlop losp lop 25
rlon losn lon 25

* IF loads
cifp ifp 0 1p
cifn ifn 0 1p

* trim code zero
xdut vdd 0 rfp rfn lop lon ifp ifn iref 0 0 0 0 0 nuklo

* Record 50 LO periods in 4096 steps after 100 ns of settling, so 2LO is bin
* 100. The step is written out in full because the span must hold exactly
* 4096 of them.
.options reltol=1e-4
.control
set num_threads=1
save v(rfp) v(rfn) v(rfsp) v(rfsn) v(losp) v(losn) v(ifp) v(ifn)
tran 10.00576332p 140.98360656n 100n 5p
linearize v(rfp) v(rfn) v(rfsp) v(rfsn) v(losp) v(losn) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata leakage.txt v(rfp) v(rfn) v(rfsp) v(rfsn) v(losp) v(losn) v(ifp) v(ifn)
.endc
.end
