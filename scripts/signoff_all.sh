#!/usr/bin/env bash
# signoff run on every configuration given, with the wall and CPU time of each
set -u
status=0
TIMEFORMAT="%R %U %S"
times_file=$(mktemp)
for config in "$@"; do
  echo "signoff run $config"
  { time signoff run "$config" 2>&1; } 2> "$times_file" || status=1
  tail -1 "$times_file" | awk -v config="$config" \
    '{ printf "time of %s: wall %.0f s, cpu %.0f s (user %.0f s, system %.0f s)\n", config, $1, $2 + $3, $2, $3 }'
done
rm -f "$times_file"
exit $status
