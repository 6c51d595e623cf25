#!/bin/bash
# Datasheet plot runs

set -u
cd "$(dirname "$0")/.."

CONFIG=doc/plots/plots.toml
OUT=${PLOT_OUT:-build/plots}
JOBS=${PLOT_JOBS:-2}
COMMIT=$(git describe --always --dirty --abbrev=7)
mkdir -p "$OUT"

# run one set of benches into OUT/NAME and stamp it with the commit
status=0
run() {
  local name=$1
  shift
  local started=$SECONDS
  echo "plot runs: $name ($*)"
  if signoff sim "$CONFIG" "$@" --samples 0 -j "$JOBS" --out "$OUT/$name" > "$OUT/$name.log" 2>&1; then
    echo "$COMMIT" > "$OUT/$name/commit.txt"
    echo "plot runs: $name done in $((SECONDS - started)) s"
  else
    echo "plot runs: $name failed after $((SECONDS - started)) s, see $OUT/$name.log"
    status=1
  fi
}

run rf_sweep rf_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
run harmonics harmonics --corner tt,ss_hot --at pin_dbm=0,2,4,6,8,10,12
run switching switching --corner tt,ss_hot
run pump pump --corner tt,ss_cold,ff_hot
run rail rail_trace --corner tt,ss_hot,ff_cold

exit $status
