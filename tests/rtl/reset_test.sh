#!/bin/bash
# Sequencer reset test

set -e -o pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/rtl

echo "reset test: compiling"
iverilog -g2012 -Wall -o build/rtl/reset_test.vvp rtl/jesrange_seq.sv tests/rtl/reset_test.sv

echo "reset test: running"
vvp -n build/rtl/reset_test.vvp +seed="${SEED:-1}" | grep -v '\$finish called'
