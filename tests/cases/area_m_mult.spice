* area_m_mult: m= that does not repeat mult

.subckt qsmult VDD VSS A B
XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=2 m=3
.ends qsmult
