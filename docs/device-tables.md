# Device tables

Sprygm sizes by gm/ID from its own characterisation of `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8`. There is one table per device, corner and finger width. The tables are
rebuilt by `make tables` in every CI run (104 tables, 1,326 MB in `build/tables/`, too large to
commit) and proven against direct ngspice by `make check-tables`. Unless a section names another
run, every figure below comes from commit 4f83bb2 ("Tables: lengths 0.185 and 0.21 um inside the
short bins"), run on 2026-12-23 with ngspice 45 and the kit's `libs.tech/combined/sky130.lib.spice`
under its start-up (ngbehavior=hsa).

## Characterisation

Each ngspice deck holds one finger of every tabled length of one device at one corner and finger
width, all on the same gate, drain and body sources (104 decks). Loading the kit's models takes
about 4 s of a deck's 11 s, so the lengths share one load. Each nested DC sweep is written as a
binary raw file, because reading the same data as text took as long as the simulation. Decks run
on a count of workers (one ngspice thread each, one run folder each under `build/characterise/`),
and a line is printed as each deck ends. The source is at 0. A pfet is swept with its gate, drain
and body on the other side of its source, so every bias in the tables is a magnitude (VSG, VSD, VBS
for the pfet).

| axis | values |
|---|---|
| corner | tt, ss and ff at -40, 27 and 85 C; sf and fs at -40 and 85 C (13) |
| finger width W (um) | nfet 2, 4, 6, 10; pfet 0.5, 1.5, 6, 10 (nf = 1) |
| L (um) | 0.15, 0.158, 0.165, 0.172, 0.17995, 0.18, 0.185, 0.19, 0.2, 0.21, 0.225, 0.24995, 0.25, 0.275, 0.3, 0.35, 0.42, 0.49995, 0.5, 0.55, 0.6, 0.7, 0.85, 1, 1.4, 2, 2.8, 4, 5.6, 8, 11, 16, 20 |
| VGS (V) | 0 to 1.8 in 25 mV steps |
| VDS (V) | 0.025 to 0.2 in 25 mV steps, 0.25 to 1.8 in 50 mV steps |
| VSB (V) | 0 to 1.0 in 0.2 V steps |

Saved per point: ID, gm, gds, gmbs, Vth, Vdsat and Cgg of the finger. The lookups add gm/ID, ID/W,
gm/gds and fT = gm / (2 pi Cgg). Interpolation is linear over (log L, VGS, VDS, VSB), on the
logarithm of ID, gm, gds and Cgg. A query outside the table's box is refused with the axis, the
value and the range, and is never clamped. The gm/ID-indexed lookup (given L, VDS, VSB and gm/ID, it
returns VGS, ID/W and Vdsat) uses the falling branch of gm/ID above its peak where ID/W is at least
1 nA/um.

On this machine's 8 cores `make tables` took 145 s (130 s of characterisation and 15 s of the
Pelgrom Monte Carlo). The README's section "Time" gives the figures on 2 cores.

## Finger widths

The kit bins both devices in W as well as in L. Its `nshort_model` and `pshort_model` bins, which
serve nfet_01v8 and pfet_01v8, change at W = 0.55, 1, 3, 5 and 7 um, from 0.42 um up. ID is far
from proportional to W across the bins, so a table holds one finger width, a lookup at any other
width is refused with the list of tabled widths, and nothing is scaled from one width to another.
ID/W at tt 27 C, VDS = 0.9 V, VSB = 0, from the tables:

| device, bias | L (um) | ID/W at each tabled width (uA/um) |
|---|---|---|
| nfet, VGS = 0.8 V | 0.5 | 7.88 (2 um), 8.62 (4 um), 9.19 (6 um), 9.44 (10 um) |
| nfet, VGS = 0.8 V | 4 | 1.89, 2.04, 2.13, 2.18 |
| pfet, VSG = 1.0 V | 0.5 | 1.433 (0.5 um), 0.658 (1.5 um), 0.377 (6 um), 0.349 (10 um) |
| pfet, VSG = 1.0 V | 4 | 0.122, 0.036, 0.016, 0.014 |

The list holds one width in each bin that the design uses:

