NUKLO LO driver testbench, divider source

.param flo = 1.22e9
.param tlo = {1 / flo}
.csparam flo = {flo}

* supplies and reference
* The drivers have a supply of their own, so their current is read alone.
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
iref vdd iref 50u

* RF source, terminated without signal
vrf rfc 0 0
rrfp rfc rfp 50
rrfn rfc rfn 50

* divider stand-in, four quadrature phases behind 1 kohm
* Trapezoids of 0.4 V peak differential with 100 ps edges, at a DC level
* of 1.2 V that the drivers' input coupling removes.
.param vdc = 1.2
.param vpk = 0.2
.param tedge = 100p
.param thigh = {tlo / 2 - tedge}
vsip sip 0 pulse({vdc - vpk} {vdc + vpk} 0 {tedge} {tedge} {thigh} {tlo})
vsqp sqp 0 pulse({vdc - vpk} {vdc + vpk} {tlo / 4} {tedge} {tedge} {thigh} {tlo})
vsin sin 0 pulse({vdc - vpk} {vdc + vpk} {tlo / 2} {tedge} {tedge} {thigh} {tlo})
vsqn sqn 0 pulse({vdc - vpk} {vdc + vpk} {3 * tlo / 4} {tedge} {tedge} {thigh} {tlo})
rsip sip ip 1k
rsqp sqp qp 1k
rsin sin in 1k
rsqn sqn qn 1k

* four drivers, one per LO phase
xdip vddlo 0 ip in loip ntail vcm nuklo_lodrv
xdqp vddlo 0 qp qn loqp ntail vcm nuklo_lodrv
xdin vddlo 0 in ip loin ntail vcm nuklo_lodrv
xdqn vddlo 0 qn qp loqn ntail vcm nuklo_lodrv

* mixer blocks as in nuklo_divlo, trim code zero
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias lbb=21.5 lbt=37.5
xmix vdd 0 rfp rfn sp sn outp outn loip loqp loin loqn vbb vbt ntail vcm pbleed nuklo_mixer
xbuf vdd 0 outp outn ifp ifn nsink nuklo_buf
xtrim vdd 0 ntail vcm sp sn 0 0 0 0 0 nuklo_trim
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
save ip in qp qn loip loqp loin loqn sp sn outp outn vddlo#branch
+ xmix.xmain.midp xmix.xmain.midn xmix.xcomp.midp xmix.xcomp.midn
+ xmix.xmain.gbp xmix.xmain.gbn xmix.xmain.gtp xmix.xmain.gtn
+ xmix.xcomp.gbp xmix.xcomp.gbn xmix.xcomp.gtp xmix.xcomp.gtn

* run 60 LO periods, keep the last 10
let npp = 512
let tstep = 1 / (flo * npp)
let tstop = 60 / flo
echo "lodrv: transient, 60 LO periods"
tran $&tstep $&tstop 0 $&tstep
if length(time) < 2
  echo "lodrv: transient failed"
  quit 1
end
linearize
let tfirst = 50 / flo
let first = 50 * npp
let last = 60 * npp - 1
if length(time) < last + 1
  echo "lodrv: transient record too short"
  quit 1
end
let tw = time[first,last]
let wt = 2 * pi * flo * tw

* fundamental phasor of every phase, in and out
let vec = v(ip)[first,last]
let zip = 2 * (mean(vec * cos(wt)) - j(mean(vec * sin(wt))))
let vec = v(qp)[first,last]
let zqp = 2 * (mean(vec * cos(wt)) - j(mean(vec * sin(wt))))
let vec = v(in)[first,last]
let zin = 2 * (mean(vec * cos(wt)) - j(mean(vec * sin(wt))))
let vec = v(qn)[first,last]
let zqn = 2 * (mean(vec * cos(wt)) - j(mean(vec * sin(wt))))
let vec = v(loip)[first,last]
let zoip = 2 * (mean(vec * cos(wt)) - j(mean(vec * sin(wt))))
let vec = v(loqp)[first,last]
let zoqp = 2 * (mean(vec * cos(wt)) - j(mean(vec * sin(wt))))
let vec = v(loin)[first,last]
let zoin = 2 * (mean(vec * cos(wt)) - j(mean(vec * sin(wt))))
let vec = v(loqn)[first,last]
let zoqn = 2 * (mean(vec * cos(wt)) - j(mean(vec * sin(wt))))
if mag(zoip) < 0.05 | mag(zoqp) < 0.05 | mag(zoin) < 0.05 | mag(zoqn) < 0.05
  echo "lodrv: an LO net does not switch"
  quit 1
