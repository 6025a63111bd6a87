#!/usr/bin/env bash
# usage: flow/run.sh OUT [CORES]
set -euo pipefail

out=$(realpath -m "$1")
cores=${2:-$(nproc)}
flow=$(dirname "$(realpath "$0")")
: "${FLOW_HOME:?FLOW_HOME is not set}"

# a stale tree would let make skip stages
rm -rf "$out"
mkdir -p "$out"

# a caller's make passes its command-line variables on through MAKEFLAGS, and CORNER=ss there would
# override the flow's own CORNER = WC, so the flow's make starts from none of them
env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL -u CORNER -u MODE -u JOBS \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" NUM_CORES="$cores" > "$out/flow.log" 2>&1 || {
  tail -30 "$out/flow.log" >&2
  echo "the flow failed, see $out/flow.log" >&2
  exit 1
}

(cd "$flow/.." && python3 -m wootick.flow digest) > "$out/inputs.sha256"
