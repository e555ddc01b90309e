#!/bin/sh
# ==============================================================================
# serp_run.sh    Draw, extract and LVS one serpentine cell
# ==============================================================================
# Run: serp_run.sh LENGTH_UM FOLDS   (makes run/l<LENGTH>_nf<FOLDS>/)
here=$(cd $(dirname $0) && pwd)
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
dir=$here/run/l$1_nf$2
mkdir -p $dir && cd $dir
export SERP_L=$1 SERP_NF=$2 SERP_CELL=serp_one
magic -dnull -noconsole -rcfile $rc $here/serp_cell.tcl > draw.log 2>&1
magic -dnull -noconsole -rcfile $rc $here/serp_extract.tcl > extract.log 2>&1
cat serp_one.size serp_one.drc
grep xhigh serp_one.spice
sh $here/serp_lvs.sh serp_one $1
