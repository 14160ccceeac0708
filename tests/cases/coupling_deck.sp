Coupling deck

.param c_near = 0.5e-15
.param c_skew = 0

vdd vdd 0 1.8
xdut vdd 0 rfp rfn lop lon coupled
+ c_lop_rfp={c_near + c_skew / 2} c_lon_rfp={c_near - c_skew / 2}
.end
