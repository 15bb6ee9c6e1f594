# Area and matching

Before this re-size the block's schematic met every row with a bench, and its output sigma at the
sigma point (Iin = 0, Io = 1.25 uA) was 0.0583 uA over 300 samples, 0.37 of the row's 0.15556 uA
(*Block mismatch*). Its gate area, 17,275 um2 with dummies (`make area` at f0ab5a6), would need a
49,000 um2 box at 35 % gate density against the area row's 30,000 um2. The re-size trades the sigma
margin for area, one unit table at a time, under a Pelgrom estimate of 0.10 uA at every corner
(*Sprygm — architecture and design plan*, section 3.8). After it the block held 8,601 um2 of gate, or
9,517 um2 with its dummies (`make area` at c12910c), and met every schematic row, at nine corners
and, for sigma and the dead band, over 40 samples at tt. Its gate area missed the plan's 7,500 um2
after the three attempts below, and the area row says so in `signoff/pending`. Since then the
compensation of the squarers' follower loops (*Squarer study*, section "Stability") added 2,600 um2
of gate capacitors and 220 um2 of follower sinks, 11,380 um2 in all or 12,297 um2 with dummies
(`make area` at 80c2024), and the bandwidth row misses at Io = 0. The figures below are the
re-size's.

## Method

`python -m sprygm.terms` (`make terms`) reads the committed `cells/qsmult.spice` with its drawn
groups. It steps each kit device's threshold by 1 mV from the device's own delvto, which the kit's
corners set, and runs one op at the sigma point and two at the dead-band step (Io = 0, Iin = 0 and
0.5 uA), at nine corners. Parallel units of a device share their nets and their slope, so one of
them is stepped for all. A device's term is its slope times its Pelgrom sigma, from the project's
fitted constants (nfet 3.81, pfet 6.07 mV um, *Device tables*). A group is one unit table of the
sizing record, since a unit table changes area as one. The term table `design/area.terms.toml` also
gives the estimate with the kit's own per-device sigmas.

`python -m sprygm.allocate` (`make allocate`) reads that table and `design/area.request.toml`. A
group that keeps its W/L keeps k = term² × area. The allocation takes the least total area under sum
k / A <= S² for each corner and for both figures, with S = 0.10 uA for the sigma and 0.15 for the
dead band's step ratio. The nominal step ratio of the re-sized block is 1.068 at least (ss 85 C),
3.8 sigmas of 0.15 above the row's 0.5, and the least of 40 normal samples lies about 2.2 sigmas
under their mean. The bound was set when the least nominal ratio was 1.118. Groups at the least
tabled finger width of their kind cannot shrink at their W/L and are held where they are. Their
areas change only with the mapping's unit counts. Groups sized for something else (the regulator,
sinks, followers, the tail) are held as well, and every held group's terms stay in the sums. The
request states each group's floor and reason.

The unit counts come from the mapping solver, which now takes for each ratio the fewest units whose
rounding stays inside its coefficient's share at the worst corner (c3 2 %, c1 5 %, c0 and c2 x 2.5
uA 0.5 % FS). IO's converter went from 38 units to 6 (b11 = 1/6, was 3/19) and I0c's diode from 40
to 14 (I0c = 1/14, was 3/40). bc's copy had its drain 0.12 V above its converter and put c1 6 %
above the ideal mappings (*Design review table*, R8). Every unit of IO's converter and its copies
now carries a 10/1 um cascode with its gate on IO, which held the copies' drains within 3 mV of the
converter's at nine corners in a probe that was not kept.

The re-sized loop and flips keep their W/L at a tabled finger width. The references (gaincell.ref)
doubled theirs, since all of them are copies of one diode, and Ic's pfets took the sizer's W/L for
gm/ID 8 at the new sigma (0.736, was 0.975). The drawn groups keep their segment count and pattern,
so their area per device takes few values: 32, 128 or 288 um2 for a loop device (W 2, 4 or 6 um),
144 or 400 um2 for a read-out unit (W 6 or 10 um), 7 or 63 um2 for a bias unit (W 0.5 or 1.5 um).

