#!/usr/bin/env bash
# Debian packages that the build and the benches use; the EDA tools (ngspice, iverilog, verilator,
# signoff) come with the machine and are only checked here.
set -euo pipefail

packages=(make g++ gawk coreutils)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" > /dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in ngspice iverilog verilator signoff; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not on the PATH" >&2; exit 1; }
done
