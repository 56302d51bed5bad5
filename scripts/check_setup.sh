#!/usr/bin/env bash
# stops with one line naming the first tool or kit that is missing
set -u

# the stock OpenROAD flow splits its paths at spaces, so such a checkout cannot be signed off
root=$(cd "$(dirname "$0")/.." && pwd)
case "$root" in
  *[[:space:]]*)
    echo "setup: the checkout path '$root' holds whitespace, which the stock OpenROAD flow cannot take; clone into a path without it" >&2
    exit 2 ;;
esac

if [ -z "${PDK_ROOT:-}" ]; then
  echo "setup: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2
  exit 2
fi
models="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
if [ ! -f "$models" ]; then
  echo "setup: PDK_ROOT=$PDK_ROOT holds no sky130A kit ($models is missing)" >&2
  exit 2
fi

for tool in "$@"; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: missing tool: $tool is not on PATH" >&2
    exit 2
  fi
done
