#!/usr/bin/env bash
# Runs signoff on every configuration in signoff/; its exit status is the verdict (0 for PASS and OPEN).
set -u
status=0

echo "PENDING"
cat signoff/pending
echo

for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    if ! signoff run "$config"; then
        echo "$config: signoff run failed"
        status=1
    fi
done
exit $status