end

* quadrature error added by the drivers, differential and phase to phase
let deg = 180 / pi
let e_in = vector(5)
let e_out = vector(5)
let e_in[0] = ph((zip - zin) / (zqp - zqn)) * deg - 90
let e_out[0] = ph((zoip - zoin) / (zoqp - zoqn)) * deg - 90
let e_in[1] = ph(zip / zqp) * deg - 90
let e_out[1] = ph(zoip / zoqp) * deg - 90
let e_in[2] = ph(zqp / zin) * deg - 90
let e_out[2] = ph(zoqp / zoin) * deg - 90
let e_in[3] = ph(zin / zqn) * deg - 90
let e_out[3] = ph(zoin / zoqn) * deg - 90
let e_in[4] = ph(zqn / zip) * deg - 90
let e_out[4] = ph(zoqn / zoip) * deg - 90
let lodrv_phase_error_deg = vecmax(abs(e_out - e_in))
let lodrv_in_phase_error_deg = abs(e_in[0])
let lodrv_lo_pk_v = mag(zoip)

* 10% to 90% edges at each LO net, first edge of each kind in the window
* The levels of each edge are the extremes within a quarter period on either
* side of its midpoint crossing. The block's gate bias resistors make the LO
* net droop between edges, so levels taken over the whole window put the 10%
* or 90% threshold on the slow droop ahead of the edge (122 ps at ff_hot).
let tq = 0.25 / flo
let t_rise = vector(4)
let t_fall = vector(4)
let k = 0
foreach net loip loqp loin loqn
  let vec = v($net)[first,last]
  let lev_mid = mean(vec)
  let t_mr = -1e30
  let t_mf = -1e30
  meas tran t_mr when v($net)=$&lev_mid rise=1 td=$&tfirst
  meas tran t_mf when v($net)=$&lev_mid fall=1 td=$&tfirst
  if t_mr < -1e29 | t_mf < -1e29
    echo "lodrv: $net midpoint crossings not measured"
    quit 1
  end

  * rising edge
  let t_from = t_mr - tq
  let t_to = t_mr + tq
  let lev_lo = -1e30
  let lev_hi = -1e30
  meas tran lev_lo min v($net) from=$&t_from to=$&t_mr
  meas tran lev_hi max v($net) from=$&t_mr to=$&t_to
  if lev_lo < -1e29 | lev_hi < -1e29
    echo "lodrv: $net rise levels not measured"
    quit 1
  end
  let v10 = lev_lo + 0.1 * (lev_hi - lev_lo)
  let v90 = lev_lo + 0.9 * (lev_hi - lev_lo)
  let t_a = -1e30
  let t_b = -1e30
  meas tran t_a when v($net)=$&v10 rise=1 td=$&t_from
  if t_a > -1e29
    meas tran t_b when v($net)=$&v90 rise=1 td=$&t_a
  end
  if t_b < -1e29 | t_b > t_to
    echo "lodrv: $net rise not measured"
    quit 1
  end
  let t_rise[k] = t_b - t_a

  * falling edge
  let t_from = t_mf - tq
  let t_to = t_mf + tq
  let lev_lo = -1e30
  let lev_hi = -1e30
  meas tran lev_hi max v($net) from=$&t_from to=$&t_mf
  meas tran lev_lo min v($net) from=$&t_mf to=$&t_to
  if lev_lo < -1e29 | lev_hi < -1e29
    echo "lodrv: $net fall levels not measured"
    quit 1
  end
  let v10 = lev_lo + 0.1 * (lev_hi - lev_lo)
  let v90 = lev_lo + 0.9 * (lev_hi - lev_lo)
  let t_a = -1e30
  let t_b = -1e30
  meas tran t_a when v($net)=$&v90 fall=1 td=$&t_from
  if t_a > -1e29
    meas tran t_b when v($net)=$&v10 fall=1 td=$&t_a
  end
  if t_b < -1e29 | t_b > t_to
    echo "lodrv: $net fall not measured"
    quit 1
  end
  let t_fall[k] = t_b - t_a
  let k = k + 1
