#!/usr/bin/env bash
# usage: [SEED=n] benches/run_deck.sh DECK RUNDIR [tt|slow|fast] [TEMP]
# Runs one bench deck outside signoff, at one of the locked corners, in its own folder and on one thread.
# SEED draws one mismatch sample with the kit's mismatch models.
set -euo pipefail
deck=$(readlink -f "$1")
mkdir -p "$2"
run=$(readlink -f "$2")
corner=${3:-tt}
case $corner in
  tt)   process=tt; passive=typ; vdd=1.5; temp=27 ;;
  slow) process=ss; passive=wcs; vdd=1.4; temp=-40 ;;
  fast) process=ff; passive=bcs; vdd=1.6; temp=125 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
temp=${4:-$temp}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "setcs sourcepath = ( \$sourcepath $models/models )"
  for file in "$models"/osdi/*.osdi; do echo "osdi $file"; done
} > "$run/.spiceinit"

# corner models after the title line, corner supply last
end=
[ -n "${SEED:-}" ] && end=_mismatch
{
  head -n 1 "$deck"
  echo ".lib cornerMOSlv.lib mos_$process$end"
  echo ".lib cornerMOShv.lib mos_$process$end"
  echo ".lib cornerHBT.lib hbt_$passive$end"
  echo ".lib cornerRES.lib res_$passive$end"
  echo ".lib cornerCAP.lib cap_$passive$end"
  echo ".lib cornerDIO.lib dio_$process"
  echo ".option seed=${SEED:-1}"
  echo ".temp $temp"
  tail -n +2 "$deck" | sed -E '/^\.end\s*$/Id' | sed -E "s#^(\.include\s+)([^/][^ ]*)#\1$(dirname "$deck")/\2#I"
  echo ".param vdd=$vdd"
  echo ".end"
} > "$run/deck.sp"
cd "$run"
SPICE_USERINIT_DIR=$run PDK=ihp-sg13g2 ngspice -b "$run/deck.sp"
