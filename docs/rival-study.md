# Rival study: the one-quadrant translinear multiplier-divider

`rival` is a one-quadrant multiplier-divider on SKY130 (`nfet_01v8` and `pfet_01v8`, 1.8 V) that
makes

    Iout = Iin Iy / IBIAS        Iy = 3/5 (Io + 0.125 IBIAS)

from a four-device nfet translinear loop in weak inversion. Its unit counts give c3 = 0.6 /uA and
c1 = 0.075 at IBIAS = 1 uA, 1.2 % and 1.4 % above the law's 0.59264 /uA and 0.074. It has the pins
of `qsmult` (VDD, VSS, IIN, IO, IBIAS, IOUT), takes its inputs as currents into IIN, IO and IBIAS,
and sources its output out of IOUT into a node held at 0.9 V. It is the rival row of the study of
candidate cells (*Sprygm — architecture and design plan*, section 3.5): a product formed directly,
so that no common mode has to be cancelled at the output. The chosen quarter-square block is not
measured here.

At the chosen sizing (s3) the cell meets every locked row that its benches measure at the nine
signoff corners. The supply (23.1 of 40 uA) and the largest pin voltage (0.81 of 1.45 V) come
nearest to their limits, and the fit's deviation is at most 0.537 % FS. The sigma row is met
trivially, because at Iin = 0 the output is only leakage. The cell's own spread is a gain error,
0.227 uA (2.9 % FS) at full scale over 40 samples, which the sigma row does not see.

## The circuit

M1 and M4 are diodes from IIN and IBIAS to the tail T. M2, whose gate is IIN, and M3, whose gate
is M4's, share the source S. Around the loop Vgs1 + Vgs3 = Vgs2 + Vgs4, so in weak inversion
I1 I3 = I2 I4, that is Iout = Iin Iy / IBIAS. T enters once on each side of the loop and so does
S, so the body effect of the lifted sources cancels in pairs. S is held by a flipped voltage
follower. M3 is fed Iy into its cascode's drain D3, which drives the sink MS through the level
shift MF, so M3 carries Iy exactly whatever M2 draws. T is held by a follower of its own (MR, MQ,
MT) at 0.17 to 0.26 V over the corners, which gives the sink at S room above its knee. M2 and M3
are cascoded (MC2, MC3), because the kit's nfet in weak inversion has a large output conductance
even at L = 4 um. The cascodes' gate VC is one long diode (NV) above S, so that the drains of M2
and M3 sit a fixed step above S at every corner. M2's current reaches IOUT through the pfet
mirror PO, POC.

Every bias comes from IBIAS. IBIAS enters the diode NB, whose copy NC sinks the pfet reference PB,
and every pfet source is a unit of PB (0.125 uA). Eight units (P4) feed M4 with IBIAS again, and one
(POF) adds 0.125 uA to Io in its diode NIO. NIC copies 3/5 of that sum, and PY, PYC source it into
M3's cascode as Iy. The ideal law of the unit counts is computed by `studies/rival/cell.py` and
held by `tests/test_rival.py`.

