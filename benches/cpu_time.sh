#!/bin/sh
# CPU time of the calling ngspice

pid=$$
while [ "${pid:-1}" -gt 1 ]; do
    if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
        seconds=$(ps -o times= -p "$pid" | tr -d ' ')
        echo "cpu_time_s = $seconds"
        exit 0
    fi
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
echo "cpu_time.sh: no ngspice among the callers" >&2
exit 1
