#!/bin/sh
set -u

if [ $# -ne 2 ]; then
    echo "usage: $0 GENERATOR.tcl OUTPUT.gds" >&2
    exit 2
fi
generator=$1
gds=$2
base=${gds%.gds}
log=$base.magic.log
errors=$base.magic.err

fail() {
    rm -f "$gds"
    echo "$generator: $1" >&2
    if [ -s "$errors" ]; then
        echo "--- first lines of $errors" >&2
        head -n 20 "$errors" >&2
    fi
    exit 1
}

if [ -z "${PDK_ROOT:-}" ]; then
    echo "PDK_ROOT is not set" >&2
    exit 1
fi
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rcfile" ] || { echo "$rcfile is missing" >&2; exit 1; }
[ -f "$generator" ] || { echo "$generator is missing" >&2; exit 1; }

mkdir -p "$(dirname "$gds")"
rm -f "$gds" "$log" "$errors"

# RUN
# Magic exits 0 after an unknown layer, a Tcl error or a cell it cannot read,
# and still writes whatever it has. It prints all of those on stderr, and a
# clean generator prints nothing there, so any stderr line fails the build.
(ulimit -t 900 && GDS_OUT=$gds exec magic -dnull -noconsole -rcfile "$rcfile" "$generator") \
    < /dev/null > "$log" 2> "$errors"
status=$?

if [ $status -ne 0 ]; then
    fail "magic exited with status $status (log in $log)"
fi
if [ -s "$errors" ]; then
    fail "magic wrote on stderr (kept in $errors)"
fi
if [ ! -s "$gds" ]; then
    fail "$gds was not written (log in $log)"
fi