| device | kind | drain / gate / source | role | W/L (um) x units |
|---|---|---|---|---|
| M1 | nfet | IIN / IIN / T | Iin diode of the loop | 10/4 x 24 |
| M2 | nfet | X2 / IIN / S | output device of the loop | 10/4 x 36 |
| M3 | nfet | X3 / G3 / S | loop device forced to Iy | 10/4 x 6 |
| M4 | nfet | G3 / G3 / T | IBIAS diode of the loop | 10/4 x 4 |
| MC2, MC3 | nfet | OD, D3 / VC / X2, X3 | cascodes of M2 and M3 | 10/1 x 4, 10/1 x 1 |
| NV | nfet | VC / VC / S | cascode bias, one diode above S | 1/20 |
| MS, MF | nfet | S, VDD / LS, D3 / VSS, LS | sink at S and its level shift | 10/1 x 2, 4/1 |
| MR, MQ, MT | nfet | VR, Q, T / VR, VR, Q / VSS, T, VSS | tail reference, follower and sink | 1/20, 10/2 x 2, 10/1 x 4 |
| NB, NC, NF | nfet | IBIAS, VPB, LS / IBIAS / VSS | IBIAS diode, pfet reference sink, follower sink | 2/8 x 2, x 1, x 1 |
| PB | pfet | VPB / VPB / VDD | pfet reference, 0.5 uA | 1.5/8 x 4 |
| P4, PC, PTR, PTQ, POF | pfet | G3, VC, VR, Q, IO / VPB / VDD | sources of 1, 0.5, 0.25, 0.5 and 0.125 uA | 1.5/8 x 8, 4, 2, 4, 1 |
| NIO, NIC | nfet | IO, PY / IO / VSS | Io diode and its 3/5 copy | 2/8 x 5, x 3 |
| PY, PYC | pfet | PY, D3 / PY / VDD | Iy onto M3's cascode | 6/8 x 2 |
| PO, POC | pfet | OD, IOUT / OD / VDD | output mirror | 10/2 x 6 |

Repeated units are kit devices with `mult` and `m` alike (the cell has no subcircuit of its own
inside it). The cell holds 3,894 um2 of gate, 2,800 um2 of it in the loop.

## Sizing

The loop's accuracy rests on its devices staying in weak inversion, where the kit's nfet needs a
large W/L at microamps. The loop unit is 10/4 um, and the unit counts follow the largest current
of each device. M2 carries up to 7.8 uA, M1 5 uA, M3 1.58 uA and M4 1 uA, so the counts are in the
ratios M2 : M1 = M3 : M4 = 1.5, which is close to the largest Iy over IBIAS (1.575). The devices
that share a gate then run at the same current density at Io = 2.5 uA. At Io = 0 they do not,
since Iy falls to 0.075 uA and M2 and M3 run about 20 times less dense than M1 and M4. The diodes
are then in moderate inversion while M2 and M3 are not, so the gain at small Iy rises with Iin.
This sets both the fit's residual, which peaks at the grid's Io = 0 edge, and the dead band's
nominal step of 0.82 of the law at tt. Deeper weak inversion helps only slowly, because the kit's
nfet leaves weak inversion gradually, and every unit added loads G1 and the output node.

A threshold step dVt of a loop device enters the output as a gain error exp(dVt / n Ut), about 2.7 %
per mV at 27 C for n near 1.4. With the kit's 3.356 mV um, M4 (160 um2) has a sigma of 0.27 mV and
M3 (240 um2) 0.22 mV by Pelgrom, and the loop as a whole about 1 % of gain sigma. The 40 samples
give 2.9 % at full scale, and doubling the loop barely changed that (section "Sizings tried"), so
the mirrors outside the loop (the IBIAS chain to M4, the Io and Iy mirrors and the output mirror)
carry most of it.

At Io = 0 the loop's currents are least, and the flipped follower runs M3 at 75 nA. MS carries
NV's 0.5 uA on top of M2 and M3 there, which keeps the follower's loop fast.
In s2 and s3 the first exit is lower at Io = 2.5 uA than at Io = 0, and it falls there as the loop
devices grow, so the loop's own capacitance sets it.

The pfet_01v8 threshold is near 1 V, so OD, the gate of the output mirror, falls as low as 0.570 V
(sf -40 C). Exploratory runs, whose decks are not kept, put MC2 out of saturation at ss -40 C at
full scale with VC two diodes above ground, which is why VC is now referred to S. Every device
keeps at least 0.109 V between |VDS| and |VDSAT| at the four corners of the grid (Iin = 0.5
and 5 uA, Io = 0 and 2.5 uA) at every corner.

## Figures at the nine corners

Sizing s3, from `python studies/rival/run.py` at commit 41f7a38 (studies/rival not yet committed
there). c3, the fit's deviation, c1 and the zero terms are the bilinear fit of `sprygm.measure`
over the 121-point DC grid, as signoff computes them for the chosen block. Supply is the current
into VDD plus IBIAS, largest over the grid. The bandwidth is the least first exit from -3..+3 dB
over Io = 0, 1.25 and 2.5 uA at Iin = 2.5 uA, with the Io where it falls. The step is the dead
band's nominal step ratio read off the DC grid. The margin is the least |VDS| - |VDSAT|.

