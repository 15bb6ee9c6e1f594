* rival DC grid: Iin 0..5 uA, Io 0..2.5 uA, IOUT held at 0.9 V
XDUT vdd 0 iin io ibias iout rival

* the pins are fed from a rail of their own, so VDD carries the cell's current alone
.param ibias_ua = 1
VDD vdd 0 {vdd}
VSRC vsrc 0 {vdd}
IIN vsrc iin 0
IIO vsrc io 0
IBIAS vsrc ibias {ibias_ua * 1e-6}
VOUT iout 0 0.9

.control
dc IIN 0 5u 0.5u IIO 0 2.5u 0.25u
let iout = i(vout)
let viin = v(iin)
let vio = v(io)
let vibias = v(ibias)
wrdata dcgrid.txt iout viin vio vibias
.endc
.end
