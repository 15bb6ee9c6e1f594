# Sprygm

Sprygm sizes, draws and signs off `qsmult`, a microwatt quarter-square current multiplier on
SKY130 (sky130A, `nfet_01v8` and `pfet_01v8`, 1.8 V) that makes

    Ialpha6 = (0.59264 Io + 0.074) Iin        Io, Iin in uA; Iin 0..5 uA, Io 0..2.5 uA

for a load-cell compensation filter. It is a Python package (numpy, scipy, klayout.db, matplotlib,
pytest) that writes every view of the block from one sizing record, `design/qsmult.sizing.toml`.

## The block

`cells/qsmult.spice` is the block's schematic, written by `sprygm.block` from the sizing record.

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground, one substrate ground |
| IIN | current into the pin | Iin, 0 to 5 uA |
| IO | current into the pin | Io, 0 to 2.5 uA |
| IBIAS | current into the pin | the 1 uA reference; every bias of the block is mirrored from it |
| IOUT | current out of the pin | Ialpha6, into a node near 0.9 V |

IIN and IO enter nfet diodes (the converters). A copy of IIN's converter at b1 = 1/4 and I01 gives
I1, and a copy of IO's converter at bc = 1/2 and I0c gives Ic, drawn from the summer-subtractor's
diode PC. Every unit of IO's converter and of its copies carries a cascode, so that the copies'
drains follow the converter's. The summer-subtractor sources Ic + I1 into one squarer and Ic - I1
into the other. The two up-down translinear squarers subtract their sums onto OM, the regulated
input of the 1 : 9 output mirror, which carries Iom + Ik. I0o and b11 Io are drawn from IOUT. The unit counts are the
mapping's (`design/mapping.sizing.toml`, *Design chain*). Five follower loops hold the squarers (the
flip mirrors', the read-out mirror's and the level shifts'), each compensated by a gate capacitor on
its high-impedance node, with at least 51 degrees of phase margin at nine corners over the grid
(*Squarer study*, section "Stability").

While designing, one bench runs at one corner on the schematic with

    signoff sim signoff/qsmult.toml dcgrid --schematic --corner ss_cold

The dcgrid and ac benches take IBIAS from `ibias_ua` (1 uA in every signoff run), so
`--at ibias_ua=0.9` gives the datasheet's sensitivity, and `--at vdd=1.62` moves the supply.

Until the block is drawn, `signoff run` holds each row on the schematic. Every row with a bench is
met there except bandwidth, which misses at Io = 0. Worst corner and margin, from `signoff run` in
`make test` at commit 80c2024, with the follower loops compensated:

