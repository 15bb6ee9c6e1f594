#!/bin/sh
# Drain current of pfet_01v8 on both sides of the kit's length bin edges (the reason the device
# tables close each short bin with a length just under its edge).
# Usage: studies/tables/run.sh [RUNDIR]   (default build/study-bin-edges)
set -e
here=$(cd "$(dirname "$0")" && pwd)
run=${1:-build/study-bin-edges}
mkdir -p "$run" && cd "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
sed -e "s|PDKROOT|$PDK_ROOT|g" "$here/bin_edges.tpl" > bin_edges.sp
ngspice -b bin_edges.sp > bin_edges.log 2>&1
grep "^RES" bin_edges.log
