#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/budget
pdk=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT=$pdk OMP_NUM_THREADS=1
timed="/usr/bin/time -v"
mkdir -p "$out"
cd "$root"

# LAYOUT AND SCHEMATIC
$timed magic -dnull -noconsole -rcfile "$pdk/sky130A/libs.tech/magic/sky130A.magicrc" \
    scripts/budget/array.tcl > "$out/array.log" 2> "$out/array.time"
tclsh scripts/budget/array_spice.tcl

# EXTRACTION
ports="top $(seq -f 'bot%g' -s ' ' 1 34)"
cat > "$out/budget.toml" <<TOML
kind = "analog"
kit = "sky130"
name = "budget"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[library]
layout = "build/budget/{cell}.gds"
schematic = "build/budget/{cell}.spice"

[[cell]]
name = "budget_array"
ports = "$ports"
parasitics = "rc"
TOML
signoff validate build/budget/budget.toml
signoff extract signoff/cdac_sky130.toml cdac_switch > "$out/extract_switch.log"
$timed signoff extract build/budget/budget.toml budget_array > "$out/extract_array.log" 2> "$out/extract_array.time"

# TRANSIENT
# ngspice reads .spiceinit only from its working folder, so the deck runs from
# build/budget and finds the netlists through sourcepath.
cat > "$out/.spiceinit" <<INIT
set ngbehavior=hsa
set num_threads=1
setcs sourcepath = ( \$sourcepath '$root' )
INIT
cd "$out"
$timed ngspice -b "$root/scripts/budget/tran130.sp" > tran130_klu.log 2> tran130_klu.time

# The default solver (Sparse 1.3) is cut off after 5 minutes.
if [[ ${1:-} == --sparse ]]; then
    sed 's/^\.options klu /.options /' "$root/scripts/budget/tran130.sp" > tran130_sparse.sp
    $timed timeout 300 ngspice -b tran130_sparse.sp > tran130_sparse.log 2> tran130_sparse.time || true
fi

# REAL ARRAY
# The array's GDS comes from make layouts, which this script does not run.
cd "$root"
for run in 1 2 3; do
    $timed signoff extract signoff/cdac_sky130.toml cdac_array \
        > "$out/extract_cdac_array_$run.log" 2> "$out/extract_cdac_array_$run.time"
done
cd "$out"
$timed ngspice -b "$root/scripts/budget/tran130_array.sp" > tran130_array.log 2> tran130_array.time
grep -E "^top_[0-9]+n" tran130_array.log

grep -H -E "Elapsed|Maximum resident" ./*.time
