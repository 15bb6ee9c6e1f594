#!/bin/sh
# The table proof with ten times CI's points (200 per device, corner and width) and another seed.
# Usage: studies/tables/proof_tenfold.sh [RUNDIR]   (default build/proof-tenfold), from the project root
run=${1:-build/proof-tenfold}
mkdir -p "$run"
build/venv/bin/python -m sprygm.proof --points 200 --seed 777 --runs "$run" > "$run/report.txt"
status=$?
tail -n 1 "$run/report.txt"
exit $status
