#!/bin/sh
# Extraction must fail, with its reason in the report, on a cell that the kit has
# no layout for, on an unknown mode and on an empty cell list.
set -u
folder=$1
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
root=$(cd "$(dirname "$0")/../.." && pwd)
rm -rf "$folder"
mkdir -p "$folder"
cd "$folder" || exit 1
failures=0

refused() {
  label=$1 cells=$2 mode=$3 expected=$4
  EXTRACT_CELLS="$cells" EXTRACT_MODE="$mode" EXTRACT_DIR="$folder/$label" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/magic/extract.tcl" \
    > "$label.out" 2>&1 </dev/null
  status=$?
  if [ "$status" -eq 0 ]; then
    echo "$label: magic exited 0"
    failures=$((failures + 1))
  elif ! grep -q "$expected" "$label/extract.txt"; then
    echo "$label: the report does not say '$expected'"
    cat "$label.out" "$label/extract.txt"
    failures=$((failures + 1))
  else
    echo "$label: magic exited $status, the report says '$expected'"
  fi
}

refused unknown_cell nocell_1 c "^nocell_1 failed: the kit has no layout"
refused unknown_mode inv_1 lvs "extraction mode 'lvs' is neither c nor rc"
refused no_cells "" c "no cell named in EXTRACT_CELLS"

[ "$failures" -eq 0 ]