| device | W (um) | bin (um) | devices of that finger width |
|---|---|---|---|
| nfet | 2 | 1 to 3 | gain-cell mirrors i1n and icn, references, tail reference, qsq_pair |
| nfet | 4 | 3 to 5 | followers NFP, NFM |
| nfet | 6 | 5 to 7 | the loop devices (qsq_loop) |
| nfet | 10 | 7 and up | level shifts, tail sink, tail follower (2 fingers), flipped followers' sinks (4 fingers) |
| pfet | 0.5 | 0.42 to 0.55 | the output mirror's unit (4 fingers) |
| pfet | 1.5 | 1 to 3 | the squarers' bias sources (qsq_bias), Ic mirror icp (13 fingers) |
| pfet | 6 | 5 to 7 | I1 mirror i1p |
| pfet | 10 | 7 and up | the flips of I3 |

No device needs the 0.55 to 1 um bin, nor the pfet's 3 to 5 um bin. A width added to the list costs
13 decks, about 70 s of `make tables` on 2 cores. `pmirror`, the Release 0 pfet mirror drawn with
2 um fingers, is not part of the gain cell or the block, keeps its hand size and is not tabled.

## Corners

The nine signoff corners' processes (tt, ss and ff at three temperatures) are tabled, together with
sf and fs at -40 and 85 C. The kit's sf holds the fastest nfet and the slowest pfet, and fs the
reverse, so a headroom check that reads only ss is optimistic. Diode VGS at 1 uA, one finger,
L = 4 um, from the tables:

| device | -40 C: tt / ss / ff / sf / fs (V) | 85 C: tt / ss / ff / sf / fs (V) |
|---|---|---|
| nfet, W = 2 um | 0.7067 / 0.7247 / 0.6885 / 0.6766 / 0.7367 | 0.6462 / 0.6651 / 0.6274 / 0.6165 / 0.6759 |
| pfet, W = 1.5 um | 1.3391 / 1.3533 / 1.3245 / 1.3818 / 1.2964 | 1.1939 / 1.2095 / 1.1785 / 1.2374 / 1.1504 |

At -40 C the slowest nfet (fs) needs 12.0 mV more than ss and the slowest pfet (sf) 28.5 mV more.
Every table-based headroom check of `sprygm.size` takes the worst process of the device at each
temperature, and each sized record names its worst corner and its cold corner.

## Length bins

The kit's models are binned in L as well, and below 1 um they are not continuous at the bin edges.
At ff 27 C, VSG = 1.129 V, VSD = 1.628 V and VBS = 0.74 V, the pfet's drain current changes across an
edge as follows (run `studies/tables/run.sh`, W = 2 um, from the earlier tables):

| edge (um) | just under the edge | at the edge | step |
|---|---|---|---|
| 0.18 | 45.10 uA | 55.35 uA | +22.7 % |
| 0.25 | 8.847 uA | 9.657 uA | +9.2 % |
| 0.5 | 1.0169 uA | 0.9406 uA | -7.5 % |
| 1 | 0.23507 uA | 0.23582 uA | +0.3 % |
| 4 | 38.19 nA | 38.21 nA | +0.04 % |

Each bin below 1 um is therefore closed by a length 50 nm under its edge (0.17995, 0.24995 and
0.49995 um), so that no interpolation spans an edge. Inside the two short bins ID is not monotonic in
L: an nfet finger of W = 6 um at ff 27 C (VGS = 0.70 V, VDS = 0.93 V, VSB = 0.82 V) carries 1.52 uA at
0.18 um, 1.36 uA at 0.185 um and 1.51 uA at 0.19 um, so the tables hold 0.185 and 0.21 um as well.
Without them the tenfold proof below missed 10 % at three points there (ID up to +12.0 %, at
0.185 um).

## Proof

`make check-tables` draws 20 bias points per device, corner and finger width with a fixed seed
(20261222), evenly in log L over 0.15 to 20 um, VGS over 0 to 1.8 V, VDS over 0.05 to 1.8 V and VSB
over 0 to 1.0 V, keeping points whose tabled ID/W is at least 1 nA/um. It simulates them in one deck
per device and corner, one instance per point at the point's width, and compares ID, gm and Vdsat
with the tables. It fails on any error past 10 %, any ngspice fault and any point it cannot
evaluate. The CI run (2,080 points, 6,240 comparisons) passes with a worst error of +3.91 % (ID of
the pfet at ff 85 C, W = 10 um).

