NUKLO polyphase testbench
.include ip/nuklo.spice

.param flo=1.22e9
.csparam flo={flo}

* LO source, 50 ohm differential, +3 dBm available
VLOP LOSP 0 sin(0 0.447 {flo})
VLON LOSN 0 sin(0 -0.447 {flo})
RLOP LOSP LOP 25
RLON LOSN LON 25

* whole circuit with the RF terminated, so the filter sees its real load
vdd vdd 0 {vdd}
iref vdd iref 50u
rrfp rfp 0 50
rrfn rfn 0 50
cifp ifp 0 1p
cifn ifn 0 1p
* trim code zero
xdut vdd 0 rfp rfn LOP LON ifp ifn iref 0 0 0 0 0 nuklo

.save v(LOP) v(LON) v(xdut.ppip) v(xdut.ppin) v(xdut.ppqp) v(xdut.ppqn)
+ v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
+ v(xdut.xdrvip.d1) v(xdut.xdrvip.d2) v(xdut.xdrvqp.d1) v(xdut.xdrvqp.d2)

.control
set num_threads=1

* run 60 LO periods, keep the last 10
* The drivers' LO nets are biased through about 30 kohm and drift for tens
* of ns, so the window starts late.
let npp = 512
let tstep = 1/(flo*npp)
let tstop = 60/flo
echo "ppf: transient, 60 LO periods"
tran $&tstep $&tstop 0 $&tstep
if length(time) < 2
  echo "ppf: transient failed"
  quit 1
end
linearize
let first = 50*npp
let last = 60*npp - 1
if length(time) < last + 1
  echo "ppf: transient record too short"
  quit 1
end
let tw = time[first,last]
let wt = 2*pi*flo*tw

* project each difference on the LO
let di = v(xdut.ppip)[first,last] - v(xdut.ppin)[first,last]
let dq = v(xdut.ppqp)[first,last] - v(xdut.ppqn)[first,last]
let din = v(LOP)[first,last] - v(LON)[first,last]
let dli = v(xdut.loip)[first,last] - v(xdut.loin)[first,last]
let dlq = v(xdut.loqp)[first,last] - v(xdut.loqn)[first,last]
let zi = 2*(mean(di*cos(wt)) - j(mean(di*sin(wt))))
let zq = 2*(mean(dq*cos(wt)) - j(mean(dq*sin(wt))))
let zin = 2*(mean(din*cos(wt)) - j(mean(din*sin(wt))))
let zli = 2*(mean(dli*cos(wt)) - j(mean(dli*sin(wt))))
let zlq = 2*(mean(dlq*cos(wt)) - j(mean(dlq*sin(wt))))
if mag(zq) < 1e-3
  echo "ppf: no Q output"
  quit 1
end
if mag(zli) < 1e-2 | mag(zlq) < 1e-2
  echo "ppf: a driver does not switch"
  quit 1
end

* compare I with Q at the drivers' inputs and at the block's LO inputs
let phase_iq = ph(zi/zq)*180/pi
let phase_err = abs(phase_iq - 90)
let amp_err = abs(20*log10(mag(zi)/mag(zq)))
let lo_phase_iq = ph(zli/zlq)*180/pi
let lo_phase_err = abs(lo_phase_iq - 90)

* first-stage swing of the I and Q drivers, peak-to-peak differential
let dd = v(xdut.xdrvip.d1)[first,last] - v(xdut.xdrvip.d2)[first,last]
let stage_i = vecmax(dd) - vecmin(dd)
let dd = v(xdut.xdrvqp.d1)[first,last] - v(xdut.xdrvqp.d2)[first,last]
let stage_q = vecmax(dd) - vecmin(dd)
let stage_pp = stage_i
if stage_q < stage_i
  let stage_pp = stage_q
end

* print figures
let in_pk = mag(zin)
let i_pk = mag(zi)
let q_pk = mag(zq)
let lo_i_pk = mag(zli)
echo "ppf_phase_err_deg = $&phase_err"
echo "ppf_phase_iq_deg = $&phase_iq"
echo "ppf_amp_err_db = $&amp_err"
echo "ppf_in_pk_v = $&in_pk"
echo "ppf_i_pk_v = $&i_pk"
echo "ppf_q_pk_v = $&q_pk"
echo "ppf_stage_pp_v = $&stage_pp"
echo "lo_phase_err_deg = $&lo_phase_err"
echo "lo_i_pk_v = $&lo_i_pk"
.endc

.end
