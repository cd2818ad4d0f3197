#!/usr/bin/env bash
# Block benches at the crossings of the corners, outside CI: bash benches/crossings.sh [CASE ... | --table]
# Runs go three at a time to build/crossings/runs; a failed or timed-out run stays in the table with its reason.
set -u -o pipefail
cd "$(dirname "$0")/.."

out=build/crossings
config=signoff/rislok.toml
passives=$out/passives.toml
parallel=3
benches_all="phasesync fea counter dco lockdet duty bbpd"
benches_short="counter dco lockdet duty bbpd"

# Cases: name, configuration, corner, conditions, benches
cases=(
  "ss_cold|$config|ss|--at temp=-40|$benches_all"
  "ff_hot_1v71|$config|ff|--at temp=125 --at vdd=1.71|$benches_all"
  "ss_cold_1v89|$config|ss|--at temp=-40 --at vdd=1.89|$benches_short"
  "ff_res_cap_high|$passives|ff_hh||$benches_all"
  "ss_res_cap_low|$passives|ss_ll||$benches_all"
)

# Passive corners against the other process
# --at can't set res or cap (it passes them to the deck as parameters), and the locked corners pair
# high passives with ss and low with ff, so these two corners live in a configuration under build/.
mkdir -p "$out/runs"
cat > "$passives" <<EOF
include = "$config"

[[corner]]
name = "ff_hh"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_ll"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"
EOF

run_one() {
  local bench=$1 case=$2 line config corner conditions folder start status
  for line in "${cases[@]}"; do
    [ "${line%%|*}" = "$case" ] && break
  done
  IFS='|' read -r _ config corner conditions _ <<< "$line"
  folder=$out/runs/$bench-$case
  start=$(date +%s)
  # shellcheck disable=SC2086
  signoff sim "$config" "$bench" --corner "$corner" $conditions --samples 0 -j 1 --out "$folder" \
    > "$folder.log" 2>&1
  status=$?
  echo "$status $(( $(date +%s) - start ))" > "$folder.status"
  echo "$bench $case: exit $status, $(( $(date +%s) - start )) s"
}
export -f run_one
export out config passives
export CASES_TEXT
CASES_TEXT=$(printf '%s\n' "${cases[@]}")

# Run list
wanted=("$@")
[ "${1:-}" = --table ] && wanted=(none)
known=$(printf '%s\n' "${cases[@]}" | cut -d'|' -f1)
[ ${#wanted[@]} -eq 0 ] && wanted=($known)
for case in "${wanted[@]}"; do
  [ "$case" = none ] || grep -qx "$case" <<< "$known" || { echo "no case $case; there are: ${known//$'\n'/ }" >&2; exit 2; }
done
list=()
for line in "${cases[@]}"; do
  IFS='|' read -r case _ _ _ benches <<< "$line"
  [[ " ${wanted[*]} " == *" $case "* ]] || continue
  for bench in $benches; do
    list+=("$bench" "$case")
  done
done

if [ ${#list[@]} -gt 0 ]; then
  date -u '+%Y-%m-%d %H:%M UTC' > "$out/started"
  printf '%s\n' "${list[@]}" | xargs -n 2 -P "$parallel" bash -c \
    'mapfile -t cases <<< "$CASES_TEXT"; run_one "$@"' _
fi

# Table
table=$out/table.md
{
  echo "# Block benches at the crossings: run table"
  echo
  echo "Runs of \`bash benches/crossings.sh\` started $(cat "$out/started" 2>/dev/null || echo 'at no recorded time'),"
  echo "each \`signoff sim CONFIG BENCH --corner CORNER [--at ...] --samples 0 -j 1\` on the schematic."
  echo
  echo "| case | configuration | corner | conditions |"
  echo "|---|---|---|---|"
  for line in "${cases[@]}"; do
    IFS='|' read -r case config corner conditions _ <<< "$line"
    echo "| $case | $config | $corner | ${conditions:-as the corner} |"
  done
  echo
  echo "| bench | case | row | figure | limit | status | cpu_min | wall (s) |"
  echo "|---|---|---|---|---|---|---|---|"
  for line in "${cases[@]}"; do
    IFS='|' read -r case _ _ _ benches <<< "$line"
    for bench in $benches; do
      log=$out/runs/$bench-$case.log
      [ -f "$log" ] || continue
      read -r status wall < "$out/runs/$bench-$case.status" || { status=none; wall=; }
      logs=("$out/runs/$bench-$case"/spec/*/*/{run,command,post}.log)
      # the bench's own line, since signoff's summary leaves out figures after the first thirty
      cpu=$(cat "${logs[@]}" 2>/dev/null | grep -oE '^cpu_min = [0-9.]+' | tail -1 | grep -oE '[0-9.]+$')
      # the bench's own message where it stopped
      stopped=$(cat "${logs[@]}" 2>/dev/null | grep -m1 -iE 'failed|error|timed out' | tr '|' '/' | cut -c1-160)
      rows=$(grep '^row ' "$log")
      if [ -z "$rows" ]; then
        reason=$(grep -m1 -iE 'failed|timed out|error' "$log" | tr '|' '/' | cut -c1-200)
        echo "| $bench | $case | | | | run failed (exit $status): ${reason:-no row printed} ${stopped} | ${cpu:-none} | $wall |"
        continue
      fi
      # signoff's line: row NAME, STATUS: VALUE UNIT (LIMITS) at WHERE
      echo "$rows" | sed -E 's/^row ([^,]+), ([^:]+): ([^ ]+) ([^(]*)\(([^)]*)\).*$/\1|\2|\3 \4|\5/' |
        while IFS='|' read -r row verdict figure limit; do
          if [[ $row == "row "* ]]; then
            name=${row#row }
            echo "| $bench | $case | ${name%%,*} | | | ${name#*, } ${stopped} | ${cpu:-none} | $wall |"
            continue
          fi
          echo "| $bench | $case | $row | ${figure% } | $limit | $verdict | ${cpu:-none} | $wall |"
        done
    done
  done
} > "$table"
cat "$table"
