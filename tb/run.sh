#!/bin/bash
# usage: tb/run.sh [work folder]; the default is logic/ under $SIGNOFF_DIR, or build/logic
set -euo pipefail

cd "$(dirname "$0")/.."
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/logic}}
work=${work:-build/logic}
mkdir -p "$work"

for tool in iverilog vvp yosys yosys-config; do
  command -v "$tool" >/dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done
for file in rtl/stepic_frame.sv model/stepic_model.sv tb/stepic_frame_tb.sv tb/stepic_frame_reset_tb.sv; do
  [[ -f $file ]] || { echo "logic: $file missing" >&2; exit 1; }
done

# generic gates, for the unknowns that only a netlist shows
yosys -q -l "$work/yosys.log" -p "read_verilog -sv rtl/stepic_frame.sv; synth -flatten -top stepic_frame; write_verilog -noattr $work/stepic_frame_gates.v"
gates="$work/stepic_frame_gates.v $(yosys-config --datdir)/simcells.v"

# run NAME FIGURE SOURCES...
run() {
  local name=$1 figure=$2
  shift 2
  iverilog -g2012 -o "$work/$name.vvp" "$@"
  vvp -n "$work/$name.vvp" | tee "$work/$name.log"
  if [[ $(grep -c -E "^$figure = [0-9]+$" "$work/$name.log") -ne 1 ]]; then
    echo "logic: no line '$figure = N' from $name" >&2
    exit 1
  fi
}

echo "bench on the RTL"
run bench_rtl failures rtl/stepic_frame.sv model/stepic_model.sv tb/stepic_frame_tb.sv
echo "bench on generic gates"
run bench_gates failures $gates model/stepic_model.sv tb/stepic_frame_tb.sv
echo "reset test on the RTL"
run reset_rtl unknown_outputs rtl/stepic_frame.sv tb/stepic_frame_reset_tb.sv
echo "reset test on generic gates"
run reset_gates unknown_outputs $gates tb/stepic_frame_reset_tb.sv

# cpu of this script and every tool it ran
times > "$work/times.txt"
python3 -m stepic.cputime --times "$work/times.txt"
