#!/bin/sh
# every deck at tt and ss, two ngspice processes at a time, logs beside the decks
set -e
cd "$(dirname "$0")"

for deck in energy energy_tight pulse skew; do
    ngspice -b -o ${deck}_tt.log ${deck}_tt.sp > /dev/null 2>&1 &
    ngspice -b -o ${deck}_ss.log ${deck}_ss.sp > /dev/null 2>&1
    wait
done

grep '^result' energy_tt.log energy_ss.log energy_tight_tt.log energy_tight_ss.log pulse_tt.log pulse_ss.log skew_tt.log skew_ss.log
