#!/usr/bin/env bash
# Writes the generated raw-file test cases: a binary file from ngspice and a copy cut short
set -euo pipefail
cd "$(dirname "$0")"
ngspice -b ramp.sp > /dev/null
head -c 700 ramp_binary.raw > ramp_binary_cut.raw