| unit table | before | after |
|---|---|---|
| qsq_loop | 6/16 um x 3 segments, 288 um2 a device | 4/10.665 um x 3 segments, 128 um2 a device |
| gaincell.flip | 10/13.335 um x 3 segments, 400 um2 | 3 fingers of 1.5/18 um, 81 um2 |
| gaincell.ref | 2/10 um x 2 segments, 40 um2 | 2/10 um, 20 um2 (every device of the table is a copy of NB0) |
| gaincell.icp | 13 fingers of 1.5/20 um, 390 um2, 0.4 % | 5 fingers of 1.5/10.195 um, 76.5 um2, 0.8 % |
| block.io | 63 units of 2/20 um | 10 units of 2/20 um and 10 cascodes of 10/1 um |
| block.offn | 73 units of 2/20 um | 45 units of 2/20 um |
| qsq_read, qsq_bias, output mirror, i1n, i1p, offp | unchanged | unchanged |

## The allocation

The first allocation read the block at f0ab5a6 (`python -m sprygm.terms -j 6`, 348 kit devices in
124 stepped sets, studies/area/results/terms_f0ab5a6.toml) with the request of that block
(studies/area/results/request_f0ab5a6.toml, allocation_f0ab5a6.toml). Both figures bind at ff -40 C.
The table gives each group's k at that corner, the area and term before, the allocation's, and the
re-sized block's (`make terms` at c12910c, 253 kit devices in 111 sets). Each k is at the group's
own worst corner. The tables were printed by `python studies/area/report.py`.

