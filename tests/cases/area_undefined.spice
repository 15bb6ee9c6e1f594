* area_undefined: an instance of a subcircuit that no netlist defines

.subckt qsmult VDD VSS A B
XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1
XM VDD VSS A B mirror
.ends qsmult
