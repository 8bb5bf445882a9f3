#!/usr/bin/env bash
# Decimator bench: the sinc3 self-checking bench on a modulator stream, then the reset test.
# Runs from the project's root and works in $SIGNOFF_DIR (default build/decimator); exits non-zero
# when a step fails to compile or run or does not print its figure.
set -euo pipefail
out="${SIGNOFF_DIR:-build/decimator}"
mkdir -p "$out"
rtl=rtl/harquen_sinc3.sv

# 1. the modulator stream: the real-number model on the parameters of a tt run, -6 dBFS at
#    1015.625 Hz with its noise source on, 33024 bits (258 words)
stream="$out/dout_bits.txt"
iverilog -g2012 -o "$out/harquen_model.vvp" model/harquen_model.sv model/harquen_model_tb.sv
vvp -n "$out/harquen_model.vvp" +params=tests/cases/harquen_model_tt.params "+bits=$stream" \
    +periods=33024 +tone_dbfs=-6 +tone_hz=1015.625 +noise=1 +seed=1 > "$out/model.log" 2>&1 \
    || { cat "$out/model.log"; exit 1; }
if grep -q FATAL "$out/model.log"; then cat "$out/model.log"; exit 1; fi

# 2. the self-checking bench
iverilog -g2012 -o "$out/tb_sinc3.vvp" "$rtl" benches/tb_sinc3.sv
vvp -N "$out/tb_sinc3.vvp" "+bits=$stream" > "$out/tb_sinc3.log" 2>&1 || { cat "$out/tb_sinc3.log"; exit 1; }
cat "$out/tb_sinc3.log"

# 3. the reset test
iverilog -g2012 -o "$out/tb_sinc3_reset.vvp" "$rtl" benches/tb_sinc3_reset.sv
vvp -N "$out/tb_sinc3_reset.vvp" > "$out/tb_sinc3_reset.log" 2>&1 || { cat "$out/tb_sinc3_reset.log"; exit 1; }
cat "$out/tb_sinc3_reset.log"

# each figure printed once by the bench that owns it
for pair in tb_sinc3:failures tb_sinc3:checked tb_sinc3_reset:unknown_outputs; do
    log="$out/${pair%%:*}.log"
    count=$(grep -cE "^${pair#*:} = [0-9]+$" "$log" || true)
    [ "$count" = 1 ] || { echo "decimator: ${pair#*:} printed $count times in $log"; exit 1; }
done
