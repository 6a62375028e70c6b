* vtref tap study: box of every trim code over temperature and supply
* Run through tap_box.sh, which fills in LIBRARY, SECTION, SCHEMATIC, RUNNING_STATE
* and STEP. The mux carries no DC current, so code k gives v(t k) and one sweep
* serves all 32 codes. Temperature is swept as a DC sweep, which carries each
* solution to the next point and so stays on the running state.
.lib LIBRARY SECTION
.include SCHEMATIC
.param vdd=1.4
Vdd vdd 0 {vdd}
Vt0 trim0 0 {vdd*(floor(vtref_nominal_code/1) - 2*floor(vtref_nominal_code/2))}
Vt1 trim1 0 {vdd*(floor(vtref_nominal_code/2) - 2*floor(vtref_nominal_code/4))}
Vt2 trim2 0 {vdd*(floor(vtref_nominal_code/4) - 2*floor(vtref_nominal_code/8))}
Vt3 trim3 0 {vdd*(floor(vtref_nominal_code/8) - 2*floor(vtref_nominal_code/16))}
Vt4 trim4 0 {vdd*(floor(vtref_nominal_code/16) - 2*floor(vtref_nominal_code/32))}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref
.include RUNNING_STATE
.csparam r1_units={vtref_r1_units}
.csparam r2_units={vtref_r2_units}

.control
let high = vector(32)*0 - 10
let low = vector(32)*0 + 10
let high_nominal = vector(32)*0 - 10
let low_nominal = vector(32)*0 + 10
let typical = vector(32)
foreach supply 1.2 1.4 1.6
  alterparam vdd=$supply

  * Both sweeps start at 27 C, where the node set holds. Started at -40 C, the
  * sweep at 1.6 V landed on the non-physical state at sf for several sizes.
  foreach direction 1 -1
    reset
    if $direction > 0
      dc temp 27 125 STEP
    else
      dc temp 27 -40 -STEP
    end

    * RUNNING STATE AT EVERY POINT
    * As in the dc bench: V(R1) up, R2 carrying R1's current and every tap below
    * vdd, or the sweep has found the dead or a non-physical state.
    let lowest = vecmin(v(xdut.src2))
    if lowest < 0.02
      echo "error: V(R1) falls to $&lowest V at $supply V, not the running reference"
      quit 1
    end
    let ladder = (v(xdut.t31) - v(xdut.n3)) * r1_units / (r2_units * v(xdut.src2))
    let ladder_low = vecmin(ladder)
    let ladder_high = vecmax(ladder)
    if vecmax(abs(ladder - 1)) > 0.2
      echo "error: R2 carries $&ladder_low to $&ladder_high times the current of R1 at $supply V, not the running reference"
      quit 1
    end
    if vecmax(v(xdut.t31)) > $supply
      echo "error: tap 31 rises above vdd at $supply V, not the running reference"
      quit 1
    end
    if vecmin(v(xdut.t0) - v(xdut.n3)) < 0
      echo "error: tap 0 below N3 somewhere at $supply V"
      quit 1
    end

    let k = 0
    while k < 32
      let tap = v(xdut.t{$&k})
      if k > 0
        let previous = k - 1
        let below = v(xdut.t{$&previous})
        if vecmin(tap - below) < 0
          echo "error: tap $&k below its neighbour somewhere at $supply V"
          quit 1
        end
      end
      if vecmax(tap) > high[k]
        let high[k] = vecmax(tap)
      end
      if vecmin(tap) < low[k]
        let low[k] = vecmin(tap)
      end
      if $supply = 1.4
        * the first point of either sweep is 27 C
        let typical[k] = tap[0]
        if vecmax(tap) > high_nominal[k]
          let high_nominal[k] = vecmax(tap)
        end
        if vecmin(tap) < low_nominal[k]
          let low_nominal[k] = vecmin(tap)
        end
      end
      let k = k + 1
    end
  end
end

* BEST CODE
let box = (high - low) / typical * 100
let box_nominal = (high_nominal - low_nominal) / typical * 100
let best = 0
let k = 1
while k < 32
  if box[k] < box[best]
    let best = k
  end
  let k = k + 1
end
let best_box = box[best]
let best_box_nominal = box_nominal[best]
let best_typical = typical[best]
echo "best_code = $&best"
echo "box_pct = $&best_box"
echo "box_temperature_pct = $&best_box_nominal"
echo "vref_typ_v = $&best_typical"
print box
.endc
.end
