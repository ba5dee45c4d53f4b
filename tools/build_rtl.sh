#!/usr/bin/env bash
# Compiles the controller RTL into the VVP file that d_cosim loads through ivlng.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/rtl"
iverilog -g2012 -Wall -o "$root/build/rtl/cam_ctrl.vvp" "$root/rtl/cam_ctrl.sv"
