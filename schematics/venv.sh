#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
venv="$root/build/hdl21-venv"
requirements="$root/schematics/requirements.txt"
stamp="$venv/requirements.txt"

# pins as name==version, names normalised the way pip freeze may spell them
normalise() {
    grep -v '^[[:space:]]*\(#\|$\)' | tr 'A-Z_.' 'a-z--' | sed 's/[[:space:]]//g' | sort
}

if [ -x "$venv/bin/python" ] && [ -f "$stamp" ] && cmp -s "$stamp" "$requirements" \
    && "$venv/bin/python" -c 'import hdl21, ihp_hdl21' 2>/dev/null; then
    exit 0
fi

rm -rf "$venv"
mkdir -p "$root/build"
python3 -m venv "$venv"
"$venv/bin/pip" install --disable-pip-version-check --no-input -r "$requirements"
"$venv/bin/pip" check

# the venv must hold the pinned set and nothing else
if ! diff <(normalise < "$requirements") <("$venv/bin/pip" freeze | normalise); then
    echo "venv.sh: $venv differs from $requirements" >&2
    exit 1
fi

"$venv/bin/python" -c 'import hdl21, ihp_hdl21'
cp "$requirements" "$stamp"
