#!/usr/bin/env bash
# sequencer testbench or reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

bench=${1:?usage: run.sh sequencer_tb|sequencer_reset}
test -f "tests/sequencer/$bench.sv" || { echo "no bench $bench" >&2; exit 1; }
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# build in the run's own folder
folder=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$folder"
echo "$bench: compiling in $folder" >&2
iverilog -g2012 -Wall -Wno-timescale -o "$folder/$bench.vvp" -s "$bench" \
  rtl/sequencer.sv "tests/sequencer/$bench.sv"

# the bench prints its figures last
vvp -n "$folder/$bench.vvp" +bitstreams="${SEQUENCER_BITSTREAMS:-$PWD/build/sequencer}"
