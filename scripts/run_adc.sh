#!/usr/bin/env bash
# the adc bench at tt with its progress; the results replace the last complete ones only when
# the run completes, and an interrupt ends every run that it started
set -u
config=$1
out=$2
python=$3

new="$out.new"
rm -rf "$new" "$new.log"
mkdir -p "$(dirname "$out")"

echo "adc bench at tt: start 0, and start 0 with planted capacitor errors, two ngspice runs side by side"

# its own session, so that every run under it can be found and ended; signoff starts each
# run in a process group of its own
setsid signoff sim "$config" adc --corner tt --samples 0 --at start=0 --out "$new" > "$new.log" 2>&1 &
runner=$!

follower=""
stop() {
  trap - INT TERM HUP
  [ -z "$follower" ] || kill "$follower" 2>/dev/null
  pkill -TERM -s "$runner" 2>/dev/null
  sleep 1
  pkill -KILL -s "$runner" 2>/dev/null
  wait "$runner" 2>/dev/null
  rm -rf "$new" "$new.log"
  echo "adc: interrupted; every run is ended and $out keeps the last complete results" >&2
  exit 130
}
trap stop INT TERM HUP

"$python" scripts/follow_adc.py "$new" --pid "$runner" &
follower=$!
wait "$runner"
status=$?
wait "$follower"

cat "$new.log"
# signoff sim exits 1 when a row is missed, which is still a complete run
if [ "$status" -le 1 ] && [ -f "$new/spec/table.md" ]; then
  rm -rf "$out" "$out.log"
  mv "$new" "$out"
  mv "$new.log" "$out.log"
  echo "table: $out/spec/table.md"
else
  echo "adc: the run did not complete; $out keeps the last complete results" >&2
fi
if [ "$status" -ne 0 ]; then
  echo "signoff sim exited $status: a row above is missed or has no figure"
fi
exit "$status"
