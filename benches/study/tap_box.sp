* vtref tap study: box of every trim code over temperature and supply
* Run from the project root on a copy with the section filled in, for example
*   sed "s/CORNER/tt/" benches/study/tap_box.sp > build/study/tap_box_tt.sp
*   ngspice -b build/study/tap_box_tt.sp
* The mux carries no DC current, so code k gives v(t k) and one sweep serves all
* 32 codes. Temperature is swept in 1 C steps as a DC sweep, which carries each
* solution to the next point and so stays on the running state.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include netlist/schematic/vtref.spice
.param vdd=1.4
Vdd vdd 0 {vdd}
Vt0 trim0 0 {vdd}
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref
.nodeset v(xdut.a)={vdd-0.75} v(xdut.g)=0.42 v(xdut.vcn)=0.7 v(xdut.su)=0 v(xdut.n2d)=0.2 v(xdut.src2)=0.06

.control
let high = vector(32)*0 - 10
let low = vector(32)*0 + 10
let typical = vector(32)
foreach supply 1.2 1.4 1.6
  alterparam vdd=$supply
  reset
  dc temp -40 125 1

  * every sweep point must be the running reference with an ordered string
  if vecmin(v(xdut.src2)) < 0.03
    echo "error: the reference is not running somewhere at $supply V"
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
      let typical[k] = tap[67]
    end
    let k = k + 1
  end
end

let box = (high - low) / typical * 100
let best = 0
let k = 1
while k < 32
  if box[k] < box[best]
    let best = k
  end
  let k = k + 1
end
let best_box = box[best]
let best_typical = typical[best]
echo "best_code = $&best"
echo "box_pct = $&best_box"
echo "vref_typ_v = $&best_typical"
print box
.endc
.end
