Coupling deck with the instance twice

xdut vdd 0 rfp rfn lop lon coupled
xdut vdd 0 rfp rfn lop lon coupled
.end
