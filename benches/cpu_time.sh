#!/usr/bin/env bash
# Runs a bench script with bash and prints the CPU time of everything it started
set -uo pipefail

if [[ $# -lt 1 ]]; then
  echo "usage: cpu_time.sh SCRIPT [ARGUMENTS]" >&2
  exit 2
fi

status=0
bash "$@" || status=$?

# The second line of times is the children's user and system time, as 1m2.345s each. times runs in this shell and
# writes to a file, because in a pipe or a command substitution it would time a subshell with no children.
record="$(mktemp)"
times > "$record"
read -r user sys < <(tail -n 1 "$record")
rm -f "$record"
pattern='^[0-9]+m[0-9.]+s$'
if [[ ! "$user" =~ $pattern || ! "$sys" =~ $pattern ]]; then
  echo "cpu_time.sh: cannot read the output of times: $user $sys" >&2
  exit 1
fi
awk -v user="$user" -v sys="$sys" 'BEGIN {
  split(user, u, /[ms]/); split(sys, s, /[ms]/)
  printf "cpu_minutes = %.3f\n", u[1] + u[2] / 60 + s[1] + s[2] / 60
}'
exit "$status"
