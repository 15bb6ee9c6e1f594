# Squarer study

The gain cell of `qsmult` is built on two alternating (up-down) nfet translinear squarers. In each
squarer a grounded-side diode M1 and a shared diode M4 sit on a lifted tail, and the two lifted
devices M2 and M3 share a source node, so their body effect cancels and every loop device can run
strongly inverted (gm/ID near 5 /V) within 1.8 V. The loop carries IB = 1 uA from pfet sources of
the 1 uA IBIAS reference, and the inputs span 1.2 uA in I1 and in Ic. With the summer-subtractor
simulated as ideal currents, the cell's I1 Ic coefficient stays within -1.6 to +2.8 % of its tt
value over the nine signoff corners, its bilinear residual is at most 0.39 % of the block's full
scale, the block's supply is estimated at 30.7 uA at full scale, every device keeps at least
0.097 V above its Vdsat at the cold corners, and the output sigma at Iin = 0 is 0.059 uA by
Pelgrom and 0.058 uA by a 300-sample Monte Carlo. These are the study's figures. The block built
on the cell, with its five follower loops compensated, misses the bandwidth row at Io = 0 (section
"Stability"), and its supply is 35.1 of 40 uA.

The stacked loop with M3's drain on VDD, the candidate of the plan, stays within every row's limit
too but with less margin: 1.53 % FS of residual and 0.132 uA of sigma, just over the 0.13 uA design
target. The PMOS loop and the paper's literal cell do not close.

The figures come from the runs of `studies/squarer/run.sh` (ngspice 45, the kit's combined models,
one thread per run), whose JSON results are committed in `studies/squarer/results/`. Each JSON
names the command that wrote it; the candidates' results were made at commits ac648ec (stacked,
PMOS, literal) and 7b4867b (up-down). The tables are printed by `python studies/squarer/report.py`
from those files.

## How the candidates are judged

Every candidate is a cell of two squarers, fed Ic + I1 and Ic - I1, with transistor bias from one
1 uA reference, transistor read-out and a unity-gain subtraction of the two squarers' outputs. The
cell's output Iom is the current it sinks from a node held at 0.9 V. Only the currents that the
summer-subtractor will deliver (the squarer inputs and any copy of I1 added back) come from ideal
bench sources. The common figures are computed by `studies/squarer/common.py`:

- The grid is 11 x 11 points over the ranges a mapping uses: I1 = I01 .. I01 + S and
  Ic = I0c .. I0c + S, with I0c = 0.12487 bc - y and y = c1 / c3 of a first tt fit.
- The fit is the bilinear least-squares fit Iom = c0 + c1 I1 + c2 Ic + c3 I1 Ic. bo is the output
  gain that takes c3 over the grid to the law's 7.408 uA, and a residual r reaches the output as
  bo r, given in % of 7.778 uA.
- The block's supply at Iin = 5, Io = 2.5 uA is the sum of the cell's simulated branches from VDD
  and the block's estimated ones. The estimated ones are the mappings of I1 and Ic, the
  summer-subtractor's sourcing legs (2 (I1 + Ic)), the output mirror with its standing current,
  1 uA for each of the four references of I01, I0c, Ik and I0o, and IBIAS. The mapping is solved
  from the bilinear coefficients (a = c3, x = c2 / c3, y = c1 / c3). The standing leg Ik lifts the
  output's standing current to 4 sigma at Iin = 0 and Io = 0.
- Saturation margins (|VDS| - |VDSAT|) are taken at the grid's four corner points at ss, sf and fs
  at -40 C.
- The output sigma at Iin = 0, Io = 1.25 uA at tt is given term by term. A 1 mV gate step gives
  each device's dIom/dVt, which is multiplied by A_VT / sqrt(W L) (3.81 mV um for nfet_01v8 and
  6.07 mV um for pfet_01v8, from the device tables' Monte Carlo) and by bo. The terms are compared
  with a fixed-seed Monte Carlo of 300 copies of the cell (library section tt_mm, six decks of 50
  copies).

## Candidates

