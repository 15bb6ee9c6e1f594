* qsmult held in time: constant inputs, a transient from the DC operating point
XDUT vdd 0 iin io ibias iout qsmult

* IBIAS is 1 uA in every signoff run; --at ibias_ua=0.9 moves it
.param ibias_ua = 1
VDD vdd 0 {vdd}
VSRC vsrc 0 {vdd}
IIN vsrc iin 2.5u
IIO vsrc io 1.25u
IBIAS vsrc ibias {ibias_ua * 1e-6}
VOUT iout 0 0.9

.control
op
let idc = i(vout)
echo "hold: dc operating point"
print idc

* the transient starts from that point; no source moves
tran 10n 40u 0 10n
meas tran imax max i(vout) from=10u to=40u
meas tran imin min i(vout) from=10u to=40u
let up = abs(imax - op1.idc)
let down = abs(imin - op1.idc)
let dev = (up + down + abs(up - down)) / 2
let dev_pct = dev / 7.778u * 100
let idc_ua = op1.idc * 1e6
print idc_ua
print dev_pct
.endc
.end
