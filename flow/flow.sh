#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh  Stock ORFS run of the sequencer and its routed netlist
# ------------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow.sh OUT" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

masters="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
results="$out/results/ihp-sg13g2/bucina_seq/base"

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
# Every tool writes under OUT. KLayout and Yosys keep their settings in HOME,
# which may be empty or read-only.
export HOME="$out/home"
export TMPDIR="$out/tmp"
mkdir -p "$HOME" "$TMPDIR"

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" \
    FLOW_VARIANT=base \
    finish

for file in 6_final.odb 6_final.gds 6_final.spef 6_final.sdc; do
    [ -s "$results/$file" ] || { echo "flow.sh: $results/$file is missing" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------
BUCINA_ODB="$results/6_final.odb" BUCINA_MASTERS="$masters" BUCINA_CDL="$out/bucina_seq.cdl" \
    openroad -no_init -no_splash -exit "$root/flow/cdl.tcl" > "$out/logs/cdl.log" 2>&1 \
    || { echo "flow.sh: write_cdl failed, log $out/logs/cdl.log" >&2; exit 1; }

python3 "$root/flow/netlist.py" "$out/bucina_seq.cdl" "$out/netlist"

# ------------------------------------------------------------------------------
# Fill to the kit's rules
# ------------------------------------------------------------------------------
# The platform's fill reaches only part of the metal density that the kit's
# deck asks, and none of the Activ and GatPoly density.
python3 "$root/flow/fill.py" "$results/6_final.gds" "$out/bucina_seq.gds"

echo "flow.sh: routed netlist $out/bucina_seq.cdl, filled layout $out/bucina_seq.gds"
times
