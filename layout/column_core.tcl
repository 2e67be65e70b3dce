# Column core layout

# Work in build/layout
set project [pwd]
file mkdir build/layout
cd build/layout

# Clear cells of an earlier run, since load would read them back in place of fresh ones
file delete {*}[glob -nocomplain *.mag]

# Build the pixel
puts "column_core: building the pixel"
source $project/layout/pixel.tcl

namespace eval core {
    # Each tree inverter has its N device below y = 0 and its P device above, with
    # the input via at (0, D) and the output via at (xout, -D). Open-tree cells are flipped.
    variable D 0.35
    variable xout 0.43

    # Put the open leaves 8.65 um into each pitch. Open and close leaves then face
    # N to N, and every level of both trees packs into two columns.
    variable leaf_base 8.65
    variable col_leaf -5.0
    variable col_upper -14.6
    variable left -27.0

    # Give the open tree the outer trunk lane and the inner limb and stem lanes.
    # The limb and trunk lanes keep 3 um from the vss strap, whose fringe would load one tree more.
    variable lanes {open {trunk -25.4 limb -20.6 stem -9.0} close {trunk -23.8 limb -22.2 stem -10.6}}
    variable shields {-26.2 -24.6 -23.0 -21.4 -19.8 -11.4 -9.8 -8.2}
}

# Paint helpers in um
proc core::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc core::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc core::via_stack {x y} {
    foreach {layer size} {m1 0.4 m2 0.4 m3 0.5 m4 0.5 via1 0.26 via2 0.28 via3 0.32} {
        square $layer $x $y $size
    }
}

# Place a kit device centred at (x, y)
proc core::device {type name w x y args} {
    set half [expr {$w / 2.0 + ($type eq "n" ? 0.785 : 0.83)}]
    box values [format %.3fum [expr {$x - 0.79}]] [format %.3fum [expr {$y - $half}]] \
        [format %.3fum [expr {$x - 0.79}]] [format %.3fum [expr {$y - $half}]]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l 0.15 nf 1 guard 1 {*}$args
}

# Draw one tree inverter as its own cell
proc core::inverter {name wn wp} {
    variable D
    variable xout
    load $name -silent
    set yn [expr {-($wn / 2.0 + 1.05)}]
    set yp [expr {$wp / 2.0 + 1.095}]

    # Place the pair with their rings strapped on the outer sides
    device n xn $wn 0 $yn viagb 100
    device p xp $wp 0 $yp viagt 100

    # Tie sources to rings
    rect li -0.79 [expr {$yn - 0.085}] -0.22 [expr {$yn + 0.085}]
    rect li -0.79 [expr {$yp - 0.085}] -0.22 [expr {$yp + 0.085}]

    # Join gates and drains
    rect m1 -0.2 [expr {$yn - $wn / 2.0 - 0.39}] 0.2 [expr {$yn - $wn / 2.0 - 0.16}]
    rect m1 -0.2 [expr {$yp + $wp / 2.0 + 0.16}] 0.2 [expr {$yp + $wp / 2.0 + 0.39}]
    rect m1 -0.145 -0.89 0.145 0.89
    rect m1 0.29 [expr {$yn - $wn / 2.0}] 0.57 [expr {$yp + $wp / 2.0}]

    # Drop the input and output vias
    rect m2 -0.16 [expr {$D - 0.15}] 0.16 [expr {$D + 0.15}]
    square via1 0 $D 0.26
    rect m2 [expr {$xout - 0.16}] [expr {-$D - 0.15}] [expr {$xout + 0.16}] [expr {-$D + 0.15}]
    square via1 $xout -$D 0.26

    # Run the rings to the metal4 straps
    set yr [expr {$yn - $wn / 2.0 - 0.79}]
    rect m1 -2.15 [expr {$yr - 0.15}] 0 [expr {$yr + 0.15}]
    via_stack -1.9 $yr
    set yr [expr {$yp + $wp / 2.0 + 0.79}]
    rect m1 0 [expr {$yr - 0.15}] 2.15 [expr {$yr + 0.15}]
    via_stack 1.9 $yr
}

