#!/bin/sh
# ════════════════════════════════════════════════════════════════════════════
#  cosim.sh               build track_top.vvp and run cosim.sp
# ════════════════════════════════════════════════════════════════════════════
# usage: sh benches/cosim/cosim.sh [RUNDIR] [CORNER]
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
rundir=${1:-$root/build/rtl/cosim}
corner=${2:-tt}
mkdir -p "$rundir"

# The image must come from the Icarus release that matches the libvvp which
# ngspice loads, so the iverilog beside that vvp is preferred.
iverilog=iverilog
[ -x /usr/local/bin/iverilog ] && iverilog=/usr/local/bin/iverilog

"$iverilog" -g2012 -Wall -Wno-timescale -s track_top -o "$rundir/track_top.vvp" \
    "$root/benches/loop/track_top.sv" "$root/ip/rtl/txc_filter.sv"

exec "$root/.venv/bin/python" "$root/benches/spicerun.py" \
    "$root/benches/cosim/cosim.sp" "$rundir" "$corner"
