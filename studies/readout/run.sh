#!/bin/sh
# The read-out repair's study runs (Squarer study, section "The read-out"). Each writes
# studies/readout/results/NAME.json; run folders go under build/readout/ (not committed).
# Usage: studies/readout/run.sh [-j N]
set -e
cd "$(dirname "$0")/../.."
py=build/venv/bin/python
j=${2:-4}
$py studies/readout/old_readout.py -j $j
$py studies/readout/compliance.py -j $j
$py studies/readout/mirror_damping.py -j $j
$py studies/readout/regulator.py -j $j
$py studies/readout/output_ratio.py -j $j
$py studies/readout/supply.py
$py studies/squarer/gaincell_terms.py
$py studies/squarer/gaincell_mc.py -j $j
