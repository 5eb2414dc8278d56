#!/usr/bin/env bash
# The top bench's guard must void a run whose SAR leaves code 32 during the leakage scaling.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$copy")
cd "$copy"
patch -p1 --quiet < tests/faults/sar_reset_code0.patch
make --quiet all >/dev/null

set +e
signoff sim signoff/papillon.toml top --corner tt --samples 0 --at leak=17 > guard.log 2>&1
set -e
if grep -q "guard: the SAR left code 32" guard.log build/signoff/*/spec/top/*/run.log 2>/dev/null; then
    echo "guard fired on the planted reset code"
else
    echo "Error: the top bench's guard did not fire on a reset code of 0" >&2
    tail -20 guard.log >&2
    exit 1
fi
