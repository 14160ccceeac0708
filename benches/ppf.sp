* NUKLO polyphase testbench

.param flo=1.22e9
.csparam flo={flo}

* LO source, 50 ohm differential, +3 dBm available
VLOP LOSP 0 sin(0 0.447 {flo})
VLON LOSN 0 sin(0 -0.447 {flo})
RLOP LOSP LOP 25
RLON LOSN LON 25

* polyphase under test
XPPF LOP LON LOIP LOQP LOIN LOQN 0 nuklo_ppf

* core bias at the planned levels
VBB VBB 0 1.15
VBT VBT 0 1.38
VOUTP OUTP 0 1.25
VOUTN OUTN 0 1.25
ISP SP 0 0.4m
ISN SN 0 0.4m

* both cores as in the top cell
XMAIN SP SN OUTP OUTN LOIP LOIN LOQP LOQN VBB VBT 0 nuklo_core
XCOMP SP SN OUTP OUTN LOQP LOQN LOIP LOIN VBB VBT 0 nuklo_core

.save v(LOP) v(LON) v(LOIP) v(LOIN) v(LOQP) v(LOQN)
+ v(XMAIN.GTP) v(XMAIN.GTN) v(XMAIN.GBP) v(XMAIN.GBN)
+ v(XCOMP.GTP) v(XCOMP.GTN) v(XCOMP.GBP) v(XCOMP.GBN)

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
let di = v(LOIP)[first,last] - v(LOIN)[first,last]
let dq = v(LOQP)[first,last] - v(LOQN)[first,last]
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

* find the smallest gate swing of the four pairs
let g1 = v(XMAIN.GTP)[first,last] - v(XMAIN.GTN)[first,last]
let g2 = v(XMAIN.GBP)[first,last] - v(XMAIN.GBN)[first,last]
let g3 = v(XCOMP.GTP)[first,last] - v(XCOMP.GTN)[first,last]
let g4 = v(XCOMP.GBP)[first,last] - v(XCOMP.GBN)[first,last]
let pk1 = (vecmax(g1) - vecmin(g1))/2
let pk2 = (vecmax(g2) - vecmin(g2))/2
let pk3 = (vecmax(g3) - vecmin(g3))/2
let pk4 = (vecmax(g4) - vecmin(g4))/2
let gate_pk = pk1
if pk2 < gate_pk
  let gate_pk = pk2
end
if pk3 < gate_pk
  let gate_pk = pk3
end
if pk4 < gate_pk
  let gate_pk = pk4
end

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
echo "lo_gate_pk_v = $&gate_pk"
.endc

.end
