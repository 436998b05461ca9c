#!/usr/bin/env bash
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

# signoff labels the filter's rows "on the schematic" because bias stays schematic, so the
# runs' cells files show that the conveyors and the gyrator ran from their extraction.
if ! python3 scripts/check_extracted.py build/signoff/bandpass; then
    echo "signoff/bandpass.toml: a drawn cell ran from its schematic"
    status=1
fi
exit $status
