#!/bin/bash
# Power-up of the regulator on mismatch samples

set -u
cd "$(dirname "$0")/.."

CONFIG=${POWERUP_CONFIG:-signoff/semita_switch.toml}
OUT=${POWERUP_OUT:-build/powerup}
RECORD=${POWERUP_RECORD:-doc/powerup_record.csv}
JOBS=${POWERUP_JOBS:-2}
CORNER=ff_cold
COMMIT=$(git describe --always --dirty --abbrev=7)

# run the regulator bench on 20 fixed-seed samples, two at a time
echo "power-up samples: regulator bench at $CORNER, 20 mismatch samples, $JOBS at a time"
status=0
if ! signoff sim "$CONFIG" regulator --corner "$CORNER" --samples 20 -j "$JOBS" --out "$OUT" > "$OUT.log" 2>&1; then
  echo "power-up samples: signoff sim reported failures, see $OUT.log"
  status=1
fi

# record every run, failures too
python3 scripts/powerup_record.py "$OUT" "$RECORD" "$CONFIG" "$COMMIT" "$CORNER" || status=1
exit $status
