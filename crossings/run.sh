#!/bin/sh
set -u

CONFIG=crossings/crossings.toml
BENCHES="ota_op ota_ac stability bias_op clkgen tgate nswitch"
CORNERS="ss_cold_typ ff_hot_low ss_hot_low ss_cold_bcs ff_hot_wcs"
OUT=build/crossings

mkdir -p $OUT
rm -f $OUT/*.log $OUT/*.figures $OUT/failed
git describe --always --dirty > $OUT/commit
date -u +%Y-%m-%d > $OUT/date

# ONE RUN AT A TIME
# A run that misses a row or stops is listed, and the others still run.
for corner in $CORNERS; do
  for bench in $BENCHES; do
    echo "== $bench at $corner"
    if ! signoff sim $CONFIG $bench --corner $corner > $OUT/$bench.$corner.log 2>&1; then
      echo "$bench $corner" >> $OUT/failed
    fi
    # signoff sim shortens long lists of figures, so the figures come from the run's own log.
    grep -E "^[a-z_0-9]+ = " build/signoff/crossings.sim.$bench/spec/$bench/$corner/run.log \
      > $OUT/$bench.$corner.figures 2>/dev/null
    grep -E "^row " $OUT/$bench.$corner.log || tail -n 5 $OUT/$bench.$corner.log
  done
done

# VERDICT
if [ -s $OUT/failed ]; then
  echo "missed or stopped:"
  cat $OUT/failed
  exit 1
fi
