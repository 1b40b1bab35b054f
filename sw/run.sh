#!/bin/bash
# usage: sw/run.sh PARAMS_FILE   (output in $SIGNOFF_DIR, else build/bringup)
set -u -o pipefail

if [ $# -ne 1 ]; then
  echo "usage: sw/run.sh PARAMS_FILE" >&2
  exit 2
fi
if ! params=$(realpath -e -- "$1" 2>/dev/null) || [ ! -f "$params" ]; then
  echo "bringup: no parameter file $1" >&2
  exit 1
fi
out=$(realpath -m -- "${SIGNOFF_DIR:-build/bringup}")
cd "$(dirname "$0")/.." || exit 1
mkdir -p "$out/obj" || exit 1

sources=(sw/bringup_top.sv model/pll_analog.sv model/bias.sv model/pfd.sv model/chargepump.sv
         model/loopfilter.sv model/vco.sv model/divider.sv rtl/pll_ctrl.sv)
headers=(sw/pll_ctrl_regs.h sw/pll_hal.h sw/pll_driver.h sw/bringup.h)
programs=(pll_driver bringup)
objects=("${programs[@]/#/$out/obj/}")
objects=("${objects[@]/%/.o}")
cflags=(-std=c99 -pedantic -Wall -Wextra -Werror -O2)
verilate=(verilator --cc --exe --build --timing --sched-zero-delay --assert -Wno-fatal --build-jobs 1
          --top-module bringup_top -Mdir "$out/obj" -CFLAGS "-I$PWD/sw" -o Vbringup
          "${sources[@]}" sw/harness.cpp "${objects[@]}")

build() {
  local name
  for name in "${programs[@]}"; do
    gcc "${cflags[@]}" -c "sw/$name.c" -o "$out/obj/$name.o" || return 1
  done
  MAKEFLAGS= "${verilate[@]}"
}

# rebuilt only when a source, a flag or a tool version changes
stamp=$( { verilator --version; gcc --version | head -n 1; echo "${cflags[*]} ${verilate[*]}";
           cat "${sources[@]}" sw/harness.cpp sw/*.c "${headers[@]}"; } | sha256sum | cut -d' ' -f1)
if [ ! -x "$out/obj/Vbringup" ] || [ "$(cat "$out/obj/stamp" 2>/dev/null)" != "$stamp" ]; then
  rm -f "$out/obj/stamp" "$out/obj/Vbringup"
  if ! build > "$out/build.log" 2>&1 || [ ! -x "$out/obj/Vbringup" ]; then
    grep -m 5 -i 'error' "$out/build.log" >&2
    echo "bringup: the build failed ($out/build.log)" >&2
    exit 1
  fi
  echo "$stamp" > "$out/obj/stamp"
fi

"$out/obj/Vbringup" "+params=$params" > "$out/bringup.log" 2>&1
code=$?
grep '^\(PASS\|FAIL\) ' "$out/bringup.log"
if [ $code -ne 0 ] || ! tail -n 1 "$out/bringup.log" | grep -q '^failures = [0-9][0-9]*$'; then
  tail -n 5 "$out/bringup.log" >&2
  echo "bringup: the run stopped (exit code $code, $out/bringup.log)" >&2
  exit 1
fi
tail -n 1 "$out/bringup.log"
