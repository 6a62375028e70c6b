"""Loop stability of a vtref netlist: AC loop gain of the core and of the correction loop at 30 points, and a transient kick at each corner."""
import argparse
import csv
import re
import sys
import time
from pathlib import Path

import common

SUPPLIES = (1.2, 1.6)
TEMPERATURES = (-40, 27, 125)

TRIM = """Vt0 trim0 0 {vdd*(floor(vtref_nominal_code/1) - 2*floor(vtref_nominal_code/2))}
Vt1 trim1 0 {vdd*(floor(vtref_nominal_code/2) - 2*floor(vtref_nominal_code/4))}
Vt2 trim2 0 {vdd*(floor(vtref_nominal_code/4) - 2*floor(vtref_nominal_code/8))}
Vt3 trim3 0 {vdd*(floor(vtref_nominal_code/8) - 2*floor(vtref_nominal_code/16))}
Vt4 trim4 0 {vdd*(floor(vtref_nominal_code/16) - 2*floor(vtref_nominal_code/32))}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref
Cload vref 0 1p"""


# LOOP BREAKS
# Each loop is opened at a gate, where the break loads nothing: an inductor of 1 GH
# closes it at DC and a capacitor of 1 GF carries the test signal to the far side.
def broken(text):
    # core: the gates of N2 on their own node gb
    text = text.replace(".subckt vtref_pair g n1d n2d src2 vss", ".subckt vtref_pair g n1d n2d src2 vss gb")
    text = re.sub(r"^(XN2_\d+ n2d) g (src2 vss)", r"\1 gb \2", text, flags=re.MULTILINE)
    text = text.replace("Xpair g n1d n2d src2 vss vtref_pair", "Xpair g n1d n2d src2 vss gb vtref_pair")
    extra = ["* LOOP BREAKS", "Lbreak_core g gb 1G", "Cbreak_core gb inject_core 1G",
             "Vinject_core inject_core 0 dc 0 ac {core_ac}"]
    if common.corrected(text):
        text = text.replace("XNS xd x vss vss", "XNS xd xg vss vss")
        extra += ["Lbreak_x x xg 1G", "Cbreak_x xg inject_x 1G", "Vinject_x inject_x 0 dc 0 ac {correction_ac}"]
    end = text.find(".ends vtref\n")
    return text[:end] + "\n".join(extra) + "\n" + text[end:]


AC_DECK = """* vtref loop gains at six points
.include header.spice
.include vtref.spice
.param vdd=1.4 core_ac=1 correction_ac=0
Vdd vdd 0 dc {{vdd}}
{trim}
.include {running_state}
{nodeset}

.control
foreach supply {supplies}
  alterparam vdd=$supply
  foreach temperature {temperatures}
    alterparam core_ac=1
    alterparam correction_ac=0
    reset
    option temp=$temperature
    op
    if v(xdut.src2) < 0.02 | v(vref) > v(vdd)
      echo "point {{$supply}}_{{$temperature}} is not the running reference"
    else
      ac dec 20 1 1G
      * Positive feedback: the core loop is stable while its gain stays below 1
      let core = v(xdut.g)/v(xdut.gb)
      let core_mag = mag(core)
      let core_peak = vecmax(core_mag)
      let core_dc = real(core[0])
      echo "corepeak_{{$supply}}_{{$temperature}} = $&core_peak"
      echo "coredc_{{$supply}}_{{$temperature}} = $&core_dc"
{correction}
    end
  end
end
.endc
.end
"""

CORRECTION_AC = """      alterparam core_ac=0
      alterparam correction_ac=1
      reset
      option temp=$temperature
      op
      ac dec 20 1 1G
      * Negative feedback: loop gain T = -v(x)/v(xg), phase margin 180 + phase of T at unity
      let gain = -v(xdut.x)/v(xdut.xg)
      let gain_db = db(gain)
      let gain_phase = 180/pi*cph(gain)
      let low_db = gain_db[0]
      meas ac unity when gain_db=0 fall=1
      meas ac phase_at find gain_phase at=unity
      let margin = 180 + phase_at
      meas ac gain_margin_frequency when gain_phase=-180 fall=1
      echo "loopdc_{{$supply}}_{{$temperature}} = $&low_db"
      echo "unity_{{$supply}}_{{$temperature}} = $&unity"
      echo "pm_{{$supply}}_{{$temperature}} = $&margin"
"""

