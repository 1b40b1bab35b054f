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

# Verilator with assertions on; the reset test stays in Icarus, which sees unknown values
sources=(benches/logic_tb.sv model/pll_analog.sv model/bias.sv model/pfd.sv model/chargepump.sv
         model/loopfilter.sv model/vco.sv model/divider.sv rtl/pll_ctrl.sv)
verilate=(verilator --binary --timing --sched-zero-delay --assert -Wno-fatal --build-jobs 1
          -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O0" --top-module logic_tb -Mdir "$dir/obj" "${sources[@]}")
bench=("$dir/obj/Vlogic_tb" +verilator+quiet)

# rebuilt only when a source, a flag, Verilator's version or the C++ compiler's version changes
stamp=$( { verilator --version; "${CXX:-g++}" --version | head -n 1; echo "${verilate[*]}"; cat "${sources[@]}"; } | sha256sum | cut -d' ' -f1)
if [ ! -x "$dir/obj/Vlogic_tb" ] || [ "$(cat "$dir/obj/stamp" 2>/dev/null)" != "$stamp" ]; then
  rm -f "$dir/obj/stamp" "$dir/obj/Vlogic_tb"
  if ! MAKEFLAGS= "${verilate[@]}" > "$dir/compile.log" 2>&1 || [ ! -x "$dir/obj/Vlogic_tb" ]; then
    grep -m 10 -i 'error' "$dir/compile.log" >&2
    echo "logic-bench: the bench does not compile ($dir/compile.log)" >&2
    exit 1
  fi
  echo "$stamp" > "$dir/obj/stamp"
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
    if ! "${bench[@]}" "+params=$params" "+variant_out=$file" $options > "$dir/$suite.variant.log" 2>&1; then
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
  { "${bench[@]}" "+suite=$suite" "+params=${files[$index]}" > "$dir/$suite.log" 2>&1
    echo $? > "$dir/$suite.rc"; } &
done
wait

# results in the order of the suites file
failures=0
stopped=0
stepped=0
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
  # starts whose band check stepped a band, one line a suite
  line=$(grep '^stepped_starts = ' "$dir/$suite.log")
  count=${line#stepped_starts = }
  count=${count%% *}
  if [ "$(grep -c '^stepped_starts = ' "$dir/$suite.log")" -ne 1 ] || ! [[ $count =~ ^[0-9]+$ ]]; then
    echo "logic-bench: suite $suite printed no single stepped_starts line" >&2
    stopped=1
    continue
  fi
  stepped=$((stepped + count))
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
echo "stepped_starts = $stepped"
echo "failures = $failures"