| corner | c3 (1/uA) | fit (% FS) | c1 | zero terms (% FS) | supply (uA) | largest pin (V) | bandwidth (kHz) | step | margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5871 | 0.339 | 0.0744 | 0.514 | 22.97 | 0.764 | 1127 (Io 2.5) | 0.815 | 0.137 (MS) |
| ss -40 C | 0.5833 | 0.537 | 0.0693 | 0.551 | 22.79 | 0.802 | 1318 (Io 2.5) | 0.731 | 0.122 (MS) |
| ss 85 C | 0.5894 | 0.305 | 0.0769 | 0.517 | 23.05 | 0.780 | 995 (Io 2.5) | 0.846 | 0.164 (MS) |
| ff -40 C | 0.5837 | 0.512 | 0.0703 | 0.565 | 22.83 | 0.755 | 1311 (Io 2.5) | 0.740 | 0.109 (MS) |
| ff 85 C | 0.5898 | 0.304 | 0.0778 | 0.533 | 23.08 | 0.730 | 989 (Io 2.5) | 0.854 | 0.149 (MS) |
| sf -40 C | 0.5839 | 0.525 | 0.0697 | 0.559 | 22.82 | 0.746 | 1313 (Io 2.5) | 0.736 | 0.111 (MS) |
| sf 85 C | 0.5897 | 0.304 | 0.0774 | 0.529 | 23.07 | 0.722 | 991 (Io 2.5) | 0.851 | 0.138 (MQ) |
| fs -40 C | 0.5830 | 0.520 | 0.0698 | 0.558 | 22.79 | 0.811 | 1315 (Io 2.5) | 0.734 | 0.120 (MS) |
| fs 85 C | 0.5895 | 0.305 | 0.0773 | 0.522 | 23.06 | 0.788 | 993 (Io 2.5) | 0.850 | 0.161 (MS) |

At Io = 0 the first exit lies between 1.91 and 2.32 MHz. The highest pin is IIN at 5 uA.

At tt, 40 samples of the kit's mismatch (library section tt_mm, `.options seed=1` to `seed=40`, one
sample a run) give:

| point | mean | sigma | range |
|---|---|---|---|
| IOUT at Iin = 0, Io = 1.25 uA | 4.17e-5 uA | 1.03e-6 uA | 3.88e-5 to 4.35e-5 uA |
| IOUT at Iin = 5, Io = 2.5 uA | 7.718 uA | 0.227 uA | 7.326 to 8.448 uA |
| dead-band step ratio at Io = 0 | 0.816 | | 0.759 (seed 32) to 0.890 |

## The rows

| row | limit | worst figure | where | margin | met |
|---|---|---|---|---|---|
| supply | at most 40 uA | 23.08 uA | ff 85 C | 16.92 uA | yes |
| fit | at most 2 % FS | 0.537 % FS | ss -40 C | 1.463 % FS | yes |
| coefficient | 0.503744 to 0.681536 /uA | 0.5898 (highest), 0.5830 (lowest) | ff 85 C, fs -40 C | 0.0917, 0.0792 /uA | yes |
| pin_voltage | at most 1.45 V | 0.811 V | fs -40 C | 0.639 V | yes |
| bandwidth | at least 100 kHz | 989 kHz | ff 85 C, Io = 2.5 uA | 889 kHz | yes |
| sigma | sigma at most 0.15556 uA | 1.03e-6 uA | tt, 40 samples | 0.156 uA | yes |
| deadband | at least 0.5 in every sample | 0.759 | tt, seed 32 | 0.259 | yes |
| iin_term (stretch) | 0.0629 to 0.0851 | 0.0778 (highest), 0.0693 (lowest) | ff 85 C, ss -40 C | 0.0073, 0.0064 | yes |
| zero_terms (stretch) | at most 2 % FS | 0.565 % FS | ff -40 C | 1.435 % FS | yes |

