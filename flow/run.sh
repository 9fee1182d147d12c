#!/bin/sh
# Pointer logic through the stock flow
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# Yosys's ABC hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
case "$TERM" in ""|dumb) export TERM=xterm ;; esac

# run to the routed and finished design
echo "flow: rtl/dwa.sv to $work"
HOMAD_ROOT=$root make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
