# Design review table

Each finding of the plan's design review (*Design review of the Sprygm plan*, 2026-12-22) and of the
second review of the plan (the cases filed with the project's issues), with the test or run that
covers it here. "open" names the part of the brief that will cover it; the matching row stands in
signoff/pending until then.

## Design review of the Sprygm plan

| id | finding | covered by |
|---|---|---|
| R1 | stacked translinear squarer does not fit in 1.8 V | open: the squarer study (brief:study:squarer) and the sizing headroom test (brief:release1:sizing), issue to come |
| R2 | Iom at zero where sigma is measured | open: the mapping solver's standing-current constraint (brief:chain:mapping), issue to come |
| R3 | supply figure counted the bench's sources | open: the supply bench (brief:bench:supply), issue to come; the rule (bench sources on their own rail, idd = I(VDD) + IBIAS) is the locked row's own wording |
| R4 | sigma budget left out the loop devices | partly: the Pelgrom coefficients of both devices come from a fixed-seed Monte Carlo of pairs at four areas (`make tables`, `sprygm.mismatch`), and `tests/test_mismatch.py::test_nfet_monte_carlo_matches_the_kit_constant` holds the nfet figure to the kit's own constant (3.356 mV um per device, with the kit's geometry factor) within 25 %. The first hand sizes give each squaring device W L = 64 um2 and `qsq_pair` is drawn common-centroid. The Pelgrom prediction of the block's sigma against its 40-sample Monte Carlo is open (brief:study:squarer, brief:bench:mc) |
| R5 | doubled-W fault not caught on one device | open: the doubled-W study and the `doubled_square_w` fault, issue to come |
| R6 | CI time on 2 cores | README, section "Time": `.ci/run`, `make tables` and `make check-tables` measured on this machine with its core count and pinned to 2 cores. The tables are rebuilt once per CI run, the proof runs one deck per device and corner, and the `swapped_table_axes` fault's command runs the proof on the copied tables without characterising again |
| R7 | Verilog-A model built from the wrong data | open: brief:view:veriloga, issue to come |
| R8 | target law's c0, c1, c2 unchecked | open: brief:check:target_law and brief:fault:flipped_y_sign, issue to come |
| R9 | tables stop at VSB = 0.6 V | the tables sweep VSB from 0 to 1.0 V (`sprygm.characterise`); `tests/test_tables.py::test_box_edges` refuses a lookup just past each axis end (VSB 1.001 V among them); the proof (`make check-tables`) draws VSB over 0 to 1.0 V and prints every point it drew |
| R10 | locked pending list had no room for the top cell's first layout | signoff/pending holds no `qsmult:drc/lvs/pex/lef` rows while the top cell has no layout (`layout = ""` in signoff/qsmult.toml); `signoff run` lock check PASS in CI |

## Second review of the plan (cases filed with the issues)

Both cases were checked with the shortest simulation that shows them; the figures and the decks
that made them are in *Second review: two cases checked*, run `studies/review2/run.sh`
(2026-12-22). Both hold for the plan. Neither part they concern is built yet, so each rule stands in
the description of its pending row until the part lands.

| case | finding | what it sets | covered by |
|---|---|---|---|
| S1 | The mapping makes the standing output current proportional to Io + 0.12487 uA; sized to 4 sigma at the sigma point (Io = 1.25 uA) it is 0.053 uA (0.36 sigma) at Io = 0, so a -2 sigma part cuts off a one-quadrant output mirror and IOUT ignores Iin up to 3.2 uA (simulated, tt 27 C); holding 4 sigma at Io = 0 through the Io term instead costs 12.2 uA at Io = 2.5 uA and about 43 uA in all, past the 40 uA row. | A constant standing current, independent of Io, at the output mirror's input, removed again through I0o: Iom >= 4 sigma(Iom) at Iin = 0 **and Io = 0** (about 0.53 uA output-referred at sigma 0.145 uA; about 1 to 2 uA of supply). Ik and its removal are matched copies of one reference, so their error lands in c0 (zero_terms row). | open: rows brief:chain:mapping (solver constraint) and brief:cell:offset_scaling_mirrors (the constant leg) |
| S2 | No pin voltage limit: an ideal bench source drives any input structure. Two stacked diodes put the pin at 1.51 to 1.75 V at 5 uA over nine corners; a real pfet_01v8 8/2 source needs 0.27 to 0.305 V to stay out of triode and so delivers only 3.9 uA at fs -40 C (22 % of Iin lost). A single diode input sits at 0.74 to 0.79 V. | The largest voltage on IIN (at 5 uA), IO (at 2.5 uA) and IBIAS (at 1 uA) is 1.45 V at every corner (1.8 V less the worst source knee, 0.305 V at 85 C, rounded down); the dcgrid bench prints the largest pin voltage per corner and fails past 1.45 V. | open: row brief:bench:dcgrid |

The kit's corner names: the study also found that `fs` gives the slowest NMOS (Vth +27 mV against
+15 mV at ss) and `sf` the slowest PMOS, the reverse of the library header's words (decks corner_id of the same run, nfet_01v8 and pfet_01v8 W/L 4/4 at
|Vgs| = 0.6 V, |Vds| = 0.9 V, 27 C, gave NMOS drain currents of 0.40 uA at fs, 0.51 at ss, 0.70 at
tt, 0.95 at ff and 1.15 uA at sf, and the least PMOS current at sf); the signoff
corners are used by name as the locked specification lists them, and the cold-corner headroom
checks of the study (brief:study:squarer) take ss, sf and fs alike.