`studies/tables/proof_tenfold.sh` runs it with ten times the points and another seed (200 per
device, corner and width, seed 777; 20,800 points, 62,400 comparisons). It fails at 2 comparisons,
both Vdsat of the nfet at W = 6 um and ff -40 C in strong inversion just above the shortest length
(L = 0.155 and 0.154 um, VGS 1.71 and 1.45 V: +10.6 and +12.7 %). A length between 0.15 and
0.158 um cannot be added, because at L = 0.154 um and W = 10 um the kit's gm is negative in deep
triode at VGS = 1.8 V and cannot be interpolated as a logarithm. The sizing uses no length under
0.5 um, and from 0.18 um up no error of that run exceeds 6.4 %. The miss is listed in
`signoff/pending` as miss:tables_shortest_l.

Worst signed errors of both runs in %, CI / tenfold:

| corner | nfet ID | nfet gm | nfet Vdsat | pfet ID | pfet gm | pfet Vdsat |
|---|---|---|---|---|---|---|
| tt -40 | -1.78 / -4.47 | -2.33 / -6.40 | 2.74 / 3.32 | 2.68 / 4.03 | 2.94 / 4.61 | 2.30 / 3.00 |
| tt 27 | 1.95 / -2.63 | -2.49 / -3.54 | 1.14 / 2.25 | 2.38 / 3.89 | 2.43 / 3.85 | 1.55 / 3.11 |
| tt 85 | -1.88 / -2.25 | -2.21 / -3.34 | 1.14 / 1.62 | -2.06 / -2.80 | -1.99 / -3.75 | 1.54 / 1.68 |
| ss -40 | -1.93 / -2.42 | -3.27 / -3.91 | 2.42 / 3.44 | 2.48 / 4.78 | 2.65 / 4.88 | 2.34 / 2.85 |
| ss 27 | -1.84 / -3.66 | -2.28 / -5.17 | 2.04 / 2.15 | 1.50 / -2.81 | 1.36 / -3.19 | 1.59 / 2.14 |
| ss 85 | -1.83 / -3.21 | -1.90 / -3.75 | 1.56 / 1.46 | -1.00 / -2.14 | -1.28 / -2.24 | 1.08 / 1.77 |
| ff -40 | -1.98 / -4.72 | -1.97 / -4.82 | 2.47 / 12.70 | 2.44 / 6.69 | -3.04 / 6.91 | 2.95 / 3.54 |
| ff 27 | -1.43 / -3.60 | -2.01 / -4.30 | 1.65 / 2.43 | -1.17 / 5.69 | -1.71 / 6.31 | 1.71 / 2.17 |
| ff 85 | -1.90 / -3.97 | -2.27 / -4.88 | 1.23 / 1.66 | 3.91 / 3.75 | 2.94 / 3.17 | 1.90 / 1.58 |
| sf -40 | -1.80 / -2.63 | -2.24 / -3.66 | 1.95 / 3.42 | -3.15 / 4.48 | -3.24 / -4.98 | 2.59 / 4.04 |
| sf 85 | -2.26 / -2.36 | -2.24 / -3.13 | 1.28 / 1.83 | 2.61 / 2.77 | 2.55 / 2.83 | 1.34 / 2.43 |
| fs -40 | -2.48 / -3.73 | -3.41 / -5.27 | 2.56 / 3.32 | 2.44 / 4.29 | 2.85 / 4.43 | 1.70 / 2.92 |
| fs 85 | -2.78 / -3.65 | -3.80 / -4.60 | 1.07 / 1.72 | -1.69 / 2.61 | -1.85 / -2.93 | 1.38 / 3.04 |

Worst signed errors per finger width in %, CI / tenfold:

