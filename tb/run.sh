#!/bin/sh
set -eu

out=${SIGNOFF_DIR:-build/encoder}
mkdir -p "$out"
sources="model/aladroop_model.sv rtl/aladroop_encoder.sv"
params=tests/cases/model_params_ideal.txt

for bench in aladroop_encoder_tb aladroop_encoder_reset_tb; do
    iverilog -g2012 -Wall -o "$out/$bench.vvp" -s $bench $sources tb/$bench.sv
    if ! vvp -n "$out/$bench.vvp" +aladroop_params=$params > "$out/$bench.log" 2>&1; then
        cat "$out/$bench.log"
        echo "encoder: $bench stopped"
        exit 1
    fi
    cat "$out/$bench.log"
done

for figure in "aladroop_encoder_tb failures" "aladroop_encoder_reset_tb unknown_outputs"; do
    set -- $figure
    if ! grep -Eq "^$2 = [0-9]+$" "$out/$1.log"; then
        echo "encoder: $1 printed no $2"
        exit 1
    fi
done