# Place a cell with its origin at (x, y)
proc core::place {cell x y flipped} {
    box values 0 0 0 0
    if {$flipped} {
        getcell $cell v child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

# Metal2 run between two x positions, ends past both vias
proc core::stub {x1 x2 y} {
    set lo [expr {min($x1, $x2) - 0.2}]
    set hi [expr {max($x1, $x2) + 0.2}]
    rect m2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
}

# Metal3 lane through a list of metal2 stubs
proc core::lane {x ys} {
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys { square via2 $x $y 0.28 }
}

# Draw the open tree, or the close tree as its mirror about y = 100 in lanes of its own
proc core::tree {which} {
    variable D
    variable xout
    variable leaf_base
    variable col_leaf
    variable col_upper
    variable left
    variable lanes
    set flipped [expr {$which eq "open"}]
    set lane [dict get $lanes $which]
    set mirror [expr {$which eq "close" ? "200.0 - " : ""}]
    set y [list apply [list {v} "expr {$mirror\$v}"]]

    # Work out every level in open-tree coordinates
    for {set k 0} {$k < 8} {incr k} {
        lappend leaf_in [expr {25.0 * $k + $leaf_base - $D}]
        lappend leaf_out [expr {25.0 * $k + $leaf_base + $D}]
    }
    for {set j 0} {$j < 4} {incr j} {
        set out [expr {([lindex $leaf_in [expr {2 * $j}]] + [lindex $leaf_in [expr {2 * $j + 1}]]) / 2.0}]
        lappend limb_out $out
        lappend limb_in [expr {$out - 2 * $D}]
    }
    for {set i 0} {$i < 2} {incr i} {
        set out [expr {([lindex $limb_in [expr {2 * $i}]] + [lindex $limb_in [expr {2 * $i + 1}]]) / 2.0}]
        lappend branch_out $out
        lappend branch_in [expr {$out - 2 * $D}]
    }
    set root_out [expr {([lindex $branch_in 0] + [lindex $branch_in 1]) / 2.0}]
    set root_in [expr {$root_out - 2 * $D}]

    # Place the inverters
    place column_tree_root $col_upper [{*}$y [expr {$root_out - $D}]] $flipped
    foreach out $branch_out { place column_tree_branch $col_upper [{*}$y [expr {$out - $D}]] $flipped }
    foreach out $limb_out { place column_tree_limb $col_upper [{*}$y [expr {$out - $D}]] $flipped }
    foreach out $leaf_out { place column_tree_leaf $col_leaf [{*}$y [expr {$out - $D}]] $flipped }

    # Bring the window edge in from the left
    set xin $col_upper
    set xo [expr {$col_upper + $xout}]
    stub $left $xin [{*}$y $root_in]
    set win_y [{*}$y $root_in]

    # Run every stub as far as the outer lane of its pair, so that both trees
    # carry the same metal whichever lane is their own
    foreach level {trunk limb stem} {
        set pair [list [dict get $lanes open $level] [dict get $lanes close $level]]
        set outer($level) [tcl::mathfunc::min {*}$pair]
        set inner($level) [tcl::mathfunc::max {*}$pair]
    }

    # Run the trunk to the branches
    set x [dict get $lane trunk]
    stub $outer(trunk) $xo [{*}$y $root_out]
    set ys [list [{*}$y $root_out]]
    foreach v $branch_in { stub $outer(trunk) $xin [{*}$y $v]; lappend ys [{*}$y $v] }
    lane $x $ys

    # Split to the limbs
    set x [dict get $lane limb]
    foreach i {0 1} {
        stub $outer(limb) $xo [{*}$y [lindex $branch_out $i]]
        set ys [list [{*}$y [lindex $branch_out $i]]]
        foreach v [lrange $limb_in [expr {2 * $i}] [expr {2 * $i + 1}]] {
            stub $outer(limb) $xin [{*}$y $v]
            lappend ys [{*}$y $v]
        }
        lane $x $ys
    }

    # Split to the leaves
    set x [dict get $lane stem]
    foreach j {0 1 2 3} {
        stub $xo $inner(stem) [{*}$y [lindex $limb_out $j]]
        set ys [list [{*}$y [lindex $limb_out $j]]]
        foreach v [lrange $leaf_in [expr {2 * $j}] [expr {2 * $j + 1}]] {
            stub $outer(stem) $col_leaf [{*}$y $v]
            lappend ys [{*}$y $v]
        }
        lane $x $ys
    }

    # Drive each clock pin and name the net
    set xl [expr {$col_leaf + $xout}]
    for {set k 0} {$k < 8} {incr k} {
        set yo [{*}$y [lindex $leaf_out $k]]
        set yp [{*}$y [expr {25.0 * $k + 10.0}]]
        rect m2 [expr {$xl - 0.15}] [expr {min($yo, $yp) - 0.15}] [expr {$xl + 0.15}] [expr {max($yo, $yp) + 0.15}]
        rect m2 [expr {$xl - 0.15}] [expr {$yp - 0.15}] 0.6 [expr {$yp + 0.15}]
        set pixel [expr {$which eq "open" ? $k : 7 - $k}]
        box values -1.0um [format %.3fum [expr {$yp - 0.15}]] -0.6um [format %.3fum [expr {$yp + 0.15}]]
        label clk_${which}$pixel c m2
    }
    return $win_y
}

# Feed the tree columns from the pixel straps
proc core::power {} {
    variable col_leaf
    variable col_upper
    variable shields

    # Run vss and vdd straps over both columns
    foreach x [list $col_upper $col_leaf] {
        rect m4 [expr {$x - 2.6}] -7.0 [expr {$x - 1.2}] 200.0
        rect m4 [expr {$x + 1.2}] -4.0 [expr {$x + 2.6}] 200.0
        rect via3 [expr {$x + 1.4}] -3.8 [expr {$x + 2.4}] -2.2
    }

    # Join them below the column, vss on metal4 and vdd on metal3
    rect m4 [expr {$col_upper - 2.6}] -7.0 5.0 -4.6
    rect m3 [expr {$col_upper + 1.2}] -4.0 9.0 -2.0
    rect via3 7.2 -3.8 8.8 -2.2

    # Shield the lanes and tie the shields to vss
    foreach x $shields { rect m3 [expr {$x - 0.2}] -1.3 [expr {$x + 0.2}] 200.0 }
    rect m3 [expr {[lindex $shields 0] - 0.2}] -1.3 [expr {$col_upper - 1.2}] -0.7
    rect m3 [expr {[lindex $shields 5] - 0.2}] -1.3 [expr {$col_leaf - 1.2}] -0.7
    rect via3 [expr {$col_upper - 2.3}] -1.2 [expr {$col_upper - 1.5}] -0.8
    rect via3 [expr {$col_leaf - 2.3}] -1.2 [expr {$col_leaf - 1.5}] -0.8
}

# Extend the pixel through-lines one pitch below the column
proc core::lines {} {
    rect m4 1.0 -25.0 5.0 0.0
    rect m4 7.0 -25.0 9.0 0.0
    rect m3 11.0 -25.0 12.0 0.0
    rect m3 13.0 -25.0 14.0 0.0
}

# Label a port on a piece of metal
proc core::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make $index
}

# Draw the tree inverters
puts "column_core: drawing the tree inverters"
core::inverter column_tree_root 2.4 2.4
core::inverter column_tree_branch 1.5 5
core::inverter column_tree_limb 2 2.4
core::inverter column_tree_leaf 1 3

# Read the pixel outline
load pixel
select top cell
set scale [cif scale out]
lassign [lmap v [box values] {expr {$v * $scale}}] px1 py1 px2 py2
set pixel_width [expr {round($px2 * 1000) / 1000.0}]
puts [format "column_core: pixel spans x %.3f to %.3f, y %.3f to %.3f um" $px1 $px2 $py1 $py2]
if {abs($px1) > 0.001 || abs($py1) > 0.001 || abs($py2 - 25.0) > 0.001 || $px2 > 70.0} {
    puts "column_core: warning, the pixel outline is not 0 to W by 0 to 25 um with W at most 70"
}

# Draw the core
load column_core -silent
puts "column_core: drawing the trees, straps and lines"
set win_open [core::tree open]
set win_close [core::tree close]
core::power
core::lines
for {set k 0} {$k < 8} {incr k} {
    core::place pixel 0 [expr {25.0 * $k}] 0
}

# Label the ports
set left $core::left
core::pin win_open m2 $left [expr {$win_open - 0.15}] [expr {$left + 0.4}] [expr {$win_open + 0.15}] 1
core::pin win_close m2 $left [expr {$win_close - 0.15}] [expr {$left + 0.4}] [expr {$win_close + 0.15}] 2
core::pin quench_b m3 13.0 -25.0 14.0 -24.4 3
core::pin bias m3 11.0 -25.0 12.0 -24.4 4
set index 5
foreach {name layer x1 y1 x2 y2} [list \
    anode m3 [expr {$pixel_width - 0.6}] 12.2 $pixel_width 12.8 \
    q_open m2 [expr {$pixel_width - 0.6}] 4.7 $pixel_width 5.3 \
    q_close m2 [expr {$pixel_width - 0.6}] 19.7 $pixel_width 20.3] {
    for {set k 0} {$k < 8} {incr k} {
        set dy [expr {25.0 * $k}]
        core::pin $name$k $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] $index
        incr index
    }
}
core::pin vdd m4 7.0 -25.0 9.0 -24.4 29
core::pin vss m4 1.0 -25.0 5.0 -24.4 30

# Write the layout
gds write column_core
puts "column_core: wrote build/layout/column_core.gds"
quit -noprompt
