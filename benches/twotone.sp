NUKLO two-tone bench
.include ip/nuklo.spice

* tone frequencies, read by the post script
.param f_rf1 = 2.452e9
.param f_rf2 = 2.456e9
.param f_lo = 1.22e9
.param f_lo2 = 2.44e9

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF tones, 100 ohm differential, prf_dbm available per tone
* rf_sign = -1 inverts both tones
.param prf_dbm = -35
.param rf_sign = 1
.param vrf = {rf_sign * sqrt(8 * 100 * 1e-3 * pwr(10, prf_dbm / 10))}
vrf1p rfsp rf2p dc 0 sin(0 {vrf / 2} {f_rf1})
vrf2p rf2p 0 dc 0 sin(0 {vrf / 2} {f_rf2})
vrf1n rfsn rf2n dc 0 sin(0 {-vrf / 2} {f_rf1})
vrf2n rf2n 0 dc 0 sin(0 {-vrf / 2} {f_rf2})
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

* Record 500 ns at each level after 400 ns of settling. The 2 MHz bins leave
* every odd bin empty, and the products' floors are read there. The LO nets
* behind the drivers settle slowly, and VBB, VBT and the gates follow, so the
* lead-in, the tolerances and the record are those of the divide-by-two deck,
* whose drivers are the same. The floor is set by that drift, not by reltol,
* so reltol=1e-4 runs in a third of the time of 1e-5. Each level runs a
* second time with both tones inverted in the same ngspice run, so that the
* mismatch draw is kept: the half-sum of the two 4 MHz products is their
* even-order part and the half-difference the odd-order part, such as
* 3f1-2f2 after conversion.
* A maximum step of 10 ps runs in half the time of 5 ps with the same floor,
* while 20 ps raises the floor of the 4 MHz bin by 22 dB.
.options reltol=1e-4 vntol=1e-8 abstol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfsp) v(rfsn) v(ifp) v(ifn)

* upper level, 10 dB above the lower one
tran 10p 900n 400n 10p
linearize v(rfsp) v(rfsn) v(ifp) v(ifn)
wrdata twotone_upper.txt v(rfsp) v(rfsn) v(ifp) v(ifn)

alterparam rf_sign = -1
reset
save v(rfsp) v(rfsn) v(ifp) v(ifn)
tran 10p 900n 400n 10p
linearize v(rfsp) v(rfsn) v(ifp) v(ifn)
wrdata twotone_upper_inverted.txt v(rfsp) v(rfsn) v(ifp) v(ifn)

* lower level
alterparam prf_dbm = -45
alterparam rf_sign = 1
reset
save v(rfsp) v(rfsn) v(ifp) v(ifn)
tran 10p 900n 400n 10p
linearize v(rfsp) v(rfsn) v(ifp) v(ifn)
wrdata twotone_lower.txt v(rfsp) v(rfsn) v(ifp) v(ifn)

alterparam rf_sign = -1
reset
save v(rfsp) v(rfsn) v(ifp) v(ifn)
tran 10p 900n 400n 10p
linearize v(rfsp) v(rfsn) v(ifp) v(ifn)
wrdata twotone_lower_inverted.txt v(rfsp) v(rfsn) v(ifp) v(ifn)
.endc
.end
