* rival output at Iin = 0, Io = 1.25 uA, and at full scale, one mismatch sample a run
XDUT vdd 0 iin io ibias iout rival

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

* the output at Iin = 0 is only leakage, so the gain's own spread is read at full scale
alter IIN dc = 5u
alter IIO dc = 2.5u
op
let iout_fs_ua = i(vout) * 1e6
print iout_fs_ua
.endc
.end
