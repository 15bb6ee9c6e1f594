* Case 2: compliance of a PMOS mirror current source on 1.8 V (corner CORNER, TEMP C)
* MP1 diode reference (pfet_01v8 W/L 8/2) fed by an ideal 5 uA sink; MP2 same size, drain at vd (swept)
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
Vdd vdd 0 1.8
XMP1 g g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
Iref g 0 DC 5u
XMP2 d g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
Vd d 0 DC 0
.control
set num_threads=1
op
let vsg = 1.8 - v(g)
echo "RESG CORNER TEMP vsg=$&vsg"
dc Vd 0 1.8 0.005
let iout = i(vd)*1e6
wrdata pmos_CORNER_TEMP.txt iout
.endc
.end
