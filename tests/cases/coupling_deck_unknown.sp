Coupling deck with an expression of an unknown parameter

.param c_near = 0.5e-15
xdut vdd 0 rfp rfn lop lon coupled c_lop_rfp={c_near + c_far}
.end
