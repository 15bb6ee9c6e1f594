# Cell study

The block is built on the up-down translinear squarer, and this study sets it beside the
candidates it was chosen over: the paper's literal cell (triode converters into a square-law
pair), the stacked translinear loop, and a one-quadrant translinear multiplier-divider that makes
Iin (0.59264 Io + 0.074 uA) / IBIAS directly and so has no common mode to cancel. All are
schematics on nfet_01v8 and pfet_01v8 at 1.8 V, at the nine signoff corners.

## Summary

| cell | level | coefficient over nine corners (1/uA) | fit, largest (% FS) | supply, largest (uA) | bandwidth, least (kHz) | sigma, 40 samples at tt (uA) | rows missed |
|---|---|---|---|---|---|---|---|
| up-down loop (chosen) | block | 0.5813 to 0.6099 | 0.61 (ff -40 C) | 35.1 (sf -40 C) | 50.5 (ss 85 C, Io = 0) | 0.0859 | bandwidth at Io = 0 at every corner |
| stacked loop | cell, mapped | 0.5910 to 0.6056 | 1.53 (fs -40 C) | 35.2 (sf -40 C) | 18.1 (sf 85 C, Io = 0) | 0.133 | bandwidth at every corner |
| paper's literal cell | cell, mapped | 0.5926 at tt, collapsed at 8 corners | 5.32 (tt) | 32.1 (tt) | 203.7 (tt, Io = 0) | 0.098 | fit at tt; every row at 8 corners |
| translinear multiplier-divider | whole cell, qsmult's pins | 0.5830 to 0.5898 | 0.54 (ss -40 C) | 23.1 (ff 85 C) | 989 (ff 85 C, Io = 2.5 uA) | 1.0e-6 (leakage) | none; the sigma row does not see its gain spread |

Limits: coefficient 0.503744 to 0.681536 /uA, fit 2 % FS, supply 40 uA, bandwidth 100 kHz (the
first exit of |H(f)/H(0)| from -3..+3 dB, at Iin = 2.5 uA and Io = 0, 1.25, 2.5 uA), sigma
0.15556 uA at Iin = 0, Io = 1.25 uA (design target 0.13 uA).

The levels differ, and the table says so. The chosen cell's figures are the whole block's, from
`signoff run signoff/qsmult.toml --only spec` at 7f6a150 (the sigma over the row's 40 samples,
seeds 1 to 40). The stacked loop and the literal cell were not built into a block. Their figures
are the squarer study's cell-level runs, with the summer-subtractor's currents from ideal
sources and OM held at 0.9 V, mapped to the block's output as *Squarer study*, section
"Candidates" maps them. The coefficient is 0.59264 /uA times the cell's c3 over its tt value,
since the mapping is set on the tt fit, so it shows the spread over corners and not an absolute
error. Supply is the block estimate at full scale from the bilinear fit. The bandwidth is probed
from I1 without the output mirror, and the sigma is 40 samples of the cell (tt_mm, one deck of 40
copies) referred to the output through bo. These runs are at c1e8904 (*Squarer study*'s scripts,
gathered by `python studies/squarer/study35.py` into studies/squarer/results/study35.json):

| figure | command |
|---|---|
| stacked: c3, fit, supply | `python studies/squarer/stacked.py -j 3 --mc --name study35_stacked` |
| stacked: bandwidth | `python studies/squarer/stacked_ac.py --corners all --ranges study35_stacked --name study35_stacked_ac -j 3` |
| stacked: 40-sample sigma, seed 2101 | `python studies/squarer/stacked.py -j 3 --mc --mc-decks 1 --mc-copies 40 --name study35_stacked_mc40` |
| literal: c3, fit, supply | `python studies/squarer/literal.py -j 2 --mc --name study35_literal` |
| literal: bandwidth | `python studies/squarer/literal_ac.py --results study35_literal --name study35_literal_ac -j 3` |
| literal: 40-sample sigma, seed 4101 | `python studies/squarer/literal.py -j 2 --mc --mc-decks 1 --mc-copies 40 --name study35_literal_mc40` |
| rival: every figure | `python studies/rival/run.py` at 41f7a38 (*Rival study*; studies/rival/results/rival.json) |
| up-down block: 40 samples at full scale, seeds 1 to 40 | `python studies/block/mc_fullscale.py -j 4` at c105bda |

## Per corner

