NUKLO conversion bench, divide-by-two LO
.include ip/nuklo_divlo.spice

* tone frequencies, read by the post script
.param f_rf = 2.452e9
.param f_lo = 2.44e9
.param f_lo2 = 2.44e9

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF source, 100 ohm differential
.param prf_dbm = -40
.param vrf = {sqrt(8 * 100 * 1e-3 * pwr(10, prf_dbm / 10))}
vrfp rfsp 0 dc 0 sin(0 {vrf / 2} {f_rf})
vrfn rfsn 0 dc 0 sin(0 {-vrf / 2} {f_rf})
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO source at 2LO, 50 ohm differential, +3 dBm available
.param plo_dbm = 3
.param vlo = {sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10))}
vlop losp 0 dc 0 sin(0 {vlo / 2} {f_lo})
vlon losn 0 dc 0 sin(0 {-vlo / 2} {f_lo})
rlop losp lop 25
rlon losn lon 25

* IF loads
cifp ifp 0 1p
cifn ifn 0 1p

* symmetry kick
* A nominal netlist holds the divider at its balanced point, so 5 uA for 1 ns
* into IP starts it, and into IN (kick_node = 1) in its other state.
.param kick_node = 0
ikickp 0 xdut.ip pulse(0 {5e-6 * (1 - kick_node)} 1n 20p 20p 1n 1)
ikickn 0 xdut.in pulse(0 {5e-6 * kick_node} 1n 20p 20p 1n 1)

* trim code zero
xdut vdd 0 rfp rfn lop lon ifp ifn iref 0 0 0 0 0 nuklo_divlo

* Record 250 ns after 50 ns of settling: 305 LO, 613 RF and 3 IF periods.
.options reltol=1e-4
.control
set num_threads=1
save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd)
tran 10p 300n 50n 5p
linearize v(rfp) v(rfn) v(ifp) v(ifn) i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata conversion.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd)
.endc
.end
