NUKLO divide-by-two bench

* supplies and reference
* The divider has a supply source of its own, so that its current excludes the bias.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias

* LO source at 2.44 GHz, 50 ohm differential
.param fin = 2.44e9
.param plo_dbm = 3
.csparam fin = {fin}
vlop losp 0 dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10)) / 2} {fin})
vlon losn 0 dc 0 sin(0 {-sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10)) / 2} {fin})
rlop losp lop 25
rlon losn lon 25

xdut vddd 0 lop lon ckp ckn ip qp in qn ntail vcm nuklo_divider

* driver-input estimate, two driver inputs on every output net
cdrvip ip 0 30f
cdrvin in 0 30f
cdrvqp qp 0 30f
cdrvqn qn 0 30f

* symmetry kick
* The netlist is exactly symmetric, so 5 uA for 1 ns into IP at 1 ns
* chooses the start state.
.param kick_ua = 5
ikick 0 ip pulse(0 {kick_ua * 1e-6} 1n 20p 20p 1n 1)

.save v(ip) v(in) v(qp) v(qn) i(vddd)

.control
set num_threads=1

* run 24 output periods, keep the last 12
let fout = fin/2
let npp = 400
let tstep = 1/(fout*npp)
let tstop = 24/fout
echo "divider: transient, 24 output periods"
tran $&tstep $&tstop 0 $&tstep
if length(time) < 2
  echo "divider: transient failed"
  quit 1
end
linearize
let first = 12*npp
let last = 24*npp - 1
if length(time) < last + 1
  echo "divider: transient record too short"
  quit 1
end
let tw = time[first,last]
let wt = 2*pi*fout*tw
let t0 = tw[0]

* project each output pair on the divided LO
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
let diw = di[first,last]
let dqw = dq[first,last]
let zi = 2*(mean(diw*cos(wt)) - j(mean(diw*sin(wt))))
let zq = 2*(mean(dqw*cos(wt)) - j(mean(dqw*sin(wt))))

* check that the fundamental carries most of the swing
let iac = diw - mean(diw)
let qac = dqw - mean(dqw)
let ishare = mag(zi)^2/2/mean(iac*iac)
let qshare = mag(zq)^2/2/mean(qac*qac)
if mag(zi) < 0.05 | mag(zq) < 0.05 | ishare < 0.5 | qshare < 0.5
  echo "divider: no divided output at fin/2 (I share $&ishare, Q share $&qshare)"
  quit 1
end

* check every I half-period against the LO period
let x = di - 1e-6
let xa = x[first+1,last]
let xb = x[first,last-1]
let ncross = mean(((xa ge 0) & (xb lt 0)) + ((xa le 0) & (xb gt 0)))*length(xa)
if ncross < 22 | ncross > 25
  echo "divider: $&ncross I crossings in 12 output periods"
  quit 1
end
let tlo = 1/fin
let k = 1
let tprev = 0
let worst = 0
while k < ncross
  let tc = -1
  meas tran tc when x=0 cross=$&k from=$&t0 > /dev/null
  if tc < 0
    echo "divider: I crossing $&k not found"
    quit 1
  end
  if k > 1
    let dev = abs((tc - tprev)/tlo - 1)
    if dev > worst
      let worst = dev
    end
  end
  let tprev = tc
  let k = k + 1
end
if worst > 0.1
  echo "divider: an I half-period is $&worst off the LO period"
  quit 1
end

* compare I with Q
let phase_iq = ph(zi/zq)*180/pi
let quad_err = abs(phase_iq - 90)
let amp_err = abs(20*log10(mag(zi)/mag(zq)))
let swing = mag(zi)
if mag(zq) < swing
  let swing = mag(zq)
end

* supply current and output levels
let idd = -mean(i(vddd)[first,last])*1e3
let cm_i = mean((v(ip)[first,last] + v(in)[first,last])/2)
let cm_q = mean((v(qp)[first,last] + v(qn)[first,last])/2)
let ipk = mag(zi)
let qpk = mag(zq)
let worst_pct = worst*100

* print figures
echo "divider_quad_error_deg = $&quad_err"
echo "divider_amp_error_db = $&amp_err"
echo "divider_swing_v = $&swing"
echo "divider_idd_ma = $&idd"
echo "divider_phase_iq_deg = $&phase_iq"
echo "divider_i_pk_v = $&ipk"
echo "divider_q_pk_v = $&qpk"
echo "divider_i_cm_v = $&cm_i"
echo "divider_q_cm_v = $&cm_q"
echo "divider_half_period_error_pct = $&worst_pct"
.endc

.end
