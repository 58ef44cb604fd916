#!/usr/bin/env bash
# Controller benches in Icarus: "bench" prints failures = N, "reset" prints unknown_outputs = N
set -u
case "${1:-}" in
    bench) top=daesense_ctrl_tb; figure=failures; sources="tb/frontend_model.sv tb/daesense_ctrl_tb.sv"
           report='^(MISS|checks)' ;;
    reset) top=daesense_ctrl_reset_tb; figure=unknown_outputs; sources="tb/daesense_ctrl_reset_tb.sv"
           report='^(UNKNOWN|samples)' ;;
    *) echo "usage: $0 bench|reset" >&2; exit 2 ;;
esac
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$root"

python3 scripts/frontend_params.py "$work/frontend_params.svh" || exit 1

# shellcheck disable=SC2086
iverilog -g2012 -Wall -Wno-timescale -I "$work" -o "$work/$top.vvp" \
    rtl/daesense_reset_sync.sv rtl/daesense_ctrl.sv $sources || exit 1

vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1
status=$?
grep -E "$report" "$work/$top.log" >&2
line=$(grep -E "^$figure = [0-9]+\$" "$work/$top.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$line" ]; then
    cat "$work/$top.log" >&2
    exit 1
fi
echo "$line"
