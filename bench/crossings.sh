#!/usr/bin/env bash
# Crossing sweep
# Each block's shortest bench once at every process crossing, the corners of bench/dev.toml beyond the
# locked tt, ss and ff: sf and fs with res and cap low and high at both temperature ends (fs with res and cap
# high also at -40 C with the high rails), ss with res and cap low (also at -40 C with the high rails), ff
# with res and cap high (also at 125 C with the low rails), and ff at 125 C with the low rails. Each line of
# signoff's output goes to build/crossings/sweep.log. A bench that fails to run is logged and the sweep goes on
# (a case that does not start fails several benches); the sweep then exits non-zero, naming each failed call.
# JOBS (default 8) runs at a time.
set -euo pipefail
cd "$(dirname "$0")/.."
SIGNOFF=${SIGNOFF:-signoff}
out=build/crossings
mkdir -p "$out"
log=$out/sweep.log
: > "$log"

# corner  temperatures  rails (vdd,vbat: the corner's own when empty)
cases=(
  "sf_lo -40,125 "
  "sf_hi -40,125 "
  "fs_lo -40,125 "
  "fs_hi -40,125 "
  "fs_hi -40 1.98,4.1"
  "ss_lo -40,125 "
  "ss_lo -40 1.98,4.1"
  "ff_hi -40,125 "
  "ff_hi 125 1.62,3.0"
  "ff 125 1.62,3.0"
)

failed=()
run() {
  echo "== signoff sim bench/dev.toml $*" | tee -a "$log"
  if ! "$SIGNOFF" sim bench/dev.toml "$@" -j "${JOBS:-8}" 2>&1 | tee -a "$log"; then
    echo "crossings: failed to run: signoff sim bench/dev.toml $*" | tee -a "$log"
    failed+=("$*")
  fi
}

for c in "${cases[@]}"; do
  read -r corner temps rails <<<"$c"
  at=(--at "temp=$temps")
  if [ -n "${rails:-}" ]; then
    at+=(--at "vdd=${rails%,*}" --at "vbat=${rails#*,}")
  fi
  # the VDD-only blocks (capdac, phase) take no vbat
  at_vdd=("${at[@]}")
  if [ -n "${rails:-}" ]; then
    at_vdd=(--at "temp=$temps" --at "vdd=${rails%,*}")
  fi
  # whole macro: the bracket's two codes, and the shortest wake-up pulse at code 0
  run osc --corner "$corner" --at code=2,61 "${at[@]}"
  run wake --corner "$corner" --at code=0 "${at[@]}"
  # blocks: bias start-up and VREF, comparator delay, capacitor array, phase logic, power-down current
  run startup --corner "$corner" "${at[@]}"
  run comp --corner "$corner" "${at[@]}"
  run capdac --corner "$corner" "${at_vdd[@]}"
  run phase --corner "$corner" "${at_vdd[@]}"
  run pd --corner "$corner" "${at[@]}"
done
echo "crossings: sweep done, $(grep -c '^== ' "$log") bench calls, ${#failed[@]} failed to run; log in $log"
[ ${#failed[@]} -eq 0 ]
