#!/bin/sh
# run from the repository root, with PRESET_COARSE, PRESET_FINE and PRESET_RATIO in the environment if needed
set -e
run=build/runs/rtl/smoke
mkdir -p "$run"

iverilog -g2012 -s cosim_ctrl \
    -P cosim_ctrl.PRESET_COARSE="${PRESET_COARSE:-20}" \
    -P cosim_ctrl.PRESET_FINE="${PRESET_FINE:-26}" \
    -P cosim_ctrl.PRESET_RATIO="${PRESET_RATIO:-12}" \
    -o "$run/cosim_ctrl.vvp" tb/cosim_ctrl.v rtl/itadel_ctrl.sv

cp tb/cosim_smoke.sp "$run/"
printf 'set num_threads=1\n' > "$run/.spiceinit"
cd "$run"
ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
grep -E '^(codes_valid|coarse_|fine_|search_|lock_|stuck_|lor_)' cosim_smoke.log
if grep -q -i -E 'failed|error' cosim_smoke.log; then
    echo "cosim_smoke: a measure failed or ngspice reported an error" >&2
    exit 1
fi
