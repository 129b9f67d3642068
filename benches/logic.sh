#!/bin/sh
# Trim logic testbench around the ring model, in Icarus, for make logic and the signoff bench logic
set -u

root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
params=${LOGIC_PARAMS:-$root/model/devtick_typ.params}
case $params in
    /*) ;;
    *) params=$root/$params ;;
esac
mkdir -p "$out" || exit 1

if ! iverilog -g2012 -Wall -P "devtick_trim_tb.PARAMS=\"$params\"" -o "$out/devtick_trim_tb.vvp" \
        tb/devtick_trim_tb.sv rtl/devtick_trim.sv model/devtick_model.sv; then
    echo "logic: iverilog failed"
    exit 1
fi

# A zero-delay loop in Icarus eats memory fast, so vvp runs under a memory and a time limit
(ulimit -v 2000000 && cd "$out" && timeout 600 vvp -n devtick_trim_tb.vvp) > "$out/bench.log" 2>&1
status=$?
cat "$out/bench.log"
if [ $status -ne 0 ]; then
    echo "logic: vvp exited with status $status"
    exit 1
fi

for figure in failures reset_unknown; do
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$out/bench.log")" -ne 1 ]; then
        echo "logic: no single $figure line in the bench log"
        exit 1
    fi
done
