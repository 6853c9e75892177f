#!/bin/sh
# Runs one periphery block bench (benches/blk_*.sp) at one corner with plain ngspice, outside
# signoff: writes the header signoff would supply (kit models, .temp, vdd, kit standard cells and
# the project's leaf cells) in front of the deck. Usage: benches/blk_run.sh DECK CORNER
# CORNER is one of the specification's: tt ss_cold ff_hot fs_cold sf_hot.
set -eu
deck=$1; corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
case $corner in
  tt)      proc=tt; vdd=1.8;  temp=27 ;;
  ss_cold) proc=ss; vdd=1.62; temp=0 ;;
  ff_hot)  proc=ff; vdd=1.98; temp=70 ;;
  fs_cold) proc=fs; vdd=1.62; temp=0 ;;
  sf_hot)  proc=sf; vdd=1.62; temp=70 ;;
  *) echo "unknown corner: $corner" >&2; exit 2 ;;
esac
pdk=${PDK_ROOT:?PDK_ROOT not set}/sky130A
out=$root/build/blk/$(basename "$deck" .sp)_$corner
mkdir -p "$out"
{
  head -1 "$root/$deck"
  echo ".lib $pdk/libs.tech/combined/sky130.lib.spice $proc"
  echo ".include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  for c in sl_driver wr_driver wl_driver ctrl_buf ml_sa tcam_cell; do
    echo ".include $root/cells/$c.spice"
  done
  tail -n +2 "$root/$deck"
} > "$out/deck.sp"
cd "$out" && ngspice -b deck.sp > log.txt 2>&1 || { tail -20 log.txt >&2; exit 1; }
grep -E '^[A-Za-z_0-9]+ = ' log.txt || { echo "no figures in $out/log.txt" >&2; exit 1; }
