# Trim controller benches in Icarus; prints the failed checks of both
set -u

out=${SIGNOFF_DIR:-build/sar_tb}
mkdir -p "$out" || exit 1

total=0
for bench in trim_sar_tb trim_sar_reset_tb; do
  log="$out/$bench.log"

  if ! iverilog -g2012 -o "$out/$bench.vvp" rtl/trim_sar.sv "rtl/tb/$bench.sv" >"$log" 2>&1; then
    cat "$log" >&2
    echo "sar_tb: $bench does not compile" >&2
    exit 1
  fi

  if ! vvp -n "$out/$bench.vvp" >>"$log" 2>&1; then
    cat "$log" >&2
    echo "sar_tb: $bench did not run to its end" >&2
    exit 1
  fi

  # the summary line is the only proof that the bench ran through
  summary=$(grep -E "^sar(_reset)?_tb: summary checks [0-9]+ failures [0-9]+$" "$log" | tail -n 1)
  if [ -z "$summary" ]; then
    cat "$log" >&2
    echo "sar_tb: $bench printed no summary" >&2
    exit 1
  fi

  grep -E "^sar(_reset)?_tb: (case|FAIL)" "$log" >&2
  failed=${summary##* }
  total=$((total + failed))
done

echo "failures = $total"
