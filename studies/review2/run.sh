#!/bin/sh
# Second review of the plan, cases 1 and 2: writes one deck per corner from the templates into
# a run folder, runs ngspice (one thread each) and the compliance post script there.
# Usage: studies/review2/run.sh [RUNDIR]   (default build/review2)
set -e
here=$(cd "$(dirname "$0")" && pwd)
run=${1:-build/review2}
mkdir -p "$run" && cd "$run"
cp "$here/.spiceinit" "$here/case2_compliance.py" .
for d in t0 case1_mirror case1_law; do
  sed -e "s|PDKROOT|$PDK_ROOT|g" "$here/$d.tpl" > $d.sp
  ngspice -b $d.sp > $d.log 2>&1
done
for ct in "tt 27" "ss -40" "sf -40" "fs -40" "ff -40" "ss 85" "sf 85" "fs 85" "ff 85"; do
  set -- $ct
  for t in stack pmos combo; do
    sed -e "s|PDKROOT|$PDK_ROOT|g" -e "s/CORNER/$1/g" -e "s/TEMP/$2/g" "$here/case2_$t.tpl" > case2_${t}_$1_$2.sp
    ngspice -b case2_${t}_$1_$2.sp > case2_${t}_$1_$2.log 2>&1
  done
done
for c in tt ss ff sf fs; do
  sed -e "s|PDKROOT|$PDK_ROOT|g" -e "s/CORNER/$c/g" "$here/corner_id.tpl" > corner_id_$c.sp
  ngspice -b corner_id_$c.sp > corner_id_$c.log 2>&1
done
grep -h "^RES" corner_id_*.log case2_*.log
python3 case2_compliance.py
