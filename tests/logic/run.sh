#!/bin/sh
# cesint_ctrl Icarus benches
set -eu

bench=${1:?usage: tests/logic/run.sh logic|reset}
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

case $bench in
  logic)
    sources="rtl/cesint_ctrl.sv model/cesint_model.sv tests/logic/frame_table.sv tests/logic/logic_case.sv tests/logic/logic_tb.sv" ;;
  reset)
    sources="rtl/cesint_ctrl.sv tests/logic/reset_tb.sv" ;;
  *)
    echo "unknown bench $bench, expected logic or reset" >&2
    exit 2 ;;
esac

# build and run
echo "iverilog $bench bench"
iverilog -g2012 -Wall -o "$out/${bench}_tb.vvp" $sources
echo "vvp $bench bench"
vvp -n "$out/${bench}_tb.vvp"