The coefficient holds to within 1.2 % over the corners because it is a ratio of currents set by
unit counts and by IBIAS, and the loop's slope n Ut cancels. The simulated c3 of 0.583 to 0.590 /uA
lies 1.7 to 2.8 % under the 0.6 /uA of the unit counts, and c1 of 0.069 to 0.078 straddles their
0.075, which checks the fit's figures against a hand calculation.

The sigma row says little about this cell. It has no common mode, so at Iin = 0 its
output is the leakage of M2 and its mirror (about 40 pA) in every sample. Its mismatch is a
multiplicative gain error instead, 2.9 % at full scale, and a sigma row taken there would be
missed by 0.071 uA (0.227 against 0.15556 uA). Read as a spread of c3 around tt's 0.587 /uA,
three sigmas span 0.535 to 0.639 /uA, still inside the coefficient row.

The dead band holds with 0.259 of margin at tt. Its nominal step falls to 0.73 at the -40 C
corners, which were not sampled under mismatch.

Area and vamodel are not measured, because the cell is neither drawn nor modelled, and the noise
and psrr stretch rows were left out of this study.

## Sizings tried

All three keep every other device as in the table above. The fit, c1 and bandwidth columns give
the range over the nine corners, and sigma and the dead band come from the same 40 seeds at tt.

| sizing | loop units (M1, M2, M3, M4) | gate area (um2) | fit, worst (% FS) | c1 | least bandwidth (kHz) | sigma at full scale (uA) | least step | rows missed |
|---|---|---|---|---|---|---|---|---|
| s1 | 8, 12, 3, 2 | 2,094 | 0.586 (ss -40 C) | 0.0839 to 0.0870 | 1218 (tt, Io = 0) | 0.230 | 0.761 | iin_term (stretch) by 0.0019 at ff 85 C |
| s2 | 16, 24, 6, 4 | 3,094 | 0.485 (ss -40 C) | 0.0816 to 0.0855 | 1406 (ff 85 C, Io = 2.5) | 0.224 | 0.783 | iin_term (stretch) by 0.0004 at ff 85 C |
| s3 (chosen) | 24, 36, 6, 4 | 3,894 | 0.537 (ss -40 C) | 0.0693 to 0.0778 | 989 (ff 85 C, Io = 2.5) | 0.227 | 0.759 | none |

s1 and s2 meet every locked row and miss only the iin_term stretch row, by little. In both, the fit
takes part of the gain's rise with Iin at Io = 0 into c1. s3 gives M1 and M2 half as many units
again as s2, with M3 and M4 unchanged, which brings c1 to the law and meets that row too. It pays
with a slightly larger fit deviation than s2 (0.537 against 0.485 % FS) and, at Io = 2.5 uA, about
40 % of s1's bandwidth. Doubling every loop device (s1 to s2) moved the full-scale sigma by less
than a 40-sample estimate's own scatter of about 11 %, so that spread comes mostly from the mirrors
outside the loop.

## Runs

The figures come from one run of

    build/venv/bin/python studies/rival/run.py

at commit 41f7a38, with `studies/rival` and this report not yet committed (ngspice 45, the kit's
combined models, one thread per run, three runs at once). It made 402 ngspice runs in
`build/rival/s1` to `build/rival/s3` in 10 minutes on this machine, and wrote
`studies/rival/results/rival.json`, which names the command, the commit and every figure above.
The benches are `studies/rival/benches/dcgrid.sp`, `supply.sp`, `ac.sp`, `mc.sp` and
`deadband.sp`, written as the block's benches are, with the saturation margins from a deck that the
runner writes from the device list. `python studies/rival/cell.py` writes the chosen sizing's
`studies/rival/rival.spice`.

Not run: the corner crossings at 1.62 V and at IBIAS of 0.9 and 1.1 uA, Monte Carlo at corners
other than tt, noise and supply rejection, layout and extraction.
