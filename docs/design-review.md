# Design review table

Each finding of the plan's design review (*Design review of the Sprygm plan*, 2026-12-22 and 23, all
rounds) and of the second review of the plan (the cases filed with the project's issues), with the
test or run that covers it here. "open" names the part of the brief that will cover it; the matching row stands in
signoff/pending until then.

## Design review of the Sprygm plan

| id | finding | covered by |
|---|---|---|
| R1 | stacked translinear squarer does not fit in 1.8 V | *Squarer study*: stacked, up-down and PMOS loops and the paper's cell with transistor bias and read-out at nine corners (`studies/squarer/run.sh`), every device's saturation margin at ss, sf and fs -40 C. The chosen up-down loop keeps 0.097 V at the cold corners with its highest loop node at 1.407 V; the stacked loop fits too (0.084 V at fs -40 C, stack top 1.517 V). `tests/test_size.py` refuses a stack whose top plus source Vdsat exceeds VDD (W/L 1/8 at 2 uA) and accepts one 20 mV inside |
| R2 | Iom at zero where sigma is measured | the mapping solver (`sprygm.mapping`, `make map`) sets the standing leg Ik so that bo (Iom + Ik) at Iin = 0 is at least 4 x 0.13 uA at Io = 0 and at 2.5 uA, at every corner of the gain cell's fit: `tests/test_mapping.py::test_standing_leg_covers_the_worst_corner_in_either_order` and `::test_standing_current_is_held_at_io_zero_not_only_at_the_sigma_point`; the figures per corner are in *Design chain*, section "The mapping" (least 0.550 uA, fs 85 C). The block's schematic carries Ik from OG through one unit of the diode that also sets I0o (`cells/qsmult.spice`, `tests/test_block.py::test_nets_of_the_mappings`). The mc bench (`benches/mc.sp`) prints IOUT signed at Iin = 0, Io = 1.25 uA in each of the row's 40 samples (mean -0.009 uA, sigma 0.0655 uA at tt, `signoff run --only spec` at 7f6a150), and the deadband bench holds the output step at Io = 0 in every sample (R15, S1) |
| R3 | supply figure counted the bench's sources | the supply bench (`benches/supply.sp`, row supply in `signoff run`) feeds IIN, IO and IBIAS from a rail of their own and reads the current into VDD plus IBIAS, the largest over the DC grid: 34.74 to 35.12 uA over the nine corners, largest at sf -40 C, against 40 uA (`signoff run` in `make test` at 80c2024). `tests/test_supply.py` holds the bench's figure at tt to the sum of every branch from VDD at full scale plus IBIAS, within 0.01 % |
| R4 | sigma budget left out the loop devices | the Pelgrom coefficients of both devices come from a fixed-seed Monte Carlo of pairs at four areas (`make tables`, `sprygm.mismatch`), and `tests/test_mismatch.py::test_nfet_monte_carlo_matches_the_kit_constant` holds the nfet figure to the kit's constant within 25 %. The squarer study gives every loop device's term at the output (0.014 to 0.021 uA for the up-down loop) against a 300-sample Monte Carlo of the cell (0.059 against 0.058 uA); all loop devices are one common-centroid group, `qsq_loop`. For the block, *Block mismatch* gives every kit device's term by threshold steps at tt (`studies/block/terms.py` at c082ddf): qsq_loop 0.0412 uA, the largest group after it the read-out mirror qsq_read (0.0345 uA), the Pelgrom total 0.0623 uA against 0.0583 uA from 300 samples of signoff's mc bench |
| R5 | doubled-W fault not caught on one device | *Squarer study*, section "Doubled W" (`studies/squarer/doubled_w.py` on the gain cell at nine corners): doubling any of the up-down loop's seven devices leaves 2.52 to 4.62 % FS at every corner; M1P (at least 4.47 % FS) is named for `doubled_square_w`. On the stacked cell doubling M3P had left 1.09 to 1.25 % FS, the review's case; that cell was set aside. The fault `doubled_square_w` (`tests/faults/doubled_square_w.patch`: a second unit of M1P in the sizing record, build `make netlist`, fails = "spec:fit/schematic") is caught in `signoff run`: 5.04 % FS at fs -40 C and 4.80 to 5.04 % FS at all nine corners (`signoff run` in the `.ci/run` of commit 5ee2904). No loop device is a listed miss |
| R6 | CI time on 2 cores | README, section "Time": `.ci/run`, `make tables` and `make check-tables` measured on this machine with its core count and pinned to 2 cores. The tables are rebuilt once per CI run, the proof runs one deck per device and corner, and the `swapped_table_axes` fault's command runs the proof on the copied tables without characterising again |
| R7 | Verilog-A model built from the wrong data | open: brief:view:veriloga, issue to come |
| R8 | target law's c0, c1, c2 unchecked | `make check-law` (`sprygm.law`) runs the dcgrid bench on the block's schematic at tt, written from the record as it stands, fits c0..c3 over the DC grid and holds c3 and c1 within 15 % and |c0|, |c2| x 2.5 uA within 2 % FS; in `make test`: c1 4.21 % off 0.074, c3 0.06 % off 0.59264 /uA, c0 0.15 % and c2 x 2.5 uA 0.30 % FS (`.ci/run` of commit ba81ab4, after the area re-size; c1 4.98 % before it, at 5ee2904). The planted fault `flipped_y_sign` (`tests/faults/flipped_y_sign.patch`, a [[fault]] of `signoff/qsmult.toml` with build `make map` and command `make check-law`) is caught in `signoff run`. `tests/test_law.py` holds each limit just inside and just past, the fault's patch on a copy of the solver fails the law through its predicted c1, the gain cell with ideal mappings in ngspice agrees with the solver's prediction, and the block agrees with its ideal mappings within 0.0015 in c1 (`tests/test_law.py`): bc's copy, whose drain sat 0.12 V above its converter and put c1 6 % high, is cascoded since the area re-size, and c1 is 4.2 % under 0.074 at tt (`make check-law` in the `.ci/run` of ba81ab4). Open: the check on the extracted view (brief:check:target_law) |
| R9 | tables stop at VSB = 0.6 V | the tables sweep VSB from 0 to 1.0 V (`sprygm.characterise`); `tests/test_tables.py::test_box_edges` refuses a lookup just past each axis end (VSB 1.001 V among them); the proof (`make check-tables`) draws VSB over 0 to 1.0 V and prints every point it drew |
| R10 | locked pending list had no room for the top cell's first layout | signoff/pending holds no `qsmult:drc/lvs/pex/lef` rows while the top cell has no layout (`layout = ""` in signoff/qsmult.toml); `signoff run` lock check PASS in CI |

## Second round of the design review (Release 2)

| id | finding | covered by |
|---|---|---|
| R11 | supply budget has no line for reading out and subtracting the squarer sums | the supply bench on the block's schematic at nine corners in `signoff run`: 34.74 to 35.12 uA over the nine corners, largest at sf -40 C, against 40 uA (`signoff run` in `make test` at 80c2024, with the follower loops' larger sinks; 32.10 to 32.39 uA at 5ee2904). Every branch from VDD at full scale is printed to the bench's run log (`show m : id` after an op at Iin = 5, Io = 2.5 uA). The mapping solver's estimate follows the block's branches (the cell's simulated current, I01 / b1 into IIN's converter, the output mirror, three IBIAS references and IBIAS, since Iin and Io come from their pins): 35.36 uA at sf -40 C (*Design chain*). The cell's own branches are in *Squarer study*, section "Supply at full scale" |
| R12 | sigma budget leaves out every branch that carries the squarers' common mode | *Squarer study*, sections "Sigma": dIom/dVt of every device of each candidate's cell (loop devices, bias sources, read-out copies, flips, the subtraction, the references), each with its Pelgrom sigma and bo, against a fixed-seed 300-sample Monte Carlo: up-down 0.059 against 0.058 uA, stacked 0.132 against 0.131 uA. The gain cell from the sizing record: 0.059 uA by threshold steps against 0.057 uA by Monte Carlo since the read-out repair (*Squarer study*, section "The read-out"). The mapping solver holds its standing current at Iin = 0 to 4 x 0.13 uA at Io = 0 and at Io = 2.5 uA (S1), the design target (R13), which lies above that whole estimate of the cell. The block's schematic under the kit's mismatch (`studies/block/mc.py`, 100 samples, seeds 4101 to 4110, tt_mm, run at commit 5ee2904 with the study scripts' fixes) gives an output sigma of 0.051 uA at Iin = 0, Io = 0 and 0.054 uA at Io = 1.25 uA, so the standing output at Iin = 0 (0.550 uA at least over the corners, *Design chain*) holds more than ten of the block's sigmas, against the four the constraint asks for. Signoff's mc bench on the block's schematic gives 0.0655 uA over the row's 40 samples (`signoff run --only spec` at 7f6a150) and 0.0583 uA over 300 (*Block mismatch*), and the term-by-term estimate of every device of the block, common-mode branches included, 0.0623 uA |
| R13 | sigma allocation sits inside the scatter of a 40-sample estimate | `signoff sim signoff/qsmult.toml mc --schematic --samples 300` on the block at c1e8904 (`studies/block/mc300.py`, *Block mismatch*, section "Monte Carlo"): 0.0583 uA, 95 % interval 0.0540 to 0.0634 uA, under half the 0.13 uA design target; the row's 40 samples are its first 40 (0.0655 uA). The term-by-term Pelgrom estimate (`studies/block/terms.py` at c082ddf, 348 kit devices stepped by 1 mV) gives 0.0623 uA, 1.067 times the 300-sample figure, and the kit's own sigmas 0.991 times; a read-back of the kit's draws in samples 1 to 40 predicts each sample's IOUT from the slopes with a residual of 0.0012 uA. At the 0.13 uA target a 40-sample estimate would exceed the row 3.9 % of the time. `tests/test_block_terms.py` holds the scripts' pure functions. The study cells' 300-sample runs: 0.058 uA for the up-down cell and 0.057 uA for the gain cell since the read-out repair. After the area re-size, 100 samples of signoff's mc bench give 0.0703 uA at tt and 0.0847 uA at ff -40 C against Pelgrom estimates of 0.0780 and 0.0941 uA, each inside the run's 95 % interval (`studies/area/mc100.py` at 2091fa8, *Area and matching*) |
| R14 | the ac bench cannot see a pole in only one squarer path | the ac bench (`benches/ac.sp`, Iin = 2.5 uA DC plus AC, IOUT held at 0.9 V) writes the response and its post script `python -m sprygm.measure ac` reports the lowest frequency at which \|H(f)/H(0)\| leaves -3..+3 dB in either direction. `tests/test_measure.py` holds it: a single pole against 1/(2 pi R C) within 2 % (ngspice RC and an array), a Q = 2 low-pass and an ngspice RLC that must give their +3 dB crossing below f0, a response that never leaves the band (an error, never a number), the first point outside, zero beyond the edge, missing and garbled files, the default file from $SIGNOFF_DIR and a second file refused. The planted fault `m_path_pole` (`tests/faults/m_path_pole.patch`: 20 pF from G1M, the m squarer's input, to VSS in the squarers' subcircuit) was caught by spec:bandwidth/schematic until the compensated block missed that item at Io = 0 (row I30); it is now judged by `make check-readout`, whose listed miss at Io = 0 keeps a 40 kHz floor, and the fault takes Io = 0 to 13.4 to 18.8 kHz (`signoff run` in `make test` at 80c2024). `tests/test_pending.py` holds the floor just inside and just under |
| R15 | project rows cannot gate before the top cell is drawn | until the top cell is drawn, signoff holds each row's ROW/schematic item. The dcgrid bench prints vpin_max, and pin_voltage/schematic passes at nine corners: 0.843 to 0.903 V over the nine corners, largest at fs 85 C (`signoff run` in the `.ci/run` of commit 5ee2904). The deadband bench (`benches/deadband.sp`) steps Iin from 0 to 0.5 uA at Io = 0 in each of 40 samples, and deadband/schematic passes: least step 0.904 of the law's 0.037 uA (sample 9), 40 values 0.904 to 1.297 (`signoff run --only spec` at 7f6a150) |

## Third round of the design review (after Release 1)

| id | finding | covered by |
|---|---|---|
| R16 | the read-out's direct copy of Ic - I1 sets the bandwidth at Io = 0 to half its row | *Squarer study*, section "The read-out": the m sum is read by copies of M1M and M3M (M1CM, M3CM in `qsq_loop`) into a follower-driven pfet mirror (`qsq_read`) 1:1 onto OM, and no input current reaches OM except through a squarer (`tests/test_gaincell.py::test_only_the_squarers_read_out_reaches_om`, `::test_the_m_sum_is_read_by_copies_of_m1m_and_m3m`). The probe (`make check-readout`, `sprygm.probe`, in CI) gives the first exit of \|H/H0\| from -3..+3 dB at nine corners and Io = 0, 1.25 and 2.5 uA: 50.3 to 71.5 kHz at Io = 0 and at least 152.8 kHz at 1.25 and 2.5 uA with the follower loops compensated (row I30 below), a listed miss at Io = 0 (miss:readout_bandwidth_io0); the read-out before the repair, probed the same way, gave 45.8 to 58.0 kHz (`studies/readout/old_readout.py`). Its post script `sprygm.measure` is held by `tests/test_measure.py` (single pole against 1/(2 pi R C) within 2 %, a Q = 2 peak's +3 dB crossing, a response that never leaves the band, missing and garbled files), and the Io = 0 figure against the output mirror's gm over its gate capacitance (`tests/test_probe.py::test_io_zero_bandwidth_is_the_output_mirror_pole`, 310.6 against 315.5 kHz before the area re-size; since it 429 against 319 kHz, and since the compensation 58.7 kHz at tt, set by the squarers' tracking; a listed miss, miss:probe_io_zero_pole). The probe prints the -3 dB frequency of the summer-subtractor's legs into G1P and G1M at Io = 0 (1.12 to 1.82 MHz, about 20 % apart). The block's ac bench gives 50.5 kHz at Io = 0 (ss 85 C) and at least 151.5 kHz at 1.25 and 2.5 uA (`signoff run` in `make test` at 80c2024), pending as qsmult:spec:bandwidth/schematic |
| R17 | tables at one width mispredict the other widths that the sizing uses | *Device tables*, sections "Finger widths" and "Proof": a table per device, corner and finger width (nfet 2, 4, 6, 10 um; pfet 0.5, 1.5, 6, 10 um, one per kit width bin in use); a lookup at any other width is refused (`tests/test_tables.py::test_untabled_width_is_refused`, `::test_file_of_another_width_fails`), as are a mirror and a stack at an untabled width (`tests/test_size.py::test_mirror_refuses_an_untabled_width`, `::test_stack_of_an_untabled_width_is_refused`); `sprygm.size` takes listed fingers only, and `tests/test_gaincell.py::test_every_device_of_the_block_has_a_tabled_finger_width` holds the gain cell, its drawn groups and the output mirror to the list. The proof draws W from the list with L, VGS, VDS and VSB (20 points per device, corner and width, 2,080 in CI, worst +3.91 %) and prints the worst error per width; the tenfold run (`studies/tables/proof_tenfold.sh`) misses at 2 of 62,400 comparisons under L = 0.158 um, listed as miss:tables_shortest_l |
| R18 | at the drawn groups' density the block does not fit its area row | the gate-area report (`make area`, `sprygm.area`, in CI; `tests/test_area.py` holds it to a hand sum of sumsub and of qsq_bias) gives 8,601 um2 of gate, 9,517 um2 with dummies, after the area re-size (*Area and matching*), against 17,275 um2 before: 27,200 um2 of box at 35 % gate density then, inside the row's 30,000 um2, but above the 21,400 um2 that the plan's 7,500 um2 would need (three attempts recorded there; the area row's pending reason gives the figure). `make check-layout` prints each drawn cell's gate density from its GDS: the dense groups hold 18 to 81 % (qsq_loop 60.9 %, was 15.4 %), each group of 500 um2 of gate or more at least 35 %, and the twelve groups' boxes summed to 18,099 um2 (`make check-layout` at b67806b, *Dense groups*). The follower loops' compensation (row I30) adds 2,600 um2 of gate capacitors and 220 um2 of sinks, 11,380 um2 in all (12,297 um2 with dummies, `make area` at 80c2024), which at 35 % would need 35,100 um2, over the row, and qsq_comp's 3,262 um2 box takes the thirteen groups to 21,708 um2; `tests/test_checks.py` holds the GDS gate area of every drawn cell to its netlist within 1 %. Open: the area row after the top cell's layout (issue "Release 3, step 3") |
| R19 | every read-out branch lands on OM, whose voltage follows the output mirror's diode | *Squarer study*, section "The read-out", "Holding OM": OM is held at T + VSG(MOR) by a regulated input to the output mirror (`qsq_reg`, MOR passes the standing leg Ik from OM to OG), 1.19 to 1.40 V over the corners and within 2 mV over the grid at each. Cascodes were not tried: the read-out is flat (c3 within 0.2 %) only from 0.7 V at -40 C and 0.9 V at 85 C, above the diode's lowest voltage (0.434 V) before a cascode's own Vdsat (`studies/readout/compliance.py`). `make fit` fits each corner on the output mirror's input and again with OM held at the lowest and highest voltage it took: c3 moves by at most 0.0013 % and the residual by less than 0.001 % FS (design/gaincell.fit.toml; `tests/test_fit.py::test_iom_on_the_output_mirror_input_leaves_out_the_standing_leg`, `::test_held_om_figures_name_the_change_between_the_ends`). The block's dcgrid bench holds OM on the same regulator with the real output mirror, and the fit and coefficient rows pass on the schematic at nine corners: fit 0.21 to 0.68 % FS, c3 0.5858 to 0.6031 /uA (`signoff run` in the `.ci/run` of commit 5ee2904) |
| R20 | interpolation across a length bin edge | *Device tables*, section "Length bins": each short bin is closed just under its edge (`tests/test_tables.py::test_no_length_interval_straddles_a_short_bin_edge`), and the tables hold 0.185 and 0.21 um because ID dips inside the short bins (nfet W = 6 um at ff, 11 % between 0.18 and 0.19 um), found by the tenfold proof; the proof reports the worst error per length bin (CI: at most 3.91 % in every bin) |
| R21 | the tables hold no sf or fs devices, so table-based headroom is optimistic | sf and fs are tabled at -40 and 85 C (*Device tables*, section "Corners": the slowest nfet at -40 C is fs, 12.0 mV above ss, the slowest pfet sf, 28.5 mV above ss) and proven like the rest; every headroom check of `sprygm.size` takes the worst process at each temperature (`tests/test_size.py::test_headroom_takes_the_worst_process_at_each_temperature`, with the worst placed first, last and in between; `::test_mirror_headroom_covers_sf_and_fs` finds fs and sf as the cold corners of a sized nfet and pfet) |
| R22 | the new mirror's follower sink runs out of headroom at a larger pfet overdrive | `sprygm.margins` (`make check-readout`, in CI) sweeps the cell over the grid at nine corners: NFSR, the read-out follower's sink, keeps 0.210 V above its knee at sf -40 C (limit 0.1 V), and every margin at ss, sf and fs -40 C is 0.098 V or more (`make check-readout` at 80c2024, with the follower loops compensated; 0.120 V at ba81ab4) (`tests/test_margins.py`: a margin just at zero, the sink just under 0.1 V, the least device in either order, the sense of nfet and pfet margins in triode and saturation). The read-out mirror alone, with its compensation capacitor on XR, peaks by at most 0.82 dB (limit 2 dB, `sprygm.probe`, `make check-readout` at 80c2024); its follower runs on six IBIAS/4 sink units (*Squarer study*, section "Stability") |

