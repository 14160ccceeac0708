NUKLO settling bench
.include ip/nuklo.spice

* tone frequencies, read by the post script
.param f_rf1 = 2.452e9
.param f_rf2 = 2.456e9
.param f_lo = 1.22e9
.param f_lo2 = 2.44e9

* supply and reference ramp
* VDD and the 50 uA reference rise from zero in 10 ns, with the LO and both
* RF tones running from t = 0.
.param ramp_ns = 10
vdd vdd 0 pwl(0 0 {ramp_ns * 1e-9} {vdd})
iref vdd iref pwl(0 0 {ramp_ns * 1e-9} 50u)

* RF tones at the two-tone bench's upper level, 100 ohm differential
.param prf_dbm = -35
.param vrf = {sqrt(8 * 100 * 1e-3 * pwr(10, prf_dbm / 10))}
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

* Record from t = 0 at the two-tone bench's tolerances. The post script
* slides 250 ns windows over it and needs 100 ns of windows after the
* settling time, so the record ends 350 ns after the slowest corner settles
* (490 ns at ss_hot).
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ifp) v(ifn) v(xdut.loip) v(xdut.loqp) v(xdut.loin) v(xdut.loqn) v(xdut.vbb) v(xdut.vbt) v(xdut.vcm)

* run from the ramp
tran 10p 850n 0 10p
linearize v(ifp) v(ifn) v(xdut.loip) v(xdut.loqp) v(xdut.loin) v(xdut.loqn) v(xdut.vbb) v(xdut.vbt) v(xdut.vcm)
wrdata settle.txt v(ifp) v(ifn) v(xdut.loip) v(xdut.loqp) v(xdut.loin) v(xdut.loqn) v(xdut.vbb) v(xdut.vbt) v(xdut.vcm)
.endc
.end
