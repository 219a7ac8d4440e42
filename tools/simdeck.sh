#!/usr/bin/env bash
# Design-time runner for one plain bench deck, outside signoff: writes the header that signoff
# would give a command bench at CORNER (models, temperature, supply, spreads, wire loads), the
# netlist of the named cells, a .spiceinit that loads the kit's BSIM-CMG OSDI, then runs ngspice.
# Usage: tools/simdeck.sh DECK CORNER RUNDIR CELL... [-- name=value ...]
# It fails when ngspice fails or its log shows an abort. Signoff's own runs never use it.
set -euo pipefail
deck=$1 corner=$2 run=$3; shift 3
cells=(); over=()
while [ $# -gt 0 ]; do
  if [ "$1" = "--" ]; then shift; over=("$@"); break; fi
  cells+=("$1"); shift
done
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$run"
case $corner in
  tt) proc=TT vdd=0.70 temp=25  rfac=1.0  cfac=1.0 ;;
  ss) proc=SS vdd=0.665 temp=125 rfac=1.15 cfac=1.10 ;;
  ff) proc=FF vdd=0.735 temp=-40 rfac=0.85 cfac=0.90 ;;
  *) echo "simdeck: unknown corner $corner" >&2; exit 2 ;;
esac
cwl=0.15e-15 cwx=1.0e-15
for kv in "${over[@]}"; do
  case ${kv%%=*} in vdd) vdd=${kv#*=};; temp) temp=${kv#*=};; rfac) rfac=${kv#*=};;
    cfac) cfac=${kv#*=};; cwl) cwl=${kv#*=};; cwx) cwx=${kv#*=};; *) echo "simdeck: unknown $kv" >&2; exit 2;; esac
done
{
  echo "* $corner"
  echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_${proc}.pm"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".param rfac=$rfac"
  echo ".param cfac=$cfac"
  echo ".param cwl=$cwl"
  echo ".param cwx=$cwx"
} > "$run/header.spice"
: > "$run/cells.spice"
for c in "${cells[@]}"; do cat "$root/spice/$c.sp" >> "$run/cells.spice"; echo >> "$run/cells.spice"; done
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$run/.spiceinit"
name=$(basename "$deck" .sp)
sed -e "s|\$SIGNOFF_HEADER|$run/header.spice|g" -e "s|\$SIGNOFF_NETLIST|$run/cells.spice|g" \
    -e "s|\$SIGNOFF_DIR|$run|g" -e "s|\$ROOT|$root|g" "$deck" > "$run/$name.run.sp"
cd "$run"
rc=0; ngspice -b "$name.run.sp" > "$name.log" 2>&1 || rc=$?
if [ $rc -ne 0 ] || grep -qiE "aborted|timestep too small|simulation interrupted|fatal|no such" "$name.log"; then
  echo "simdeck: ngspice failed on $deck at $corner (see $run/$name.log)" >&2
  grep -iE "error|abort|too small" "$name.log" | head -5 >&2
  exit 1
fi
grep -E "^[A-Za-z_][A-Za-z0-9_]* *= " "$name.log" || true
