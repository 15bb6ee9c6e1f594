# Block mismatch

The sigma row holds the block's output current at Iin = 0, Io = 1.25 uA and tt, with IOUT at
0.9 V, to at most 0.15556 uA over 40 fixed-seed samples. The design target for the true sigma is
0.13 uA (*Design review of the Sprygm plan*, R13). The figures below are of the block's schematic,
`cells/qsmult.spice` and its drawn groups as they stood from 5f7bdcb to f0ab5a6, before the area
re-size; the re-sized block's terms and Monte Carlo are in *Area and matching*. The kit draws one
threshold shift (delvto) per kit device, with a sigma of its constant over sqrt(W L mult). It
scales the nfet_01v8 constant (3.356 mV um) by factors of L, W and W L that grow on small devices,
and it gives pfet_01v8 its bare constant (5.856 mV um). It draws no beta mismatch for either
device.

## Monte Carlo

The 300-sample and 40-sample runs are signoff's own mc bench, run by
`python studies/block/mc300.py -j 3` at c1e8904. That script calls the two `signoff sim` commands
in the table and reads every sample's log. Signoff numbers its samples from seed 1, so the row's
40 samples are the first 40 of the 300. The 100-sample run is `python studies/block/mc.py -j 4`
at b1cb5a8, whose decks hold ten copies of the block each.

| samples | command | seeds | mean (uA) | sigma (uA) | sigma, 95 % interval (uA) | time |
|---|---|---|---|---|---|---|
| 40 | `signoff sim signoff/qsmult.toml mc --schematic -j 3 --out build/block/mc40` | 1 to 40 | -0.0089 | 0.0655 | 0.0537 to 0.0841 | 17 s |
| 100 | `python studies/block/mc.py -j 4` | 4101 to 4110, ten copies each | -0.0151 | 0.0541 | 0.0475 to 0.0629 | not recorded |
| 300 | `signoff sim signoff/qsmult.toml mc --schematic --samples 300 -j 3` | 1 to 300 | -0.0099 | 0.0583 | 0.0540 to 0.0634 | 115 s |

The intervals are chi-square intervals with samples - 1 degrees of freedom. The three figures agree
within their intervals. The nominal block gives -0.0104 uA at the same point.

## Pelgrom estimate

`python studies/block/terms.py -j 3` at c082ddf (174 s, three ngspice runs of steps and 40 of
read-back) steps every kit device of the block on the mc bench's circuit at tt. Each of the 348
devices (dummies left out) has its threshold raised by 1 mV with delvto and its beta by 1 % with
the instance's m. Its term is dIout/dVt times its sigma of Vt, with the beta term beside it, and
the terms are summed in quadrature. The sigmas come from the Pelgrom file of `make tables`
(nfet 3.8095 mV um and 0.154 % um, pfet 6.067 mV um and 0.128 % um per device, fitted at
|VGS| = 1.8 V on square devices of 1 to 8 um). The same slopes times the kit's own sigma of each
device give a second total.

| figure | uA |
|---|---|
| threshold terms, Pelgrom | 0.0622 |
| beta terms, Pelgrom | 0.0026 |
| Pelgrom total | 0.0623 |
| threshold terms, the kit's own sigmas | 0.0578 |

By the block's subcircuits, the squarers give 0.0585 uA (their drawn groups included), the offset,
scaling and output mirrors 0.0203 uA, the summer-subtractor 0.0067 uA and the converters
0.0012 uA. By drawn group:

