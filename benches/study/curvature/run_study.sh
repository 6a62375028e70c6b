#!/usr/bin/env bash
# Box, supply points, loop stability and mismatch of one netlist, then the tables.
# Run from the project root:
#   bash benches/study/curvature/run_study.sh NETLIST NAME [STEP ...]
# STEP is any of box points loop mc (default all), JOBS the runs at a time (2).
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT must be set}"

netlist=$1
name=$2
shift 2
steps=("$@")
[ ${#steps[@]} -gt 0 ] || steps=(box points loop mc)
python=.venv/bin/python
here=benches/study/curvature
log=build/study/curvature/$name/study.log
mkdir -p "$(dirname "$log")"

status=0
for step in "${steps[@]}"; do
    started=$(date +%s)
    case $step in
        box) $python $here/box_study.py "$netlist" "$name" || status=1 ;;
        points) $python $here/points.py "$netlist" "$name" || status=1 ;;
        loop) $python $here/loop.py "$netlist" "$name" || status=1 ;;
        mc) $python $here/mc.py "$netlist" "$name" || status=1 ;;
        *) echo "unknown step $step" >&2; exit 2 ;;
    esac
    echo "$step: $(( $(date +%s) - started )) s wall" | tee -a "$log"
done
(cd $here && ../../../$python summary.py "$name") > "build/study/curvature/$name/tables.md"
cat "build/study/curvature/$name/tables.md"
exit $status
