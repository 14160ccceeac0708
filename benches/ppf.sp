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

.save v(LOP) v(LON) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)

.control
set num_threads=1

* run 40 LO periods, keep the last 10
let npp = 512
let tstep = 1/(flo*npp)
let tstop = 40/flo
echo "ppf: transient, 40 LO periods"
tran $&tstep $&tstop 0 $&tstep
if length(time) < 2
  echo "ppf: transient failed"
  quit 1
end
linearize
let first = 30*npp
let last = 40*npp - 1
if length(time) < last + 1
  echo "ppf: transient record too short"
  quit 1
end
let tw = time[first,last]
let wt = 2*pi*flo*tw

* project each difference on the LO
let di = v(xdut.loip)[first,last] - v(xdut.loin)[first,last]
let dq = v(xdut.loqp)[first,last] - v(xdut.loqn)[first,last]
let din = v(LOP)[first,last] - v(LON)[first,last]
let zi = 2*(mean(di*cos(wt)) - j(mean(di*sin(wt))))
let zq = 2*(mean(dq*cos(wt)) - j(mean(dq*sin(wt))))
let zin = 2*(mean(din*cos(wt)) - j(mean(din*sin(wt))))
if mag(zq) < 1e-3
  echo "ppf: no Q output"
  quit 1
end

* compare I with Q
let phase_iq = ph(zi/zq)*180/pi
let phase_err = abs(phase_iq - 90)
let amp_err = abs(20*log10(mag(zi)/mag(zq)))

* print figures
let in_pk = mag(zin)
let i_pk = mag(zi)
let q_pk = mag(zq)
echo "ppf_phase_err_deg = $&phase_err"
echo "ppf_phase_iq_deg = $&phase_iq"
echo "ppf_amp_err_db = $&amp_err"
echo "ppf_in_pk_v = $&in_pk"
echo "ppf_i_pk_v = $&i_pk"
echo "ppf_q_pk_v = $&q_pk"
.endc

.end
