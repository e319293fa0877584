#!/usr/bin/env bash
# Controller benches for signoff: the self-checking bench in Verilator, the reset test in Icarus
set -euo pipefail
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

case ${1:-} in
  bench)
    verilator --binary --timing -Wno-fatal --timescale 1ns/1ps --top-module tb_controller \
      --Mdir "$out/verilator" rtl/controller.sv tests/controller/tb_controller.sv >"$out/verilator_build.log" 2>&1 \
      || { tail -20 "$out/verilator_build.log"; exit 1; }
    "$out/verilator/Vtb_controller"
    ;;
  reset)
    iverilog -g2012 -o "$out/reset.vvp" rtl/controller.sv tests/controller/tb_reset.sv
    vvp -n "$out/reset.vvp"
    ;;
  *)
    echo "usage: controller.sh bench|reset" >&2
    exit 2
    ;;
esac
