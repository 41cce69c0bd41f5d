#!/usr/bin/env bash
# ============================================================================
# deps.sh   install what the build, benches and tests use
# ============================================================================
set -euo pipefail

# Debian packages, installed only where missing
packages=(make g++ gawk coreutils)
[ "${1:-}" = plots ] && packages+=(gnuplot-nox)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" > /dev/null 2>&1 || missing+=("$package")
done
if [ "${#missing[@]}" -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# tools of the machine image that no registry serves
for tool in ngspice signoff verilator iverilog yosys openroad klayout; do
    command -v "$tool" > /dev/null || { echo "deps.sh: $tool is not on PATH" >&2; exit 1; }
done
[ -r "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] \
    || { echo "deps.sh: the ASAP7 models are not under PDK_ROOT" >&2; exit 1; }
[ -r "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] \
    || { echo "deps.sh: the OpenROAD flow is not under FLOW_HOME" >&2; exit 1; }
