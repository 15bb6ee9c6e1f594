# Noise and supply rejection

Both are stretch rows of the specification, printed at nine corners and gated by no limit. They
are measured on the block's schematic at Iin = 2.5 uA, Io = 1.25 uA with IOUT held at 0.9 V. The
noise bench runs `.noise` with the output taken as the current through the IOUT source (a CCVS of
1 V/A makes it a voltage) and reports the density at 1 kHz. The psrr bench runs two `.ac` points at
1 kHz, the first from IIN and the second from VDD, and forms 20 log10 of (|dIout/dIin| x 5 uA)
over (|dIout/dVDD| x 1 V).

## Figures at nine corners

From `signoff run signoff/qsmult.toml --only spec` at 7f6a150, before the area re-size and the
follower loops' compensation. `signoff run` in `make test` at 80c2024 gives 23.61 pA/rtHz at most
(ff -40 C) and 15.4 dB at least (sf -40 C); the breakdown below was not run again.

| corner | noise at 1 kHz (pA/rtHz) | psrr at 1 kHz (dB) |
|---|---|---|
| tt | 17.21 | 26.0 |
| ss -40 C | 17.97 | 22.2 |
| ss 85 C | 16.73 | 26.0 |
| ff -40 C | 18.11 | 25.7 |
| ff 85 C | 16.82 | 28.8 |
| sf -40 C | 18.00 | 19.9 |
| sf 85 C | 16.75 | 24.2 |
| fs -40 C | 18.06 | 25.4 |
| fs 85 C | 16.79 | 29.3 |

Referred to the input, the tt figure is 21.0 pA/rtHz, since the gain from Iin at 1 kHz is 0.819.

## Where the noise comes from

`python studies/noise/output_stage.py` at 587300e repeats the tt point with a summary of every
noise generator. The device totals sum in quadrature to 17.21 pA/rtHz, the bench's figure.
Flicker noise gives 13.0 pA/rtHz and thermal noise 11.2 pA/rtHz. The noise is spread over the
squarers' loop devices and the bias sinks, none above 5.6 pA/rtHz (M1CP of the loop group,
5.15 pA/rtHz of it flicker). The output stage (the output mirror and the sinks on IOUT) gives
4.3 pA/rtHz, of which XPO, the output mirror's input diode, carries 4.0 pA/rtHz, because its noise
reaches IOUT through the mirror's ratio.

## Hand estimate of the output stage

The output stage's thermal noise by hand is 4 k T (2/3) gm for each device on IOUT, and for the
input diode the same times the mirror's ratio, taken as the sum of the copies' gm over the diode's
(9.03), each gm from the operating point. The hand estimate and ngspice's thermal generators of
the same devices compare as follows (same run):

| devices | hand (pA/rtHz) | ngspice (pA/rtHz) | ngspice / hand |
|---|---|---|---|
| XPO through the ratio of 9.03 | 1.669 | 1.942 | 1.16 |
| one XPOUT unit (9 on IOUT) | 0.185 | 0.217 | 1.17 |
| one N0O unit (11 on IOUT, 56 nA) | 0.109 | 0.180 | 1.65 |
| one MB11 unit (6 on IOUT, 34 nA) | 0.087 | 0.138 | 1.59 |
| output stage in quadrature | 1.81 | 2.16 | 1.19 |

The sinks run at 34 to 56 nA in weak inversion (gm/ID about 20 /V), where the channel's thermal
noise is nearer 2 q ID than 4 k T (2/3) gm, so the hand figure reads low there. They weigh little
in the sum. The stage's total agrees to 19 %, which places the bench's output scale (its CCVS and
its unit) within a factor well under 2.

## Supply rejection against a DC difference

`python studies/psrr/dc_check.py` at c90b352 steps Iin by 0.05 uA and VDD by 10 mV about the tt
point, in both senses, and takes central differences of the DC output:

| figure | DC difference | ac at 1 kHz |
|---|---|---|
| dIout/dIin (A/A) | 0.8191 | 0.8191 |
| dIout/dVDD (uA/V) | -0.2057 | 0.2053 (magnitude) |
| psrr (dB) | 25.98 | 26.00 |

The output falls as VDD rises. At 1 kHz the block is well inside its bandwidth, so the ac and DC
figures agree to 0.02 dB. The weakest corner is sf -40 C at 19.9 dB. No corner was examined
further.
