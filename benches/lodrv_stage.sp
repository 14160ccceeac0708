NUKLO LO driver first stage, small-signal gain

.param flo = 1.22e9
.csparam flo = {flo}

* supplies and reference
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 50u

* RF source, terminated without signal
vrf rfc 0 0
rrfp rfc rfp 50
rrfn rfc rfn 50

* divider stand-in at its DC level, 1 V differential AC on the I pair
vsip sip 0 dc 1.2 ac 0.5
vsqp sqp 0 dc 1.2
vsin sin 0 dc 1.2 ac 0.5 180
vsqn sqn 0 dc 1.2
rsip sip ip 1k
rsqp sqp qp 1k
rsin sin in 1k
rsqn sqn qn 1k

* four drivers and the block, as in the lodrv testbench
xdip vddlo 0 ip in loip ntail vcm nuklo_lodrv
xdqp vddlo 0 qp qn loqp ntail vcm nuklo_lodrv
xdin vddlo 0 in ip loin ntail vcm nuklo_lodrv
xdqn vddlo 0 qn qp loqn ntail vcm nuklo_lodrv
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias lbb=21.5 lbt=37.5
xmix vdd 0 rfp rfn sp sn outp outn loip loqp loin loqn vbb vbt ntail vcm pbleed nuklo_mixer
xbuf vdd 0 outp outn ifp ifn nsink nuklo_buf
xtrim vdd 0 ntail vcm sp sn 0 0 0 0 0 nuklo_trim
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1

* operating point, checked before it is used
op
let tail_v = v(xdip.tail)
let load_drop_v = v(vddlo) - v(xdip.d1)
let ntail_v = v(ntail)
echo "lodrv_stage_tail_v = $&tail_v"
echo "lodrv_stage_load_drop_v = $&load_drop_v"
if tail_v < 0.1 | load_drop_v < 0.2 | ntail_v < 0.3
  echo "lodrv_stage: operating point off (tail $&tail_v V, load drop $&load_drop_v V)"
  quit 1
end

* first stage, differential out over differential in at the pins
ac dec 20 1e8 1e10
let gain = (v(xdip.d2) - v(xdip.d1)) / (v(ip) - v(in))
let gain_se = v(xdip.x1) / (v(ip) - v(in))
let gain_db = db(gain)
let gain_se_db = db(gain_se)
let lodrv_stage_gain_db = -1e30
let lodrv_stage_x1_gain_db = -1e30
meas ac lodrv_stage_gain_db find gain_db at=$&flo
meas ac lodrv_stage_x1_gain_db find gain_se_db at=$&flo
if lodrv_stage_gain_db < -1e29 | lodrv_stage_x1_gain_db < -1e29
  echo "lodrv_stage: gain at the LO not measured"
  quit 1
end
let lodrv_stage_bw_hz = -1e30
let g3 = vecmax(gain_db) - 3
meas ac lodrv_stage_bw_hz when gain_db=$&g3 fall=last
if lodrv_stage_bw_hz < -1e29
  echo "lodrv_stage: bandwidth not measured"
  quit 1
end
echo "lodrv_stage_gain_db = $&lodrv_stage_gain_db"
echo "lodrv_stage_x1_gain_db = $&lodrv_stage_x1_gain_db"
echo "lodrv_stage_bw_hz = $&lodrv_stage_bw_hz"
.endc

.end
