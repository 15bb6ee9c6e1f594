* rival small signal from Iin: Iin = 2.5 uA DC plus AC, Io = io_ua, IOUT held at 0.9 V
XDUT vdd 0 iin io ibias iout rival

VDD vdd 0 {vdd}
VSRC vsrc 0 {vdd}
IIN vsrc iin dc 2.5u ac 1u
IIO vsrc io {io_ua * 1e-6}
IBIAS vsrc ibias 1u
VOUT iout 0 0.9

.control
ac dec 20 100 100meg
let h = i(vout)
wrdata ac.txt real(h) imag(h)
.endc
.end
