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
| R4 | sigma budget left out the loop devices | partly: the first hand sizes give each squaring device W L = 64 um2 (design/qsmult.sizing.toml, hand calculation in its header) and `qsq_pair` is drawn common-centroid from a generator that takes more than two devices; the Pelgrom comparison with Monte Carlo is open (brief:release1:tables, issue to come) |
| R5 | doubled-W fault not caught on one device | open: the doubled-W study and the `doubled_square_w` fault, issue to come |
| R6 | CI time on 2 cores | README, section "Time": `.ci/run` measured on this machine with its core count, and a 2-core estimate |
| R7 | Verilog-A model built from the wrong data | open: brief:view:veriloga, issue to come |
| R8 | target law's c0, c1, c2 unchecked | open: brief:check:target_law and brief:fault:flipped_y_sign, issue to come |
| R9 | tables stop at VSB = 0.6 V | open: brief:release1:tables and brief:release1:proof, issue to come |
| R10 | locked pending list had no room for the top cell's first layout | signoff/pending holds no `qsmult:drc/lvs/pex/lef` rows while the top cell has no layout (`layout = ""` in signoff/qsmult.toml); `signoff run` lock check PASS in CI |
