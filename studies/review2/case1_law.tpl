* Case 1 (part B): the output mirror at Io = 0 with a -2 sigma offset (-0.29 uA, output-referred),
* mirror gain 1 so input = output-referred figures. Law slope at Io = 0: 0.074 uA/uA.
* Mirror A (no fix):  input = 0.0527 - 0.29 + 0.074 Iin  ; I0o = 0.0527 removed at the output
* Mirror B (fix):     input = A + 0.527 (constant Ik)     ; I0o = 0.0527 + 0.527 = 0.58
* Iin is the value of Vctl (volts read as uA). B-sources are bench stimuli only.
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vdd vdd 0 1.8
Vctl ctl 0 0
XMA1 da da 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
XMA2 oa da 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
BA 0 da I = 1e-6*(0.0527 - 0.29 + 0.074*v(ctl))
VoA vdd oa DC 0.9
XMB1 db db 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
XMB2 ob db 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
BB 0 db I = 1e-6*(0.0527 + 0.527 - 0.29 + 0.074*v(ctl))
VoB vdd ob DC 0.9
.control
set num_threads=1
echo "Iin_uA  IOUT_A_uA(no fix)  IOUT_B_uA(fix)  ideal_uA(-0.29+0.074Iin)"
foreach v 0 1 2 3 3.1 3.2 3.3 3.5 4 5
  alter Vctl dc = $v
  op
  let ia = i(voa)*1e6 - 0.0527
  let ib = i(vob)*1e6 - 0.58
  let id = -0.29 + 0.074*$v
  echo "$v  $&ia  $&ib  $&id"
end
.endc
.end
