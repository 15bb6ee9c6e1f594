#!/bin/sh
# The squarer study's runs, in the order the report cites them. Each writes
# studies/squarer/results/NAME.json; run folders go under build/squarer/ (not committed).
# Usage: studies/squarer/run.sh [-j N]
set -e
cd "$(dirname "$0")/../.."
py=build/venv/bin/python
j=${2:-4}
$py studies/squarer/updown.py -j $j --mc
$py studies/squarer/stacked.py -j $j --mc
$py studies/squarer/stacked.py -j $j --ib 1.0 --frac 2.0 --addback 1 --name stacked_ib1.0_frac2.0_k1
$py studies/squarer/stacked.py -j $j --addback 1 --name stacked_k1
$py studies/squarer/stacked.py -j $j --frac 2.2 --name stacked_frac2.2
$py studies/squarer/stacked.py -j $j --ib 2.0 --name stacked_ib2.0
$py studies/squarer/pmos.py -j $j --mc
$py studies/squarer/literal.py -j $j --mc
$py studies/squarer/stacked_ac.py
$py studies/squarer/updown_ac.py
# the gain cell from the sizing record (the chosen up-down loop)
$py studies/squarer/doubled_w.py -j $j
$py studies/squarer/gaincell_mc.py -j $j
$py studies/squarer/gaincell_terms.py
$py studies/squarer/report.py updown stacked stacked_ib1.0_frac2.0_k1 stacked_k1 stacked_frac2.2 stacked_ib2.0 pmos literal --chosen updown
# the Release 2 study's rows of the literal cell and the stacked loop, 40-sample sigma at the first seed
$py studies/squarer/stacked.py -j $j --mc --name study35_stacked
$py studies/squarer/stacked.py -j $j --mc --mc-decks 1 --mc-copies 40 --name study35_stacked_mc40
$py studies/squarer/literal.py -j $j --mc --name study35_literal
$py studies/squarer/literal.py -j $j --mc --mc-decks 1 --mc-copies 40 --name study35_literal_mc40
$py studies/squarer/stacked_ac.py --corners all --ranges study35_stacked --name study35_stacked_ac -j $j
$py studies/squarer/literal_ac.py --results study35_literal --name study35_literal_ac -j $j
$py studies/squarer/study35.py
