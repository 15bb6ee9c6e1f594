* rival supply: current into VDD plus IBIAS, largest over the DC grid
XDUT vdd 0 iin io ibias iout rival

VDD vdd 0 {vdd}
VSRC vsrc 0 {vdd}
IIN vsrc iin 0
IIO vsrc io 0
IBIAS vsrc ibias 1u
VOUT iout 0 0.9

.control
dc IIN 0 5u 0.5u IIO 0 2.5u 0.25u
let idd = (-i(vdd) + 1u) * 1e6
let idd_ua = vecmax(idd)
print idd_ua
.endc
.end