| candidate | c3 over nine corners (1/uA) | c3 spread | bilinear residual (% FS) | block supply, largest (uA) | least margin at ss, sf, fs -40 C (V) | output sigma, Pelgrom / 300-sample MC (uA) | matched area (um2) |
|---|---|---|---|---|---|---|---|
| up-down (chosen) | 0.5235 .. 0.5470 | -1.6 / +2.8 % | 0.39 | 30.7 | 0.097 (nfsm, sf_cold) | 0.059 / 0.058 | 5555 |
| stacked | 0.2259 .. 0.2314 | -0.3 / +2.2 % | 1.53 | 35.2 | 0.084 (MPBp, fs_cold) | 0.132 / 0.131 | 4880 |
| pmos | 0.3710 .. 0.4145 | -2.5 / +8.9 % | 2.48 | 59.8 | 0.117 (MNBp, sf_cold) | 3.246 / 3.084 | 1608 |
| literal (the paper's cell) | 6.1500 at tt only | 8 corners collapsed | 5.32 (tt) | 32.2 (tt, its own count) | 0.577 (mb, sf_cold; the cell is off) | 0.072 / 0.102 | 808 |

The PMOS loop (`studies/squarer/pmos.py`) hangs two source-tied pfet diodes and an nfet sink from
VDD. A source-tied pfet needs at least 0.86 V of VSG at -40 C at any current density for L of
0.5 um and longer, so the stack fits 1.8 V only at L = 0.25 um and in weak inversion (W/L 400/0.25).
There the square law degrades to sqrt(Ix^2 + 4 IB^2). The usable range shrinks to about 1 IB,
so bo is about 78 and every common-mode branch reaches the output with that gain. Its sigma is
3.2 uA, about 25 times the target. At W/L 16/16 the stack needs 2.2 to 2.65 V and the sinks
collapse at every corner.

The paper's literal cell (`studies/squarer/literal.py`, triode nfet 1/20 converters into a 4/16
grounded pair, pfet 16/20 read-out) works only near 27 C. Cold, the pair stays below threshold and
the output is near zero. Hot, the converters leave triode and the input nodes climb past VDD. Its
c3 moves by about 4.5 % per kelvin at tt, and the law's 21:1 range of the Ic slope puts the low
end of Ic at the pair's threshold, which leaves a residual floor of 5.3 % FS. Six sizings were
tried. Its Pelgrom estimate read low by a factor of 1.41 against its Monte Carlo (0.072 against
0.102 uA). The converters run at 1.8 V of gate drive, where a gate step and a threshold step differ
by that factor, and the kit adds extra Vt mismatch to narrow devices (a factor (0.035 x 7/W + 0.965)
on the kit's constant).

A small-signal probe of both translinear cells from I1 at tt (`studies/squarer/stacked_ac.py`,
`studies/squarer/updown_ac.py`; the lowest frequency at which |H(f)/H(0)| leaves -3 .. +3 dB, as the
locked bandwidth row reads it) gives:

| Iin = 2.5 uA | up-down: first exit | up-down: peak | stacked: first exit |
|---|---|---|---|
| Io = 0 | 56.5 kHz | +27.9 dB | 26.0 kHz |
| Io = 1.25 uA | 764 kHz | +8.9 dB | 236 kHz |
| Io = 2.5 uA | 9.2 MHz | +3.4 dB | 423 kHz |

At Io = 0 the cell's gain from I1 is small (0.04 and 0.02) while each squarer path carries a large
share of opposite sign, so a pole in one path lifts the response (design review R14). Both cells
miss the 100 kHz row there. The up-down cell is the faster one at every point. Balancing the two
paths' poles is work for the bandwidth row.

## The up-down loop

Per squarer s (p fed Ic + I1, m fed Ic - I1), M1s is a diode from G1s to the tail T, M2s (gate G1s,
source Ss) is a flipped voltage follower: its drain drives, through a level shift, the sink MFs at
Ss, so M2s carries its bias source's current exactly. M3s (gate G3, source Ss) closes the loop
Vgs1 + Vgs3 = Vgs2 + Vgs4 with M4, a diode from G3 to T shared by both squarers. An active pfet
mirror (PIs, PCs with a follower NFs) feeds a copy of I3s back into G1s, so I1 - I3 equals the
input and I1 + I3 = 2 IB + Ix^2 / (8 IB). The tail T is held at 0.22 to 0.32 V by a follower
(MQ, MT, MR). The p sum is sunk from OUT by M3p and by M1CP, a copy of M1p; POM sources two copies
of I3m into OUT, and the read-out adds back a copy of Ic - I1, so Iom = (I1p + I3p) - (I1m + I3m).

| device | kind | drain / gate / source | role | W/L (um) |
|---|---|---|---|---|
| M1p, M1m | nfet | G1s / G1s / T | grounded-side loop diode | 6/48 (three segments of 6/16) |
| M2p, M2m | nfet | D2s / G1s / Ss | lifted loop device, flipped follower | 6/48 |
| M3p, M3m | nfet | OUT (p), XM (m) / G3 / Ss | lifted loop device | 6/48 |
| M4 | nfet | G3 / G3 / T | shared loop diode | 6/48 |
| M3CP | nfet | XP / G3 / SP | copy of I3p for the p flip | 6/48 |
| M1CP | nfet | OUT / G1P / T | read-out copy of I1p | 6/48 |
| PIs, PCs | pfet | XS, G1s / PGs / VDD | active flip of I3s into G1s | 9/36 |
| POM | pfet | OUT / PGM / VDD | two copies of I3m onto OUT (subtraction) | 2 x 9/36 |
| P2p, P2m, P4, PB0 | pfet | D2s, G3, VPB / VPB / VDD | 1 uA sources (four units), reference diode | 1.5/42 per unit |
| MFs, NLs, NFs | nfet | Ss, LSs, PGs | follower sinks, level shift, mirror followers | 40/1, 10/1, 4/1 |
| MT, MQ, MR | nfet | T, Q, VR | tail follower and its reference | 10/2, 20/2, 2/60 |

The bench feeds Ic + I1 into G1P, Ic - I1 into G1M and a copy of Ic - I1 into OUT. The loop has
a second, dead solution (M1 off, G1 pulled low); the runner checks every grid point, the
sensitivity deck and every Monte Carlo copy for the live state and fails otherwise.

| corner | c3 (1/uA) | c1 | c2 (1/1) | c0 (uA) | bo | residual (% FS) | block supply (uA) | least margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5319 | 0.0019 | -0.0027 | -0.0075 | 9.67 | 0.11 | 30.6 | 0.154 (nfsm) |
| ss_cold | 0.5455 | 0.0036 | -0.0014 | -0.0077 | 9.43 | 0.34 | 30.6 | 0.122 (nfsm) |
| ss_hot | 0.5243 | 0.0004 | -0.0036 | -0.0087 | 9.81 | 0.31 | 30.6 | 0.119 (m1cp) |
| ff_cold | 0.5454 | 0.0041 | -0.0013 | -0.0066 | 9.43 | 0.38 | 30.7 | 0.130 (mfm) |
| ff_hot | 0.5250 | 0.0011 | -0.0034 | -0.0078 | 9.80 | 0.26 | 30.7 | 0.133 (m1cp) |
| sf_cold | 0.5470 | 0.0038 | -0.0018 | -0.0047 | 9.41 | 0.39 | 30.7 | 0.097 (nfsm) |
| sf_hot | 0.5259 | 0.0011 | -0.0038 | -0.0064 | 9.78 | 0.26 | 30.7 | 0.130 (m1cp) |
| fs_cold | 0.5442 | 0.0039 | -0.0010 | -0.0097 | 9.45 | 0.34 | 30.6 | 0.135 (mfm) |
| fs_hot | 0.5235 | 0.0005 | -0.0032 | -0.0102 | 9.83 | 0.31 | 30.6 | 0.122 (m1cp) |

The highest loop node is G1P at 1.407 V (fs 85 C), with its pfet feed's Vdsat at most 1.665 V.
The weak side of the loop carries 0.15 IB at full scale (gm/ID 12.6 /V, moderate inversion).

### Supply at full scale

| branch at Iin = 5, Io = 2.5 uA | tt (uA) | ff_cold (uA) |
|---|---|---|
| cell: bias reference | 0.25 | 0.25 |
| cell: M4 bias source | 0.99 | 0.99 |
| cell: tail reference | 0.50 | 0.49 |
| cell: followers | 1.00 | 0.99 |
| cell: p squarer bias source | 0.99 | 0.99 |
| cell: p flip mirror | 0.31 | 0.32 |
| cell: m squarer bias source | 0.99 | 0.99 |
| cell: m flip mirror | 1.96 | 1.95 |
| cell: m sum onto out | 1.96 | 1.95 |
| block: I1 = b1 Iin + I01 (estimate) | 1.25 | 1.25 |
| block: Ic = bc Io + I0c (estimate) | 1.26 | 1.25 |
| block: summer-subtractor sourcing legs 2 (I1 + Ic) (estimate) | 5.01 | 5.00 |
| block: output mirror input Iom + Ik (estimate) | 0.86 | 0.88 |
| block: output device bo (Iom + Ik) (estimate) | 8.33 | 8.34 |
| block: references of I01, I0c, Ik, I0o (estimate) | 4.00 | 4.00 |
| IBIAS | 1.00 | 1.00 |
| total | 30.6 | 30.7 |

Mapping at tt: b1 = 0.2400, bc = 0.4800, bo = 9.67, I01 = 0.050 uA, I0c = 0.0564 uA, b11 = 0.111,
Ik = 0.0228 uA on the cell side and I0o = 0.234 uA. The read-out and unity-gain subtraction of the
two sums (the m flip and POM) cost 3.9 uA.

### Sigma at Iin = 0, Io = 1.25 uA, tt

| device | kind | W/L (um) | dIom/dVt (uA/V) | sigma Vt (mV) | at the output (uA) |
|---|---|---|---|---|---|
| POM | pfet | 9/36 | 9.21 | 0.238 | 0.0230 |
| M1CP | nfet | 6/48 | 8.80 | 0.224 | 0.0209 |
| PIM | pfet | 9/36 | -5.35 | 0.337 | 0.0190 |
| M1M | nfet | 6/48 | -7.20 | 0.224 | 0.0171 |
| M2M | nfet | 6/48 | 7.21 | 0.224 | 0.0170 |
| M3M | nfet | 6/48 | -7.21 | 0.224 | 0.0168 |
| M2P | nfet | 6/48 | -7.12 | 0.224 | 0.0168 |
| P2M | pfet | 1.5/42 | 4.00 | 0.382 | 0.0164 |
| P2P | pfet | 1.5/42 | -3.95 | 0.382 | 0.0162 |
| M3P | nfet | 6/48 | 5.99 | 0.224 | 0.0140 |
| PCM | pfet | 9/36 | -3.83 | 0.337 | 0.0136 |
| 24 further devices | | | | | 0.0073 together |
| total, Pelgrom | | | | | 0.0585 |
| 300-sample Monte Carlo (seeds 3101 to 3106) | | | | | 0.0581 |

By group: loop devices 0.037, flips 0.024, bias sources 0.023, subtraction 0.023 and read-out
0.021 uA. The shared M4 and its source P4 move both squarers alike and cancel.

### What was tried

| sizing | change | c3 spread | residual (% FS) | supply (uA) | least margin (V) | sigma, Pelgrom (uA) | matched area (um2) |
|---|---|---|---|---|---|---|---|
| g0 | tail on ground, M2 four units at IB/4 | -4.6 / +7.6 % | 2.14 | 26.1 | -0.013 (M2p, sf 85 C) | 0.098 | 11352 |
| g1 | g0 with a level-shifted follower | -5.0 / +7.8 % | 0.57 | 26.6 | 0.098 | 0.098 | 11352 |
| t1 | lifted tail, loop at the pair's density, spans 0.78 uA | -2.0 / +3.7 % | 0.24 | 28.5 | 0.118 | 0.107 | 9720 |
| t2 | t1 with spans of 1.2 uA | -1.5 / +2.7 % | 0.49 | 30.7 | 0.095 | 0.044 | 9720 |
| t3 | t2 at a quarter of the area | -2.0 / +3.3 % | 0.66 | 30.9 | 0.104 | 0.087 | 2580 |
| t4 (chosen) | t2 at about half the area | -1.6 / +2.8 % | 0.39 | 30.8 | 0.097 | 0.059 | 5555 |
| r1 (read-out repair) | the gain cell from the sizing record with the m sum read by copies of M1M and M3M and OM regulated | -1.2 / +2.1 % | 0.75 | 35.9 | 0.086 (NFSM, sf -40 C) | 0.059 | 9541 |

With the tail on ground the shared source node sits near 0 V, and giving its sink room forces M2
far weaker than the pair, so the coefficient drifts with temperature (+-6 %). The lifted tail
brings it to +-2 to 3 %. The wider spans cut bo from about 23 to 9.7, which takes sigma from 0.107
to 0.044 uA at the same area. t4 keeps half of t2's area for the layout and area rows.

Row r1 is not a study cell but the gain cell as built after the read-out repair (section "The
read-out"): its c3 spread and residual are `make fit`'s, its supply the mapping solver's block
estimate (which counts four 1 uA references and the output mirror, so it runs higher than the
study's), its margins `sprygm.margins`' over the whole grid, and its area the gate area of every
device of the cell, summer-subtractor included.

## The stacked loop (runner-up)

Until the up-down results came in, the project's gain cell and its drawn groups `qsq_loop` and
`qsq_bias` were built on this loop (commits a1b671e to a0a3033). They were then redone for the
up-down loop.

Per squarer s (p or m), M1s and M2s are stacked diodes that carry IB from MPBs and set the stack
top As = Vgs1 + Vgs2. M3s (drain on VDD, gate at As) and the grounded diode M4s close the loop at
node Bs, where the input Ixs is injected. Then I3 + I4 = 2 IB + Ix^2 / (8 IB) in strong inversion,
and M5s copies I4s. Iom = I4p - I4m - k I1, and k is the add-back gain.

| device | kind | drain / gate / source | role | W/L (um) |
|---|---|---|---|---|
| MB0, MB1 | nfet | IBIAS / IBIAS / 0, PB / IBIAS / 0 | IBIAS in, copy into the bias mirror | 8/8 |
| MPB | pfet | PB / PB / VDD | bias mirror input, 1 uA | 8/20 |
| MPBp, MPBm | pfet | Ap, Am / PB / VDD | IB = 1.5 uA into each stack top | 12/20 |
| M1s | nfet | As / As / Cs | upper stack diode | 20/20 |
| M2s | nfet | Cs / Cs / 0 | lower stack diode | 20/20 |
| M3s | nfet | VDD / As / Bs | loop device | 20/20 |
| M4s | nfet | Bs / Bs / 0 | grounded loop diode | 20/20 |
| M5s | nfet | OM (p), RM (m) / Bs / 0 | read-out copy of I4s | 20/20 |
| MPR, MPRo | pfet | RM / RM / VDD, OM / RM / VDD | flips I4m into OM | 6/20 |

The bench feeds Ic + I1 into Bp, Ic - I1 into Bm (signed) and k I1 into OM.

| corner | c3 (1/uA) | c1 | c2 (1/1) | c0 (uA) | bo | residual (% FS) | block supply (uA) | least margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.2265 | 0.0020 | 0.0264 | 0.0285 | 10.27 | 1.19 | 35.0 | 0.138 (M5m) |
| ss_cold | 0.2291 | 0.0036 | 0.0321 | 0.0418 | 10.15 | 1.40 | 35.1 | 0.108 (MPBp) |
| ss_hot | 0.2270 | -0.0008 | 0.0244 | 0.0206 | 10.25 | 1.20 | 34.9 | 0.141 (M5m) |
| ff_cold | 0.2295 | 0.0037 | 0.0305 | 0.0410 | 10.13 | 1.44 | 35.1 | 0.138 (M5m) |
| ff_hot | 0.2278 | -0.0007 | 0.0235 | 0.0196 | 10.21 | 1.25 | 34.9 | 0.167 (M5m) |
| sf_cold | 0.2266 | 0.0034 | 0.0352 | 0.0446 | 10.26 | 1.26 | 35.2 | 0.088 (M5m) |
| sf_hot | 0.2259 | -0.0010 | 0.0262 | 0.0223 | 10.30 | 1.13 | 35.0 | 0.114 (M5m) |
| fs_cold | 0.2314 | 0.0043 | 0.0290 | 0.0379 | 10.05 | 1.53 | 34.9 | 0.084 (MPBp) |
| fs_hot | 0.2285 | -0.0003 | 0.0224 | 0.0177 | 10.18 | 1.29 | 34.8 | 0.166 (MPBp) |

The stack top reaches 1.517 V at fs -40 C, where MPBp keeps 0.084 V above its Vdsat. Every device
is saturated at every corner.

### Supply of the stacked loop

| branch at Iin = 5, Io = 2.5 uA | tt (uA) | sf_cold (uA) |
|---|---|---|
| cell: bias reference (MB0 from IBIAS, MB1 into MPB) | 0.99 | 0.99 |
| cell: squarer p stack (MPBp) | 1.44 | 1.42 |
| cell: squarer m stack (MPBm) | 1.44 | 1.42 |
| cell: squarer p M3 drain | 0.24 | 0.24 |
| cell: squarer m M3 drain | 1.46 | 1.44 |
| cell: read-out m into flip (MPR) | 1.43 | 1.40 |
| cell: subtraction output (MPRo) | 1.42 | 1.39 |
| block: I1 = b1 Iin + I01 (estimate) | 1.88 | 1.88 |
| block: Ic = bc Io + I0c (estimate) | 1.87 | 1.86 |
| block: summer-subtractor sourcing legs 2 (I1 + Ic) (estimate) | 7.50 | 7.49 |
| block: output mirror input Iom + Ik (estimate) | 0.92 | 0.95 |
| block: output device bo (Iom + Ik) (estimate) | 9.40 | 9.75 |
| block: references of I01, I0c, Ik, I0o (estimate) | 4.00 | 4.00 |
| IBIAS | 1.00 | 1.00 |
| total | 35.0 | 35.2 |

Mapping at tt: b1 = 0.3569, bc = 0.7139, bo = 10.27, I01 = 0.100 uA, I0c = 0.0803 uA,
b11 = 0.359, Ik = 0.0472 uA on the cell side (0.48 uA at the output) and I0o = 0.530 uA. The read-out
and unity-gain subtraction of the two sums cost 4.3 uA (M5p's branch is inside the output mirror's
input, MPR and MPRo carry I4m twice).

### Sigma of the stacked loop

| device | kind | W/L (um) | dIom/dVt (uA/V) | sigma Vt (mV) | at the output (uA) |
|---|---|---|---|---|---|
| M5p | nfet | 20/20 | -28.29 | 0.190 | 0.0553 |
| M5m | nfet | 20/20 | 26.36 | 0.190 | 0.0516 |
| MPRo | pfet | 6/20 | -8.31 | 0.554 | 0.0472 |
| MPR | pfet | 6/20 | 8.18 | 0.554 | 0.0465 |
| MPBp | pfet | 12/20 | 9.70 | 0.392 | 0.0390 |
| MPBm | pfet | 12/20 | -9.59 | 0.392 | 0.0386 |
| M4p | nfet | 20/20 | 16.72 | 0.190 | 0.0327 |
| M4m | nfet | 20/20 | -14.90 | 0.190 | 0.0292 |
| M2p | nfet | 20/20 | 11.64 | 0.190 | 0.0228 |
| M2m | nfet | 20/20 | -11.51 | 0.190 | 0.0225 |
| M3p | nfet | 20/20 | -9.82 | 0.190 | 0.0192 |
| M1p | nfet | 20/20 | 9.79 | 0.190 | 0.0192 |
| M3m | nfet | 20/20 | 9.71 | 0.190 | 0.0190 |
| M1m | nfet | 20/20 | -9.68 | 0.190 | 0.0189 |
| MB0 | nfet | 8/8 | 0.28 | 0.476 | 0.0013 |
| MB1 | nfet | 8/8 | -0.25 | 0.476 | 0.0012 |
| MPB | pfet | 8/20 | -0.10 | 0.480 | 0.0005 |
| total, Pelgrom | | | | | 0.1324 |
| 300-sample Monte Carlo (seeds 2101 to 2106) | | | | | 0.1310 |

The read-out copies and the flip mirror (0.103 uA together) outweigh the eight loop devices
(0.068 uA), and the two bias sources give 0.055 uA. The common reference (MB0, MB1, MPB) moves both
squarers alike and cancels. The Pelgrom total and the Monte Carlo agree within 1 %.

### Stacked loop: what was tried

| run | IB (uA) | range (x IB) | add-back k | c3 spread | residual (% FS) | supply (uA) | least cold margin (V) | sigma, Pelgrom (uA) |
|---|---|---|---|---|---|---|---|---|
| stacked_ib1.0_frac2.0_k1 | 1.0 | 2.0 | 1 | -0.4 / +1.2 % | 1.35 | 29.5 | 0.124 | 0.320 |
| stacked_k1 | 1.5 | 2.5 | 1 | -0.8 / +2.2 % | 1.92 | 35.8 | 0.075 | 0.168 |
| stacked_frac2.2 | 1.5 | 2.2 | 11/12 | -0.2 / +2.4 % | 1.13 | 34.2 | 0.084 | 0.169 |
| stacked (kept) | 1.5 | 2.5 | 11/12 | -0.3 / +2.2 % | 1.53 | 35.2 | 0.084 | 0.132 |
| stacked_ib2.0 | 2.0 | 2.5 | 11/12 | -1.0 / +3.5 % | 1.30 | 41.5 | 0.052 | 0.118 |

IB is set by the supply row. The output sigma falls roughly as 1 / sqrt(IB), because a mirror's
ratio error at a fixed length falls as 1 / sqrt(I) while bo IB stays fixed, but IB = 2 uA passes
40 uA. The range trades sigma against the fit: at 2.2 IB the residual is 1.13 % FS and sigma
0.169 uA, at 2.5 IB 1.53 % FS and 0.132 uA. With a full add-back (k = 1) the loops pass only
0.92 of I1 to I4p - I4m. That leaves c1 = -0.08, which pushes I0c up by 0.36 uA and shrinks the
span, so bo rises from 10.3 to 12.7 and sigma from 0.132 to 0.168 uA. An add-back of 11/12 of I1
(unit counts 12:12:11) brings c1 to 0.002.

## The gain cell from the sizing record

The gain cell (`cells/gaincell.spice`, written by `sprygm.netlist` from the sizing record) is the
up-down cell with the summer-subtractor in place of the bench's currents. I1 enters an nfet diode
(MI1). Ic entered one too (MIC) until the block's schematic was written (commit 5f7bdcb), and since
then it is drawn from PC, the diode of its pfet copies, as the block's copy of IO draws it. Pfet
copies source Ic + I1 into G1P, and a pfet copy of Ic and an nfet copy of I1 give Ic - I1 into G1M.
The cell is written as two subcircuits, `sumsub` and `squarers`, which the block uses as they are.
The figures of this section and of section "The read-out" were made before that change, except
where a run of a later commit is named. Until the read-out repair the same pair also gave an add-back Ic - I1 into OM
(section "The read-out"). These
mirrors are sized by `sprygm.size` from `design/gaincell.request.toml` (`make size`); the up-down
devices keep the study's t4 sizes, written in the record's [gaincell] section. The loop devices
and the squarers' bias sources are the drawn groups `qsq_loop` and `qsq_bias` (PB0 with P2P and
P2M on a 3 x 3 grid, 4,803 um2), both common centroid and DRC, LVS and PEX clean in `signoff run`.
`qsq_loop` held nine three-segment devices in three rows (12,701 um2, `.ci/run` of commit f16157f)
and holds eleven since the read-out repair (16,502 um2, `.ci/run` of commit 671df37). The up-down devices' sizes are the study's; `sprygm.size` sizes the mirrors only, and no
table-based headroom check covers the up-down loop (the study's ngspice margins do). Since commit
ea76c99 every finger width is a tabled one: the mirrors were re-sized, and the flips, the followers'
sinks and the tail follower are drawn in 10 um fingers at the study's W/L (*Device tables*, section
"Devices re-sized or re-checked"). `make fit` does not check saturation
margins; `sprygm.margins` does since the read-out repair (section "The read-out"). Before it, the
study cell's margins (section "The up-down loop") held for the loop, and the margins of
the summer-subtractor's sources into G1P (1.404 V at fs 85 C) were looked at only by a script that
was not kept, so they are not claimed here.

`make fit` fits the paper's product form and the bilinear form at the nine corners
(`python -m sprygm.fit` at commit 8e89575, with spans of 1.2 uA and I01 = 0.05 uA). Residuals are in
% FS through bo. The design chain has since set the spans to 1.25 uA and I01 to 0.0625 uA, and the
fit now covers the mapping's ranges widened by 0.03 uA at each end; its present figures are in
*Design chain* and in the committed fit, design/gaincell.fit.toml.

| corner | a (1/uA) | x (uA) | y (uA) | product residual | c3 (1/uA) | c2 / c3 (uA) | c1 / c3 (uA) | c0 (uA) | bilinear residual | bo |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5267 | -0.0343 | -0.0286 | 0.93 | 0.5157 | -0.0162 | -0.0101 | -0.0082 | 0.11 | 9.98 |
| ss_cold | 0.5364 | -0.0312 | -0.0309 | 0.95 | 0.5254 | -0.0134 | -0.0129 | -0.0081 | 0.45 | 9.79 |
| ss_hot | 0.5218 | -0.0412 | -0.0336 | 1.11 | 0.5088 | -0.0196 | -0.0115 | -0.0096 | 0.14 | 10.11 |
| ff_cold | 0.5358 | -0.0262 | -0.0239 | 0.78 | 0.5268 | -0.0118 | -0.0092 | -0.0067 | 0.50 | 9.76 |
| ff_hot | 0.5227 | -0.0371 | -0.0275 | 0.97 | 0.5112 | -0.0180 | -0.0081 | -0.0085 | 0.12 | 10.06 |
| sf_cold | 0.5333 | -0.0219 | -0.0206 | 0.64 | 0.5272 | -0.0120 | -0.0106 | -0.0045 | 0.53 | 9.76 |
| sf_hot | 0.5206 | -0.0337 | -0.0245 | 0.79 | 0.5113 | -0.0182 | -0.0087 | -0.0069 | 0.12 | 10.06 |
| fs_cold | 0.5390 | -0.0356 | -0.0342 | 1.19 | 0.5252 | -0.0132 | -0.0114 | -0.0103 | 0.43 | 9.80 |
| fs_hot | 0.5239 | -0.0447 | -0.0364 | 1.30 | 0.5087 | -0.0195 | -0.0107 | -0.0113 | 0.14 | 10.11 |

c3 is within -1.4 to +2.2 % of its tt value. The cell is bilinear but not quite a product: c0 is
not c1 c2 / c3, so the three-parameter product form leaves up to 1.30 % FS where the
four-parameter bilinear form leaves 0.53 % FS, and its a sits 2 to 3 % above c3. The block's mapping
has four free currents and gains, so it should take the bilinear coefficients (a = c3,
x = c2 / c3, y = c1 / c3), with I0o taking up c0 - c1 c2 / c3. On the stacked gain cell the gap was
larger (product form up to 3.97 % FS against 1.52 % FS bilinear, commit a1b671e). The record's
y_ua = -0.0101 uA (c1 / c3 at tt) sets where the Ic range starts. Every grid point of every corner
is checked for the loop's live state.

Before the read-out repair, the gain cell's output sigma at the sigma point (tt, bo = 9.98) was 0.064 uA by a 300-sample Monte
Carlo (`studies/squarer/gaincell_mc.py`, seeds 3101 to 3106) and 0.071 uA by threshold steps
(`studies/squarer/gaincell_terms.py`: loop group 0.045, flips 0.035, Ic copies 0.032, bias 0.025,
I1 copies 0.008 uA). The summer-subtractor added about 0.042 uA in quadrature, because the copies of
Ic into G1M and OM reached the output with a gain near bo. The present figures, 0.059 and 0.057 uA,
are in section "The read-out". The Monte Carlo read 9 % under the terms
(about two standard errors of a 300-sample sigma); the single A_VT per kind, fitted on small
devices, is the likely cause and was not checked.

Every kit device line carries `mult` equal to its `m` (`kit.multiplier`). The kit draws one Vt per
instance with a sigma of 1 / sqrt(W L mult), so an instance with m fingers and no mult is matched
like a single finger. The first Monte Carlo of the stacked gain cell read 0.194 uA that way, and
0.134 uA with mult set (commit 04b5461).

## The read-out

The study cell and the first gain cell read the m sum onto OM as two copies of I3m (POM, from the
m flip) plus a direct copy of Ic - I1 (MPCO and MI1O). Their linear parts cancel at DC, but above
the loop's pole the direct copy stands alone, so at Io = 0, where the cell's gain from I1 is small,
|H/H0| climbs by more than 20 dB (design review R16). In the block OM is also the output mirror's
diode, so V(OM) follows Iom + Ik over the grid, and every read-out branch on OM sees it (R19).

Since the read-out repair the m sum is read as the p sum is: M1CM (gate G1M, source T) and M3CM
(gate G3, source SM), copies of M1M and M3M in the common centroid of `qsq_loop`, sink I1m + I3m
from XR. A pfet mirror (`qsq_read`, PRI and PRO, two units of 10/40 um each, the flips' unit) whose
gate PGR is driven from XR by a follower (NFR, 4/0.5 um, with a sink of six IBIAS/4 units) sources
it 1:1 into OM. M3P and M1CP sink the p sum from OM as before. No input current reaches OM except
through a squarer. POM, MPCO and MI1O are gone.

| device | kind | drain / gate / source | role | W/L (um) |
|---|---|---|---|---|
| M1CM | nfet | XR / G1M / T | read-out copy of I1m | 6/48 |
| M3CM | nfet | XR / G3 / SM | read-out copy of I3m | 6/48 |
| PRI, PRO | pfet | XR, OM / PGR / VDD | m sum's mirror, 1:1 onto OM | 2 x 10/40 each |
| NFR | nfet | VDD / XR / PGR | the mirror's follower | 4/0.5 |
| NFSR | nfet | PGR / IBIAS / VSS | the follower's sink, 1.5 uA | 6 x 2/10 |
| CXR | nfet | VSS / XR / VSS | the follower loop's compensation | 6 x 10/10 |
| MOR | pfet | OG / T / OM | the output mirror's regulated input | 0.5/1 |

### Holding OM

On the output mirror's diode (the mapping's unit, 4 x 0.5/7.17 um, at the time) OM would take 0.434 V (sf -40 C,
at the grid's largest Iom + Ik) to 0.997 V (fs 85 C, at Ik alone). With OM held at fixed voltages the new read-out keeps c3
within 0.2 % of its value at 1.2 V from 0.9 V up at 85 C and from 0.7 V up at -40 C. Below that a
read-out copy leaves saturation (c3 -21 to -22 % at 0.6 V at 85 C). Above 1.4 V PRO nears triode
(-1.4 to -6.2 % at 1.5 V). A cascode on each branch would add its own Vdsat to the low end, which
already lies above the diode's lowest voltage at every corner, so cascodes were not tried. OM is
held instead by a regulated input to the output mirror, a flipped voltage follower: MOR, a pfet
with its gate on the tail T and its source on OM, passes the standing leg Ik from OM to OG, where
Ik is sunk. The output mirror's input device (drain OM, gate OG) then carries Iom + Ik, and OM sits
at T + VSG(MOR) whatever the current. MOR's gate on T, which rises by 0.1 V from -40 to 85 C, offsets
part of the fall of VSG with temperature. With MOR at 0.5/1 um, OM lies at 1.19 to 1.40 V over the
corners and moves by at most 2 mV over the grid at any corner.

| corner | OM on the regulated input (V) | read-out flat from (V) | c3, OM at its lowest (1/uA) | c3, OM at its highest (1/uA) | change | residual at either end (% FS) |
|---|---|---|---|---|---|---|
| tt | 1.288 .. 1.288 | 0.8 | 0.52247 | 0.52247 | -0.0006 % | 0.257 |
| ss_cold | 1.365 .. 1.366 | 0.7 | 0.53213 | 0.53213 | -0.0006 % | 0.700 |
| ss_hot | 1.256 .. 1.257 | 0.9 | 0.51613 | 0.51612 | -0.0009 % | 0.165 |
| ff_cold | 1.332 .. 1.332 | 0.7 | 0.53338 | 0.53338 | -0.0004 % | 0.741 |
| ff_hot | 1.215 .. 1.216 | 0.9 | 0.51839 | 0.51839 | -0.0006 % | 0.152 |
| sf_cold | 1.399 .. 1.399 | 0.7 | 0.53318 | 0.53317 | -0.0011 % | 0.754 |
| sf_hot | 1.284 .. 1.285 | 0.9 | 0.51838 | 0.51837 | -0.0013 % | 0.161 |
| fs_cold | 1.299 .. 1.299 | 0.7 | 0.53219 | 0.53219 | -0.0003 % | 0.691 |
| fs_hot | 1.186 .. 1.188 | 0.9 | 0.51606 | 0.51606 | -0.0005 % | 0.157 |

"Read-out flat from" is the lowest held voltage of 0.6, 0.7, 0.8, 0.9, 1.0 and 1.2 V at which c3 is
within 0.2 % of its value at 1.2 V (`studies/readout/compliance.py`, results/compliance.json, which
also gives the diode's voltages above). The lowest OM at every corner is 0.29 V or more above it. The other columns are `make fit`
(design/gaincell.fit.toml): each corner fitted on the output mirror's input, then again with OM
held at the lowest and the highest voltage it took there (made at commit 671df37). At the cold corners OM sits 0.1 V under
the point where PRO leaves saturation (PRO keeps 0.12 V of margin at sf -40 C, below).

### Bandwidth

`sprygm.probe` (`make check-readout`) feeds the cell Iin = 2.5 uA through b1 and I01 and Ic from
Io = 0, 1.25 and 2.5 uA through bc and I0c, loads OM and OG with the output mirror (its input
device, its nine output units into IOUT at 0.9 V and Ik from OG), and gives the lowest frequency at
which |IOUT/Iin| over its DC value leaves -3..+3 dB, by interpolation in log f (`sprygm.measure`).
The figures are those of `make check-readout` at commit 80c2024, with the follower loops
compensated (section "Stability").

| corner | Io = 0 (kHz) | Io = 1.25 uA | Io = 2.5 uA | G1P leg (kHz) | G1M leg (kHz) | mirror alone, peak (dB) |
|---|---|---|---|---|---|---|
| tt | 58.7 | 174.2 | 214.3 | 1242 | 1526 | 0.73 |
| ss_cold | 70.4 | 204.2 | 261.9 | 1418 | 1764 | 0.82 |
| ss_hot | 50.3 | 152.8 | 184.8 | 1115 | 1355 | 0.70 |
| ff_cold | 70.9 | 206.4 | 261.9 | 1451 | 1816 | 0.81 |
| ff_hot | 51.1 | 155.2 | 187.2 | 1143 | 1400 | 0.70 |
| sf_cold | 69.9 | 203.1 | 252.7 | 1435 | 1794 | 0.82 |
| sf_hot | 50.7 | 153.2 | 184.4 | 1130 | 1381 | 0.71 |
| fs_cold | 71.5 | 206.4 | 265.3 | 1434 | 1786 | 0.82 |
| fs_hot | 51.0 | 154.5 | 186.8 | 1128 | 1373 | 0.70 |

At Io = 0 the response rises by about 24 dB before it falls, and it leaves the band at 50.3 to
71.5 kHz, under the row's 100 kHz. Section "Stability" gives the cause. At 1.25 and 2.5 uA every
corner keeps 152.8 kHz or more. The figures of the earlier read-out and of this one before the
compensation (at least 252.9 kHz) came from ac analyses about operating points at which the block
oscillates, so they described no state of the block. The legs' columns are the -3 dB frequencies
at Io = 0 of the summer-subtractor's currents into G1P (MP1P) and out of G1M (MI1M) from Iin.

The read-out mirror alone (qsq_read with NFR, its six sink units, the IBIAS diode and its six
compensation units on XR, driven at XR with the largest and the least m sum on the grid, its
output held at the highest OM of the fit) peaks by at most 0.82 dB against the 2 dB bar. Without
the capacitor on XR its loop has no phase margin, and the ac peak of such a mirror does not show
it.

### Margins, supply, sigma and area

`sprygm.margins` sweeps the cell over the fit's grid on the output mirror's input at nine corners
and takes every device's |VDS| - |VDSAT| (the drain-end segment of a series unit; `make check-readout`
at commit 80c2024, with the follower loops compensated):

| corner | least margin (V) | device | NFSR (V) |
|---|---|---|---|
| tt | 0.148 | MFM | 0.285 |
| ss_cold | 0.119 | P2M | 0.235 |
| ss_hot | 0.131 | P4 | 0.310 |
| ff_cold | 0.120 | MFM | 0.258 |
| ff_hot | 0.169 | MFM | 0.334 |
| sf_cold | 0.118 | PRO | 0.210 |
| sf_hot | 0.148 | M2P | 0.284 |
| fs_cold | 0.098 | P2M | 0.284 |
| fs_hot | 0.086 | PIP | 0.360 |

The read-out follower's sink keeps 0.210 V above its knee at sf -40 C, the kit's slowest pfet, where
PGR is lowest. Every margin at ss, sf and fs at -40 C is 0.098 V or more. The least, 0.086 V, is PIP
at fs 85 C, whose drain XP rose with the flip follower's larger sink. MOR, PRO and the output
mirror's input device set
MOR's length (`studies/readout/regulator.py`, least over nine corners):

| MOR (um) | MOR (V) | PRO (V) | input device (V) |
|---|---|---|---|
| 0.5/1 (chosen) | 0.109 (fs_hot) | 0.119 (sf_cold) | 0.147 (sf_cold) |
| 0.5/2 | 0.153 (fs_hot) | 0.093 (sf_cold) | 0.119 (sf_cold) |
| 0.5/5 | 0.184 (fs_hot) | 0.047 (sf_hot) | 0.082 (sf_hot) |

A longer MOR lifts OM, which gives MOR room at 85 C and takes it from PRO and the input device.

The cell's supply at full scale (Iin = 5, Io = 2.5 uA, `studies/readout/supply.py` at commit 9a67965)
is 20.92 uA at tt and 21.01 uA at ff 85 C, of which the read-out mirror takes 3.94 uA (PRI and PRO)
and its follower 1.49 uA. The followers' sinks were raised for the loops' phase margin (section
"Stability"), 2.7 uA in all. The mapping solver's block estimate is 35.36 uA at its worst corner
(sf -40 C) against its 36 uA budget (*Design chain*).

| branch at full scale, tt | uA |
|---|---|
| read-out mirror PRI, PRO | 1.97, 1.97 |
| read-out follower NFR | 1.49 |
| summer-subtractor: Ic diode and copies (MPC, MPCM, MPCP) | 1.32, 1.32, 1.32 |
| summer-subtractor: I1 diode and copy (MP1, MP1P) | 1.31, 1.29 |
| flip followers NFP, NFM | 1.00, 0.99 |
| squarers' sources P2P, P2M, P4 | 0.99 each |
| m flip PIM, PCM | 0.99 each |
| level shifts NLP, NLM | 0.50 each |
| bias diode, tail references (PB0, PTQ, PTR) | 0.25 each |
| p flip PIP, PCP | 0.14 each |
| total | 20.92 |

The output sigma at the sigma point (Iin = 0, Io = 1.25 uA, tt, bo = 9.075) is 0.0592 uA by
threshold steps (`studies/squarer/gaincell_terms.py`) and 0.0567 uA by a 300-sample Monte Carlo
(`studies/squarer/gaincell_mc.py`, seeds 3101 to 3106), against 0.071 and 0.064 uA before the
repair. By group: loop devices with their copies 0.041, read-out mirror 0.035, bias sources 0.022,
Ic copies 0.006, flips 0.005, regulator 0.003 uA. The largest terms are PRO and PRI (0.025 each),
M1CP and M1CM (0.020), M2P and M2M (0.016), P2P and P2M (0.016) and M3CM and M3P (0.014). The
copies of Ic and I1 into G1P and G1M now reach OM only through a squarer, so their terms fell from
0.032 and 0.008 to 0.006 and 0.003 uA.

The cell's gate area is 9,541 um2, against 8,001 um2 before: the read-out mirror adds 1,600 um2
and the two copies 576 um2, and POM, MPCO and MI1O gave back 1,229 um2. The drawn groups are
`qsq_loop` (eleven three-segment devices in three rows of eleven, 16,502 um2), `qsq_read`
(4,161 um2) and `qsq_reg` (65 um2), each DRC, LVS and PEX clean in `signoff run` at the time. The
groups are drawn dense since (*Dense groups*), and the compensation capacitors add 2,600 um2 of gate
(section "Stability").

## Stability

Five local loops hold each squarer pair at its operating point, each closed through a source
follower from a high-impedance drain node to the gates it controls:

| loop | high-impedance node | follower, sink (IBIAS/4 units) | gates driven | capacitor (10/10 um units) |
|---|---|---|---|---|
| p flip | XP (M3CP against PIP) | NFP, NFSP (4) | PIP, PCP | CXP (3) |
| m flip | XM (M3M against PIM) | NFM, NFSM (4) | PIM, PCM | CXM (9) |
| read-out | XR (M1CM, M3CM against PRI) | NFR, NFSR (6) | PRI, PRO | CXR (6) |
| p level shift | D2P (M2P against P2P) | NLP, NLSP (2) | MFP | CD2P (4) |
| m level shift | D2M (M2M against P2M) | NLM, NLSM (2) | MFM | CD2M (4) |

The drain node carries only device capacitance while the follower drives large gates (162 um2 for
a flip pair, 1,600 um2 for the read-out mirror), so without help the drain node is not the dominant
pole and every loop oscillates. Each loop now has an nfet gate capacitor on its drain node, source,
drain and body on VSS. A 10/10 um unit gives about 0.75 pF over the 0.9 to 1.5 V these nodes take at
the nine corners. The followers' sinks set the second pole, the follower's gm over the gates it
drives. At one IBIAS/4 unit the flip followers fell behind PIM and PCM where I3m is largest, so they
take four, the level shifts two and the read-out follower six, 2.7 uA more supply in all. CXM is the
largest because the m flip's loop also closes through the m squarer's loop devices, whose gain from
PCM's current to I3m exceeds one where I3m exceeds I1m (Iin 5 uA, Io 0). The capacitors are the
group qsq_comp, 2,640 um2 of gate in a 3,262 um2 box (80.9 %).

`sprygm.stability` (`make check-stability`, in CI) breaks each loop where its follower drives the
gates: the follower's source and its sink move to a node of their own, joined to the gates by a 0 V
source, and a current source feeds that node. One ac run injects through each, and Middlebrook's
general formula gives the return ratio T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances on
either side. Every crossing of |T| = 1 must keep 45 degrees of phase margin at nine corners and at
Iin, Io = 0/0, 5/0, 0/2.5, 5/2.5 and 2.5/0 uA, the last the bandwidth row's point.
`tests/test_stability.py` holds the return ratio of a two-pole loop of ideal elements to its hand
value (margin within 0.5 degree), and the block with a fifth of the compensation misses at ff -40 C,
Iin 5 uA, Io 0.

| loop | least margin before (degrees) | corner, Iin/Io (uA) | crossing | least margin now (degrees) | corner, Iin/Io (uA) | crossing |
|---|---|---|---|---|---|---|
| p flip | -64.9 | sf_cold, 5/2.5 | 9.2 MHz | 56.7 | ff_cold, 0/0 | 527 kHz |
| m flip | -55.5 | sf_cold, 0/2.5 | 9.7 MHz | 51.1 | ff_cold, 5/0 | 374 kHz |
| read-out | -126.5 | sf_cold, 0/0 | 5.6 MHz | 53.8 | sf_cold, 5/0 | 339 kHz |
| p level shift | -140.5 | sf_cold, 0/0 | 11.0 MHz | 55.8 | ss_cold, 5/2.5 | 884 kHz |
| m level shift | -144.4 | tt, 2.5/0 | 9.9 MHz | 59.4 | ss_cold, 0/2.5 | 944 kHz |

"Before" is `make check-stability` run on the block of commit 3a3bc99, where all 225 loops, corners
and points missed; "now" is `make check-stability` at commit 80c2024. The hold row (a 40 us
transient from the DC point with constant inputs, `benches/hold.sp`) then departs by 6.3e-5 % FS at
most at nine corners, against 268.7 to 343.6 % FS before (`signoff run` in `make test` at 80c2024).
From a 1 us ramp of VDD and the inputs with no initial condition, at tt, ss and ff at -40 and 85 C
and at Iin/Io = 2.5/1.25, 0/0 and 5/2.5 uA, Ialpha6 comes within 2 % FS of its DC value after 36 to
57 us and stays within 0.0153 % FS of it over the last 100 us of 300 us
(`studies/stability/startup.py` at 80c2024, results/startup.json).

The compensation costs the bandwidth at Io = 0. There the output is about a sixth of either
squarer path, and each path's level shift must hold M2's current at IB while I3 moves. With 45
degrees of margin its loop crosses over near 1 MHz at best, because M2's 32 um channel adds about
30 degrees of phase at 1 MHz and 50 at 3 MHz (exploratory runs with M2 shortened, not kept), so M2's
current departs from IB by about f over the crossover. I3p and
I3m move in opposite directions, so the two paths' errors add in the output instead of cancelling,
and |H/H0| rises by about 24 dB before it falls. The first exit at Io = 0 is 50.3 to 71.5 kHz, under
the row's 100 kHz (section "Bandwidth"); the attempts to lift it are recorded with commit 80c2024.

## Doubled W

`studies/squarer/doubled_w.py` doubles the W of one loop device of the gain cell (all three
segments) at a time and fits the bilinear form at the nine corners (commit 8e89575). Residuals are
in % FS, scaled by the nominal cell's bo, since the block's mappings are set on the nominal cell.

| doubled | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | least |
|---|---|---|---|---|---|---|---|---|---|---|
| none | 0.11 | 0.45 | 0.14 | 0.50 | 0.12 | 0.53 | 0.12 | 0.43 | 0.14 | 0.11 |
| M1P | 4.51 | 4.60 | 4.50 | 4.59 | 4.47 | 4.62 | 4.49 | 4.58 | 4.48 | 4.47 |
| M2P | 3.32 | 3.27 | 3.45 | 3.16 | 3.36 | 3.15 | 3.36 | 3.27 | 3.45 | 3.15 |
| M3P | 3.69 | 3.60 | 3.88 | 3.56 | 3.79 | 3.57 | 3.82 | 3.60 | 3.86 | 3.56 |
| M1M | 2.75 | 2.60 | 2.85 | 2.53 | 2.80 | 2.52 | 2.81 | 2.60 | 2.85 | 2.52 |
| M2M | 3.40 | 3.80 | 3.39 | 3.76 | 3.33 | 3.80 | 3.34 | 3.77 | 3.38 | 3.33 |
| M3M | 2.80 | 2.69 | 2.87 | 2.61 | 2.82 | 2.61 | 2.85 | 2.69 | 2.85 | 2.61 |
| M4 | 2.63 | 3.19 | 2.57 | 3.16 | 2.52 | 3.20 | 2.55 | 3.15 | 2.55 | 2.52 |

The `doubled_square_w` fault targets M1P, whose doubling leaves at least 4.47 % FS at every
corner, 2.2 times the fit row. Every loop device's doubling fails the 2 % FS row at every corner
here, so no device is a listed miss. On the stacked gain cell (commit ac648ec) doubling M3P, the
loop device of the squarer fed Ic + I1, left 1.09 to 1.25 % FS, under the nominal residual, as the
plan's review found; the up-down cell has no such device.

## Choice, and what binds

The up-down loop is chosen. It holds the coefficient (-1.6 to +2.8 %), the cell residual
(0.39 % FS), the headroom (0.097 V at the cold corners) and the supply (30.7 uA estimated) at all
nine corners, and its sigma (0.058 uA in the study cell, 0.064 uA as built with the summer-subtractor) leaves about
half of the 0.13 uA design target to the block's mappings, output mirror and subtracted currents. It costs more devices than the stacked
loop (local follower loops and active flips) and about 5,600 um2 of matched gate area. None of its
budgets binds at this sizing except the bandwidth: with its five follower loops compensated, the
first exit at Io = 0 is 50.3 to 71.5 kHz against the row's 100 kHz (section "Stability"), while
1.25 and 2.5 uA keep 152.8 kHz or more. The nearest other budget is the block's supply estimate
(35.36 of the solver's 36 uA).

## Limits of these figures

- Block supply rows other than the cell's are estimates (section "How the candidates are judged").
  The block's own supply bench replaces them.
- The study was run when the tables held tt, ss and ff at W = 2 um only, and wide devices differed
  from them (pfet VSG 28 to 34 mV above the table at W = 4.9 to 7.5 um, nfet VGS 10 mV below at
  6.2 um). The study's margins come from ngspice, not from the tables, and its runs cover sf and
  fs. The tables now hold every listed finger width at 13 corners (*Device tables*), and the gain
  cell's mirrors were re-sized from them; the study's runs were not repeated.
- A single A_VT per device kind is used. The kit adds mismatch to narrow devices (up to 1.46 times
  at W = 0.5 um), which the Pelgrom terms of narrow devices miss.
- The probe, the fit and the margins feed I1 and Ic from ideal sources through the record's
  mapping. The block's own mirrors for b1, bc and the offsets are not built yet.
- The fit and the probe load OM with the output mirror's input device and its bo units, but the
  fit reads Iom at the cell. With the input device at VSD = 1.8 V - V(OM) (0.40 to 0.61 V) and the
  output units at 0.9 V, IOUT is 1.0025 to 1.0086 times bo times the input device's current over
  the grid and corners (`studies/readout/output_ratio.py`). The block's dcgrid bench will see it.
- At -40 C the regulated OM (1.30 to 1.40 V) sits 0.1 V under the voltage at which PRO leaves
  saturation, and c3 there is 0.19 % under its value at OM = 1.2 V.
