#!/usr/bin/env bash
# Samples the machine's used memory and the ngspice processes' resident memory every 5 s until
# stopped, and keeps the peaks in FILE: "used_gb N" and "ngspice_gb N" (ngspice under GNU time
# included), each the largest sum seen.
set -u
out=$1
used_peak=0
spice_peak=0
trap 'printf "used_gb %.2f\nngspice_gb %.2f\n" "$(echo "$used_peak / 1048576" | bc -l)" "$(echo "$spice_peak / 1048576" | bc -l)" > "$out"; exit 0' TERM INT
while true; do
  used=$(awk '/^MemTotal:/ {total = $2} /^MemAvailable:/ {avail = $2} END {print total - avail}' /proc/meminfo)
  spice=$(ps -C ngspice -o rss= | awk '{sum += $1} END {print sum + 0}')
  [ "$used" -gt "$used_peak" ] && used_peak=$used
  [ "$spice" -gt "$spice_peak" ] && spice_peak=$spice
  sleep 5 &
  wait $!
done
