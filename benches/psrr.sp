* qsmult supply rejection at 1 kHz, Iin = 2.5 uA, Io = 1.25 uA, IOUT held at 0.9 V
XDUT vdd 0 iin io ibias iout qsmult

VDD vdd 0 dc {vdd} ac 0
VSRC vsrc 0 {vdd}
IIN vsrc iin dc 2.5u ac 1
IIO vsrc io 1.25u
IBIAS vsrc ibias 1u
VOUT iout 0 0.9

.control
* signal: IOUT per A of Iin
ac lin 1 1k 1k
let signal = mag(i(vout))
set signal = $&signal

* supply: IOUT per V of VDD
alter IIN ac = 0
alter VDD ac = 1
ac lin 1 1k 1k
let supply = mag(i(vout))
let psrr_db = 20 * log10($signal * 5e-6 / (supply * 1))
print psrr_db
.endc
.end