| group | gate area (um2) | kit devices | Pelgrom (uA) | kit's sigmas (uA) |
|---|---|---|---|---|
| qsq_loop (loop devices and read-out copies) | 3,168 | 33 | 0.0412 | 0.0363 |
| qsq_read (the m sum's read-out mirror) | 1,600 | 12 | 0.0345 | 0.0333 |
| qsq_bias (the squarers' bias sources) | 567 | 27 | 0.0222 | 0.0214 |
| mirrors (offset, scaling and output mirrors) | 4,927 | 160 | 0.0203 | 0.0195 |
| sumsub | 1,351 | 7 | 0.0067 | 0.0064 |
| squarers, devices outside the drawn groups | 2,748 | 66 | 0.0052 | 0.0051 |
| qsq_reg (the output mirror's regulated input) | 0.5 | 1 | 0.0033 | 0.0032 |
| converters | 1,676 | 42 | 0.0012 | 0.0011 |

The ten largest devices, each the quadrature sum over its kit devices:

| device | group | kind | gate area (um2) | gm/ID (1/V) | dIout/dVt summed (uA/V) | Pelgrom (uA) |
|---|---|---|---|---|---|---|
| PRO | qsq_read | pfet | 800.1 | 9.2 | -104.7 | 0.0245 |
| PRI | qsq_read | pfet | 800.1 | 9.2 | 104.2 | 0.0243 |
| M1CP | qsq_loop | nfet | 288.0 | 11.0 | -83.0 | 0.0203 |
| M1CM | qsq_loop | nfet | 288.0 | 11.2 | 80.0 | 0.0195 |
| PO | mirrors | pfet | 14.3 | 14.2 | -11.3 | 0.0181 |
| M2M | qsq_loop | nfet | 288.0 | 12.7 | -66.3 | 0.0161 |
| M2P | qsq_loop | nfet | 288.0 | 12.7 | 65.9 | 0.0160 |
| P2M | qsq_bias | pfet | 252.0 | 7.2 | -37.5 | 0.0157 |
| P2P | qsq_bias | pfet | 252.0 | 7.2 | 37.2 | 0.0156 |
| M3CM | qsq_loop | nfet | 288.0 | 14.5 | 56.4 | 0.0136 |

PO, the output mirror's input diode, carries the fifth term on 14.3 um2 of gate, because its error
reaches IOUT through the mirror's ratio of 9.

## Estimate against Monte Carlo

The Pelgrom total is 1.067 times the 300-sample sigma (0.98 to 1.15 over the sigma's interval).
With the kit's own sigmas the same slopes give 0.991 times. The estimate therefore holds the
Monte Carlo to within 7 %, and a factor of 2 in either would stand far outside the interval.

The 7 % comes from the Pelgrom constants, not from the slopes. The fit runs through the origin
with each size weighted by 1/sqrt(area), so its nfet constant stays near the 1 x 1 um pair's
figure, where the kit's factors raise an nfet's mismatch (1.35 times by the kit's formula). At the
block's sizes they lie between 1.00 and 1.09:

| device size | kit's constant times its factors (mV um) | Pelgrom fit (mV um) | fit over kit |
|---|---|---|---|
| nfet 6/16 um (qsq_loop) | 3.361 | 3.810 | 1.134 |
| nfet 2/20 um (mirrors, converters) | 3.634 | 3.810 | 1.048 |
| pfet, any size | 5.856 | 6.067 | 1.036 |

The loop group, all nfet 6/16 um, reads 1.135 times its kit figure, and the pfet groups 1.04
times. The beta term adds 0.1 % to the total in quadrature, and the kit draws no beta mismatch
for it to stand for.

The same run reads back the kit's draws. It simulates samples 1 to 40 with `.options seed=N`,
prints every device's delvto and predicts IOUT as the nominal current plus the sum of each slope
times its draw. All 40 samples give signoff's own figures to 1e-9 uA, so the draws are the same.
The linear prediction reproduces them with a residual sigma of 0.0012 uA (the largest 0.0051 uA)
and a correlation of 0.9998, and the draws over the kit's formula have a sigma of 1.021 (nfet) and
1.013 (pfet). The block is linear in its mismatch at this point, and every device that matters is
in the sum.

## Margins

| figure | sigma (uA) | margin to the 0.13 uA target (uA) | margin to the 0.15556 uA limit (uA) |
|---|---|---|---|
| 300 samples | 0.0583 | 0.0717 | 0.0972 |
| 300 samples, upper end of its 95 % interval | 0.0634 | 0.0666 | 0.0921 |
| 40 samples (the row's seeds) | 0.0655 | 0.0645 | 0.0900 |
| Pelgrom total | 0.0623 | 0.0677 | 0.0933 |

A 40-sample estimate reads above 0.15556 uA when 39 s^2 / sigma^2 exceeds 39 (0.15556 / sigma)^2
(chi-square, 39 degrees of freedom). At the measured 0.0583 uA the chance is 1.1e-37, and at the
interval's upper end 0.0634 uA it is 9.6e-30. At the 0.13 uA target it would be 3.9 %.

## Limits of these figures

- The figures are of tt and of the schematic. A 40-sample run of the block at 7ef74c5 put ss -40 C
  above tt (*Sprygm — architecture and design plan*, section 3.8), and extraction draws anew.
- The step deck runs at tt, where the kit's own delvto is zero, so each device is stepped from zero
  and set back to zero. At another corner the nominal delvto is not zero, and a step must start
  from the device's own value.
- The Pelgrom constants are fitted at |VGS| = 1.8 V, while the block's large terms come from devices
  at gm/ID of 7 to 15 /V. The read-back uses the kit's draws directly, so it does not depend on them.
