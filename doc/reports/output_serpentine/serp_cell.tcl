# ==============================================================================
# serp_cell.tcl    Snake xhigh_po resistors with end dummies
# ==============================================================================
# Run: SERP_L=1300 SERP_NF=13 SERP_N=1 SERP_DUMMY=0 \
#      magic -dnull -noconsole -rcfile <sky130A.magicrc> serp_cell.tcl
# Writes <cell>.mag, <cell>.gds, <cell>.size and <cell>.drc in the run folder.

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

proc env_or {name dflt} {
    if {[info exists ::env($name)]} {return $::env($name)}
    return $dflt
}

set dev     sky130_fd_pr__res_xhigh_po_0p35
set ltot    [env_or SERP_L 1300]
set nf      [env_or SERP_NF 13]
set ndev    [env_or SERP_N 1]
set dummy   [env_or SERP_DUMMY 0]
set cell    [env_or SERP_CELL serp_one]

# Kit geometry, 0p35 snake
# Extracted l = nf * lf + 1.20 + 0.13 * (nf - 1), measured on this kit:
# 1.04 of mask_clearance poly, 0.16 from the extract rule, 0.13 per bend.
set w       0.35
set gap     0.48
set ext0    1.20
set bend    0.13
set head    5.36
set lf [expr {($ltot - $ext0 - $bend * ($nf - 1)) / $nf}]
set lf [expr {round($lf * 100.0) / 100.0}]
set dw [expr {$nf * $w + ($nf - 1) * $gap}]
set dh [expr {$lf + $head}]
set pitch [expr {$dw + $gap}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc um {v} {return "${v}um"}

proc draw_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Move instance so its lower-left lands on (x, y)
proc place_at {name x y} {
    select cell $name
    lassign [box values] bx1 by1
    set s [expr {[cif scale out] * 1.0}]
    set dx [expr {$x - $bx1 * $s}]
    set dy [expr {$y - $by1 * $s}]
    if {$dx != 0} {move e [um $dx]}
    if {$dy != 0} {move n [um $dy]}
    select clear
}

proc bbox_um {name} {
    select cell $name
    set s [expr {[cif scale out] * 1.0}]
    set r {}
    foreach v [box values] {lappend r [expr {$v * $s}]}
    select clear
    return $r
}

# Port label on li at a point
proc pin_at {text x y idx} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] \
        [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $text c locali
    port make $idx
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

snap internal
load ${cell}_raw -silent
box 0 0 0 0

for {set k 0} {$k < $ndev} {incr k} {
    box [um [expr {$k * $pitch}]] 0 [um [expr {$k * $pitch}]] 0
    magic::gencell sky130::$dev R$k l $lf nx $nf snake 1 guard 0
    place_at R$k [expr {$k * $pitch}] 0
}
lassign [bbox_um R0] bx1 by1 bx2 by2
set dw [expr {$bx2 - $bx1}]
set dh [expr {$by2 - $by1}]

# One straight strip each side; no dummy option in the kit generator
if {$dummy} {
    set ld [expr {$lf + $ext0}]
    magic::gencell sky130::$dev RD0 l $ld nx 1 guard 0
    place_at RD0 [expr {-$w - $gap}] 0
    box [um [expr {$ndev * $pitch}]] 0 [um [expr {$ndev * $pitch}]] 0
    magic::gencell sky130::$dev RD1 l $ld nx 1 guard 0
    place_at RD1 [expr {$ndev * $pitch}] 0
}

select clear
flatten $cell
load $cell
cellname delete ${cell}_raw

# ------------------------------------------------------------------------------
# Substrate tap and dummy ties
# ------------------------------------------------------------------------------

set tx [expr {-$w - $gap - 3.0}]
draw_rect psd $tx -1.50 [expr {$tx + 0.60}] -0.90
draw_rect psc [expr {$tx + 0.215}] -1.285 [expr {$tx + 0.385}] -1.115
draw_rect locali [expr {$tx + 0.10}] -1.40 [expr {$tx + 0.50}] -1.00
draw_rect mcon [expr {$tx + 0.215}] -1.285 [expr {$tx + 0.385}] -1.115
draw_rect metal1 [expr {$tx + 0.10}] -1.40 [expr {$tx + 0.50}] -1.00

if {$dummy} {
    set xr [expr {$ndev * $pitch}]
    foreach x0 [list [expr {-$w - $gap}] $xr] {
        draw_rect metal1 [expr {$x0 + 0.02}] -1.40 [expr {$x0 + $w - 0.02}] [expr {$dh - 0.06}]
    }
    draw_rect metal1 [expr {$tx + 0.10}] -1.40 [expr {$xr + $w - 0.02}] -1.00
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Bottom head of the first fold, and the far head of the last fold
# (top for odd nf, bottom for even nf).

set idx 1
for {set k 0} {$k < $ndev} {incr k} {
    set sfx [expr {$ndev > 1 ? $k + 1 : ""}]
    set x0 [expr {$k * $pitch}]
    pin_at A$sfx [expr {$x0 + 0.175}] 0.175 $idx
    incr idx
    set yb [expr {$nf % 2 ? $dh - 0.175 : 0.175}]
    pin_at B$sfx [expr {$x0 + $dw - 0.175}] $yb $idx
    incr idx
}
pin_at VSS [expr {$tx + 0.30}] -1.20 $idx

# ------------------------------------------------------------------------------
# Report, checks and outputs
# ------------------------------------------------------------------------------

select top cell
set s [expr {[cif scale out] * 1.0}]
lassign [box values] x1 y1 x2 y2
set f [open $cell.size w]
puts $f [format "fold_l %.3f folds %d devices %d dummy %d" $lf $nf $ndev $dummy]
puts $f [format "device %.3f x %.3f um" $dw $dh]
puts $f [format "cell %.3f x %.3f um" [expr {($x2 - $x1) * $s}] [expr {($y2 - $y1) * $s}]]
close $f

# GDS first: drc(full) leaves its own CIF output style behind
save $cell
cif ostyle sky130()
gds write $cell.gds

drc style drc(full)
drc on
select top cell
drc check
drc catchup
set f [open $cell.drc w]
puts $f "count [llength [drc listall why]]"
foreach {why boxes} [drc listall why] {
    puts $f "$why: [llength $boxes]"
}
close $f

# Extraction in this session finds no devices; serp_extract.tcl reads the GDS
quit -noprompt
