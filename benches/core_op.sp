* NUKLO core operating point

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 50u

* RF source, terminated without signal
vrf rfc 0 0
rrfp rfc rfp 50
rrfn rfc rfn 50

* LO phases, 0.25 V peak open circuit behind 300 ohm
vloip loip_s 0 sin(0 0.25 1.22g 0 0 0)
vloqp loqp_s 0 sin(0 0.25 1.22g 0 0 -90)
vloin loin_s 0 sin(0 0.25 1.22g 0 0 180)
vloqn loqn_s 0 sin(0 0.25 1.22g 0 0 90)
rloip loip_s loip 300
rloqp loqp_s loqp 300
rloin loin_s loin 300
rloqn loqn_s loqn 300

* mixer blocks as in the top cell
* Zero-volt sources sit in each core's output leads to read its current.
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias
xgm 0 rfp rfn sp sn ntail vcm nuklo_gm
xload vdd outp outn sp sn pbleed nuklo_load
xmain sp sn outp_main outn_main loip loin loqp loqn vbb vbt 0 nuklo_core
xcomp sp sn outp_comp outn_comp loqp loqn loip loin vbb vbt 0 nuklo_core
vmainp outp outp_main 0
vmainn outn outn_main 0
vcompp outp outp_comp 0
vcompn outn outn_comp 0
xbuf vdd 0 outp outn ifp ifn nsink nuklo_buf
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
save vdd vbt vbb vcm ntail pbleed nsink sp sn outp outn xgm.tailp xgm.tailn
+ xmain.midp xmain.midn xcomp.midp xcomp.midn xmain.gbp xmain.gbn xmain.gtp xmain.gtn
+ xbias.prep
+ @m.xgm.xmtailp.msky130_fd_pr__nfet_01v8[id] @m.xload.xmbp.msky130_fd_pr__pfet_01v8[id]
+ @m.xmain.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xmain.xmt1.msky130_fd_pr__nfet_01v8[id]
+ vsup#branch vmainp#branch vmainn#branch vcompp#branch vcompn#branch

* idle operating point
op
let lvbt = v(vbt)
let lvbb = v(vbb)
let lvcm = v(vcm)
echo "vbt = $&lvbt"
echo "vbb = $&lvbb"
echo "vcm = $&lvcm"
let lsd = v(vdd) - v(vbt)
echo "replica_vsd_vbt = $&lsd"
let lsd = v(vdd) - v(vbb)
echo "replica_vsd_vbb = $&lsd"
let lsd = v(vdd) - v(vcm)
echo "replica_vsd_vcm = $&lsd"
let lsd = v(vdd) - v(xbias.prep)
echo "replica_vsd_prep = $&lsd"
let lsd = v(pbleed)
echo "pbleed = $&lsd"
let lsd = v(ntail)
echo "ntail = $&lsd"
let lsd = v(sp)
echo "sp = $&lsd"
let lsd = v(sn)
echo "sn = $&lsd"
let lsd = v(xmain.midp)
echo "midp_main = $&lsd"
let lsd = v(xmain.midn)
echo "midn_main = $&lsd"
let lsd = v(xcomp.midp)
echo "midp_comp = $&lsd"
let lsd = v(xcomp.midn)
echo "midn_comp = $&lsd"
let lsd = v(outp)
echo "outp = $&lsd"
let lsd = v(outn)
echo "outn = $&lsd"
let lsd = v(xgm.tailp)
echo "tailp = $&lsd"
let lsd = v(xgm.tailn)
echo "tailn = $&lsd"
let lsd = -1000*i(vsup)
echo "idd_ma = $&lsd"
let lsd = 1000*@m.xgm.xmtailp.msky130_fd_pr__nfet_01v8[id]
echo "tail_half_ma = $&lsd"
let lsd = 1000*abs(@m.xload.xmbp.msky130_fd_pr__pfet_01v8[id])
echo "bleed_ma = $&lsd"

* switch saturation margin at the idle point
let lsd = @m.xmain.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mb1 = $&lsd"
let lsd = @m.xmain.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mb2 = $&lsd"
let lsd = @m.xmain.xmb3.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xmb3.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mb3 = $&lsd"
let lsd = @m.xmain.xmb4.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xmb4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mb4 = $&lsd"
let lsd = @m.xmain.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mt1 = $&lsd"
let lsd = @m.xmain.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mt2 = $&lsd"
let lsd = @m.xmain.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mt3 = $&lsd"
let lsd = @m.xmain.xmt4.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mt4 = $&lsd"
let lsd = @m.xcomp.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mb1 = $&lsd"
let lsd = @m.xcomp.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mb2 = $&lsd"
let lsd = @m.xcomp.xmb3.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xmb3.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mb3 = $&lsd"
let lsd = @m.xcomp.xmb4.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xmb4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mb4 = $&lsd"
let lsd = @m.xcomp.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mt1 = $&lsd"
let lsd = @m.xcomp.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mt2 = $&lsd"
let lsd = @m.xcomp.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mt3 = $&lsd"
let lsd = @m.xcomp.xmt4.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mt4 = $&lsd"

* LO running
tran 5p 30n 0 10p
meas tran sp_lo avg v(sp) from=21.8n to=30n
meas tran sn_lo avg v(sn) from=21.8n to=30n
meas tran midp_main_lo avg v(xmain.midp) from=21.8n to=30n
meas tran midn_main_lo avg v(xmain.midn) from=21.8n to=30n
meas tran midp_comp_lo avg v(xcomp.midp) from=21.8n to=30n
meas tran midn_comp_lo avg v(xcomp.midn) from=21.8n to=30n
meas tran outp_lo avg v(outp) from=21.8n to=30n
meas tran outn_lo avg v(outn) from=21.8n to=30n
meas tran tailp_lo avg v(xgm.tailp) from=21.8n to=30n
meas tran vbt_lo avg v(vbt) from=21.8n to=30n
meas tran vbb_lo avg v(vbb) from=21.8n to=30n
let lidd = -1000*i(vsup)
meas tran idd_lo_ma avg lidd from=21.8n to=30n
let lmain = 1000*(i(vmainp) + i(vmainn))
let lcomp = 1000*(i(vcompp) + i(vcompn))
meas tran core_main_ma avg lmain from=21.8n to=30n
meas tran core_comp_ma avg lcomp from=21.8n to=30n
let lbot = v(xmain.gbp) - v(xmain.gbn)
let ltop = v(xmain.gtp) - v(xmain.gtn)
meas tran lo_bot_pp pp lbot from=21.8n to=30n
meas tran lo_top_pp pp ltop from=21.8n to=30n
let lbotid = 1000*@m.xmain.xmb1.msky130_fd_pr__nfet_01v8[id]
let ltopid = 1000*@m.xmain.xmt1.msky130_fd_pr__nfet_01v8[id]
meas tran bottom_peak_ma max lbotid from=21.8n to=30n
meas tran top_peak_ma max ltopid from=21.8n to=30n
.endc

.end
