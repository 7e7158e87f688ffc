#!/bin/sh
# -----------------------------------------------------------------------------
# sar_bench.sh   Builds and runs the logic bench on the channel model
# -----------------------------------------------------------------------------

set -eu
cd "$(dirname "$0")/.."

if [ -n "${SIGNOFF_DIR:-}" ]; then
    folder=$SIGNOFF_DIR
else
    folder=$(mktemp -d)
    trap 'rm -rf "$folder"' EXIT
fi

# No corner bears on the logic, so the model runs on the ideal channel.
iverilog -g2012 -Wall -s sar_bench -o "$folder/sar_bench.vvp" \
    model/hoap_model_params.sv model/hoap_*_model.sv rtl/hoap_sar.sv benches/sar_bench.sv
vvp -n "$folder/sar_bench.vvp" +model_params=tests/cases/ideal.params
