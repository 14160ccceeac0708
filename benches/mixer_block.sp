NUKLO drawn mixer block with exact quadrature LO
.include ip/nuklo_bias.spice
.include ip/nuklo_buf.spice

* tone frequencies, read by the post script
.param f_rf = 2.452e9
.param f_lo = 1.22e9
.param f_lo2 = 2.44e9

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF tone, 100 ohm differential, -40 dBm available
.param prf_dbm = -40
.param vrf = {sqrt(8 * 100 * 1e-3 * pwr(10, prf_dbm / 10))}
vrfp rfsp 0 dc 0 sin(0 {vrf / 2} {f_rf})
vrfn rfsn 0 dc 0 sin(0 {-vrf / 2} {f_rf})
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO phases in exact quadrature behind 300 ohm
* The source stands in for the polyphase output, so the block is judged
* without the filter's quadrature error.
vloip loips 0 dc 0 sin(0 0.55 {f_lo} 0 0 0)
vloqp loqps 0 dc 0 sin(0 0.55 {f_lo} 0 0 -90)
vloin loins 0 dc 0 sin(0 0.55 {f_lo} 0 0 180)
vloqn loqns 0 dc 0 sin(0 0.55 {f_lo} 0 0 90)
rloip loips loip 300
rloqp loqps loqp 300
rloin loins loin 300
rloqn loqns loqn 300

* bias and followers as in the top cell
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias
xdut vdd 0 rfp rfn sp sn outp outn loip loqp loin loqn vbb vbt ntail vcm pbleed nuklo_mixer
xbuf vdd 0 outp outn ifp ifn nsink nuklo_buf
cifp ifp 0 1p
cifn ifn 0 1p

* Record 250 ns after 50 ns of settling, as the conversion bench does.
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