## Fourth round of the design review (Release 3 plan)

| id | finding | covered by |
|---|---|---|
| R23 | CI on 2 cores passes 45 minutes once the spec moves onto the extracted top | README, section "Time": `.ci/run` timed on 8 cores and pinned to 2 cores at each step, with `signoff run`'s share by check group. With the twelve dense groups it takes 949 s on 8 cores (25bc85c) and 1916 s, 31.9 minutes, pinned to 2 cores (ac05560); their DRC, LVS and PEX take 59 and 152 s of that. The extracted top is not built yet, so the rows still run on the schematic; each later step of Release 3 times itself the same way |
| R24 | `flipped_y_sign` passes once the target-law check reads a copied extraction | open: brief:check:target_law (the check on the extracted view). On the schematic the fault is caught in `signoff run` (build `make map`, command `make check-law`); with the fewest-unit solver the flipped y gives I0c = 1/19 against 1/14 and c1 34.0 % off 0.074 (the fault's run in the `.ci/run` of ba81ab4). The patch was rewritten to apply without fuzz |
| R25 | group tracks and the block router share met3 | every drawn group of the block routes inside itself on li1, met1 and met2 only (`sprygm.layout.dense`: met1 verticals over each contact column and gate, met2 tracks along the rows, met1 links beside them), with its pins on met2, and passes DRC, LVS and extraction in `signoff run` (`.ci/run` of 43cb4e2, *Dense groups*); the GDS of the groups holds no met3 or met4. Open: the block router on met3 and met4 and the top's LVS (issue "Release 3, step 3") |
| R26 | a density bar on every group cannot be met, and two listed groups mix device kinds | `make check-layout` holds every group of 500 um2 of gate or more to 35 % gate in its box and prints the others' density; the thirteen groups hold one device kind each (`design/groups.toml`, refused otherwise by `sprygm.groups` and tested in `tests/test_groups.py`), and the regulator MOR is drawn in qsq_out with the output mirror. The smaller groups print 18 to 52 %. The twelve groups' boxes summed to 18,099 um2 (`make check-layout` at b67806b, *Dense groups*); with qsq_comp, the follower loops' compensation capacitors (row I30), the thirteen sum to 21,708 um2 against the 19,000 um2 bar, a listed miss (miss:layout_box_sum). The lesser notes: the area allocation carries the dead band as a second constraint (`sprygm.allocate`, bound 0.15 on the step ratio's sigma at every corner, *Area and matching*), and the terms are computed at nine corners, worst at ff -40 C (0.0943 uA, `make terms` at 80c2024) |

