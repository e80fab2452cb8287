# cpu and wall minutes of the ngspice run that calls it, read from its /proc entry
# the shell command runs this under a shell of its own, so the ngspice process is found by walking up the parents
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat "/proc/$pid/comm")" != ngspice ]; do
  pid=$(awk '{ print $4 }' "/proc/$pid/stat")
done
if [ "$pid" -le 1 ]; then
  echo "usage.sh: no ngspice process above $PPID" >&2
  exit 1
fi
hz=$(getconf CLK_TCK)
awk -v hz="$hz" 'NR == 1 { up = $1; next }
  { printf "\ncpu_minutes = %.3f\nwall_minutes = %.3f\n", ($14 + $15) / hz / 60, (up - $22 / hz) / 60 }' /proc/uptime "/proc/$pid/stat"
