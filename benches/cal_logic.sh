#!/usr/bin/env bash
# self-checking bench of pf_cal around a behavioural comparator and dac, with its reset test
set -euo pipefail
folder=${SIGNOFF_DIR:-build/cal_logic}
mkdir -p "$folder"
iverilog -g2012 -I tests/rtl -o "$folder/pf_cal_tb" rtl/pf_cal.sv tests/rtl/pf_cal_tb.sv
vvp -n "$folder/pf_cal_tb" > "$folder/pf_cal_tb.log"
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$folder/pf_cal_tb.log" > "$folder/figures.txt" || true
if [ "$(wc -l < "$folder/figures.txt")" -ne 2 ]; then
    echo "cal_logic: the bench did not report both figures" >&2
    exit 1
fi
cat "$folder/figures.txt"