| corner | up-down: coefficient | fit | supply | bandwidth | stacked: coefficient | fit | supply | bandwidth |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5922 | 0.28 | 32.2 | 320.8 | 0.5926 | 1.19 | 35.0 | 23.6 |
| ss -40 C | 0.6012 | 0.57 | 32.3 | 377.7 | 0.5995 | 1.40 | 35.1 | 27.9 |
| ss 85 C | 0.5863 | 0.21 | 32.1 | 265.7 | 0.5938 | 1.20 | 34.9 | 18.6 |
| ff -40 C | 0.6023 | 0.68 | 32.4 | 423.2 | 0.6004 | 1.44 | 35.1 | 28.9 |
| ff 85 C | 0.5887 | 0.24 | 32.2 | 276.8 | 0.5960 | 1.25 | 34.9 | 19.2 |
| sf -40 C | 0.6031 | 0.61 | 32.4 | 429.9 | 0.5929 | 1.26 | 35.2 | 27.0 |
| sf 85 C | 0.5892 | 0.22 | 32.2 | 281.4 | 0.5910 | 1.13 | 35.0 | 18.1 |
| fs -40 C | 0.6005 | 0.63 | 32.3 | 370.1 | 0.6056 | 1.53 | 34.9 | 29.6 |
| fs 85 C | 0.5858 | 0.24 | 32.1 | 260.6 | 0.5978 | 1.29 | 34.8 | 19.7 |

Units as in the summary. Every bandwidth above is the least at Io = 0. At Io = 1.25 and 2.5 uA
the stacked loop's first exits are 212 to 489 kHz.

The literal cell works at tt alone. Cold, the square-law pair stays under threshold and c3 falls
to 0.0002 to 0.0023 of its tt value, with its inputs at 0.40 to 0.50 V. Hot, the triode
converters leave triode, the inputs climb to 3.4 to 5.6 V (past VDD in the ideal-source run), m1m
leaves saturation, and c3 is 31 to 46 times its tt value or no product form fits at all.

The rival is a whole cell with the block's pins, transistor bias from IBIAS and its own output
mirror, so its figures stand beside the block's directly (*Rival study* gives them per corner).
Its loop of four nfets in weak inversion forms Iin Iy / IBIAS with Iy = 3/5 (Io + 0.125 IBIAS), so
c3 is set by unit counts and holds within 1.2 % over the corners. Its output at Iin = 0 is only
leakage (about 40 pA), so the sigma row, which is taken there, reads 1.0e-6 uA. Its mismatch is a
gain error instead. Both cells were sampled at full scale (Iin = 5 uA, Io = 2.5 uA) with the same
40 seeds at tt:

| cell | IOUT at full scale, mean (uA) | sigma (uA) | sigma (% FS) | gate area (um2) |
|---|---|---|---|---|
| up-down block | 7.787 | 0.181 | 2.3 | 17,275 |
| rival | 7.718 | 0.227 | 2.9 | 3,894 |

The up-down row is from `signoff run` in `make test` at commit 80c2024, with the block's five
follower loops compensated (*Squarer study*, section "Stability"); before that the block oscillated
with constant inputs and its ac figures described no state it held. The other rows are from their
own study runs, whose ac figures were taken without a check of their loops' phase margin.


## Choice

The up-down loop meets every DC row at every corner with margin (1.4 % FS on the fit, 4.9 uA on
supply), and its sigma is about half the design target, but since its follower loops were
compensated it misses the bandwidth row at Io = 0, by about half (*Squarer study*, section
"Stability"). The stacked loop fits the supply and the coefficient, but at Io = 0 its
gain from I1 is only 0.015 to 0.020 while its squarer paths and the add-back carry large shares of
opposite sign, so the response peaks by 34 to 37 dB and leaves the band at 18 to 30 kHz. Its
40-sample sigma (0.133 uA, 300 samples 0.131 uA) also sits over the 0.13 uA target. The literal
cell is kept as the paper's reference: even at tt its residual is 2.7 times the fit row.

The rival meets every locked row that it measures, with more margin than the chosen cell on
supply (16.9 uA), and it meets the bandwidth row that the chosen cell misses (889 kHz, its loops'
phase margin not checked), on a quarter of the gate area. Its weaknesses lie where
the specification does not look: a gain spread at full scale 1.25 times the block's, a dead-band
step that falls to 0.73 of the law at -40 C (not sampled under mismatch there), and no noise,
supply-rejection or crossing figures yet. The up-down block stays the chosen cell for this
release, because the sizing record, the drawn groups and every bench are built on it. The rival is
the candidate to weigh before the area re-size of Release 3, since the block's gate area misses the
area row today (*Sprygm — architecture and design plan*, section 3.8).