| row | limit | worst figure | corner | margin |
|---|---|---|---|---|
| supply | at most 40 uA | 35.12 uA | sf -40 C | 4.88 uA |
| fit | at most 2 % FS | 0.608 % FS | ff -40 C | 1.392 % FS |
| coefficient | 0.503744 to 0.681536 /uA | 0.6099 /uA (highest), 0.5813 /uA (lowest) | sf -40 C, fs 85 C | 0.0716, 0.0776 /uA |
| sigma | at most 0.15556 uA over 40 samples | 0.0859 uA | tt (the row's one corner) | 0.0697 uA |
| bandwidth | at least 100 kHz | 50.5 kHz, missed (151.5 kHz at Io = 1.25 and 2.5 uA) | ss 85 C, Io = 0 | -49.5 kHz |
| pin_voltage | at most 1.45 V | 0.903 V | fs 85 C | 0.547 V |
| deadband | at least 0.5 in each of 40 samples | 0.929 | tt, sample 18 | 0.429 |
| hold | at most 2 % FS | 6.3e-5 % FS | ss -40 C | 2.0 % FS |
| noise (stretch) | none | 23.61 pA/rtHz | ff -40 C | |
| psrr (stretch) | none | 15.4 dB | sf -40 C | |
| iin_term (stretch) | 0.0629 to 0.0851 | 0.0701 (lowest), 0.0756 (highest) | ss 85 C, fs -40 C | 0.0072, 0.0095 |
| zero_terms (stretch) | at most 2 % FS | 1.468 % FS | sf -40 C | 0.532 % FS |

In words: the block holds its DC point with constant inputs and starts up from a supply ramp, but
its bandwidth from Iin at Io = 0 is half the row's. The compensation that keeps the squarers' loops
from oscillating slows their level shifts, and at Io = 0 the two squarer paths' tracking errors add
(*Squarer study*, section "Stability"). Before the compensation the block oscillated with constant
inputs at every corner, and the ac figures of earlier runs came from an operating point it never
held.

The faults `doubled_square_w` (4.63 to 5.04 % FS at the nine corners) and `flipped_y_sign` are
caught by the fit row and `make check-law`; `m_path_pole` is caught by `make check-readout`, whose
listed miss at Io = 0 keeps a 40 kHz floor (13.4 to 18.8 kHz with the fault). Outside CI, 100 samples
of the block before the compensation gave 0.0703 uA at tt and 0.0847 uA at ff -40 C against a Pelgrom
estimate of 0.0780 and 0.0941 uA, the largest of the nine corners (*Area and matching*); the
estimate is 0.0782 and 0.0943 uA with it (`make terms` at 80c2024). `make area` gives the
schematic's gate area: 11,380 um2, or 12,297 um2 with the drawn groups' dummies, of which the
compensation capacitors are 2,600 um2 (8,601 um2 before them, 17,275 um2 before the re-size),
against the 7,500 um2 that the plan sets for a 21,400 um2 box at 35 % gate density. Area and vamodel
need the layout, and the rows stand in `signoff/pending` until the block is drawn and extracted.

## Set-up and use

On a fresh machine two commands do all the set-up:

    make          # creates the venv in build/, installs numpy, scipy, matplotlib, pytest and klayout
                  # from PyPI, and runs the main job: netlists, layouts, layout checks, the gate-area
                  # report and the area allocation, device tables, their proof and plots, the gain
                  # cell's fit, the mapping solver, the design chain's report, the target-law check,
                  # the read-out checks, the phase margins, signoff
    make test     # device tables and their proof, the gate-area report, the target-law check, the
                  # read-out checks, the phase margins, pytest, then `signoff run signoff/qsmult.toml`,
                  # whole

Other targets: `make lock` (copies the locked specification from the shared lock; the pending list
is the project's own), `make size` (sizes the gain cell's and the block's mirrors from the tables
into `design/gaincell.sizing.toml` and `design/block.sizing.toml`), `make netlist` (writes
`cells/*.spice`: the block's `cells/qsmult.spice`, and each drawn group's netlist from it and
`design/groups.toml`), `make fit` (the gain
cell's product-form and bilinear fits at nine corners, into the committed `design/gaincell.fit.toml`),
`make map` (the mapping solver: the block's mirrors and offsets from that fit, into the committed
`design/mapping.sizing.toml`), `make chain` (the report *Design chain*, `docs/design-chain.md`:
the alpha6 line from the paper's Table 2 and the mapping), `make check-law` (the target-law check:
the dcgrid bench on the block's schematic at tt, its c0..c3 held to the whole law), `make check-readout` (the gain cell's small-signal probe at
nine corners and three Io points, the read-out mirror's own peak, and every saturation margin over
the grid), `make check-stability` (the phase margin of the squarers' five follower loops at nine
corners, at the grid's corners and at Iin = 2.5 uA, Io = 0), `make layout` (builds
`build/gds/*.gds`), `make check-layout` (the project's guard-ring, centroid, dummy and density checks
and the device read-back against the sizing record and the groups' netlists, on every drawn cell), `make tables` (characterises both devices at 13
corners and every listed finger width into `build/tables/`, with the Pelgrom coefficients),
`make check-tables` (the tables against direct ngspice at 2,080 random bias points),
`make plots` (gm/ID plots in `build/plots/`),
`make area` (the gate-area report: W x L x mult of `cells/qsmult.spice` and its drawn groups by
subcircuit, group and label, dummies apart), `make terms` (every unit table's mismatch term at the
sigma point and the dead-band step at nine corners, by 1 mV threshold steps, into the committed
`design/area.terms.toml`; about 2 minutes on 8 cores), `make allocate` (the least total gate area
under the sigma and dead-band bounds from that table and `design/area.request.toml`, into the
committed `design/area.allocation.toml`),
`make pending` (prints `signoff/pending`).
CI runs `.ci/run`, which checks the tools, prints the pending list and calls `make test`.

## Tools the project needs

On PATH: `ngspice`, `magic`, `netgen`, `klayout` and **`signoff`**, with `PDK_ROOT` holding
`sky130A`. `signoff` is the project's sign-off: `signoff run signoff/qsmult.toml` runs DRC (the
kit's KLayout deck and Magic's full rules), LVS, extraction and every specification row at nine
corners on the extracted netlists, the lock and the faults. Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the single list of what is unmet or not built yet.

## What is built

| part | where | state |
|---|---|---|
| device primitives (multi-finger nfet/pfet on diffusion islands, taps, guard rings) | `sprygm/layout/devices.py`, rule values in `sprygm/layout/rules.py` | drawn |
| channel router (met1 straps, met2 tracks, links, supply onto the ring) | `sprygm/layout/route.py` | drawn |
| `qsq_pair`: matched NMOS squaring pair, DABBAD common centroid, p+ guard ring | `sprygm/layout/cells.py`, `cells/qsq_pair.spice` | DRC, LVS, PEX pass in `signoff run` |
| `pmirror`: 1:1 PMOS mirror, interdigitated DABABD, n-well guard ring | same | DRC, LVS, PEX pass in `signoff run` |
| dense group generator: rows on shared diffusion (series inner nodes uncontacted), gate heads at the row edge, met1 verticals and met2 tracks over the devices, met1 links beside the rows, one ring per group, tap bars where the latch-up distance asks | `sprygm/layout/dense.py` | drawn; `tests/test_dense.py` |
| the block's thirteen drawn groups, one device kind each, every device of `cells/qsmult.spice` in exactly one: `qsq_loop` (eleven loop devices and copies, three rows common centroid), `qsq_bias`, `qsq_read` from the sizing record's patterns; `qsq_cin`, `qsq_cio`, `qsq_offn`, `qsq_refn`, `qsq_auxn` (nfet), `qsq_refp`, `qsq_ssp`, `qsq_flip`, `qsq_out` (pfet, with the regulator MOR) and `qsq_comp` (nfet, the follower loops' compensation capacitors) from `design/groups.toml`, ratioed mirrors point-symmetric from their unit counts | `sprygm/layout/build.py`, `sprygm/groups.py` (writes `cells/<group>.spice` from the block's netlist), *Dense groups* in docs/ | DRC, LVS, PEX pass in `signoff run` (`make test` at 80c2024); 12,614 um2 of gate in boxes summing to 21,708 um2, 58.1 %, of which qsq_comp holds 2,640 um2 in 3,262 um2 (`make check-layout` at 80c2024) |
| layout checks and device read-back: guard rings, end dummies, common centroids of the record groups, each ratioed mirror's copy centroid against its own limit, gate density (35 % on groups of 500 um2 of gate or more, the groups' boxes summed to 19,000 um2 at most), every finger against the record or the group's netlist | `sprygm/layout/checks.py`, `sprygm/layout/readback.py`, bars in `sprygm/layout/rules.py` | in `make check-layout` and pytest; the box sum misses at 21,708 um2 and stands in the pending list (miss:layout_box_sum), which the check reads (`sprygm/pending.py`) |
| device tables of nfet_01v8 and pfet_01v8 per finger width (nfet 2, 4, 6, 10 um; pfet 0.5, 1.5, 6, 10 um) at 13 corners (tt, ss, ff at -40, 27, 85 C; sf, fs at -40, 85 C; L 0.15 to 20 um; VSB to 1.0 V), gm/ID lookups, Pelgrom coefficients, plots | `sprygm/characterise.py`, `sprygm/tables.py`, `sprygm/mismatch.py`, `sprygm/plots.py`; *Device tables* in docs/ | rebuilt by `make tables` in every CI run (104 tables, 1,326 MB on disk, not committed) |
| table proof: 20 random bias points per device, corner and width (2,080) against direct ngspice, ID, gm and Vdsat within 10 %, worst error per width | `sprygm/proof.py` (`make check-tables`), fault `swapped_table_axes` | in CI; the fault is caught in `signoff run`. The tenfold run outside CI misses at 2 of 62,400 comparisons under L = 0.158 um (miss:tables_shortest_l) |
| squarer study: stacked, up-down and PMOS translinear loops and the paper's cell at nine corners with transistor bias and read-out, supply by branch, sigma by term against Monte Carlo, doubled-W study | `studies/squarer/` (`run.sh`), *Squarer study* in docs/ | run outside CI; results committed |
| sizing of mirrors from the tables in listed finger widths, with headroom at the worst process of each temperature, and the headroom check of a stacked loop | `sprygm/size.py` (`make size`: `design/gaincell.request.toml` and `design/block.request.toml` into the generated `design/gaincell.sizing.toml` and `design/block.sizing.toml`) | tests simulate each sized mirror's ratio and Monte Carlo sigma; the up-down loop's own devices keep the study's sizes |
| gain cell: the summer-subtractor (`sumsub`) and the two up-down translinear squarers with bias, both sums read out by copies of their loop devices, and the output mirror's regulated input (`squarers`), from the sizing record | `sprygm/gaincell.py`, `cells/gaincell.spice` | netlisted; `make fit` fits a (I1 + x)(Ic + y) and the bilinear form at nine corners on the output mirror's input and with OM held at both ends of its range |
| the block `qsmult`: converters of IIN and IO, the gain cell's `sumsub` and `squarers`, the offset and scaling mirrors (b1 and I01, bc and I0c, b11, Ik and I0o from one diode, IBIAS references) and the 1 : 9 output mirror | `sprygm/block.py`, `cells/qsmult.spice` | schematic; every row with a bench but bandwidth met on it in `signoff run` (nine corners, the sigma and deadband rows over 40 samples at tt); its devices are drawn in groups, and the top cell is not drawn |
| dcgrid bench (121 points, IOUT at 0.9 V) and its post script (bilinear fit: fit_dev_pct, k_ioiin, k_iin, k_zero_pct; vpin_max); supply bench (largest current into VDD plus IBIAS, every branch at full scale in its log) | `benches/dcgrid.sp`, `benches/supply.sp`, `sprygm/measure.py` | in `signoff run`; the post script is held by `tests/test_dcgrid.py`, the supply figure by `tests/test_supply.py` |
| ac bench (Iin = 2.5 uA DC plus AC, Io = 0, 1.25, 2.5 uA) and its post script (first exit of \|H/H0\| from -3..+3 dB); mc bench (IOUT signed at Iin = 0, Io = 1.25 uA, one sample a run); deadband bench (the step from Iin = 0 to 0.5 uA at Io = 0 over the law's 0.037 uA); noise bench (output noise density at 1 kHz); psrr bench (the locked row's ratio at 1 kHz) | `benches/ac.sp`, `benches/mc.sp`, `benches/deadband.sp`, `benches/noise.sp`, `benches/psrr.sp`, `sprygm/measure.py` (`ac` mode) | in `signoff run`, the mc and deadband rows over 40 samples at tt; the post script is held by `tests/test_measure.py` |
| fault `m_path_pole`: 20 pF from G1M to VSS in the squarers, a pole in the m path alone (design review R14) | `tests/faults/m_path_pole.patch` | caught in `signoff run` by `make check-readout`: the Io = 0 exit falls to 13.4 to 18.8 kHz, under the listed miss's 40 kHz floor |
| block mismatch: 300-sample mc, every kit device's term at the sigma point, the gain spread at full scale | `studies/block/mc300.py`, `studies/block/terms.py`, `studies/block/mc_fullscale.py`, *Block mismatch* in docs/ | run outside CI; results committed |
| corner crossings: dcgrid, ac at Io = 0 and hold at the cold corners, ff 85 C, 1.62 V, IBIAS 0.9 and 1.1 uA | `studies/crossings/run.sh`, *Corner crossings* in docs/ | run outside CI (at f6e7296): every case holds its DC point; ss -40 C at 1.62 V misses zero_terms and iin_term (miss:crossing_ss_cold_1v62) |
| noise and supply rejection: every noise generator at 1 kHz, the output stage by hand, the psrr figure against DC differences | `studies/noise/output_stage.py`, `studies/psrr/dc_check.py`, *Noise and supply rejection* in docs/ | run outside CI; results committed |
| cell study: the chosen block, the stacked loop, the paper's literal cell and a translinear multiplier-divider at nine corners | `studies/squarer/study35.py`, `studies/rival/`, *Cell study* and *Rival study* in docs/ | run outside CI; results committed |
| fault `doubled_square_w`: a second unit of M1P in the sizing record | `tests/faults/doubled_square_w.patch` | caught by spec:fit/schematic in `signoff run` at every corner |
| read-out checks: first exit of \|H/H0\| from -3..+3 dB at nine corners and Io = 0, 1.25, 2.5 uA (at least 100 kHz), the read-out mirror alone (under 2 dB of peak), saturation margins over the grid (above zero at -40 C, the read-out follower's sink 0.1 V above its knee at sf -40 C); the bandwidth post script | `sprygm/probe.py`, `sprygm/margins.py`, `sprygm/measure.py` (`make check-readout`) | in CI: first exit 50.3 kHz at Io = 0 (ss 85 C, a listed miss held above 40 kHz) and 152.8 kHz at least at 1.25 and 2.5 uA, the mirror alone with its capacitor on XR 0.82 dB, least cold margin 0.098 V, the read-out follower's sink 0.210 V above its knee at sf -40 C (`make check-readout` at 80c2024) |
| read-out repair study: compliance of the read-out against V(OM), the read-out before the repair probed alike, the mirror's damping (an ac peak, taken about a loop that had no phase margin), the regulator's length, supply by branch, the output mirror's ratio | `studies/readout/`, *Squarer study*, section "The read-out" | run outside CI; results committed |
| design chain: the alpha6 line recomputed from the paper's Table 2 with its rounding, equations 5 to 9 beside it, and the mapping solver (b1, I01, bc, I0c, bo, I0o, b11 and the standing leg Ik as unit-count ratios, under the squarer's checked range, the standing current of case S1, a supply estimate and the output mirror's compliance) | `sprygm/chain.py`, `sprygm/mapping.py` (`make map`, `make chain`), *Design chain* in docs/ | tests against hand solutions; the mapping is in the sizing record |
| target-law check (design review R8) and its fault `flipped_y_sign` | `sprygm/law.py` (`make check-law`), `tests/faults/flipped_y_sign.patch` | in CI on the block's schematic at tt with the dcgrid bench; the fault is caught in `signoff run` |
| gate-area report: W x L x mult per subcircuit, drawn group and label, dummies apart; each drawn cell's gate density from its GDS | `sprygm/area.py` (`make area`), `sprygm/layout/checks.py` | in CI; held to hand sums of sumsub and qsq_bias, and the GDS gate area of each drawn cell to its netlist within 1 % |
| area allocation: each unit table's term at the sigma point and the dead-band step at nine corners by threshold steps, and the least total gate area under the sigma (0.10 uA) and dead-band (0.15) bounds with floors | `sprygm/terms.py` (`make terms`), `sprygm/allocate.py` (`make allocate`), `design/area.request.toml`, *Area and matching* in docs/ | term table and allocation committed; tests hold the solver against a grid search and the closed form, and the committed table and allocation to the committed block |
| the block re-sized from the allocation, the mapping's fewest units, IO's mirror cascoded; 100-sample Monte Carlo at tt and ff -40 C beside the estimate | `design/qsmult.sizing.toml`, `sprygm/mapping.py`, `studies/area/`, *Area and matching* | gate area 8,601 um2 (9,517 with dummies), against the plan's 7,500 um2 (qsmult:spec:area in `signoff/pending`) |
| hold bench: a 40 us transient from the DC operating point with constant inputs (Iin 2.5, Io 1.25 uA, 10 ns step), the largest departure of Ialpha6 from 10 to 40 us | `benches/hold.sp` | in `signoff run` at nine corners; `tests/test_hold.py` holds its figure to stand-in outputs of known swing, larger swing up and down in either order |
| stability check: the five follower loops broken at their followers, Middlebrook's return ratio, at least 45 degrees at every crossing, nine corners and five grid points | `sprygm/stability.py` (`make check-stability`) | in CI: least 51.1 degrees (m flip, ff -40 C, Iin 5 uA, Io 0; `make check-stability` at 80c2024); `tests/test_stability.py` holds it to a two-pole loop by hand |
| start-up: VDD and the inputs ramped from zero in 1 us with no initial condition, at tt, ss and ff at both temperatures and three grid points | `studies/stability/startup.py` | run outside CI (at 80c2024): within 2 % FS of the DC value after 36 to 57 us, 0.0153 % FS at most over the last 100 us of 300 us |
| everything else of the brief | `signoff/pending` | not built yet |

The squaring pair `qsq_pair` and the mirror `pmirror` keep their first hand sizes (stated in the
sizing record's header); the gain cell's sizes come from the tables and the squarer study.

## Time

Measured on 2026-12-24 with `.ci/run` on clean clones of main beside ../shared, empty HOME, venv
installed from PyPI in the run: on this machine's 8 cores at 25bc85c, and pinned to 2 cores with
`taskset -c 0,1` at ac05560, which differs from 25bc85c in comments only. During the table build of
the 8-core run, a 20 s pytest run of three test files ran beside it. The step times are those that
the run prints (pytest and `signoff run`'s checks). The columns of the re-sized block before the
dense groups were measured the same way at ba81ab4.

| what | 8 cores | pinned to 2 cores | 8 cores at ba81ab4 | 2 cores at ba81ab4 |
|---|---|---|---|---|
| `.ci/run`, whole | 949 s | 1916 s | 701 s | 1798 s |
| pytest: 999 tests and 1 listed miss (833 at ba81ab4) | 264 s | 245 s | 195 s | 194 s |
| `signoff run`: DRC, LVS and PEX of 14 drawn cells (six at ba81ab4) | 59 s | 152 s | 34 s | 147 s |
| `signoff run`: the spec rows (seven benches, nine corners, 80 one-sample runs at tt) | 96 s | 316 s | 72 s | 340 s |
| `signoff run`: its four faults | 208 s | 392 s | 140 s | 409 s |

DRC, LVS and PEX of the 14 drawn cells take 13, 16 and 30 s on 8 cores and 11, 57 and 84 s on
2 cores. signoff gives no time per cell. Against the six cells at ba81ab4, the nine new groups and
the dense redraw of qsq_loop, qsq_bias and qsq_read add 25 s on 8 cores and 5 s on 2 cores.
`signoff run` takes 363 s of the 949 s on 8 cores and 860 s of the 1916 s on 2 cores. The rest is
the venv install, the netlists and layouts with their checks, the gate-area report, the device
tables, their proof, the Pelgrom Monte Carlo, the target-law check and the read-out checks. The
term table (`make terms`, about 2 minutes on 8 cores) and the Monte Carlo of *Area and matching*
run outside CI. The tables take 1,326 MB on disk in `build/tables/`, and signoff's fault runs copy
them.

CI's budget is 60 minutes on 2 cores, and a step that would push `.ci/run` past 45 minutes on
2 cores is redesigned (*Sprygm — architecture and design plan*, section 5). On 2 cores `.ci/run`
now takes 31.9 minutes. The 40-sample rows run at tt only, as the specification names them. The
extracted top, which Release 3 moves the rows onto, is not drawn yet, so these figures hold the
schematic (design review R23).