| group | kind | status | k (uA² um2) | floor (um2) | area before (um2) | allocated (um2) | drawn now (um2) | term before (uA) | allocated term (uA) | term now (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| qsq_loop | nfet | free | 7.96 | 352.0 | 3,168.0 | 1,729.9 | 1,407.8 | 0.0501 | 0.0678 | 0.0743 |
| qsq_read | pfet | free | 2.47 | 100.0 | 1,600.2 | 947.2 | 1,600.2 | 0.0393 | 0.0510 | 0.0391 |
| qsq_bias | pfet | free | 0.973 | 161.0 | 1,449.0 | 595.1 | 1,449.0 | 0.0259 | 0.0404 | 0.0258 |
| mapping.output_mirror | pfet | free | 0.0948 | 142.9 | 142.9 | 185.5 | 142.5 | 0.0253 | 0.0222 | 0.0255 |
| block.offn | nfet | held | 0.164 | held | 2,920.0 | 2,920.0 | 1,800.0 | 0.0074 | 0.0074 | 0.0074 |
| gaincell.icp | pfet | floor | 0.0655 | 229.4 | 1,170.0 | 229.4 | 229.4 | 0.0075 | 0.0169 | 0.0151 |
| gaincell.flip | pfet | free | 0.0568 | 36.0 | 1,600.2 | 200.5 | 324.0 | 0.0060 | 0.0168 | 0.0125 |
| qsq_reg | pfet | held | 1.41e-05 | held | 0.5 | 0.5 | 0.5 | 0.0038 | 0.0038 | 0.0041 |
| gaincell.i1p | pfet | free | 0.000905 | 25.7 | 102.8 | 60.7 | 102.8 | 0.0030 | 0.0039 | 0.0030 |
| gaincell.i1n | nfet | held | 0.00145 | held | 234.6 | 234.6 | 234.6 | 0.0025 | 0.0025 | 0.0025 |
| block.offp | pfet | held | 0.000808 | held | 200.0 | 200.0 | 200.0 | 0.0020 | 0.0020 | 0.0020 |
| gaincell.ref | nfet | held | 0.00187 | held | 640.0 | 640.0 | 320.0 | 0.0015 | 0.0015 | 0.0025 |
| block.io | nfet | held | 0.00479 | held | 2,520.0 | 2,520.0 | 400.0 | 0.0014 | 0.0014 | 0.0021 |
| gaincell.read_follower | nfet | held | 2.62e-06 | held | 2.0 | 2.0 | 2.0 | 0.0011 | 0.0011 | 0.0013 |
| gaincell.shift | nfet | held | 3.11e-06 | held | 20.0 | 20.0 | 20.0 | 0.0003 | 0.0003 | 0.0003 |
| gaincell.tail_follower | nfet | held | 3.78e-06 | held | 40.0 | 40.0 | 40.0 | 0.0002 | 0.0002 | 0.0003 |
| gaincell.sink | nfet | held | 4.31e-06 | held | 80.0 | 80.0 | 80.0 | 0.0002 | 0.0002 | 0.0002 |
| gaincell.tail_ref | nfet | held | 4.52e-06 | held | 120.0 | 120.0 | 120.0 | 0.0001 | 0.0001 | 0.0002 |
| gaincell.follower | nfet | held | 5.91e-08 | held | 8.0 | 8.0 | 8.0 | 0.0001 | 0.0001 | 0.0001 |
| gaincell.tail_sink | nfet | held | 2e-10 | held | 20.0 | 20.0 | 20.0 | 0.0000 | 0.0000 | 0.0000 |
| io_cascode | nfet | new | | | | | 100.0 | | | 0.0002 |
| total | | | | | 16,038.2 | 10,753.4 | 8,600.7 | | | |

The loop took 128 um2 a device, under the allocation's 157, and the read-out mirror and the bias
units kept their size, since their next smaller shapes (144 and 7 um2 a unit) lie far under theirs.
The flips took 81 um2 a unit, above the allocation's 50, for the dead band. The held mirrors shrank
by their unit counts alone, and the references by their halved segments.

Per corner, the estimate of the block before, the allocation's, the re-sized block's with the
project's and with the kit's own sigmas, what a second allocation of the re-sized block would give,
and the dead band's sigma and nominal step ratio. Sigmas are in uA, the dead band in A/A.

| corner | sigma before | allocated | sigma now | kit's own now | second allocation | dead band before | dead band now | step ratio now |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0622 | 0.0840 | 0.0780 | 0.0724 | 0.0839 | 0.0777 | 0.1055 | 1.093 |
| ss_cold | 0.0730 | 0.0983 | 0.0922 | 0.0854 | 0.0980 | 0.0941 | 0.1281 | 1.103 |
| ss_hot | 0.0549 | 0.0743 | 0.0684 | 0.0635 | 0.0742 | 0.0671 | 0.0906 | 1.068 |
| ff_cold | 0.0745 | 0.1000 | 0.0941 | 0.0872 | 0.1000 | 0.0965 | 0.1316 | 1.130 |
| ff_hot | 0.0557 | 0.0754 | 0.0695 | 0.0645 | 0.0755 | 0.0686 | 0.0931 | 1.100 |
| sf_cold | 0.0743 | 0.0994 | 0.0936 | 0.0867 | 0.0993 | 0.0950 | 0.1299 | 1.102 |
| sf_hot | 0.0555 | 0.0749 | 0.0692 | 0.0642 | 0.0749 | 0.0678 | 0.0919 | 1.080 |
| fs_cold | 0.0734 | 0.0989 | 0.0928 | 0.0859 | 0.0988 | 0.0956 | 0.1299 | 1.135 |
| fs_hot | 0.0551 | 0.0748 | 0.0688 | 0.0639 | 0.0748 | 0.0679 | 0.0918 | 1.092 |

The re-sized block's Pelgrom estimate is 0.0941 uA at most (ff -40 C), under its 0.10 uA, and its
dead band's sigma 0.132 at most, under 0.15. The second allocation (design/area.allocation.toml)
would move the re-sized block to 7,204 um2: the loop to 1,687 um2, the read-out mirror to 932, the
bias units to 586, the flips to 183, the output mirror to 184 and I1's pfets to 58.

## Monte Carlo

`python studies/area/mc100.py -j 5` at 2091fa8 runs signoff's mc bench on the re-sized block, 100
samples at tt and at ff -40 C, the corner of the largest estimate, with the kit's mismatch sections
(tt_mm, ff_mm) and seeds 1 to 100.

| corner | command | mean (uA) | sigma (uA) | 95 % interval (uA) | Pelgrom (uA) | kit's own sigmas (uA) |
|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/qsmult.toml mc --schematic --corner tt --samples 100 -j 5` | +0.0020 | 0.0703 | 0.0618 to 0.0817 | 0.0780 | 0.0724 |
| ff -40 C | `signoff sim signoff/qsmult.toml mc --schematic --corner ff_cold --samples 100 -j 5` | +0.0569 | 0.0847 | 0.0743 to 0.0983 | 0.0941 | 0.0872 |

Both estimates lie inside the runs' intervals. The project's fitted constants give 1.11 times the
Monte Carlo at both corners and the kit's own sigmas 1.03 times. Before the re-size these ratios
were 1.067 and 0.991 (*Block mismatch*): the fitted nfet constant, 3.81 mV um, holds the kit's
growth on the small devices of its fit (1 x 1 um), and the loop, now the largest term, is nfet. The
row's own 40 samples give 0.0751 uA at tt in `signoff run` (`.ci/run` of ba81ab4). The mean at ff
-40 C, +0.057 uA, follows the block's own offset there, c0 + 1.25 uA x c2 = 0.061 uA from the dcgrid
fit of the same run, which the sigma row does not count.

## Attempts at 7,500 um2

| attempt | gate area without dummies (um2) | with dummies (um2) | outcome |
|---|---|---|---|
| 1. the allocation of the block at f0ab5a6, its unit counts as they were | 10,753 | not drawn | IO's converter and the offsets' diodes at 2/20 um, 5,440 um2 together, could not shrink |
| 2. fewest units, IO's mirror cascoded, the allocation's shapes at tabled widths (committed at c12910c) | 8,601 | 9,517 | every schematic row met, the estimate 0.0941 uA at most |
| 3. the read-out mirror at its next tabled width, 6 um (576 um2), by the term table alone | 7,577 | about 8,150 | refused, since the estimate reaches 0.108 uA at ff -40 C (not simulated) |

The plan's figure assumed every group could take its allocated area. The gap lies in the shapes the
drawn groups can take at the tabled finger widths (loop 1,408 against 1,687 um2, read-out 1,600
against 932, bias 1,449 against 586) and in the dummies (916 um2, 533 of them the read-out's 10 um
segments). At their W/L the second allocation's shapes need finger widths of about 4.4 um for a loop
device, 7.6 um for a read-out unit and 1 um for a bias unit, none of them tabled. Tables at such
widths, two fingers a segment in the drawn groups, or shorter dummies might close much of the gap.
None of these was tried. At 35 % gate density the re-sized block needed 27,200 um2 of box, inside
the area row. With the compensation capacitors it needs 35,100 um2 at 35 %, over the row's
30,000 um2, so the top cell must hold 41 % of gate or more; the thirteen drawn groups' boxes hold
58.1 % (*Dense groups*).

## What the re-size changed

From `signoff run` on the schematic in the `.ci/run` of ba81ab4 (the README, section "The block"),
against the block before (the `.ci/run` of 41f7a38).

| figure | before | after |
|---|---|---|
| supply | 32.39 uA | 32.37 uA |
| fit | 0.684 % FS | 0.608 % FS |
| c3 | 0.5858 to 0.6031 /uA | 0.5814 to 0.6100 /uA |
| c1 (iin_term) | 0.0761 to 0.0802 | 0.0686 to 0.0743 |
| zero_terms | 1.467 % FS | 1.687 % FS |
| bandwidth | 260.6 kHz | 338.7 kHz |
| sigma, 40 samples at tt | 0.0655 uA | 0.0751 uA |
| dead band, least of 40 samples | 0.904 | 0.801 |
| noise at 1 kHz | 16.7 to 18.1 pA/rtHz | 20.7 to 23.6 pA/rtHz |
| psrr at 1 kHz | 19.9 to 29.3 dB | 16.1 to 22.3 dB |

The noise rose and the supply rejection fell. Neither row has a limit, and neither was broken down
by device again. The loop's box shrank less than its devices, from 16,502 to 10,794 um2 around 1,664
um2 of gate (15.4 %, `make check-layout` in the `.ci/run` of ba81ab4), which the dense groups of the
next step address. At Io = 0 the response is no longer the output mirror's single pole. The probe's
first exit at tt was 429 kHz (`make check-readout` in the `.ci/run` of ba81ab4), against 319 kHz from
that pole by hand (the test's own print in pytest at c12910c), and a probe of the response at
c12910c, not kept, gave 39 degrees of lag at 100 kHz where the magnitude had fallen 0.28 dB. The
test that compared them stands as miss:probe_io_zero_pole. The corner crossings ran again on the
re-sized block (*Corner crossings*). Every case inside the specification's ranges still meets its
rows, and at ss -40 C and 1.62 V the zero terms grew from 3.11 to 3.47 % FS. The gain spread at full
scale, which no row holds, grew from 0.181 uA (*Cell study*) to 0.208 uA over the same 40 seeds at
Iin = 5 uA, Io = 2.5 uA (`python studies/block/mc_fullscale.py -j 4` at ba81ab4, its result copied
to studies/area/results/mc_fullscale.json). No term table was made at full scale, so the share of
the smaller loop and of IO's converter (10 units instead of 63) in that growth is not known. The
same run gives 0.0751 uA at the sigma point, the row's figure.