#!/usr/bin/env bash
# Tap study of the vtref schematic at the kit's process sections, nominal resistors.
# Not part of CI. Run from the project root:
#   bash benches/study/tap_box.sh                 every section, 1 C steps
#   VARIANT=cascode_l1 bash benches/study/tap_box.sh tt ff
# STEP sets the temperature step in C, SCHEMATIC another netlist, JOBS the runs at
# a time and CPU_SECONDS the limit of each run.
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT must be set}"

root=$(pwd)
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
schematic=$(readlink -f "${SCHEMATIC:-netlist/schematic/vtref.spice}")
variant=${VARIANT:-schematic}
out=${OUT:-build/study/tap_box}/$variant
mkdir -p "$out"
out=$(cd "$out" && pwd)
step=${STEP:-1}
cpu=${CPU_SECONDS:-600}
sections=("$@")
[ ${#sections[@]} -gt 0 ] || sections=(tt ss ff sf fs)

# VARIANTS
# cascode_l1: every L 2 um device of the core (P4 to P6, P8, N4, N4a, N5) at L 1 um
netlist() {
    case $variant in
        schematic) cat "$schematic" ;;
        cascode_l1) sed -E '/^X(P4|P5|P6|P8|N4|N4a|N5)(_[0-9]+)? /s/ l=2$/ l=1/' "$schematic" ;;
        *) echo "unknown VARIANT $variant" >&2; return 1 ;;
    esac
}

# ONE FOLDER A RUN
for section in "${sections[@]}"; do
    folder=$out/$section
    rm -rf "$folder"
    mkdir -p "$folder"
    netlist > "$folder/vtref.spice"
    sed -e "s#LIBRARY#$library#" -e "s#SECTION#$section#" -e "s#SCHEMATIC#$folder/vtref.spice#" \
        -e "s#RUNNING_STATE#$root/benches/running_state.spice#" -e "s#STEP#$step#" \
        benches/study/tap_box.sp > "$folder/deck.sp"
    printf 'set num_threads=1\n' > "$folder/.spiceinit"
done

# One ngspice thread a run and a limit in CPU seconds, JOBS runs at a time
printf '%s\n' "${sections[@]}" | xargs -P "${JOBS:-2}" -I{} sh -c \
    "cd '$out/{}' && ulimit -t $cpu && OMP_NUM_THREADS=1 ngspice -b deck.sp > deck.out 2>&1 || true"

# SUMMARY
printf '%-8s %-10s %9s %8s %18s %11s\n' section variant best_code box_pct box_temperature_pct vref_typ_v
status=0
for section in "${sections[@]}"; do
    log=$out/$section/deck.out
    read -r code box temperature typical < <(awk '
        $1 == "best_code" { c = $3 } $1 == "box_pct" { b = $3 }
        $1 == "box_temperature_pct" { t = $3 } $1 == "vref_typ_v" { v = $3 }
        END { print (c == "" ? "-" : c), (b == "" ? "-" : b), (t == "" ? "-" : t), (v == "" ? "-" : v) }' "$log")
    if grep -q -i -E '^\s*(error|fatal)|timestep too small|aborted' "$log" || [ "$code" = - ] || [ "$box" = - ]; then
        grep -i -m 1 -E '^\s*(error|fatal)|timestep too small|aborted' "$log" >&2 || echo "$log: no result" >&2
        code=FAILED
        status=1
    fi
    printf '%-8s %-10s %9s %8s %18s %11s\n' "$section" "$variant" "$code" "$box" "$temperature" "$typical"
done
exit $status