## Found in the project

| id | failing case and severity | fix and the run that covers it |
|---|---|---|
| I30 | severe: oscillation with constant inputs at every corner, five follower loops at -55 to -144 degrees | gate capacitors on the loops' high-impedance nodes, stronger follower sinks: 51.1 degrees at least (`make check-stability`), row hold in `signoff run` |

## Second review of the plan (cases filed with the issues)

Both cases were checked with the shortest simulation that shows them; the figures and the decks
that made them are in *Second review: two cases checked*, run `studies/review2/run.sh`
(2026-12-22). Both hold for the plan, and both parts are built in the block's schematic.

| case | finding | what it sets | covered by |
|---|---|---|---|
| S1 | The mapping makes the standing output current proportional to Io + 0.12487 uA; sized to 4 sigma at the sigma point (Io = 1.25 uA) it is 0.053 uA (0.36 sigma) at Io = 0, so a -2 sigma part cuts off a one-quadrant output mirror and IOUT ignores Iin up to 3.2 uA (simulated, tt 27 C); holding 4 sigma at Io = 0 through the Io term instead costs 12.2 uA at Io = 2.5 uA and about 43 uA in all, past the 40 uA row. | A constant standing current, independent of Io, at the output mirror's input, removed again through I0o: Iom >= 4 sigma(Iom) at Iin = 0 **and Io = 0** (about 0.53 uA output-referred at sigma 0.145 uA; about 1 to 2 uA of supply). Ik and its removal are matched copies of one reference, so their error lands in c0 (zero_terms row). | the solver's constraint: `sprygm.mapping` holds bo (Iom + Ik) at Iin = 0 to 4 x 0.13 uA at Io = 0 and 2.5 uA at every corner (tests named under R2; *Design chain*, section "The mapping": Ik = 1/17 uA, least 0.550 uA at fs 85 C). In the block (`cells/qsmult.spice`) Ik is one unit and I0o eleven units of one 17-unit diode fed with IBIAS, Ik sunk from OG through the regulator and I0o from IOUT (`tests/test_block.py::test_nets_of_the_mappings`); the zero_terms row prints c0 and c2 at nine corners: at most 1.47 % FS (sf -40 C) against the stretch row's 2 % FS (`signoff run` in the `.ci/run` of commit 5ee2904). The deadband row holds the output step at Io = 0 over 40 samples: at least 0.904 of the law's step at tt (`signoff run --only spec` at 7f6a150) |
| S2 | No pin voltage limit: an ideal bench source drives any input structure. Two stacked diodes put the pin at 1.51 to 1.75 V at 5 uA over nine corners; a real pfet_01v8 8/2 source needs 0.27 to 0.305 V to stay out of triode and so delivers only 3.9 uA at fs -40 C (22 % of Iin lost). A single diode input sits at 0.74 to 0.79 V. | The largest voltage on IIN (at 5 uA), IO (at 2.5 uA) and IBIAS (at 1 uA) is 1.45 V at every corner (1.8 V less the worst source knee, 0.305 V at 85 C, rounded down); the dcgrid bench prints the largest pin voltage per corner and fails past 1.45 V. | each pin enters one nfet diode (IIN's and IO's converters, the bias diode); the dcgrid bench prints vpin_max and the locked row pin_voltage holds it on the schematic: 0.843 to 0.903 V over the nine corners, largest at fs 85 C (`signoff run` in the `.ci/run` of commit 5ee2904). `tests/test_dcgrid.py` holds vpin_max to the largest of the three pins in every order |

The kit's corner names: the study also found that `fs` gives the slowest NMOS (Vth +27 mV against
+15 mV at ss) and `sf` the slowest PMOS, the reverse of the library header's words (decks corner_id of the same run, nfet_01v8 and pfet_01v8 W/L 4/4 at
|Vgs| = 0.6 V, |Vds| = 0.9 V, 27 C, gave NMOS drain currents of 0.40 uA at fs, 0.51 at ss, 0.70 at
tt, 0.95 at ff and 1.15 uA at sf, and the least PMOS current at sf); the signoff
corners are used by name as the locked specification lists them, and the cold-corner headroom
checks of the study (brief:study:squarer) take ss, sf and fs alike.
