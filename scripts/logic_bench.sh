#!/bin/bash
# Logic bench of the controller and the model in Icarus
# Run from the project's root. Under signoff the run folder is $SIGNOFF_DIR.
set -u -o pipefail

cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
folder=${SIGNOFF_DIR:-build/logic}
sources=(tests/logic/logic_bench.sv model/mahsi_model.sv rtl/controller.sv
         "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v")

# check the sources
for file in "${sources[@]}"; do
  if [ ! -f "$file" ]; then
    echo "logic bench: $file is missing"
    exit 1
  fi
done
mkdir -p "$folder" || exit 1

# compile the bench, the model and the RTL controller on the kit's cell models
# The kit models trip Icarus on their specify blocks, which are ignored, so the
# compiler's messages go to a log that is shown only when it fails.
echo "logic bench: compiling in $folder"
if ! iverilog -g2012 -gno-specify -s logic_bench -o "$folder/logic_bench.vvp" "${sources[@]}" \
     > "$folder/iverilog.log" 2>&1; then
  cat "$folder/iverilog.log"
  echo "logic bench: compilation failed"
  exit 1
fi

# run it and show its log
echo "logic bench: running"
TIMEFORMAT='%3U s user and %3S s system'
{ time vvp -n "$folder/logic_bench.vvp" > "$folder/logic_bench.log" 2>&1 ; } 2> "$folder/cpu_time.txt"
status=$?
cat "$folder/logic_bench.log"
echo "logic bench: CPU time $(cat "$folder/cpu_time.txt")"

# fail on a crash, an internal error or a missing count
if [ $status -ne 0 ]; then
  echo "logic bench: vvp stopped with status $status"
  exit 1
fi
if grep -q -i -E "internal error|^(FATAL|ERROR)" "$folder/logic_bench.log"; then
  echo "logic bench: the simulator reported an error"
  exit 1
fi
if [ "$(grep -c -E '^failures = [0-9]+$' "$folder/logic_bench.log")" != 1 ]; then
  echo "logic bench: no single failure count in the log"
  exit 1
fi
echo "logic bench: done"
