#!/bin/sh
# usage: flow/run.sh RUN_FOLDER
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# abc can hang with a long TMPDIR
export TMPDIR=/tmp

cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-1}"
