* Case 2: input pin voltage of NMOS input structures fed by an ideal current (corner CORNER, TEMP C)
* stacked: top diode (drain=gate=pin, source=mid) on bottom diode (drain=gate=mid, source=0), bodies 0
* single: one diode-connected device. Sizes W/L 4/4 and 8/8.
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param iin=5u
XS4T p4 p4 m4 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
XS4B m4 m4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
IS4 0 p4 DC {iin}
XS8T p8 p8 m8 0 sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
XS8B m8 m8 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
IS8 0 p8 DC {iin}
XD4 s4 s4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
ID4 0 s4 DC {iin}
XD8 s8 s8 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1
ID8 0 s8 DC {iin}
.control
set num_threads=1
foreach i 1 2.5 5
  let ival = $i * 1e-6
  alter IS4 dc = $&ival
  alter IS8 dc = $&ival
  alter ID4 dc = $&ival
  alter ID8 dc = $&ival
  op
  let a = v(p4)
  let b = v(p8)
  let c = v(s4)
  let d = v(s8)
  let e = v(m4)
  echo "RES CORNER TEMP I=$i uA stack4/4=$&a stack8/8=$&b single4/4=$&c single8/8=$&d (stack4/4 mid=$&e)"
end
.endc
.end
