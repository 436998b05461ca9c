#!/usr/bin/env bash
# Runs signoff on every configuration in signoff/ and fails on FAIL or ERROR.
set -u
status=0

echo "PENDING"
cat signoff/pending
echo

for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    signoff run "$config" | tee build/signoff_run.log
    verdict=$(tail -n 1 build/signoff_run.log)
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "$config: $verdict"; status=1 ;;
    esac
done
exit $status
