#!/usr/bin/env bash
# trim_sar's self-checking bench and reset test in Icarus, around the real-number model
set -euo pipefail
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/sar_rtl}
mkdir -p "$out"

# design values of the model; the bench sets its own for each case
model_args=(
  +gain_i=10 +gain_q=10 +phase_i_deg=0 +phase_q_deg=0 +gate_error_deg=0
  +offset_i_mv=0 +offset_q_mv=0 +half_i_mv=-5 +half_q_mv=-5
  +threshold_i_mv=0 +threshold_q_mv=0 +aperture_ns=1.3 +cmp_delay_ns=2.5 +rdy_delay_ns=3.5
)
for bit in 0 1 2 3 4 5; do
  model_args+=("+weight_i${bit}_mv=$((10 << bit))" "+weight_q${bit}_mv=$((10 << bit))")
done

for bench in trim_sar_bench trim_sar_reset; do
  iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" \
    "rtl/bench/$bench.sv" rtl/trim_sar.sv model/downconverter_model.sv
  if ! vvp -n "$out/$bench.vvp" "${model_args[@]}" > "$out/$bench.log"; then
    tail -n 20 "$out/$bench.log" >&2
    echo "sar_rtl: $bench failed to run" >&2
    exit 1
  fi
done

# one figure line, exactly once, as a whole number
figure() {
  local lines
  lines=$(grep -E "^$2 = " "$out/$1.log" || true)
  if [[ ! $lines =~ ^$2\ =\ ([0-9]+)$ ]]; then
    echo "sar_rtl: no single line '$2 = <integer>' in $out/$1.log" >&2
    return 1
  fi
  echo "${BASH_REMATCH[1]}"
}

failures=$(figure trim_sar_bench failures)
bench_checks=$(figure trim_sar_bench checks)
unknown_outputs=$(figure trim_sar_reset unknown_outputs)
reset_checks=$(figure trim_sar_reset reset_checks)

grep -h '^FAIL ' "$out/trim_sar_bench.log" "$out/trim_sar_reset.log" | head -n 50 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
echo "checks = $((bench_checks + reset_checks))"

# A bench that checked nothing must not pass.
if (( bench_checks == 0 || reset_checks == 0 )); then
  echo "sar_rtl: a bench made no checks" >&2
  exit 1
fi
