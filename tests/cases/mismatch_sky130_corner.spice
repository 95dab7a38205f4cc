* Hand-written stand-in for the libs.ref mismatch corner
.param sky130_fd_pr__nfet_01v8__voff_slope=0.010
.param sky130_fd_pr__nfet_01v8__vth0_slope=2.500e-03
