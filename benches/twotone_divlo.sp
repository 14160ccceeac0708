NUKLO two-tone bench, divide-by-two LO
.include ip/nuklo_divlo.spice

* tone frequencies, read by the post script
.param f_rf1 = 2.452e9
.param f_rf2 = 2.456e9
.param f_lo = 2.44e9
.param f_lo2 = 2.44e9

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* RF tones, 100 ohm differential, prf_dbm available per tone at the upper level
* v(amp) scales all four sources
.param prf_dbm = -35
.param vrf = {sqrt(8 * 100 * 1e-3 * pwr(10, prf_dbm / 10))}
brf1p rfsp rf2p v = v(amp) * {vrf / 2} * sin({2 * pi * f_rf1} * time)
brf2p rf2p 0 v = v(amp) * {vrf / 2} * sin({2 * pi * f_rf2} * time)
brf1n rfsn rf2n v = v(amp) * {-vrf / 2} * sin({2 * pi * f_rf1} * time)
brf2n rf2n 0 v = v(amp) * {-vrf / 2} * sin({2 * pi * f_rf2} * time)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* records and their tone amplitude, times in ns
* One transient runs the lead-in and then the records in the order upper,
* upper inverted, lower and lower inverted, with a guard between each two.
* Each change of amplitude is a 20 ns ramp at the start of its guard, so no
* step reaches the circuit. Fewer records stop the transient early.
.param t_lead = 560
.param t_record = 500
.param t_guard = 40
.param t_ramp = 20
.param records = 4
.param lower = {pwr(10, -10 / 20)}
.param end1 = {(t_lead + t_record) * 1e-9}
.param end2 = {end1 + (t_guard + t_record) * 1e-9}
.param end3 = {end2 + (t_guard + t_record) * 1e-9}
.param ramp = {t_ramp * 1e-9}
vamp amp 0 pwl(0 1 {end1} 1 {end1 + ramp} -1 {end2} -1 {end2 + ramp} {lower}
+ {end3} {lower} {end3 + ramp} {-lower})

* LO source at 2LO, 50 ohm differential, +3 dBm available
.param plo_dbm = 3
.param vlo = {sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10))}
vlop losp 0 dc 0 sin(0 {vlo / 2} {f_lo})
vlon losn 0 dc 0 sin(0 {-vlo / 2} {f_lo})
rlop losp lop 25
rlon losn lon 25

* IF loads
cifp ifp 0 1p
cifn ifn 0 1p

* symmetry kick
* A nominal netlist holds the divider at its balanced point, so 5 uA for 1 ns
* into IP starts it. With mismatch the kick only picks the same state.
ikick 0 xdut.ip pulse(0 5u 1n 20p 20p 1n 1)

* trim code zero
xdut vdd 0 rfp rfn lop lon ifp ifn iref 0 0 0 0 0 nuklo_divlo

* Every record spans 500 ns, whose 2 MHz bins leave every odd bin empty, and
* the products' floors are read there. The four records share one lead-in
* instead of taking one each. It is the settling bench's figure at its
* slowest corner (540 ns at ss_cold and ss_hot) with a little margin, and
* covers the LO nets behind the drivers and VBB, VBT and the gates, which the
* IF tones follow. Each guard leaves the circuit 20 ns after its ramp.
* The floor is set by the drift, not by reltol, so reltol=1e-4 runs in a
* third of the time of 1e-5. The inverted records run in the same transient
* so that the mismatch draw is kept, and the half-sum of a level's two 4 MHz
* products, each referred to its own record's RF beat, is their even-order
* part. Note that an inverted record comes 540 ns after its plain one, when
* a skirt of the drift has decayed, so the skirt no longer cancels from the
* even-order part and the lead-in must cover the settling.
.options reltol=1e-4 vntol=1e-8 abstol=1e-13
.csparam t_lead = {t_lead}
.csparam t_record = {t_record}
.csparam t_guard = {t_guard}
.csparam records = {records}
.csparam tone_peak = {vrf / 2}
.csparam tone1_hz = {f_rf1}
.csparam tone2_hz = {f_rf2}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfsp) v(rfsn) v(ifp) v(ifn) v(amp)

* run the lead-in and every record in one transient
let t_stop = (t_lead + records * t_record + (records - 1) * t_guard) * 1e-9
let t_start = t_lead * 1e-9
tran 10p $&t_stop $&t_start 10p
linearize v(rfsp) v(rfsn) v(ifp) v(ifn) v(amp)
set whole = $curplot

* write each record from its own slice of the 10 ps grid
* ngspice has no cutout command, so each slice (100 samples a ns) is copied
* into a new plot whose scale is its own time vector, and wrdata writes that
* plot.
let record = 0
foreach name upper upper_inverted lower lower_inverted
  setplot $whole
  if record < records
    let first = floor(record * (t_record + t_guard) * 100 + 0.5)
    let last = first + t_record * 100
    let peak = tone_peak
    let omega1 = 2 * pi * tone1_hz
    let omega2 = 2 * pi * tone2_hz
    setplot new
    let time = {$whole}.time[{$whole}.first,{$whole}.last]
    foreach vector v(rfsp) v(rfsn) v(ifp) v(ifn) v(amp)
      let {$vector} = {$whole}.{$vector}[{$whole}.first,{$whole}.last]
    end

    * rewrite the source from its own expression on the grid
    * Linear interpolation of a 2.45 GHz tone between time points up to 10 ps
    * apart loses up to 0.02 dB, and unequally in each record, so the source
    * nodes are written from the B-sources' expression with the record's
    * mean control voltage, which is flat within a record.
    let amplitude = mean(v(amp)) * {$whole}.peak
    let v(rfsp) = amplitude * (sin({$whole}.omega1 * time) + sin({$whole}.omega2 * time))
    let v(rfsn) = -v(rfsp)
    setscale time
    wrdata twotone_{$name}.txt v(rfsp) v(rfsn) v(ifp) v(ifn)
    setplot $whole
  end
  let record = record + 1
end
.endc
.end
