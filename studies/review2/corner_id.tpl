* Drain current of nfet_01v8 and pfet_01v8 (W/L 4/4) at |Vgs| = 0.6 V, |Vds| = 0.9 V, 27 C, at process CORNER
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
XN d g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1
Vdd vdd 0 1.8
Vd d 0 0.9
Vg g 0 0.6
Vdp dp 0 0.9
Vgp gp 0 1.2
.control
set num_threads=1
op
echo "RES CORNER idn=$&@m.xn.msky130_fd_pr__nfet_01v8[id] idp=$&@m.xp.msky130_fd_pr__pfet_01v8[id]"
.endc
.end
