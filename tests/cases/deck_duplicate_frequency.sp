NUKLO deck reader case, frequency set twice
.param f_rf = 2.452e9
.param f_rf = 2.456e9
* .param f_lo = 9e9
.param f_lo=1.22E9 plo_dbm = 3
.param vlo = {sqrt(8 * 50 * 1e-3 * pwr(10, plo_dbm / 10))}
.param
+ f_lo2 = 2440e6 ; the cores commutate at twice the LO
.subckt other a b
.param f_rf = 1e6
.ends other
vlop losp 0 dc 0 sin(0 {vlo / 2} {f_lo})
.control
alterparam plo_dbm = 0
.endc
.end
