* area_garbled: a device line with three terminals

.subckt qsmult VDD VSS A B
XN B A VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1
.ends qsmult
