#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

model=("$root/model/papillon_model.sv" "$root/rtl/sar_cal.sv" "$root/rtl/tracker.sv")

# Runs a step into its log, and shows the log's end if the step fails.
step() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        echo "Error: '$*' failed, end of $log:" >&2
        tail -20 "$log" >&2
        exit 1
    fi
}

# Reads the single "NAME = N" line of a log. A missing, repeated or garbled one stops the bench.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log" || true)
    if ! [[ $lines =~ ^$name\ =\ [0-9]+$ ]]; then
        echo "Error: no single '$name = N' line in $log" >&2
        exit 1
    fi
    echo "${lines##* }"
}

# ICARUS
step icarus_build.log iverilog -g2012 -o sar_tb.vvp "$root/tb/sar/sar_tb.sv" "${model[@]}"
step icarus.log vvp -n sar_tb.vvp +design_values
icarus=$(figure failures icarus.log)

step track_icarus_build.log iverilog -g2012 -o track_tb.vvp "$root/tb/sar/track_tb.sv" "${model[@]}"
step track_icarus.log vvp -n track_tb.vvp +design_values
track_icarus=$(figure track_failures track_icarus.log)

# VERILATOR
# Two-state, every flop starting at zero, where a reset that only acts on an X start would fail.
step verilator_build.log verilator --binary --timing --x-initial 0 --build-jobs 1 \
    -Mdir verilator --top-module sar_tb -o sar_tb "$root/tb/sar/sar_tb.sv" "${model[@]}"
step verilator.log ./verilator/sar_tb +design_values
verilator=$(figure failures verilator.log)

step track_verilator_build.log verilator --binary --timing --x-initial 0 --build-jobs 1 \
    -Mdir verilator_track --top-module track_tb -o track_tb "$root/tb/sar/track_tb.sv" "${model[@]}"
step track_verilator.log ./verilator_track/track_tb +design_values
track_verilator=$(figure track_failures track_verilator.log)

# RESET TEST
step reset_build.log iverilog -g2012 -o sar_reset_tb.vvp "$root/tb/sar/sar_reset_tb.sv" "${model[@]}"
step reset.log vvp -n sar_reset_tb.vvp +design_values
unknowns=$(figure unknowns reset.log)

# Up to 20 failures of each log are shown here, and the logs keep them all.
for log in icarus.log verilator.log track_icarus.log track_verilator.log reset.log; do
    grep -e '^FAIL' -e '^unknown:' "$log" | head -20 | sed "s/^/$log: /" || true
done

echo "failures_icarus = $icarus"
echo "failures_verilator = $verilator"
echo "failures = $((icarus + verilator))"
echo "track_failures_icarus = $track_icarus"
echo "track_failures_verilator = $track_verilator"
echo "track_failures = $((track_icarus + track_verilator))"
echo "unknowns = $unknowns"
