* area_block: two levels, a repeated instance and dummies

.subckt unit A B VSS
* pair
XMA_0 A A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=5 nf=1
XMA_1 B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=5 nf=1
* dummies: every terminal on VSS
XMDUM_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=5 nf=1
.ends unit

.subckt mirror VDD VSS A B
* out
XPO A A VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7 nf=1 mult=4 m=4
XU1 A B VSS unit
XU2 A B VSS unit
.ends mirror

.subckt qsmult VDD VSS A B
XM VDD VSS A B mirror
* bias
XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1
XNDUM VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 mult=2 m=2
.ends qsmult
