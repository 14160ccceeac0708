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
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias
xmix vdd 0 rfp rfn sp sn outp outn loip loqp loin loqn vbb vbt ntail vcm pbleed nuklo_mixer
xbuf vdd 0 outp outn ifp ifn nsink nuklo_buf
xtrim vdd 0 ntail vcm sp sn 0 0 0 0 0 nuklo_trim
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
save vdd vbt vbb vcm ntail pbleed nsink sp sn outp outn xmix.xgm.tailp xmix.xgm.tailn
+ xmix.xmain.midp xmix.xmain.midn xmix.xcomp.midp xmix.xcomp.midn xmix.xmain.gbp xmix.xmain.gbn xmix.xmain.gtp xmix.xmain.gtn
+ xbias.prep xbias.refx xbias.brefx
+ @m.xmix.xgm.xmtailp.msky130_fd_pr__nfet_01v8[id] @m.xmix.xload.xmbp.msky130_fd_pr__pfet_01v8[id]
+ @m.xmix.xmain.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xmix.xmain.xmt1.msky130_fd_pr__nfet_01v8[id]
+ @m.xmix.xmain.xmt2.msky130_fd_pr__nfet_01v8[id] @m.xmix.xmain.xmt3.msky130_fd_pr__nfet_01v8[id]
+ @m.xmix.xmain.xmt4.msky130_fd_pr__nfet_01v8[id] @m.xmix.xcomp.xmt1.msky130_fd_pr__nfet_01v8[id]
+ @m.xmix.xcomp.xmt2.msky130_fd_pr__nfet_01v8[id] @m.xmix.xcomp.xmt3.msky130_fd_pr__nfet_01v8[id]
+ @m.xmix.xcomp.xmt4.msky130_fd_pr__nfet_01v8[id] vsup#branch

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
let lsd = v(xmix.xmain.midp)
echo "midp_main = $&lsd"
let lsd = v(xmix.xmain.midn)
echo "midn_main = $&lsd"
let lsd = v(xmix.xcomp.midp)
echo "midp_comp = $&lsd"
let lsd = v(xmix.xcomp.midn)
echo "midn_comp = $&lsd"
let lsd = v(outp)
echo "outp = $&lsd"
let lsd = v(outn)
echo "outn = $&lsd"
let lsd = v(xmix.xgm.tailp)
echo "tailp = $&lsd"
let lsd = v(xbias.refx)
echo "refx = $&lsd"
let lsd = v(xbias.brefx)
echo "brefx = $&lsd"
let lsd = v(xmix.xgm.tailn)
echo "tailn = $&lsd"
let lsd = -1000*i(vsup)
echo "idd_ma = $&lsd"
let lsd = 1000*@m.xmix.xgm.xmtailp.msky130_fd_pr__nfet_01v8[id]
echo "tail_half_ma = $&lsd"
let lsd = 1000*abs(@m.xmix.xload.xmbp.msky130_fd_pr__pfet_01v8[id])
echo "bleed_ma = $&lsd"

* switch saturation margin at the idle point
let lsd = @m.xmix.xmain.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmain.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mb1 = $&lsd"
let lsd = @m.xmix.xmain.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmain.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mb2 = $&lsd"
let lsd = @m.xmix.xmain.xmb3.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmain.xmb3.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mb3 = $&lsd"
let lsd = @m.xmix.xmain.xmb4.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmain.xmb4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mb4 = $&lsd"
let lsd = @m.xmix.xmain.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmain.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mt1 = $&lsd"
let lsd = @m.xmix.xmain.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmain.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mt2 = $&lsd"
let lsd = @m.xmix.xmain.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmain.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mt3 = $&lsd"
let lsd = @m.xmix.xmain.xmt4.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmain.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_main_mt4 = $&lsd"
let lsd = @m.xmix.xcomp.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcomp.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mb1 = $&lsd"
let lsd = @m.xmix.xcomp.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcomp.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mb2 = $&lsd"
let lsd = @m.xmix.xcomp.xmb3.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcomp.xmb3.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mb3 = $&lsd"
let lsd = @m.xmix.xcomp.xmb4.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcomp.xmb4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mb4 = $&lsd"
let lsd = @m.xmix.xcomp.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcomp.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mt1 = $&lsd"
let lsd = @m.xmix.xcomp.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcomp.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mt2 = $&lsd"
let lsd = @m.xmix.xcomp.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcomp.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mt3 = $&lsd"
let lsd = @m.xmix.xcomp.xmt4.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcomp.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_comp_mt4 = $&lsd"

* LO running
tran 5p 30n 0 10p
meas tran sp_lo avg v(sp) from=21.8n to=30n
meas tran sn_lo avg v(sn) from=21.8n to=30n
meas tran midp_main_lo avg v(xmix.xmain.midp) from=21.8n to=30n
meas tran midn_main_lo avg v(xmix.xmain.midn) from=21.8n to=30n
meas tran midp_comp_lo avg v(xmix.xcomp.midp) from=21.8n to=30n
meas tran midn_comp_lo avg v(xmix.xcomp.midn) from=21.8n to=30n
meas tran outp_lo avg v(outp) from=21.8n to=30n
meas tran outn_lo avg v(outn) from=21.8n to=30n
meas tran tailp_lo avg v(xmix.xgm.tailp) from=21.8n to=30n
meas tran vbt_lo avg v(vbt) from=21.8n to=30n
meas tran vbb_lo avg v(vbb) from=21.8n to=30n
let lidd = -1000*i(vsup)
meas tran idd_lo_ma avg lidd from=21.8n to=30n
let lmain = 1000*(@m.xmix.xmain.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xmix.xmain.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xmix.xmain.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xmix.xmain.xmt4.msky130_fd_pr__nfet_01v8[id])
let lcomp = 1000*(@m.xmix.xcomp.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xmix.xcomp.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xmix.xcomp.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xmix.xcomp.xmt4.msky130_fd_pr__nfet_01v8[id])
meas tran core_main_ma avg lmain from=21.8n to=30n
meas tran core_comp_ma avg lcomp from=21.8n to=30n
let lbot = v(xmix.xmain.gbp) - v(xmix.xmain.gbn)
let ltop = v(xmix.xmain.gtp) - v(xmix.xmain.gtn)
meas tran lo_bot_pp pp lbot from=21.8n to=30n
meas tran lo_top_pp pp ltop from=21.8n to=30n
let lbotid = 1000*@m.xmix.xmain.xmb1.msky130_fd_pr__nfet_01v8[id]
let ltopid = 1000*@m.xmix.xmain.xmt1.msky130_fd_pr__nfet_01v8[id]
meas tran bottom_peak_ma max lbotid from=21.8n to=30n
meas tran top_peak_ma max ltopid from=21.8n to=30n
.endc

.end
