# ngspice's 'shell' starts this under sh, so the run's own process is found by
# walking up the parents.
process=$PPID
while [ "$(cat /proc/$process/comm 2>/dev/null)" != ngspice ]; do
    process=$(cut -d ' ' -f 4 /proc/$process/stat 2>/dev/null)
    [ "${process:-1}" -gt 1 ] || { echo "cpu_seconds: no ngspice above this shell" >&2; exit 1; }
done
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_seconds = %.1f\n", ($14 + $15) / tick }' /proc/$process/stat
