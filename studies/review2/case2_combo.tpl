* Case 2: real PMOS mirror source (pfet_01v8 W/L 8/2, ideal 5 uA reference) driving the NMOS inputs
* (corner CORNER, TEMP C). Reports the current actually delivered and the pin voltage.
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
Vdd vdd 0 1.8
XMP1 g g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
Iref g 0 DC 5u
* three copies; a 0 V source in each leg measures the delivered current
XPA da g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
VA da p4 DC 0
XS4T p4 p4 m4 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
XS4B m4 m4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
XPB db g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
VB db p8 DC 0
XS8T p8 p8 m8 0 sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
XS8B m8 m8 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
XPC dc g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
VC dc s4 DC 0
XD4 s4 s4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
.control
set num_threads=1
op
let ia = i(va)*1e6
let ib = i(vb)*1e6
let ic = i(vc)*1e6
let pa = v(p4)
let pb = v(p8)
let pc = v(s4)
echo "RESC CORNER TEMP stack4/4: I=$&ia uA Vpin=$&pa | stack8/8: I=$&ib uA Vpin=$&pb | single4/4: I=$&ic uA Vpin=$&pc"
.endc
.end
