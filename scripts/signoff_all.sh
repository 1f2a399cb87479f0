#!/usr/bin/env bash
# Sign-off of every configuration
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

# Print what is still open
echo "== signoff/pending"
cat signoff/pending || exit 1

# Run each configuration whole
cores=$(nproc)
status=0
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  echo "== signoff run $config on $cores cores"
  signoff run "$config" -j "$cores" || status=1
  python3 scripts/durations.py "build/signoff/$name/report.json" || status=1
done
exit $status
