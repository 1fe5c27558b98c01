#!/bin/bash
# Detector and pump: static phase error from an open-loop zero-charge search
set -euo pipefail

deck="$SIGNOFF_DIR/pfd_pump.sp"
log="$SIGNOFF_DIR/pfd_pump.log"
{
    echo "* detector and pump at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    cat benches/pfd_pump.cir
    echo ".end"
} > "$deck"

cd "$SIGNOFF_DIR"
if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "ngspice failed on $deck, see $log" >&2
    exit 1
fi

# Any simulator error, or a figure that never appeared, voids the run
if grep -Eq 'Timestep too small|simulation\(s\) aborted|^Error' "$log"; then
    grep -E 'Timestep too small|simulation\(s\) aborted|^Error' "$log" | head -3 >&2
    exit 1
fi
grep -E '^static_error_ps = [0-9.eE+-]+$' "$log" || { echo "no static_error_ps in $log" >&2; exit 1; }
