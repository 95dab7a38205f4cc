* Hand-written stand-in for the combined global parameters
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 2.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 9.000e-03 ;  Nmos LowVt VT
