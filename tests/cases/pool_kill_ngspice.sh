#!/bin/sh
# Kill the ngspice above this shell

# Walk up the parents, since ngspice's shell command adds an sh of its own
pid=$$
while [ "$pid" -gt 1 ]; do
    pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
    if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
        kill -9 "$pid"
        exit 0
    fi
done
exit 1
