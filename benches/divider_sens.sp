NUKLO divide-by-two sensitivity bench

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

* step the available LO power down from +3 dBm
* A run fails as soon as its output stops dividing, and the last level that
* divided is the sensitivity. The loop stops at -25 dBm.
let fout = fin/2
let npp = 400
let tstep = 1/(fout*npp)
let tstop = 24/fout
let first = 12*npp
let last = 24*npp - 1
let tlo = 1/fin
let plo = 3
let pmin = -25
let sens = 99
let done = 0
while done = 0
  alterparam plo_dbm = $&plo
  reset
  echo "divider_sens: $&plo dBm, transient, 24 output periods"
  tran $&tstep $&tstop 0 $&tstep
  if length(time) < 2
    echo "divider_sens: transient failed"
    quit 1
  end
  linearize
  if length(time) < last + 1
    echo "divider_sens: transient record too short"
    quit 1
  end
  let tw = time[first,last]
  let wt = 2*pi*fout*tw
  let t0 = tw[0]

  * project each output pair on the divided LO
  let diw = v(ip)[first,last] - v(in)[first,last]
  let dqw = v(qp)[first,last] - v(qn)[first,last]
  let zi = 2*(mean(diw*cos(wt)) - j(mean(diw*sin(wt))))
  let zq = 2*(mean(dqw*cos(wt)) - j(mean(dqw*sin(wt))))
  let iac = diw - mean(diw)
  let qac = dqw - mean(dqw)
  let ishare = mag(zi)^2/2/mean(iac*iac)
  let qshare = mag(zq)^2/2/mean(qac*qac)
  let divides = 1
  if mag(zi) < 0.05 | mag(zq) < 0.05 | ishare < 0.5 | qshare < 0.5
    let divides = 0
  end

  * check every I half-period against the LO period
  let x = v(ip) - v(in) - 1e-6
  let xa = x[first+1,last]
  let xb = x[first,last-1]
  let ncross = mean(((xa ge 0) & (xb lt 0)) + ((xa le 0) & (xb gt 0)))*length(xa)
  if ncross < 22 | ncross > 25
    let divides = 0
  end
  let worst = 0
  if divides = 1
    let k = 1
    let tprev = 0
    while k < ncross
      let tc = -1
      meas tran tc when x=0 cross=$&k from=$&t0 > /dev/null
      if tc < 0
        echo "divider_sens: I crossing $&k not found"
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
      let divides = 0
    end
  end
  let ipk = mag(zi)
  echo "divider_sens: $&plo dBm, divides $&divides, I $&ipk V peak, I share $&ishare, half-period error $&worst"

  * stop at the first level that fails
  if divides = 1
    let sens = plo
    if plo <= pmin
      let done = 1
    end
  else
    let done = 1
  end
  let plo = plo - 1
end

* print the figure
if sens > 3
  echo "divider_sens: no division at +3 dBm"
  quit 1
end
if sens <= pmin
  echo "divider_sens: divides at the lowest level run, so the figure is a bound"
end
echo "divider_sensitivity_dbm = $&sens"
.endc

.end
