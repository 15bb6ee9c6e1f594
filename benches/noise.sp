* qsmult output noise current density at 1 kHz, Iin = 2.5 uA, Io = 1.25 uA, IOUT held at 0.9 V
XDUT vdd 0 iin io ibias iout qsmult

VDD vdd 0 {vdd}
VSRC vsrc 0 {vdd}
IIN vsrc iin dc 2.5u ac 1
IIO vsrc io 1.25u
IBIAS vsrc ibias 1u
VOUT iout 0 0.9

* noise takes a voltage output: HSENSE gives 1 V per A of the current out of IOUT, and adds none
HSENSE sense 0 VOUT 1

.control
noise v(sense) IIN dec 10 1k 10k
setplot noise1
let in_1k = onoise_spectrum[0] * 1e12
print in_1k
.endc
.end
