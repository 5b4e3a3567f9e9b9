#!/bin/sh
# ------------------------------------------------------------------------------
# seq_bench.sh: compile and run the sequencer bench
# ------------------------------------------------------------------------------

# Starts in the project's root and works in $SIGNOFF_DIR. Exits non-zero when
# the compile or the run fails, or when a figure line is missing.

set -u

dir=${SIGNOFF_DIR:?names the run folder}
image=$dir/nw_seq_tb.vvp
log=$dir/nw_seq_tb.log

# compile
if ! iverilog -g2012 -o "$image" tb/nw_seq_tb.sv rtl/nw_seq.sv model/nw_dac_model.sv; then
  echo "error: the sequencer bench did not compile"
  exit 1
fi

# run
vvp -n "$image" > "$log" 2>&1
status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
  echo "error: vvp stopped with status $status"
  exit 1
fi

# one line for each figure
for figure in failures unknown_outputs; do
  lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$log")
  if [ "$lines" -ne 1 ]; then
    echo "error: $lines lines of $figure in the bench's output, not one"
    exit 1
  fi
done
