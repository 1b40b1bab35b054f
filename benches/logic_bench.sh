#!/bin/bash
# usage: benches/logic_bench.sh SUITES_FILE   (output in $SIGNOFF_DIR, else build/logic/bench)
set -u -o pipefail

if [ $# -ne 1 ] || [ ! -f "$1" ]; then
  echo "usage: benches/logic_bench.sh SUITES_FILE" >&2
  exit 2
fi
suites_file=$1
dir=${SIGNOFF_DIR:-build/logic/bench}
jobs=${LOGIC_JOBS:-$(nproc)}
mkdir -p "$dir" || exit 1

if ! iverilog -g2012 -gassertions -s logic_tb -o "$dir/logic_tb.vvp" benches/logic_tb.sv model/*.sv rtl/pll_ctrl.sv \
     > "$dir/compile.log" 2>&1; then
  cat "$dir/compile.log" >&2
  echo "logic-bench: the bench does not compile" >&2
  exit 1
fi

# suites and their parameter files, variants written first
suites=()
files=()
while read -r suite params options; do
  case "$suite" in ""|"#"*) continue;; esac
  file=$params
  if [ -n "$options" ]; then
    file=$dir/$suite.params
    # shellcheck disable=SC2086
    if ! vvp -n "$dir/logic_tb.vvp" "+params=$params" "+variant_out=$file" $options > "$dir/$suite.variant.log" 2>&1; then
      tail -n 5 "$dir/$suite.variant.log" >&2
      echo "logic-bench: variant $suite was not written" >&2
      exit 1
    fi
  fi
  suites+=("$suite")
  files+=("$file")
done < "$suites_file"
if [ ${#suites[@]} -eq 0 ]; then
  echo "logic-bench: $suites_file names no suite" >&2
  exit 1
fi

# one simulation a suite, at most $jobs at once
for index in "${!suites[@]}"; do
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
  suite=${suites[$index]}
  rm -f "$dir/$suite.rc"
  { vvp -n "$dir/logic_tb.vvp" "+suite=$suite" "+params=${files[$index]}" > "$dir/$suite.log" 2>&1
    echo $? > "$dir/$suite.rc"; } &
done
wait

# results in the order of the suites file
failures=0
stopped=0
rm -f "$dir/longest.txt"
for suite in "${suites[@]}"; do
  if [ "$(cat "$dir/$suite.rc" 2>/dev/null)" != 0 ] || ! grep -q '^DONE suite' "$dir/$suite.log"; then
    tail -n 5 "$dir/$suite.log" >&2
    echo "logic-bench: suite $suite stopped" >&2
    stopped=1
    continue
  fi
  grep '^\(PASS\|FAIL\) ' "$dir/$suite.log"
  failures=$((failures + $(grep -c '^FAIL ' "$dir/$suite.log")))
  grep '^longest_lock_us = ' "$dir/$suite.log" >> "$dir/longest.txt"
done
if [ $stopped -ne 0 ]; then
  exit 1
fi
if [ ! -s "$dir/longest.txt" ]; then
  echo "logic-bench: no suite reached lock" >&2
  exit 1
fi
sort -g -k3,3 "$dir/longest.txt" | tail -n 1 \
  | sed 's/^longest_lock_us = \([^ ]*\) (\(.*\))$/longest lock: \2\nlongest_lock_us = \1/'
echo "failures = $failures"
