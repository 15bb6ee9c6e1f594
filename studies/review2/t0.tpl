* device-call check
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
XM1 d d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
I1 0 d DC 5u
.control
set num_threads=1
op
print v(d)
show m.xm1.msky130_fd_pr__nfet_01v8 : w l vth vgs vdsat gm id
.endc
.end
