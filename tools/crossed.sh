#!/usr/bin/env bash
# ============================================================================
# crossed.sh  every binding row's bench once at the crossed corners
# ============================================================================
#
# Usage: tools/crossed.sh OUT_FILE
#
# The crossings are six of the corners of the specification's ranges that no
# locked corner covers, all with slow or fast transistors: four supply and
# temperature crossings of the locked process corners, and the passives
# crossed against the transistors
# (crossed/jiant_passives.toml). Every bench that a binding row of the
# specification uses, and the rewake bench that holds the wake row after a
# short power-down, runs once per crossing, in its own folder, at most
# eight at a time, one ngspice thread each. The ac bench also runs the 30
# mismatch samples of the imbalance rows; the others run without mismatch.
# Each row that a run judges is recorded with its verdict. The model bench
# is left out, because its row judges the fit against the same netlist
# rather than the circuit. The record names the commit it ran on, lists
# every pair in a fixed order, and says why a pair gave no figure; the
# script then exits non-zero.

set -u
out=${1:?usage: tools/crossed.sh OUT_FILE}
work=build/crossed
rm -rf "$work"
mkdir -p "$work"

# The long transients start first, so that the short runs fill in around them
benches="function rewake wake noise ac op leak cmfb startup"
crossings=(
    "signoff/jiant.toml|slow --at temp=105"
    "signoff/jiant.toml|fast --at vdd=1.08"
    "signoff/jiant.toml|fast --at temp=-40"
    "signoff/jiant.toml|slow --at vdd=1.32"
    "crossed/jiant_passives.toml|slow_bcs"
    "crossed/jiant_passives.toml|fast_wcs"
)

# One line a job: index, config, bench, corner arguments
jobs=()
i=0
for entry in "${crossings[@]}"; do
    config=${entry%%|*}
    corner=${entry#*|}
    for bench in $benches; do
        jobs+=("$i|$config|$bench|$corner")
        i=$((i + 1))
    done
done

run_one() {
    IFS='|' read -r index config bench corner <<< "$1"
    samples=0
    [ "$bench" = ac ] && samples=30
    # The record below reads each run's figures from its log, and a run that
    # printed none is reported there, so the exit code is not kept
    # shellcheck disable=SC2086
    signoff sim "$config" "$bench" --corner $corner --samples $samples -j 1 \
        --out "build/crossed/$index" > "build/crossed/$index.log" 2>&1
}
export -f run_one

printf '%s\n' "${jobs[@]}" | xargs -P 8 -I{} bash -c 'run_one "$@"' _ {}

status=0
{
    commit=$(git rev-parse --short HEAD 2>/dev/null || echo "no commit")
    [ -n "$(git status --porcelain -- cells layout benches 2>/dev/null)" ] && commit="$commit with uncommitted changes to cells, layout or benches"
    echo "# tools/crossed.sh (make crossed) on commit $commit: signoff sim, one run a bench and crossing,"
    echo "# the ac bench with 30 mismatch samples, the others without mismatch"
    echo "# core from its layout (merged netlist of make merged), other blocks schematic"
    for job in "${jobs[@]}"; do
        IFS='|' read -r index config bench corner <<< "$job"
        log=$work/$index.log
        if grep -E "^$bench [a-z_]+[ :]" "$log"; then
            grep -E "^row " "$log" | sed "s/^/  $bench ${corner}: /"
        else
            status=1
            reason=$(grep -m1 -E 'rror|failed|exit code' "$log" || echo "no output")
            echo "$bench ${corner}: no figure ($reason)"
        fi
    done
} > "$out"
cat "$out"
exit $status
