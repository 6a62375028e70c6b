#!/usr/bin/env bash
# Start-up cases of benches/study/startup_cases.sh on a curvature variant. SCHEMATIC
# names the netlist and OUT the folder. With the correction present, the dead case
# also holds the top of Rx at 0 V and the mirror gate pg at vdd.
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT must be set}"

root=$(pwd)
out=${OUT:?OUT must name the folder}
schematic=$(readlink -f "${SCHEMATIC:?SCHEMATIC must name the netlist}")
generator_hold=""
generator_nodeset=""
if grep -q '^XNS ' "$schematic"; then
    generator_hold="Sx xdut.x 0 hold 0 hold
Sp xdut.pg vdd hold 0 hold"
    generator_nodeset=".nodeset v(xdut.x)=0.42 v(xdut.xd)=0.42 v(xdut.pg)={vdd-0.6}"
fi
running_state=$root/benches/running_state.spice
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
cpu=${CPU_SECONDS:-3600}

deck() {
    local process=$1 temp=$2 vdd=$3 mode=$4 source initial="" analysis release stop
    case $mode in
        dead)
            # Switches hold the dead state at full supply for 50 us, then let go.
            # Initial conditions with uic gave non-physical starts at ss, 125 C, and
            # switches closed at time 0 gave one at sf, -40 C, 1.6 V, so they close
            # over the first microsecond, from the running state.
            source="Vdd vdd 0 dc $vdd"
            initial="Vhold hold 0 dc 0 pwl(0 0 1u 1 50u 1 50.1u 0)
Sa xdut.a vdd hold 0 hold
Sg xdut.g 0 hold 0 hold
Sn xdut.vcn 0 hold 0 hold
Su xdut.su 0 hold 0 hold
$generator_hold
.model hold sw vt=0.5 ron=1k roff=1e13"
            analysis="tran 0.2u 550u 0 0.05u
meas tran held_v find v(vref) at=49u"
            release=50
            stop=500 ;;
        ramp10u)
            source="Vdd vdd 0 dc $vdd pwl(0 0 10u $vdd)"
            analysis="tran 0.2u 500u 0 0.05u"
            release=0
            stop=500 ;;
        ramp10m)
            source="Vdd vdd 0 dc $vdd pwl(0 0 10m $vdd)"
            analysis="tran 5u 12m 0 2u"
            release=0
            stop=12000 ;;
    esac
    cat <<DECK
* vtref start-up, $process, $temp C, $vdd V, $mode
.lib $library $process
.include $schematic
.temp $temp
.options method=gear
$source
Vt0 trim0 0 {$vdd*(floor(vtref_nominal_code/1) - 2*floor(vtref_nominal_code/2))}
Vt1 trim1 0 {$vdd*(floor(vtref_nominal_code/2) - 2*floor(vtref_nominal_code/4))}
Vt2 trim2 0 {$vdd*(floor(vtref_nominal_code/4) - 2*floor(vtref_nominal_code/8))}
Vt3 trim3 0 {$vdd*(floor(vtref_nominal_code/8) - 2*floor(vtref_nominal_code/16))}
Vt4 trim4 0 {$vdd*(floor(vtref_nominal_code/16) - 2*floor(vtref_nominal_code/32))}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref
Cload vref 0 1p
.param vdd=$vdd
.include $running_state
$generator_nodeset
.csparam r1_units={vtref_r1_units}
.csparam r2_units={vtref_r2_units}
$initial
.control
op
let ladder = (v(xdut.t31) - v(xdut.n3)) * r1_units / (r2_units * v(xdut.src2))
if v(xdut.src2) < 0.03 | abs(ladder - 1) > 0.2 | v(vref) > v(vdd)
  echo "error: the operating point is not the running reference"
  quit 1
end
set final_value = "\$&v(vref)"
option reltol=1e-4
$analysis
* R1's top may dip below ground while the switches pull g down, through N2's
* gate capacitance, so it is judged from the release on
let before = time lt ${release}e-6
let src2_min = vecmin(v(xdut.src2) + before)
echo "src2_min_v = \$&src2_min"
let final = \$final_value
let outside = abs(v(vref) - final) gt 0.01*final
let t_start = vecmax(outside*time)*1e6 - $release
let last = length(time) - 1
let end_value = v(vref)[last]
let string_low = 10
let string_high = -10
let k = 0
while k < 32
  let tap = v(xdut.t{\$&k})[last]
  if tap < string_low
    let string_low = tap
  end
  if tap > string_high
    let string_high = tap
  end
  let k = k + 1
end
echo "string_low_v = \$&string_low"
echo "string_high_v = \$&string_high"
echo "case = $process $temp $vdd $mode"
echo "final_v = \$&final"
echo "end_v = \$&end_value"
echo "t_start_us = \$&t_start"
echo "stop_us = $stop"
.endc
.end
DECK
}

# ONE FOLDER A RUN
rm -rf "$out"
mkdir -p "$out"
for process in tt ss ff sf fs; do
    for temp in -40 125; do
        for vdd in 1.2 1.6; do
            for mode in dead ramp10u ramp10m; do
                name=${process}_${temp}_${vdd}_${mode}
                mkdir "$out/$name"
                deck $process $temp $vdd $mode > "$out/$name/deck.sp"
                printf 'set num_threads=1\n' > "$out/$name/.spiceinit"
            done
        done
    done
done

# One ngspice thread a run and a limit in CPU seconds, JOBS runs at a time
cd "$out"
ls -d ${CASES:-*} | xargs -P "${JOBS:-2}" -I{} sh -c \
    "cd {} && ulimit -t $cpu && OMP_NUM_THREADS=1 ngspice -b deck.sp > deck.out 2>&1 || true"

printf '%-26s %10s %10s %10s %12s %s\n' case held_v final_v end_v t_start_us verdict
status=0
for name in $(ls -d ${CASES:-*}); do
    log=$name/deck.out
    held=$(awk '$1=="held_v"{print $3}' "$log")
    final=$(awk '$1=="final_v"{print $3}' "$log")
    end=$(awk '$1=="end_v"{print $3}' "$log")
    start=$(awk '$1=="t_start_us"{print $3}' "$log")
    stop=$(awk '$1=="stop_us"{print $3}' "$log")
    floor=$(awk '$1=="src2_min_v"{print $3}' "$log")
    low=$(awk '$1=="string_low_v"{print $3}' "$log")
    high=$(awk '$1=="string_high_v"{print $3}' "$log")
    supply=$(echo "$name" | cut -d_ -f3)

    # A dead start counts only if the hold really kept the output down. R1's top
    # far below ground, or a tap outside the supply at the end, is the kit
    # resistor's voltage coefficient turned negative inside the string, which
    # silicon cannot reach.
    verdict=$(awk -v h="$held" -v f="$final" -v e="$end" -v t="$start" -v s="$stop" -v m="$floor" -v n="$name" \
        -v lo="$low" -v hi="$high" -v v="$supply" 'BEGIN {
        if (f == "" || e == "" || t == "" || m == "" || lo == "" || hi == "" || (n ~ /_dead$/ && h == "")) { print "no result"; exit }
        if (m < -0.1 || lo < -0.05 || hi > v + 0.05) { print "non-physical"; exit }
        if (n ~ /_dead$/ && h > 0.5 * f) { print "not held dead"; exit }
        d = (e - f) / f; if (d < 0) d = -d
        if (d > 0.01 || t >= s) print "not settled"; else print "settled" }')
    [ "$verdict" = settled ] || status=1
    printf '%-26s %10s %10s %10s %12s %s\n' "$name" "${held:--}" "$final" "$end" "$start" "$verdict"
done
exit $status
