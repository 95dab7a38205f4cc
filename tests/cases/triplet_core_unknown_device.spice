* Triplet core that calls a device the kit does not have, so ngspice must fail
.subckt triplet_core INP INN OUTP OUTN IB13 IB2 VDD VSS
XM1 OUTP INP VSS VSS sky130_fd_pr__nfet_01v8_missing w=10.5 l=0.35
XM2 OUTN INN VSS VSS sky130_fd_pr__nfet_01v8_missing w=10.5 l=0.35
.ends triplet_core
