NUKLO divide-by-two start-up bench

* supply and reference ramp
* VDD rises from 0 to {vdd} in 10 ns from t = 0, and the reference current
* ramps with it. The LO runs from t = 0.
.param ramp_ns = 10
vdd vdd 0 pwl(0 0 {ramp_ns * 1e-9} {vdd})
iref vdd iref pwl(0 0 {ramp_ns * 1e-9} 50u)
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias

* LO source at 2.44 GHz, 50 ohm differential, +3 dBm available
.param fin = 2.44e9
.param plo_dbm = 3
.csparam fin = {fin}
vlop losp 0 dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10)) / 2} {fin})
vlon losn 0 dc 0 sin(0 {-sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10)) / 2} {fin})
rlop losp lop 25
rlon losn lon 25

xdut vdd 0 lop lon ckp ckn ip qp in qn ntail vcm nuklo_divider

* driver-input estimate, two driver inputs on every output net
cdrvip ip 0 30f
cdrvin in 0 30f
cdrvqp qp 0 30f
cdrvqn qn 0 30f

* symmetry kick
* A pulse of kick_ua for 1 ns goes into IP (kick_node = 0) or into IN
* (kick_node = 1), which starts the divider in the other state. The mismatch
* seeds run with kick_ua = 0.
.param kick_ua = 5
.param kick_node = 0
.param kick_ns = 50
.csparam kick_ua = {kick_ua}
ikickp 0 ip pulse(0 {kick_ua * 1e-6 * (1 - kick_node)} {kick_ns * 1e-9} 20p 20p 1n 1)
ikickn 0 in pulse(0 {kick_ua * 1e-6 * kick_node} {kick_ns * 1e-9} 20p 20p 1n 1)

.save v(ip) v(in) v(vdd)

.control
set num_threads=1

* time the kick
* A kick only chooses the state while the latches have gain, and the bias
* cell brings them up between about 32 and 44 ns over the corners. A first
* run without the kick finds where numerical asymmetry lets the I output
* leave 1 mV, and the kick then starts 1 ns before that instant. Where that
* run stays balanced, the kick starts at 50 ns.
let fout = fin/2
let npp = 400
let tstep = 1/(fout*npp)
let tstop = 120/fout
let last = 120*npp - 1
let kick_set = kick_ua
if kick_set > 0
  alterparam kick_ua = 0
  reset
  let tstop_unkicked = 75/fout
  echo "startup: transient without the kick, 61.5 ns"
  tran $&tstep $&tstop_unkicked 0 $&tstep
  if length(time) < 2
    echo "startup: transient failed"
    quit 1
  end
  linearize
  if length(time) < 75*npp
    echo "startup: transient record too short"
    quit 1
  end
  let kick_at = 50
  let dabs = abs(v(ip) - v(in))
  if vecmax(dabs) > 1e-3
    let tleave = -1
    meas tran tleave when dabs=1e-3 cross=1 > /dev/null
    if tleave <= 0
      echo "startup: the unkicked run leaves balance at no time found"
      quit 1
    end
    let kick_at = tleave*1e9 - 1
  end
  echo "startup: kick of $&kick_set uA at $&kick_at ns"
  alterparam kick_ua = $&kick_set
  alterparam kick_ns = $&kick_at
  reset
end

* run 120 output periods of the LO
echo "startup: transient, 98.4 ns"
tran $&tstep $&tstop 0 $&tstep
if length(time) < 2
  echo "startup: transient failed"
  quit 1
end
linearize
if length(time) < last + 1
  echo "startup: transient record too short"
  quit 1
end
let tlo = 1/fin

* time every I crossing from t = 0
let x = v(ip) - v(in) - 1e-6
let xa = x[1,last]
let xb = x[0,last-1]
let ncross = mean(((xa ge 0) & (xb lt 0)) + ((xa le 0) & (xb gt 0)))*length(xa)
* A divider that never divides reads the whole record as its start-up time,
* which is a bound, so the row fails on a value rather than on a crash.
let tend = time[last]
if ncross < 2
  echo "startup: the I output never divides, reading the record length as a bound"
  let divide_ns = tend*1e9
  echo "divide_ns = $&divide_ns"
  quit 0
end

* find the last half-period off the LO period by more than 10%
* A half-period is the time between two I crossings, and the first one is
* counted from t = 0.
let k = 1
let tprev = 0
let divide = 0
while k < ncross
  let tc = -1
  meas tran tc when x=0 cross=$&k > /dev/null
  if tc < 0
    echo "startup: I crossing $&k not found"
    quit 1
  end
  if abs((tc - tprev)/tlo - 1) > 0.1
    let divide = tc
  end
  let tprev = tc
  let k = k + 1
end

* demand 20 ns of division after the start
if tend - divide < 20e-9 | tend - tprev > 2*tlo
  echo "startup: no steady division by the end of the record, reading the record length as a bound"
  let divide_ns = tend*1e9
  echo "divide_ns = $&divide_ns"
  quit 0
end
let divide_ns = divide*1e9

* read the start state from the phase of I over the last 12 output periods
* The two states lie 180 degrees apart. The sign is taken against a fixed
* reference of 50 degrees, near which state +1 lies at every corner.
let first = 108*npp
let tw = time[first,last]
let wt = 2*pi*fout*tw
let diw = v(ip)[first,last] - v(in)[first,last]
let zi = 2*(mean(diw*cos(wt)) - j(mean(diw*sin(wt))))
let phase_i = ph(zi)*180/pi
let state = 1
if cos((phase_i - 50)*pi/180) < 0
  let state = -1
end

* print figures
echo "divide_ns = $&divide_ns"
echo "divider_state = $&state"
echo "divider_i_phase_deg = $&phase_i"
.endc

.end
