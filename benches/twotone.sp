NUKLO two-tone bench
.include ip/nuklo.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF tones, 100 ohm differential, prf_dbm available per tone
.param prf_dbm = -35
.param vrf = {sqrt(8 * 100 * 1e-3 * pwr(10, prf_dbm / 10))}
vrf1p rfsp rf2p dc 0 sin(0 {vrf / 2} 2.452e9)
vrf2p rf2p 0 dc 0 sin(0 {vrf / 2} 2.456e9)
vrf1n rfsn rf2n dc 0 sin(0 {-vrf / 2} 2.452e9)
vrf2n rf2n 0 dc 0 sin(0 {-vrf / 2} 2.456e9)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO source, 50 ohm differential, +3 dBm available
.param plo_dbm = 3
.param vlo = {sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10))}
vlop losp 0 dc 0 sin(0 {vlo / 2} 1.22e9)
vlon losn 0 dc 0 sin(0 {-vlo / 2} 1.22e9)
rlop losp lop 25
rlon losn lon 25

* IF loads
cifp ifp 0 1p
cifn ifn 0 1p

* trim code zero
xdut vdd 0 rfp rfn lop lon ifp ifn iref 0 0 0 0 0 nuklo

* Record 500 ns at each level after 150 ns of settling. The 2 MHz bins leave
* every odd bin empty, and the products' floors are read there. The RF input
* coupling settles with 7 ns and the switch gate levels within 60 ns.
* Tight tolerances keep the floor of the 4 MHz bin under the IM2 of a +45 dBm
* IIP2. IIP3 comes from the upper pair of levels. A fifth-order product also
* lands on 4 MHz, so IIP2 steps down a pair where IM2 misses its 2:1 slope.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfsp) v(rfsn) v(ifp) v(ifn)

* upper, middle and lower levels, 10 dB apart
tran 10p 650n 150n 5p
linearize v(rfsp) v(rfsn) v(ifp) v(ifn)
wrdata twotone_upper.txt v(rfsp) v(rfsn) v(ifp) v(ifn)

alterparam prf_dbm = -45
reset
save v(rfsp) v(rfsn) v(ifp) v(ifn)
tran 10p 650n 150n 5p
linearize v(rfsp) v(rfsn) v(ifp) v(ifn)
wrdata twotone_middle.txt v(rfsp) v(rfsn) v(ifp) v(ifn)

alterparam prf_dbm = -55
reset
save v(rfsp) v(rfsn) v(ifp) v(ifn)
tran 10p 650n 150n 5p
linearize v(rfsp) v(rfsn) v(ifp) v(ifn)
wrdata twotone_lower.txt v(rfsp) v(rfsn) v(ifp) v(ifn)
.endc
.end
