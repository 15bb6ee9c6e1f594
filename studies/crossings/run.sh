#!/bin/sh
# corner crossings of qsmult on its schematic, dcgrid, ac at Io = 0 and hold
# usage: sh studies/crossings/run.sh  (from the project's root; writes studies/crossings/results/)
set -eu
out=studies/crossings/results
mkdir -p "$out"
commit=$(git rev-parse --short HEAD)

# a missed row is a result and is kept; a run that judged no row failed
run() {
    name=$1; shift
    {
        echo "# signoff sim signoff/qsmult.toml $* at $commit"
        signoff sim signoff/qsmult.toml "$@" || true
    } > "$out/$name.txt" 2>&1
    grep -q "^row .*, \(met\|missed\) on the schematic" "$out/$name.txt" ||
        { echo "crossings: FAIL: $name"; cat "$out/$name.txt"; exit 1; }
}

for bench in dcgrid ac hold; do
    at=""
    [ $bench = ac ] && at="--at io_ua=0"

    # the specification's slow and cold corners, and fast and hot
    for corner in ss_cold sf_cold fs_cold ff_hot; do
        run ${bench}_$corner $bench --schematic --corner $corner $at
    done

    # low supply, for the datasheet
    run ${bench}_ff_hot_1v62 $bench --schematic --corner ff_hot --at vdd=1.62 $at
    run ${bench}_ss_cold_1v62 $bench --schematic --corner ss_cold --at vdd=1.62 $at

    # IBIAS against the transistor corners
    for corner in ss_cold ff_hot; do
        for ibias in 0.9 1.1; do
            run ${bench}_${corner}_ibias$ibias $bench --schematic --corner $corner --at ibias_ua=$ibias $at
        done
    done
done
