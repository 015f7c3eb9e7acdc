#!/bin/sh
# Extraction of a cell that the kit has no layout for must fail and name the cell.
set -u
folder=$1
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
root=$(cd "$(dirname "$0")/../.." && pwd)
rm -rf "$folder"
mkdir -p "$folder"
cd "$folder" || exit 1

EXTRACT_CELLS="nocell_1" EXTRACT_DIR="$folder/extract" magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/magic/extract.tcl" \
  > magic.out 2>&1 </dev/null
status=$?

if [ "$status" -eq 0 ]; then
  echo "unknown_cell: magic exited 0 on nocell_1"
  exit 1
fi
if ! grep -q '^nocell_1 failed: the kit has no layout' extract/extract.txt; then
  echo "unknown_cell: the report does not name nocell_1 as failed"
  cat magic.out extract/extract.txt
  exit 1
fi
echo "unknown_cell: magic exited $status and named nocell_1"
