NUKLO 2LO leakage bench, divide-by-two LO
.include ip/nuklo_divlo.spice

* LO frequencies, read by the post script
.param f_lo = 2.44e9
.param f_lo2 = 2.44e9

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF source halves, terminated and silent
vrfp rfsp 0 dc 0
vrfn rfsn 0 dc 0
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

* estimated coupling of LOP and LON to RFP and RFN
* The floor plan gives 0.3 fF for each of the four. For the budget sweep,
* c_near is LOP to RFP and LON to RFN, c_far the crossed pairs, and c_skew
* adds to both capacitances of LOP and takes from both of LON.
.param c_near = 0.3e-15
.param c_far = 0.3e-15
.param c_skew = 0

* symmetry kick
* A nominal netlist holds the divider at its balanced point, so 5 uA for 1 ns
* into IP starts it. With mismatch the kick only picks the same state.
ikick 0 xdut.ip pulse(0 5u 1n 20p 20p 1n 1)

* trim code zero
xdut vdd 0 rfp rfn lop lon ifp ifn iref 0 0 0 0 0 nuklo_divlo
+ c_lop_rfp={c_near + c_skew / 2} c_lon_rfn={c_near - c_skew / 2}
+ c_lop_rfn={c_skew / 2 + c_far} c_lon_rfp={c_far - c_skew / 2}

* Record 50 LO periods in 4096 steps after 100 ns of settling, so 2LO is bin
* 100. The step is written out in full because the span must hold exactly
* 4096 of them. A maximum step of 10 ps instead of 5 ps moved the isolation
* by 0.05 dB and the offset by under 3% (seed 5 at ss_cold) at three
* quarters of the CPU time.
.options reltol=1e-4
.control
set num_threads=1
save v(rfp) v(rfn) v(rfsp) v(rfsn) v(losp) v(losn) v(ifp) v(ifn)
tran 10.00576332p 140.98360656n 100n 10p
linearize v(rfp) v(rfn) v(rfsp) v(rfsn) v(losp) v(losn) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata leakage.txt v(rfp) v(rfn) v(rfsp) v(rfsn) v(losp) v(losn) v(ifp) v(ifn)
.endc
.end
