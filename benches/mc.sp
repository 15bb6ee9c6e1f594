* qsmult output at Iin = 0, Io = 1.25 uA, one mismatch sample a run
XDUT vdd 0 iin io ibias iout qsmult

VDD vdd 0 {vdd}
VSRC vsrc 0 {vdd}
IIN vsrc iin 0
IIO vsrc io 1.25u
IBIAS vsrc ibias 1u
VOUT iout 0 0.9

.control
op
let iout_ua = i(vout) * 1e6
print iout_ua
.endc
.end
