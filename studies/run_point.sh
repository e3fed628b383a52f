#!/bin/sh
# -----------------------------------------------------------------------------
# run_point.sh  one bench deck on one netlist at one corner point
# -----------------------------------------------------------------------------
# usage: run_point.sh DECK CELLS POINT DIR   (POINT e.g. fs_-40_2.2)
# Writes DIR/header.spice with the kit's corner sections of POINT's signoff corner (the sections of
# signoff/*.limits.toml) and the stub model, DIR/.spiceinit with the kit's OSDI models, and runs the deck through
# the project's runner, sg13pa.measure.two_pass, as signoff's command benches do. Its figures go to
# DIR/figures.txt and its errors to DIR/runner.err; the runner's exit code is this script's.
set -e
[ $# -eq 4 ] || { echo "usage: run_point.sh DECK CELLS POINT DIR" >&2; exit 2; }
deck=$(realpath "$1") cells=$(realpath "$2") point=$3 dir=$4
top=$(realpath "$(dirname "$0")/..")
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice
[ -f "$cells" ] || { echo "error: no netlist $cells" >&2; exit 1; }
[ -f "$deck" ] || { echo "error: no deck $1" >&2; exit 1; }

# process_temp_vdd
process=${point%%_*}
rest=${point#*_}
temp=${rest%_*}
vdd=${rest#*_}
case $process in
  tt) res=typ cap=typ hbt=typ ;;
  ss) res=wcs cap=wcs hbt=wcs ;;
  ff) res=bcs cap=bcs hbt=bcs ;;
  sf) res=bcs cap=bcs hbt=wcs ;;
  fs) res=wcs cap=wcs hbt=bcs ;;
  *) echo "error: point $point: process $process is not tt, ss, ff, sf or fs" >&2; exit 1 ;;
esac
case $temp$vdd in
  *[!0-9.-]*|"") echo "error: point $point: temperature or supply not a number" >&2; exit 1 ;;
esac

rm -rf "$dir" && mkdir -p "$dir"
dir=$(realpath "$dir")
cat > "$dir/header.spice" <<END
* $point: $process temp=$temp vdd=$vdd
.lib $kit/models/cornerMOSlv.lib mos_$process
.lib $kit/models/cornerRES.lib res_$res
.lib $kit/models/cornerCAP.lib cap_$cap
.lib $kit/models/cornerHBT.lib hbt_$hbt
.include $top/models/tm_stub.lib
.option seed=1
.temp $temp
.param vdd=$vdd
END
cat > "$dir/.spiceinit" <<END
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $kit/osdi/mosvar.osdi
osdi $kit/osdi/psp103.osdi
osdi $kit/osdi/psp103_nqs.osdi
osdi $kit/osdi/r3_cmc.osdi
END

cd "$top"
SIGNOFF_HEADER="$dir/header.spice" SIGNOFF_NETLIST="$cells" SIGNOFF_DIR="$dir" \
SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_PROCESS=$process OMP_NUM_THREADS=1 PYTHONPATH=src \
  .venv/bin/python -m sg13pa.measure.two_pass "$deck" > "$dir/figures.txt" \
  2> "$dir/runner.err" || { cat "$dir/runner.err" >&2; exit 1; }
