* rival: written by studies/rival/cell.py, sizing s3; do not edit.

.subckt rival VDD VSS IIN IO IBIAS IOUT
* reference
XNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 mult=2 m=2
XNC VPB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 mult=1 m=1
XPB VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=8 nf=1 mult=4 m=4
* loop
XM1 IIN IIN T VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 mult=24 m=24
XM2 X2 IIN S VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 mult=36 m=36
XM3 X3 G3 S VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 mult=6 m=6
XM4 G3 G3 T VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 mult=4 m=4
XP4 G3 VPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=8 nf=1 mult=8 m=8
* cascodes
XMC2 OD VC X2 VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 mult=4 m=4
XMC3 D3 VC X3 VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 mult=1 m=1
XPC VC VPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=8 nf=1 mult=4 m=4
XNV VC VC S VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 mult=1 m=1
* tail
XPTR VR VPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=8 nf=1 mult=2 m=2
XMR VR VR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 mult=1 m=1
XPTQ Q VPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=8 nf=1 mult=4 m=4
XMQ Q VR T VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 mult=2 m=2
XMT T Q VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 mult=4 m=4
* follower
XMS S LS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 mult=2 m=2
XMF VDD D3 LS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 mult=1 m=1
XNF LS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 mult=1 m=1
* iy
XNIO IO IO VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 mult=5 m=5
XNIC PY IO VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 mult=3 m=3
XPOF IO VPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=8 nf=1 mult=1 m=1
XPY PY PY VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=8 nf=1 mult=2 m=2
XPYC D3 PY VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=8 nf=1 mult=2 m=2
* output
XPO OD OD VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1 mult=6 m=6
XPOC IOUT OD VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1 mult=6 m=6
.ends rival
