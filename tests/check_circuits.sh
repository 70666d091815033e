#!/usr/bin/env bash
# every leaf block is one subcircuit of kit devices: no source, behavioural or XSPICE element,
# resistors only of the kit's models, plain capacitors only as estimated wire loads (cw*), and no
# m= on an instance. With no arguments it checks the cells of signoff/yanvel.toml, else the files
# named, each holding the subcircuit of its own base name.
set -euo pipefail
cd "$(dirname "$0")/.."

if [ $# -gt 0 ]; then
  files_given=("$@")
else
  cells=$(awk '/^cells = \[/,/\]/' signoff/yanvel.toml | tr -d '[],"' | sed 's/^cells = //' | tr -s ' \n' '\n' | grep -v '^$')
  [ -n "$cells" ] || { echo "check_circuits: no cells in signoff/yanvel.toml" >&2; exit 1; }
  files_given=()
  for cell in $cells; do files_given+=("circuits/$cell.spice"); done
  files_given+=(circuits/delay_line.spice circuits/yanvel.spice)
fi

faults=0
files=0
for file in "${files_given[@]}"; do
  cell=$(basename "$file" .spice)
  files=$((files + 1))
  if [ ! -r "$file" ]; then
    echo "FAIL $cell: no $file"; faults=$((faults + 1)); continue
  fi
  level=0
  case $cell in delay_line|yanvel) level=1 ;; esac
  report=$(awk -v cell="$cell" -v level=$level '
    /^[*$]/ || /^[ \t]*$/ || /^\+/ { next }
    { name = tolower($1) }
    name == ".subckt" { subckts++; if (!level && $2 != cell) print "subcircuit " $2 " is not " cell; next }
    name == ".ends" || name == ".param" { next }
    name ~ /^x/ { if (tolower($0) ~ /[ \t]m[ \t]*=/) print "m= on " $1; next }
    name ~ /^cw/ { next }
    name ~ /^r/ && tolower($4) ~ /^sky130_fd_pr__res_/ { next }
    { print "element " $1 " is not a kit device or a wire load" }
    END { if (!level && subckts != 1) print subckts + 0 " subcircuits, want one" }' "$file")
  if [ -n "$report" ]; then
    echo "$report" | sed "s/^/FAIL $cell: /"; faults=$((faults + $(echo "$report" | wc -l)))
  fi
done
echo "circuit check: $files files, $faults faults"
[ "$faults" -eq 0 ]
