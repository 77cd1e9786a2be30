#!/bin/sh
# CPU time of an ngspice run, from its shell command: user plus system seconds of the calling ngspice so far
pid=$PPID
if [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; then
    pid=$(awk '{print $4}' /proc/$pid/stat)
fi
if [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; then
    echo "cpu.sh: not called from ngspice" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / tick }' /proc/$pid/stat