KICK_DECK = """* vtref kicked by current pulses into node a and, when present, the top of Rx
.include header.spice
.include vtref.spice
.param vdd={vdd:g} core_ac=0 correction_ac=0
.temp {temp:g}
Vdd vdd 0 dc {{vdd}}
{trim}
.include {running_state}
{nodeset}
Ikick_a xdut.a 0 dc 0 pulse(0 20n 20u 10n 10n 1u)
{kick_x}

.control
op
if v(xdut.src2) < 0.02 | v(vref) > v(vdd)
  echo "error: not the running reference"
  quit 1
end
set settled = "$&v(vref)"
tran 20n 300u 0 50n
let end_value = v(vref)[length(v(vref)) - 1]
let error_end = (end_value - $settled)*1000
echo "error_end_mv = $&error_end"
* Peak-to-peak swing in windows of 25 us after each kick: a stable loop decays
foreach start 20 45 70 100 125 150 175 200 225 250 275
  let window_start = $start*1e-6
  let window_stop = window_start + 25e-6
  meas tran high max v(vref) from=$&window_start to=$&window_stop
  meas tran low min v(vref) from=$&window_start to=$&window_stop
  let swing = (high - low)*1000
  echo "vrefswing_$start = $&swing"
{kick_x_meas}
end
.endc
.end
"""

KICK_X = "Ikick_x 0 xdut.x dc 0 pulse(0 50n 100u 10n 10n 1u)"
KICK_X_MEAS = """  meas tran x_high max v(xdut.x) from=$&window_start to=$&window_stop
  meas tran x_low min v(xdut.x) from=$&window_start to=$&window_stop
  let x_swing = (x_high - x_low)*1000
  echo "xswing_$start = $&x_swing"
"""


def prepare(folder, corner, column, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vtref.spice").write_text(broken(common.column_netlist(text, corner, column, folder)))
    (folder / "header.spice").write_text(common.header(corner) + "\n")


def ac_run(job):
    corner, column, text, out = job
    folder = out / f"ac_{corner.name}_{column}"
    prepare(folder, corner, column, text)
    corrected = common.corrected(text)
    deck = AC_DECK.format(trim=TRIM, running_state=common.RUNNING_STATE,
                          nodeset=common.GENERATOR_NODESET if corrected else "",
                          supplies=" ".join(f"{value:g}" for value in SUPPLIES),
                          temperatures=" ".join(f"{value:g}" for value in TEMPERATURES),
                          correction=CORRECTION_AC if corrected else "")
    (folder / "deck.sp").write_text(deck)
    returncode, output, seconds = common.run_ngspice(folder)
    return "ac", corner.name, column, returncode, common.values(output), seconds


def kick_run(job):
    corner, column, text, out = job
    folder = out / f"kick_{corner.name}_{column}"
    prepare(folder, corner, column, text)
    corrected = common.corrected(text)
    deck = KICK_DECK.format(trim=TRIM, running_state=common.RUNNING_STATE, vdd=corner.vdd, temp=corner.temp,
                            nodeset=common.GENERATOR_NODESET if corrected else "",
                            kick_x=KICK_X if corrected else "", kick_x_meas=KICK_X_MEAS if corrected else "")
    (folder / "deck.sp").write_text(deck)
    returncode, output, seconds = common.run_ngspice(folder)
    return "kick", corner.name, column, returncode, common.values(output), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("name")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--columns", nargs="*", default=["simulated"])
    parser.add_argument("--no-kick", action="store_true")
    parser.add_argument("--no-ac", action="store_true")
    arguments = parser.parse_args(argv)

    text = arguments.netlist.read_text()
    out = common.OUT / arguments.name / "loop"
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    jobs = [(corner, column, text, out) for column in arguments.columns for corner in common.corner_list(arguments.corners)]
    runs = ([] if arguments.no_ac else [(ac_run, job) for job in jobs]) + ([] if arguments.no_kick else [(kick_run, job) for job in jobs])
    results = common.parallel(lambda run: run[0](run[1]), runs)

    status = 0
    # A partial rerun keeps the rows of the other kind of run
    kept = []
    if (out / "loop.csv").is_file() and (arguments.no_ac or arguments.no_kick):
        dropped = "kick" if not arguments.no_kick else "ac"
        with open(out / "loop.csv", newline="") as stream:
            kept = [row for row in csv.reader(stream)][1:]
        kept = [row for row in kept if row[0] != dropped]
    with open(out / "loop.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["run", "corner", "column", "figure", "value"])
        writer.writerows(kept)
        for kind, name, column, returncode, found, seconds in results:
            if returncode != 0 or not found:
                status = 1
                print(f"{kind} {name} {column}: FAILED, see {out}")
            for figure, value in sorted(found.items()):
                writer.writerow([kind, name, column, figure, f"{value:.6g}"])
            print(f"{kind} {name} {column} ({seconds:.0f} s): " + " ".join(f"{key} {value:.4g}" for key, value in sorted(found.items())))
    print(f"wall time {time.monotonic() - started:.0f} s, {out / 'loop.csv'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
