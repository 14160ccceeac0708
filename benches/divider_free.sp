NUKLO divide-by-two free-running bench

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias

* LO source halves at DC, no drive
rlop lop 0 25
rlon lon 0 25

xdut vdd 0 lop lon ckp ckn ip qp in qn ntail vcm nuklo_divider

* driver-input estimate, two driver inputs on every output net
cdrvip ip 0 30f
cdrvin in 0 30f
cdrvqp qp 0 30f
cdrvqn qn 0 30f

* symmetry kick
* Without it the symmetric netlist rests at its balance point and never
* oscillates. 5 uA for 1 ns into IP at 1 ns.
.param kick_ua = 5
ikick 0 ip pulse(0 {kick_ua * 1e-6} 1n 20p 20p 1n 1)

.save v(ip) v(in)

.control
set num_threads=1

* run 40 ns, count the I crossings over the last 20 ns
let tstep = 2e-12
echo "divider_free: transient, 40 ns"
tran 2p 40n 0 2p
if length(time) < 2
  echo "divider_free: transient failed"
  quit 1
end
linearize
let n = length(time)
let first = 10000
let last = n - 1
if last < 19000
  echo "divider_free: transient record too short"
  quit 1
end
let t0 = time[first]

* check that the ring oscillates
let diw = v(ip)[first,last] - v(in)[first,last]
let ipk = (vecmax(diw) - vecmin(diw))/2
if ipk < 0.02
  echo "divider_free: no self-oscillation, I swing $&ipk V peak"
  quit 1
end

* time the first and last I crossings of the window
let x = v(ip) - v(in) - 1e-6
let xa = x[first+1,last]
let xb = x[first,last-1]
let ncross = mean(((xa ge 0) & (xb lt 0)) + ((xa le 0) & (xb gt 0)))*length(xa)
if ncross < 10
  echo "divider_free: $&ncross I crossings in 20 ns"
  quit 1
end
let kend = ncross - 1
let tfirst = -1
let tlast = -1
meas tran tfirst when x=0 cross=1 from=$&t0 > /dev/null
meas tran tlast when x=0 cross=$&kend from=$&t0 > /dev/null
if tfirst < 0 | tlast <= tfirst
  echo "divider_free: I crossings not found"
  quit 1
end

* output frequency, referred to the input
let fout = (kend - 1)/(2*(tlast - tfirst))
let free_ghz = 2*fout/1e9
let margin_pct = 100*(free_ghz/2.44 - 1)
echo "divider_free_ghz = $&free_ghz"
echo "divider_free_margin_pct = $&margin_pct"
echo "divider_free_i_pk_v = $&ipk"
.endc

.end
