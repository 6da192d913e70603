#!/usr/bin/env bash
# Debian packages that the build, the tests and the benches use; installs only what is missing
set -euo pipefail
packages=(cmake g++ make libcatch2-dev libfftw3-dev gnuplot-nox rsync)
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends "${missing[@]}" > /dev/null
fi

# tools that come with every machine of the project rather than from Debian
for tool in ngspice iverilog vvp verilator signoff; do
  command -v "$tool" > /dev/null || { echo "install-packages: $tool is not installed" >&2; exit 1; }
done
[ -f "${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "install-packages: sky130 is not under \$PDK_ROOT" >&2; exit 1; }
