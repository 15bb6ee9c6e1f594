* rival dead band at Io = 0: the output step from Iin = 0 to 0.5 uA over the law's 0.037 uA
XDUT vdd 0 iin io ibias iout rival

VDD vdd 0 {vdd}
VSRC vsrc 0 {vdd}
IIN vsrc iin 0
IIO vsrc io 0
IBIAS vsrc ibias 1u
VOUT iout 0 0.9

.control
* the first op's vector goes with its plot, so its value is kept as a variable
op
let iout_zero = i(vout)
set iout_zero = $&iout_zero
alter IIN dc = 0.5u
op
let step_ratio = (i(vout) - $iout_zero) / 0.037e-6
print step_ratio
.endc
.end
