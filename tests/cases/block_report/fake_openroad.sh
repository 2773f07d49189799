#!/bin/sh
# Stands in for openroad: prints the case output of the corner in STA_CORNER from FAKE_STA_CASES.
cat "$FAKE_STA_CASES/sta_$STA_CORNER.out"
if [ -n "$FAKE_STA_ERROR" ]; then
  echo "$FAKE_STA_ERROR" >&2
fi
exit "${FAKE_STA_STATUS:-0}"