| W (um) | nfet ID | nfet gm | nfet Vdsat | pfet ID | pfet gm | pfet Vdsat |
|---|---|---|---|---|---|---|
| 0.5 | - | - | - | -2.15 / -3.76 | -2.34 / -4.01 | 2.07 / 3.54 |
| 1.5 | - | - | - | -3.15 / 4.10 | -3.24 / 4.13 | 2.27 / 2.85 |
| 2 | -2.48 / -3.97 | -3.41 / -4.88 | 1.92 / 2.85 | - | - | - |
| 4 | -1.98 / 3.78 | -3.27 / -5.17 | 2.47 / 3.44 | - | - | - |
| 6 | -2.24 / -4.72 | -3.25 / -6.40 | 2.74 / 12.70 | 2.44 / 6.69 | -2.90 / 6.91 | 2.09 / 3.11 |
| 10 | -2.78 / -3.60 | -3.80 / -4.68 | 2.04 / 3.32 | 3.91 / 4.78 | -3.04 / -4.98 | 2.95 / 4.04 |

The fault `swapped_table_axes` (tests/faults/) swaps the VGS and VDS axes of every interpolation;
the proof then fails 5,851 of 6,240 comparisons.

Hand calculations at L = 16 um, VDS = 0.9 V, VSB = 0 (tests/test_tables.py, tolerance 15 %, at every
tabled width):

| figure | hand | nfet, 2 / 4 / 6 / 10 um | pfet, 0.5 / 1.5 / 6 / 10 um |
|---|---|---|---|
| gm/ID at VGS = Vth + 0.4 V, 27 C (1/V) | 2 / 0.4 V = 5.0 | 4.80 / 4.79 / 4.78 / 4.77 | 4.76 / 4.66 / 4.63 / 4.62 |
| gm/ID at VGS = 0.1 V, -40 C (1/V) | 1 / (1.35 Ut) = 36.9 | 34.7 / 34.8 / 35.0 / 35.2 | 39.8 / 39.3 / 40.4 / 40.9 |
| gm/ID at VGS = 0.1 V, 27 C (1/V) | 28.6 | 26.9 / 27.0 / 27.2 / 27.3 | 30.9 / 30.5 / 31.4 / 31.8 |
| gm/ID at VGS = 0.1 V, 85 C (1/V) | 24.0 | 22.4 / 22.5 / 22.6 / 22.7 | 25.9 / 25.6 / 26.3 / 26.6 |

The nfet's Cgg at VGS = 1.5 V is held to 2/3 of Cox W L in saturation and to Cox W L in deep triode
at every nfet width.

## Sizing from the tables

`sprygm.size` sizes a mirror's unit at each listed finger width of its device from that width's
tables. It first finds the continuous solution: the shortest L (from 0.5 um) with the requested
gm/gds at the requested gm/ID, and then W and L grown together until the Pelgrom ratio sigma is
met (past L = 20 um only W grows). W is then made whole fingers, with the counts on either side of
W / finger, and L is the least on the 5 nm grid that still meets sigma and is no shorter than holds
the continuous W/L. Of those candidates the one with the least drawn area is taken, estimated per
finger as (L + 0.84 um) (W + 0.26 um), provided its W/L lies within 0.8 to 1.25 of the continuous
W/L; if none does, the candidate of the nearest W/L is taken. Headroom is then checked at all 13
corners, with the worst process at each temperature. Tests refuse a lookup and a stack at an untabled
width, and a test holds every device of the gain cell, its drawn groups and the output mirror to a
tabled finger width.

## Devices re-sized or re-checked

Every device of the sizing records was re-sized (`make size`, `make map`) or moved to a tabled
finger width at the same W/L. `make fit`, `make map`, `make chain` and `make check-law` were run
again on the result (commit ea76c99). Sizes are W per finger x fingers / L in um; the gain cell's
flip, sink and tail follower are hand sizes, the rest are sized.

