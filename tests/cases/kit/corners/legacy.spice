* A legacy file outside the continuous library, which the reader must not follow
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 1.0
