NUKLO trim DAC step bench

* supply and reference
* The DAC has a supply of its own here, so that its reference current shows.
vdd vdd 0 {vdd}
vddtrim vddtrim 0 {vdd}
iref vdd iref 50u

* SP and SN held at their mean in the conversion run (tt, extracted core)
.param vside = 0.41
vsp sp 0 {vside}
vsn sn 0 {vside}

* code sweep, -15 to +15, driven as CMOS levels in sign and magnitude
vcode code 0 0
btrim4 trim4 0 v = {vdd} * (v(code) < -0.5 ? 1 : 0)
btrim3 trim3 0 v = {vdd} * (floor(abs(v(code)) / 8 + 0.01) - 2 * floor(abs(v(code)) / 16 + 0.01))
btrim2 trim2 0 v = {vdd} * (floor(abs(v(code)) / 4 + 0.01) - 2 * floor(abs(v(code)) / 8 + 0.01))
btrim1 trim1 0 v = {vdd} * (floor(abs(v(code)) / 2 + 0.01) - 2 * floor(abs(v(code)) / 4 + 0.01))
btrim0 trim0 0 v = {vdd} * (floor(abs(v(code)) + 0.01) - 2 * floor(abs(v(code)) / 2 + 0.01))

* bias block for NTAIL and VCM, DAC as in the top cell
xbias vdd 0 iref ntail nsink pbleed vcm vbb vbt nuklo_bias
xdut vddtrim 0 ntail vcm sp sn trim4 trim3 trim2 trim1 trim0 nuklo_trim

.control
set num_threads=1
save i(vsp) i(vsn) i(vddtrim) v(trim4) v(trim3) v(trim0)

* sweep every code, index 15 is code zero
dc vcode -15 15 1
if length(i(vsn)) < 31
  echo "trim_dac: code sweep failed"
  quit 1
end

* check the code levels at two codes
let top = v(trim3)[30]
let sign = v(trim4)[0]
let odd = v(trim0)[16]
let low = v(trim3)[22]
if top < 1.5 or sign < 1.5 or odd < 1.5 or low > 0.1
  echo "trim_dac: code drive wrong"
  quit 1
end

* currents into SP and SN, in uA, index 15 is code zero
let isp = i(vsp) * 1e6
let isn = i(vsn) * 1e6
let pedestal_sp = isp[15]
let pedestal_sn = isn[15]
echo "pedestal_sp_ua = $&pedestal_sp"
echo "pedestal_sn_ua = $&pedestal_sn"
let side = pedestal_sp - pedestal_sn
echo "side_difference_ua = $&side"

* current taken off each side at full scale
let full = pedestal_sp - isp[30]
let full_sn = pedestal_sn - isn[0]
let lsb = full / 15
echo "full_scale_ua = $&full"
echo "full_scale_sn_ua = $&full_sn"
echo "lsb_ua = $&lsb"

* bit currents, SP side from positive codes and SN side from negative ones
let step = pedestal_sp - isp[16]
echo "bit0_ua = $&step"
let step = pedestal_sp - isp[17]
echo "bit1_ua = $&step"
let step = pedestal_sp - isp[19]
echo "bit2_ua = $&step"
let step = pedestal_sp - isp[23]
echo "bit3_ua = $&step"
let step = pedestal_sn - isn[14]
echo "bit0_sn_ua = $&step"
let step = pedestal_sn - isn[13]
echo "bit1_sn_ua = $&step"
let step = pedestal_sn - isn[11]
echo "bit2_sn_ua = $&step"
let step = pedestal_sn - isn[7]
echo "bit3_sn_ua = $&step"

* worst step error against the mean step of each side
let steps_sp = isp[15,29] - isp[16,30]
let steps_sn = isn[1,15] - isn[0,14]
let error_sp = vecmax(abs(steps_sp - lsb))
let error_sn = vecmax(abs(steps_sn - full_sn / 15))
let worst = max(error_sp, error_sn)
echo "worst_step_error_ua = $&worst"

* the side that the code does not select must keep its pedestal
let other = max(vecmax(abs(isn[16,30] - pedestal_sn)), vecmax(abs(isp[0,14] - pedestal_sp)))
echo "wrong_side_ua = $&other"
let supply = -i(vddtrim)[15] * 1e6 - pedestal_sp - pedestal_sn
echo "reference_ua = $&supply"
.endc
.end
