* pfet_01v8 drain current across the kit's length bins, ff 27 C, VSG 1.1293 V, VSD 1.6283 V, VBS 0.7405 V
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 27
.param vsg=1.1293 vsd=1.6283 vbs=0.7405
X1 d1 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=0.1799 nf=1
X2 d2 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1
X3 d3 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=0.2499 nf=1
X4 d4 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1
X5 d5 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=0.4999 nf=1
X6 d6 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
X7 d7 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=0.9999 nf=1
X8 d8 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1
X9 d9 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=3.9999 nf=1
X10 d10 g 0 b sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
Vg g 0 {-vsg}
Vb b 0 {vbs}
Vd1 d1 0 {-vsd}
Vd2 d2 0 {-vsd}
Vd3 d3 0 {-vsd}
Vd4 d4 0 {-vsd}
Vd5 d5 0 {-vsd}
Vd6 d6 0 {-vsd}
Vd7 d7 0 {-vsd}
Vd8 d8 0 {-vsd}
Vd9 d9 0 {-vsd}
Vd10 d10 0 {-vsd}
.control
set num_threads=1
op
echo "RES L=0.1799 id=$&@m.x1.msky130_fd_pr__pfet_01v8[id]  L=0.18 id=$&@m.x2.msky130_fd_pr__pfet_01v8[id]"
echo "RES L=0.2499 id=$&@m.x3.msky130_fd_pr__pfet_01v8[id]  L=0.25 id=$&@m.x4.msky130_fd_pr__pfet_01v8[id]"
echo "RES L=0.4999 id=$&@m.x5.msky130_fd_pr__pfet_01v8[id]  L=0.5 id=$&@m.x6.msky130_fd_pr__pfet_01v8[id]"
echo "RES L=0.9999 id=$&@m.x7.msky130_fd_pr__pfet_01v8[id]  L=1 id=$&@m.x8.msky130_fd_pr__pfet_01v8[id]"
echo "RES L=3.9999 id=$&@m.x9.msky130_fd_pr__pfet_01v8[id]  L=4 id=$&@m.x10.msky130_fd_pr__pfet_01v8[id]"
.endc
.end
