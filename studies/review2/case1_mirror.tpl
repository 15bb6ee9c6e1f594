* Case 1 (part A): one-quadrant NMOS output mirror (gain 1), nfet_01v8 W/L 4/4 both,
* diode input at node da, output drain held at 0.9 V by Voa; ideal net input current Inet into da
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vdd vdd 0 1.8
XM1 da da 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
XM2 oa da 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
Inet 0 da DC 0
* Voa: 0.9 V across it from vdd to the drain, so the drain sits at 0.9 V; i(voa) = mirror output
Voa vdd oa DC 0.9
.control
set num_threads=1
echo "Inet_uA  Iout_uA  V(da)_V"
foreach v -0.3 -0.2 -0.1 -0.05 -0.02 -0.01 0 0.01 0.02 0.0527 0.1 0.29 0.58 1.0
  let ival = $v * 1e-6
  alter Inet dc = $&ival
  op
  let io = i(voa)*1e6
  let vd = v(da)
  echo "$v  $&io  $&vd"
end
.endc
.end
