#!/usr/bin/env bash
# Install what MEDRO uses
set -euo pipefail

# Debian packages
missing=()
for package in tcl tcllib make; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

# Tools that come with the machine, not from a registry
for tool in ngspice xschem magic netgen klayout signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed, and no package provides it here" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A" ]; then
    echo "setup: no sky130A kit under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# xschem exits without a netlist when HOME has no .xschem
mkdir -p "$HOME/.xschem"
echo "setup: done"
