#!/bin/sh
# cpu_min of the ngspice run that calls this through its shell command: user plus system time of the
# nearest ngspice above this shell, read from /proc
pid=$$
while [ "$pid" -gt 1 ]; do
  stat=$(cat "/proc/$pid/stat" 2>/dev/null) || break
  name=${stat#*(}
  name=${name%%)*}
  rest=${stat##*) }
  if [ "$name" = ngspice ]; then
    echo "$rest" | awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_min = %.3f\n", ($12 + $13) / tick / 60}'
    exit 0
  fi
  pid=$(echo "$rest" | awk '{print $2}')
done
echo "cpu_min: no ngspice process above this shell" >&2
exit 1
