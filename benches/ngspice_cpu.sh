#!/bin/sh
# usage, from a deck's .control section: shell /bin/sh $ROOT/benches/ngspice_cpu.sh
# Prints cpu_s, the user and system CPU seconds of the ngspice process above this shell so far.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat "/proc/$pid/comm" 2>/dev/null)" != ngspice ]; do
  pid=$(awk '{print $4}' "/proc/$pid/stat" 2>/dev/null) || pid=1
  [ -n "$pid" ] || pid=1
done
if [ "$pid" -le 1 ]; then
  echo "ngspice_cpu: no ngspice process above this shell" >&2
  exit 1
fi

# a leading newline, because ngspice's progress line may not have ended
awk -v ticks="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.2f\n", ($14 + $15) / ticks}' "/proc/$pid/stat"
