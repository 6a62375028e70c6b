#!/usr/bin/env bash
# Untrimmed mismatch of vtref at the nominal code at the kit's tt_mm section, 27 C,
# 1.4 V. Each run holds 8 copies of the block in one operating point, and every copy
# draws its own mismatch when the subckts are expanded; run k takes seed SEED + k.
# One op of 40 copies did not finish in 600 CPU seconds. Not part of CI. Run from
# the project root:
#   bash benches/study/mc_op.sh
# SCHEMATIC sets another netlist, CODE the trim code (default: the netlist's
# vtref_nominal_code), RUNS the runs of 8, SEED the first seed, OUT the folder,
# JOBS the runs at a time.
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT must be set}"

library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
schematic=$(readlink -f "${SCHEMATIC:-netlist/schematic/vtref.spice}")
runs=${RUNS:-5}
copies=8
seed=${SEED:-20261225}
out=${OUT:-build/study/mc_op}
rm -rf "$out"
mkdir -p "$out"
out=$(cd "$out" && pwd)
cp "$schematic" "$out/vtref.spice"
code=${CODE:-$(awk '$1 == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vtref_nominal_code=/) { split($i, part, "="); print part[2] } }' "$out/vtref.spice")}
[ -n "$code" ] || { echo "the netlist gives no vtref_nominal_code; set CODE" >&2; exit 1; }

# ONE FOLDER A RUN
for run in $(seq 0 $((runs - 1))); do
    folder=$out/run$run
    mkdir -p "$folder"
    {
        echo "* vtref mismatch, $copies copies at tt_mm, seed $((seed + run)), code $code"
        echo ".options seed=$((seed + run))"
        echo ".lib $library tt_mm"
        echo ".include $out/vtref.spice"
        echo ".temp 27"
        echo "Vdd vdd 0 1.4"
        for bit in 0 1 2 3 4; do
            echo "Vt$bit trim$bit 0 $(( (code >> bit) & 1 ? 1 : 0 ))"
        done | sed 's/ 1$/ 1.4/'
        for copy in $(seq 1 $copies); do
            echo "Xdut$copy vdd 0 vref$copy trim0 trim1 trim2 trim3 trim4 vtref"
            sed -e "s/xdut\./xdut$copy./g" -e 's/{vdd-\([0-9.]*\)}/{1.4-\1}/g' benches/running_state.spice | grep -v '^\*'
        done
        echo ".control"
        echo "op"
        for copy in $(seq 1 $copies); do
            echo "echo \"sample $run.$copy = \$&v(vref$copy) \$&v(xdut$copy.src2)\""
        done
        echo ".endc"
        echo ".end"
    } > "$folder/deck.sp"
    printf 'set num_threads=1\n' > "$folder/.spiceinit"
done
seq 0 $((runs - 1)) | xargs -P "${JOBS:-2}" -I{} sh -c \
    "cd '$out/run{}' && ulimit -t ${CPU_SECONDS:-600} && OMP_NUM_THREADS=1 ngspice -b deck.sp > deck.out 2>&1 || true"

# SIGMA OVER MEAN
cat "$out"/run*/deck.out | awk -v n=$((runs * copies)) '
    $1 == "sample" && $3 == "=" { v[$2] = $4; r[$2] = $5 }
    END {
        count = 0
        for (k in v) { if (r[k] < 0.02) { print "sample " k " is not the running reference"; bad = 1 }; count++; s += v[k]; q += v[k] * v[k] }
        if (count != n || bad) { print "error: " count " of " n " samples" > "/dev/stderr"; exit 1 }
        mean = s / n; sigma = sqrt((q - n * mean * mean) / (n - 1))
        printf "samples %d mean %.5f V sigma %.3f mV sigma/mean %.3f %%\n", n, mean, sigma * 1000, sigma / mean * 100 }'
