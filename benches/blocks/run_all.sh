#!/usr/bin/env bash
# Runs every block bench at tt, slow and fast through signoff sim and keeps what each printed
set -euo pipefail
out=build/blocks
mkdir -p "$out"
benches="comparator_block por_block level_shifter_block bias_gen_block trim_dac_block
    logic_cosim system_vin_first system_dip system_slow_ramp"
# one corner a run: signoff refuses several VIN at once for a deck that never reads {vdd}
for bench in $benches; do
    for corner in tt slow fast; do
        signoff sim signoff/newslew.toml "$bench" --corner "$corner" --out "$out/$bench/$corner" \
            | grep -v '^Not a sign-off' | tee -a "$out/$bench.txt"
    done
done

# the switches are judged at the slow corner, where they are weakest
signoff sim signoff/newslew.toml switch_conductance --corner slow --out "$out/switch_conductance" \
    | grep -v '^Not a sign-off' | tee "$out/switch_conductance.txt"
