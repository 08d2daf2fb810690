#!/usr/bin/env bash
# signoff run on each configuration in signoff/ (never on a locked limits file), then the time of
# each bench run from signoff's report, so that a bench over its CPU budget shows.
set -uo pipefail
cd "$(dirname "$0")/.."
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  t=$(date +%s)
  signoff run "$config" | tee "build/signoff-$name.log"
  code=${PIPESTATUS[0]}
  echo "[ci] signoff run $config: $(( $(date +%s) - t )) s, exit $code"
  build/venv/bin/python3 -m muster_edge.times "build/signoff/$name/report.json" || code=1
  [ "$code" = 0 ] || status=1
  tail -n 1 "build/signoff-$name.log" | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1
done
exit $status
