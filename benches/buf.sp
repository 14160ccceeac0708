NUKLO IF follower bench

* supply and sink reference, one mirror unit at 50 uA
vdd vdd 0 {vdd}
iref vdd nsink 50u
XMREF nsink nsink 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16

* core outputs at their DC level with a 12 MHz differential tone
.param vout = {vdd - 0.55}
voutp outp 0 dc {vout} sin({vout} 10m 12e6)
voutn outn 0 dc {vout} sin({vout} -10m 12e6)

cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd 0 outp outn ifp ifn nsink nuklo_buf

.control
set num_threads=1
save v(outp) v(outn) v(ifp) v(ifn) i(vdd)
op
let if_dc = v(ifp)
let idd_ua = -i(vdd) * 1e6
echo "buf_if_dc_v = $&if_dc"
echo "buf_idd_ua = $&idd_ua"
tran 0.5n 500n 0 0.5n
fourier 12e6 v(ifp)
meas tran a_if pp v(ifp) from=250n to=500n
meas tran a_out pp v(outp) from=250n to=500n
let gain_db = 20 * log10(a_if / a_out)
echo "buf_gain_db = $&gain_db"
.endc
.end
