"""Supply current, PSRR at 1 kHz and generator headroom of a vtref netlist at the 30 points of the supply_current row."""
import argparse
import csv
import sys
import time
from pathlib import Path

import common

SUPPLIES = (1.2, 1.6)
TEMPERATURES = (-40, 27, 125)
PFET = "msky130_fd_pr__pfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_01v8_lvt"

DECK = """* vtref supply current and rejection at six points
.include header.spice
.include vtref.spice
.param vdd=1.4

* SUPPLY WITH ITS AC STIMULUS, AND THE NOMINAL TRIM CODE
Vdd vdd 0 dc {{vdd}} ac 1
Vt0 trim0 0 {{vdd*(floor(vtref_nominal_code/1) - 2*floor(vtref_nominal_code/2))}}
Vt1 trim1 0 {{vdd*(floor(vtref_nominal_code/2) - 2*floor(vtref_nominal_code/4))}}
Vt2 trim2 0 {{vdd*(floor(vtref_nominal_code/4) - 2*floor(vtref_nominal_code/8))}}
Vt3 trim3 0 {{vdd*(floor(vtref_nominal_code/8) - 2*floor(vtref_nominal_code/16))}}
Vt4 trim4 0 {{vdd*(floor(vtref_nominal_code/16) - 2*floor(vtref_nominal_code/32))}}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref
Cload vref 0 1p
.csparam r1_units={{vtref_r1_units}}
.csparam r2_units={{vtref_r2_units}}
.include {running_state}
{nodeset}

.control
foreach supply {supplies}
  alterparam vdd=$supply
  foreach temperature {temperatures}
    reset
    option temp=$temperature
    op
    let ladder = (v(xdut.t31) - v(xdut.n3)) * r1_units / (r2_units * v(xdut.src2))
    if v(xdut.src2) < 0.02 | abs(ladder - 1) > 0.2 | v(vref) > v(vdd)
      echo "point {{$supply}}_{{$temperature}} is not the running reference"
    else
      let vt4 = 4*8.617333e-5*($temperature + 273.15)
      let idd = -i(vdd)*1e6
      let i3 = 4*@m.xdut.xp6_1.{pfet}[id]*1e6
      let p6_margin = (v(xdut.s3) - v(xdut.t31) - vt4)*1000
      echo "idd_{{$supply}}_{{$temperature}} = $&idd"
      echo "vref_{{$supply}}_{{$temperature}} = $&v(vref)"
      echo "i3_{{$supply}}_{{$temperature}} = $&i3"
      echo "p6margin_{{$supply}}_{{$temperature}} = $&p6_margin"
      let n1_margin = (v(xdut.n1d) - vt4)*1000
      let n2_margin = (v(xdut.n2d) - v(xdut.src2) - vt4)*1000
      let n4_margin = (v(xdut.a) - v(xdut.n2d) - vt4)*1000
      let n4a_margin = (v(xdut.g) - v(xdut.n1d) - vt4)*1000
      let n5_margin = (v(xdut.vcn) - v(xdut.rn0) - vt4)*1000
      let p8_margin = (v(xdut.s7) - v(xdut.vcn) - vt4)*1000
      echo "n1margin_{{$supply}}_{{$temperature}} = $&n1_margin"
      echo "n2margin_{{$supply}}_{{$temperature}} = $&n2_margin"
      echo "n4margin_{{$supply}}_{{$temperature}} = $&n4_margin"
      echo "n4amargin_{{$supply}}_{{$temperature}} = $&n4a_margin"
      echo "n5margin_{{$supply}}_{{$temperature}} = $&n5_margin"
      echo "p8margin_{{$supply}}_{{$temperature}} = $&p8_margin"
{generator}
      ac dec 10 10 100k
      meas ac gain_1k find vdb(vref) at=1k
      let psrr = -gain_1k
      echo "psrr_{{$supply}}_{{$temperature}} = $&psrr"
    end
  end
end
.endc
.end
"""

GENERATOR = """      let ix = {copies}*@m.xdut.xpk2_1.{pfet}[id]*1e6
      let ns_margin = (v(xdut.xd) - vt4)*1000
      let ps_margin = (v(xdut.pss) - v(xdut.xd) - vt4)*1000
      let px_margin = (v(xdut.pxs) - v(xdut.x) - vt4)*1000
      let pk_margin = (v(xdut.pks) - v(xdut.n3) - vt4)*1000
      let pk1_margin = (v(vdd) - v(xdut.pks) - vt4)*1000
      echo "ix_{{$supply}}_{{$temperature}} = $&ix"
      echo "nsmargin_{{$supply}}_{{$temperature}} = $&ns_margin"
      echo "psmargin_{{$supply}}_{{$temperature}} = $&ps_margin"
      echo "pxmargin_{{$supply}}_{{$temperature}} = $&px_margin"
      echo "pkmargin_{{$supply}}_{{$temperature}} = $&pk_margin"
      echo "pk1margin_{{$supply}}_{{$temperature}} = $&pk1_margin"
      echo "x_{{$supply}}_{{$temperature}} = $&v(xdut.x)"
"""

FIGURES = ("idd", "vref", "i3", "p6margin", "psrr", "n1margin", "n2margin", "n4margin", "n4amargin", "n5margin", "p8margin", "ix", "nsmargin", "psmargin", "pxmargin", "pkmargin", "pk1margin", "x")


def run_one(job):
    corner, column, text, out, reparse = job
    folder = out / f"{corner.name}_{column}"
    if reparse:
        return corner.name, column, 0, common.values((folder / "deck.out").read_text()), 0
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vtref.spice").write_text(common.column_netlist(text, corner, column, folder))
    (folder / "header.spice").write_text(common.header(corner) + "\n")
    generator = ""
    if common.corrected(text):
        copies = sum(1 for line in text.splitlines() if line.startswith("XPK2_"))
        generator = GENERATOR.format(copies=copies, pfet=PFET)
    deck = DECK.format(running_state=common.RUNNING_STATE, nodeset=common.GENERATOR_NODESET if generator else "",
                       supplies=" ".join(f"{value:g}" for value in SUPPLIES),
                       temperatures=" ".join(f"{value:g}" for value in TEMPERATURES), pfet=PFET, generator=generator)
    (folder / "deck.sp").write_text(deck)
    returncode, output, seconds = common.run_ngspice(folder)
    return corner.name, column, returncode, common.values(output), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="points.py")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("name")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--columns", nargs="*", default=list(common.COLUMNS))
    parser.add_argument("--reparse", action="store_true", help="read the outputs of an earlier run")
    arguments = parser.parse_args(argv)

    text = arguments.netlist.read_text()
    out = common.OUT / arguments.name / "points"
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    jobs = [(corner, column, text, out, arguments.reparse) for column in arguments.columns for corner in common.corner_list(arguments.corners)]
    results = common.parallel(run_one, jobs)

    status = 0
    with open(out / "points.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "column", "vdd", "temp", *FIGURES])
        for name, column, returncode, found, seconds in results:
            for supply in SUPPLIES:
                for temperature in TEMPERATURES:
                    row = [found.get(f"{figure}_{supply:g}_{temperature:g}", "") for figure in FIGURES]
                    if row[0] == "" or row[4] == "":
                        status = 1
                        print(f"{name} {column} {supply:g} V {temperature:g} C: no result, see {out / f'{name}_{column}' / 'deck.out'}")
                    writer.writerow([name, column, f"{supply:g}", f"{temperature:g}", *row])
            print(f"{name} {column}: {seconds:.0f} s, returncode {returncode}")
    print(f"wall time {time.monotonic() - started:.0f} s, {out / 'points.csv'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