end
let lodrv_rise_ps = vecmax(t_rise) * 1e12
let lodrv_fall_ps = vecmax(t_fall) * 1e12

* drivers' supply current over whole periods
let vec = -i(vddlo)[first,last]
let lodrv_idd_ma = mean(vec) * 1000

* swing of the eight switch gates, peak over the mean, lowest of the eight
let swing = vector(8)
let k = 0
foreach gate xmix.xmain.gbp xmix.xmain.gbn xmix.xmain.gtp xmix.xmain.gtn xmix.xcomp.gbp xmix.xcomp.gbn xmix.xcomp.gtp xmix.xcomp.gtn
  let vec = v($gate)[first,last]
  let swing[k] = vecmax(vec - mean(vec))
  let k = k + 1
end
let lodrv_gate_swing_v = vecmin(swing)

* stack levels under the square LO
* The top switches' Vds is the lowest of OUTP and OUTN minus the highest mid
* node at each instant of the window.
let voutp = v(outp)[first,last]
let voutn = v(outn)[first,last]
let vmidp = v(xmix.xmain.midp)[first,last]
let vmidn = v(xmix.xmain.midn)[first,last]
let wmidp = v(xmix.xcomp.midp)[first,last]
let wmidn = v(xmix.xcomp.midn)[first,last]
let vout_lo = (voutp + voutn - abs(voutp - voutn)) / 2
let vmid_main = (vmidp + vmidn + abs(vmidp - vmidn)) / 2
let vmid_comp = (wmidp + wmidn + abs(wmidp - wmidn)) / 2
let vmid_hi = (vmid_main + vmid_comp + abs(vmid_main - vmid_comp)) / 2
let vec = v(sp)[first,last]
let lodrv_sp_v = mean(vec)
let vec = v(sn)[first,last]
let lodrv_sn_v = mean(vec)
let lodrv_mid_v = mean(vmid_hi)
let lodrv_out_v = mean(vout_lo)
let lodrv_top_vds_min_v = vecmin(vout_lo - vmid_hi)
let lodrv_top_vds_avg_v = lodrv_out_v - lodrv_mid_v

* print figures
echo "lodrv_rise_ps = $&lodrv_rise_ps"
echo "lodrv_fall_ps = $&lodrv_fall_ps"
echo "lodrv_phase_error_deg = $&lodrv_phase_error_deg"
echo "lodrv_in_phase_error_deg = $&lodrv_in_phase_error_deg"
echo "lodrv_idd_ma = $&lodrv_idd_ma"
echo "lodrv_gate_swing_v = $&lodrv_gate_swing_v"
echo "lodrv_lo_pk_v = $&lodrv_lo_pk_v"
echo "lodrv_sp_v = $&lodrv_sp_v"
echo "lodrv_sn_v = $&lodrv_sn_v"
echo "lodrv_mid_v = $&lodrv_mid_v"
echo "lodrv_out_v = $&lodrv_out_v"
echo "lodrv_top_vds_min_v = $&lodrv_top_vds_min_v"
echo "lodrv_top_vds_avg_v = $&lodrv_top_vds_avg_v"
.endc

.end