| device | before (W = 2 um tables) | now |
|---|---|---|
| i1n, nfet, 1.25 uA | 2.28 x 1 / 19.645, sigma 0.500 %, worst Vdsat 0.321 V (ss 85) | 2 x 1 / 19.55, sigma 0.500 %, worst Vdsat 0.340 V (ss 85), cold VGS 0.896 V (fs -40) |
| i1p, pfet, 1.25 uA | 6.125 x 1 / 8.26, sigma 1.000 %, worst Vdsat 0.227 V | 6 x 1 / 8.565, sigma 0.979 %, worst Vdsat 0.223 V, cold VGS 1.375 V (sf -40) |
| icn, nfet, 1.28 uA | 1.155 x 1 / 9.695, sigma 1.000 %, worst Vdsat 0.318 V | 2 x 1 / 16.85, sigma 0.576 %, worst Vdsat 0.320 V |
| icp, pfet, 1.28 uA | 6.54 x 3 / 20, sigma 0.400 %, worst Vdsat 0.202 V | 1.5 x 13 / 20, sigma 0.399 %, worst Vdsat 0.206 V |
| flip, pfet (3 segments) | 9 x 1 / 12 | 10 x 1 / 13.335 |
| sink, nfet | 40 x 1 / 1 | 10 x 4 / 1 |
| tail follower, nfet | 20 x 1 / 2 | 10 x 2 / 2 |
| output mirror, pfet | 4 : 37 units of 0.525 x 1 / 7.195 (unit 0.240 uA), worst Vdsat 0.308 V | 1 : 9 units of 0.5 x 4 / 7.25 (unit 0.980 uA), worst Vdsat 0.326 V (ss 85) |

The loop devices (6 um), the bias sources (1.5 um), the references and tail reference (2 um), the
followers (4 um), the level shifts and the tail sink (10 um) were already at listed widths and keep
their sizes. The gain cell's fit at tt moved from c3 = 0.5154 to 0.5221 /uA (bilinear residual 0.22
to 0.24 % FS), y from -0.0104 to -0.0094 uA (the record's y_ua follows it), and the mapping from
bo = 37/4, b11 = 1/9, I0c = 2/27 uA and I0o = 5/9 uA to bo = 9, b11 = 2/15, I0c = 1/14 uA and
I0o = 11/20 uA (*Design chain*, section "The mapping"). The predicted block c3 now lies within -2.34
to +1.33 % of 0.59264 /uA over the nine corners (before -0.75 to +2.62 %), the supply estimate at
most 34.38 uA (before 34.42 uA), and the standing current at least 0.523 uA (before 0.525 uA).
`make check-law` passes with c3 0.89 % and c1 1.31 % off the law.

## Mismatch

`make tables` also writes `build/tables/pelgrom.toml`: a fixed-seed Monte Carlo at tt (library
section tt_mm, 27 C) of 200 pairs at each of four sizes, all in one deck per device, biased at
|VGS| = |VDS| = 1.8 V. For each pair, dVt is the difference of the instances' Vth and
dbeta/beta = dID/ID + (gm/ID) dVt. The constants are fitted through the origin against
1/sqrt(W L) and given per device (the pair figure over sqrt 2).

| device | W x L (um) | sigma dVt (mV) | sigma dbeta/beta (%) |
|---|---|---|---|
| nfet | 1 x 1 | 5.390 | 0.218 |
| nfet | 2 x 2 | 2.782 | 0.109 |
| nfet | 4 x 4 | 1.190 | 0.051 |
| nfet | 8 x 8 | 0.616 | 0.029 |
| pfet | 1 x 1 | 8.577 | 0.163 |
| pfet | 2 x 2 | 4.260 | 0.112 |
| pfet | 4 x 4 | 2.219 | 0.066 |
| pfet | 8 x 8 | 1.073 | 0.033 |

Per device, A_VT is 3.81 mV um for the nfet and 6.07 mV um for the pfet, against the kit's
3.356 and 5.856 mV um. The kit's nfet_01v8 scales its whole Vt shift, mismatch included, by a
geometry factor that is 1.35 at 1 x 1 um and 1.00 at 8 x 8 um. The 8 x 8 um pair alone gives
3.48 mV um. The test `test_nfet_monte_carlo_matches_the_kit_constant` holds the nfet to the kit's
constant times that factor within 25 %.

The kit's mismatch is a Vt shift only, so the dbeta/beta figures (A_beta 0.154 and 0.128 % um per
device) are not a beta mismatch. They are the part of each sample's current change that the
first-order term gm dVt leaves over, and within each size they lie on a line through dVt.

## Plots

`make plots` writes `build/plots/{nfet,pfet}_W{W}_L{L}.png`, one figure per device, finger width
and length (the lengths that only close a bin are left out): gm/ID against ID/W and against Vdsat
at the 13 tabled corners, at VDS = 0.9 V and VSB = 0.
