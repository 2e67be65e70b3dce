# SPAD pixel cell

namespace eval pixel {

# device sizes: name {generator w l nf}
variable size
array set size {
    clk1n {nfet_01v8_lvt 0.96 0.15 1}   clk1p {pfet_01v8 1.89 0.15 1}
    clk2n {nfet_01v8_lvt 0.64 0.15 1}   clk2p {pfet_01v8 1.26 0.15 1}
    min_n {nfet_01v8_lvt 1.26 0.15 1}   min_p {pfet_01v8 1.68 0.15 1}
    m1n   {nfet_01v8_lvt 1.68 0.15 1}   m1p   {pfet_01v8 1.68 0.15 1}
    isolaten {nfet_01v8_lvt 0.42 0.15 1} isolatep {pfet_01v8 0.84 0.15 1}
    m2n   {nfet_01v8_lvt 0.84 0.15 1}   m2p   {pfet_01v8 0.84 0.15 1}
    mfb_n {nfet_01v8_lvt 0.84 0.15 1}   mfb_p {pfet_01v8 0.84 0.15 1}
    sin_n {nfet_01v8_lvt 0.42 0.15 1}   sin_p {pfet_01v8 0.42 0.15 1}
    s1n   {nfet_01v8_lvt 0.42 0.15 1}   s1p   {pfet_01v8 0.42 0.15 1}
    s2n   {nfet_01v8_lvt 0.42 0.15 1}   s2p   {pfet_01v8 0.42 0.15 1}
    sfb_n {nfet_01v8_lvt 0.42 0.15 1}   sfb_p {pfet_01v8 0.42 0.15 1}
    qn    {nfet_01v8_lvt 0.42 0.15 1}   qp    {pfet_01v8 0.84 0.15 1}
    buf1n {nfet_01v8 0.42 0.15 1}       buf1p {pfet_01v8 0.84 0.15 1}
    buf2n {nfet_01v8 1.0 0.15 1}        buf2p {pfet_01v8 2.0 0.15 1}
    quench {pfet_01v8 3.0 0.15 1}
    bias   {nfet_01v8_lvt 4.5 0.15 2}
    sensen {nfet_01v8_lvt 10 0.15 2}
    sensep {pfet_01v8 0.42 0.15 1}
    detn   {nfet_01v8_lvt 0.72 0.15 1}
    detp   {pfet_01v8 1.5 0.15 1}
    buffern {nfet_01v8 1.5 0.15 1}
    bufferp {pfet_01v8 2.6 0.15 1}
    drivern {nfet_01v8 1.6 0.15 1}
    driverp {pfet_01v8 3.5 0.15 1}
}
variable biasres {l 4.41}
variable senseres {l 16}

# The front end from the sense resistor on is placed 4 um right of its own
# coordinates.
variable ox 0
variable shift 4.0
variable H 25.0

# painting helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $pixel::ox}]
    set x2 [expr {$x2 + $pixel::ox}]
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
        [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
proc hwire {layer x1 x2 y {w 0.26}} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc vwire {layer x y1 y2 {w 0.26}} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc pad {layer x y hx hy} {rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]}

# via1 with its pads wider in x (h) or square
proc via1 {x y {shape s}} {
    set hy [expr {$shape eq "h" ? 0.13 : 0.16}]
    pad metal1 $x $y 0.16 $hy
    pad metal2 $x $y 0.16 $hy
    pad via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    pad metal2 $x $y 0.2 0.2
    pad metal3 $x $y 0.2 0.2
    pad via2 $x $y 0.14 0.14
}
# via arrays over a rectangle, metals 0.15 um wider than the cut area
proc vias {layers x1 y1 x2 y2} {
    foreach {via lower upper} $layers {
        rect $lower [expr {$x1-0.15}] [expr {$y1-0.15}] [expr {$x2+0.15}] [expr {$y2+0.15}]
        rect $upper [expr {$x1-0.15}] [expr {$y1-0.15}] [expr {$x2+0.15}] [expr {$y2+0.15}]
        rect $via $x1 $y1 $x2 $y2
    }
}

# tap strip: diffusion, contacts, local interconnect and first metal
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect locali $x1 [expr {$y-0.2}] $x2 [expr {$y+0.55}]
    rect $cont [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.1}] [expr {$y+0.28}] [expr {$x2-0.1}] [expr {$y+0.45}]
}

# place a kit device with its origin at (x, y)
proc place {name generator x y orient params} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$params guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent [expr {$x + $pixel::ox}]um ${y}um
    identify $name
    select clear
}
proc dev {name x y} {
    lassign $pixel::size($name) type w l nf
    set pmos [string match p* $type]
    place $name $type $x $y 0 [list w $w l $l nf $nf topc [expr {!$pmos}] botc $pmos]
}

# NMOS with its diffusion from y up, gate contact on top; PMOS with the contact below
proc nmos {name cx y} {
    variable size
    set w [lindex $size($name) 1]
    dev $name $cx [expr {$y + $w/2 + 0.155}]
    return [list [expr {$y+$w}] [expr {$y+$w+0.16}] [expr {$y+$w+0.39}]]
}
proc pmos {name cx y} {
    variable size
    set w [lindex $size($name) 1]
    dev $name $cx [expr {$y + $w/2 - 0.18}]
    return [list [expr {$y+$w}] [expr {$y-0.435}] [expr {$y-0.205}]]
}

# flip-flop columns: N and P device, nets on their left and right sides, and the
# gate, either one link for an inverter or the tracks of a transmission gate
variable ffcols {
    {clk1n clk1p vss clkb vdd clkb inv}
    {clk2n clk2p vss clki vdd clki inv}
    {m2n m2p vss master_fb vdd master_fb inv}
    {mfb_n mfb_p master_fb master master_fb master {t2 t5}}
    {min_n min_p master d master d {t1 t2}}
    {m1n m1p vss master_b vdd master_b inv}
    {isolaten isolatep vss isolated vdd isolated inv}
    {sin_n sin_p isolated slave isolated slave {t2 t5}}
    {s1n s1p vss slave_b vdd slave_b inv}
    {s2n s2p vss slave_fb vdd slave_fb inv}
    {sfb_n sfb_p slave_fb slave slave_fb slave {t1 t2}}
    {qn qp vss q vdd q inv}
    {buf1n buf1p vss qb vdd qb inv}
    {buf2n buf2p vss out vdd out inv}
}

# flip-flop rows and tracks, in the lower half of the pixel
variable ff
array set ff {
    x0 1.665 pitch 1.3 yn 2.6 yp 7.2
    ta 2.2 t1 4.4 t2 4.9 t3 5.4 t4 5.9 t5 6.4 tc 9.9 clk 10.0 out 5.0 jog 4.65
}

proc col_x {i} {variable ff; expr {$ff(x0) + ($i-1)*$ff(pitch)}}
proc gap_x {i} {expr {[col_x $i] + 0.65}}
set ff(end) [expr {[gap_x [llength $ffcols]] + 1.035}]

# The front end is drawn against a flip-flop 18.95 um long and moves with its
# extra length.
variable grow [expr {$ff(end) - 18.95}]
variable W [expr {46.8 + $shift + $grow}]

# draw the flip-flop and its output buffers as cell pixel_ff
proc draw_ff {} {
    variable ff
    variable ffcols
    puts "pixel: drawing the flip-flop"
    load pixel_ff
    set yn $ff(yn)
    set yp $ff(yp)

    # place the columns, join each device to its gap lines and note their extent
    set i 0
    foreach c $ffcols {
        incr i
        lassign $c nn pn nl nr pl pr gate
        set x [col_x $i]
        lassign [nmos $nn $x $yn] ntop npad0 npad1
        lassign [pmos $pn $x $yp] ptop ppad0 ppad1
        set left [expr {$i-1}]
        foreach {net side y0 y1 rail} [list $nl l $yn $ntop 1.65 $nr r $yn $ntop 1.65 \
                                           $pl l $yp $ptop 11.35 $pr r $yp $ptop 11.35] {
            set xs [expr {$side eq "l" ? $x-0.22 : $x+0.22}]
            if {$net eq "vss"} {
                vwire metal1 $xs $rail $y0 0.23
            } elseif {$net eq "vdd"} {
                vwire metal1 $xs $y1 $rail 0.23
            } elseif {$side eq "l"} {
                rect metal1 [gap_x $left] $y0 [expr {$x-0.105}] $y1
                lappend span($left) $y0 $y1
            } else {
                rect metal1 [expr {$x+0.105}] $y0 [gap_x $i] $y1
                lappend span($i) $y0 $y1
            }
        }
        if {$gate eq "inv"} {
            vwire metal1 $x $npad0 $ppad1
        } else {
            lassign $gate tn tp
            vwire metal1 $x $npad0 $ff($tn)
            via1 $x $ff($tn)
            vwire metal1 $x $ff($tp) $ppad1
            via1 $x $ff($tp)
        }
    }

    # draw the gap lines: the tracks each reaches, and whether it feeds the next gate
    set gaps {
        0 {clk} 1   1 {t1 t5} 1   2 {t2} 0   3 {} 0   4 {t3} 0   5 {tc} 0   6 {t4} 0
        7 {} 0      8 {ta} 1      9 {} 1     10 {} 0    11 {ta} 1  12 {} 1    13 {} 1
        14 {out} 0
    }
    foreach {i tracks jog} $gaps {
        set gx [gap_x $i]
        foreach t $tracks {
            via1 $gx $ff($t)
            lappend span($i) [expr {$ff($t)-0.16}] [expr {$ff($t)+0.16}]
        }
        if {$jog} {
            hwire metal1 [expr {$gx-0.13}] [col_x [expr {$i+1}]] $ff(jog)
            lappend span($i) [expr {$ff(jog)-0.13}] [expr {$ff(jog)+0.13}]
        }
        vwire metal1 $gx [tcl::mathfunc::min {*}$span($i)] [tcl::mathfunc::max {*}$span($i)]
    }

    # route the clocks, master to both of its readers, master_b and the slave link on metal2
    hwire metal2 [gap_x 1] [col_x 11] $ff(t1)
    hwire metal2 [gap_x 1] [col_x 8] $ff(t5)
    hwire metal2 [gap_x 2] [col_x 11] $ff(t2)
    hwire metal2 [gap_x 4] [col_x 7] $ff(t3)
    via1 [col_x 6] $ff(t3)
    via1 [col_x 7] $ff(t3)
    hwire metal2 [col_x 3] [gap_x 6] $ff(t4)
    via1 [col_x 3] $ff(t4)
    hwire metal2 [gap_x 8] [gap_x 11] $ff(ta)

    # bring in the clock pin, and take out d and the buffered q
    rect metal2 0 9.7 [expr {[gap_x 0]+0.16}] 10.3
    via1 [gap_x 0] $ff(clk)
    hwire metal2 [gap_x 5] $ff(end) $ff(tc)
    hwire metal2 [gap_x 14] $ff(end) $ff(out) 0.3
    via1 [gap_x 14] $ff(out)

    # draw the rails, taps and the well
    rect metal1 0.2 0.2 $ff(end) 1.7
    tap p 0.5 [expr {$ff(end)-0.5}] 0.95
    rect metal1 0.2 11.3 $ff(end) 12.5
    rect nwell 0.6 6.7 [expr {$ff(end)-0.55}] 12.5
    rect nsubdiff 0.8 11.9 [expr {$ff(end)-0.85}] 12.5
    rect locali 0.8 11.45 [expr {$ff(end)-0.85}] 12.5
    rect nsc 0.9 12.15 [expr {$ff(end)-0.95}] 12.32
    rect mcon 0.9 11.55 [expr {$ff(end)-0.95}] 11.72
}

# front-end device origins; all but the bias switch move with the shift
variable at
array set at {
    bias {20.87 5.825} sensen {44.6 8.0}
    quench {45.6 18.82} sensep {23.6 17.53} senseres {31.5 12.9}
}

# Detector inverter and buffer columns, each with its output line on the right
# and the top of its NMOS. The buffer lies below the sense resistor, so its NMOS
# ends 0.525 um clear of the resistor's implant and its gate contacts 0.48 um
# clear of the resistor's poly.
variable inverters {
    detn detp 42.6 43.25 12.2
    buffern bufferp 38.2 38.85 11.2
    drivern driverp 36.6 37.25 11.2
}

# draw an inverter column: NMOS below the resistors with its gate contact on
# top, PMOS in the well with its contact below, joined by a metal1 gate line
proc inverter {n p x out top} {
    variable size
    set yn [expr {$top - [lindex $size($n) 1]}]
    lassign [nmos $n $x $yn] ntop npad0 npad1
    lassign [pmos $p $x 17.5] ptop ppad0 ppad1
    vwire metal1 [expr {$x-0.22}] 1.65 $ntop 0.23
    vwire metal1 [expr {$x-0.22}] [expr {$ptop-0.5}] 21.65 0.23
    rect metal1 [expr {$x+0.105}] $yn [expr {$out+0.13}] $ntop
    rect metal1 [expr {$x+0.105}] 17.5 [expr {$out+0.13}] $ptop
    vwire metal1 $x $npad0 $ppad1
    vwire metal1 $out [expr {min($yn, 10.34)}] $ptop
}

# draw the pixel: two flip-flops, the front end, rails, through-lines and pins
proc draw_pixel {} {
    foreach name {W H at biasres senseres shift grow size ox inverters} {variable $name}
    draw_ff
    puts "pixel: drawing the front end"
    load pixel

    # place the flip-flops, the closing one mirrored about the middle
    box values 0 0 0 0
    getcell pixel_ff child 0 0 parent 0 0
    identify ff_open
    getcell pixel_ff v child 0 12.5um parent 0 12.5um
    identify ff_close
    set ox $grow

    # place the bias switch and the bias resistor, its tail head at the switch's strap
    dev bias {*}$at(bias)
    place biasres res_high_po_2p85 [expr {19.8 + [dict get $biasres l]/2 + 2.08}] 15.0 90 $biasres

    # join the two fingers of the bias switch below its diffusion
    lassign $at(bias) bx by
    rect poly [expr {$bx-0.405}] [expr {$by-2.69}] [expr {$bx+0.315}] [expr {$by-2.525}]
    rect poly [expr {$bx+0.165}] [expr {$by-2.69}] [expr {$bx+0.315}] [expr {$by-2.25}]

    # route the avalanche path: sources to the rail, drain strap up to the resistor tail
    rect metal1 19.92 3.575 20.505 8.075
    rect metal1 19.92 1.65 20.33 3.575
    rect metal1 21.235 1.65 21.82 8.075
    rect via1 20.74 6.3 21.0 7.9
    rect metal1 20.74 6.2 21.0 8.0
    rect metal2 20.71 6.15 21.03 8.6
    rect metal2 20.1 8.5 21.6 15.9
    vias {via1 metal1 metal2} 20.2 14.3 21.5 15.7

    # route the bias gate from its through-line and widen the unused contact
    set ox 0
    via2 11.5 3.3
    hwire metal2 11.3 [expr {20.86 + $grow}] 3.3
    set ox $grow
    via1 20.7 3.3 h
    rect metal1 20.965 8.235 21.255 8.6

    # take the resistor's anode head up to metal3, clear of the pull-up route
    set head [expr {19.8 + [dict get $biasres l] + 4.16 - 1.08}]
    vias {via1 metal1 metal2} [expr {$head+0.15}] 14.3 [expr {$head+0.75}] 15.7
    vias {via2 metal2 metal3} [expr {$head+0.2}] 14.35 [expr {$head+0.7}] 15.65
    rect metal3 [expr {$head+0.05}] 14.85 [expr {45.5 + $shift}] 15.15

    # route det from the buffer to both flip-flops
    vwire metal2 18.8 9.77 15.23 0.3
    via2 18.8 10.5
    hwire metal3 18.6 [expr {36.95 + $shift}] 10.5 0.3

    # route quench_b from its through-line, supply the front-end PMOS, extend rails and taps
    set ox 0
    hwire metal3 13.5 [expr {45.25 + $shift + $grow}] 17.18 0.3
    set ox $grow
    set edge [expr {$W - $grow}]
    rect metal1 18.5 11.3 19.0 22.4
    rect metal1 18.5 21.6 [expr {$edge-0.5}] 22.4
    tap n 19.2 [expr {$edge-0.8}] 21.85
    rect nwell 18.2 16.9 [expr {$edge-0.5}] 22.6
    rect metal1 18.9 0.2 [expr {$edge-0.2}] 1.7
    tap p 18.45 [expr {$edge-0.5}] 0.95
    rect metal1 18.9 23.3 [expr {$edge-0.2}] 24.8
    tap p 18.45 [expr {$edge-0.5}] 24.05

    # move to the right-hand group
    set ox [expr {$shift + $grow}]
    foreach name {sensen quench sensep} {dev $name {*}$at($name)}
    place senseres res_high_po_0p35 {*}$at(senseres) 90 $senseres

    # join the two fingers of the sense pull-down above its diffusion
    lassign $at(sensen) sx sy
    rect poly [expr {$sx-0.315}] [expr {$sy+5.275}] [expr {$sx+0.405}] [expr {$sy+5.44}]
    rect poly [expr {$sx-0.315}] [expr {$sy+5.0}] [expr {$sx-0.165}] [expr {$sy+5.44}]

    # route the sense pull-down: sources to the rail, drain to sense
    rect metal1 43.65 3.0 44.235 13.0
    rect metal1 43.65 1.65 44.07 3.0
    rect metal1 44.965 1.65 45.5 13.0
    rect metal1 44.215 2.45 44.505 2.84
    rect via1 44.47 11.8 44.73 12.8
    rect metal1 44.47 11.7 44.73 12.9
    rect metal2 44.44 11.65 44.76 13.46
    rect metal2 42.44 13.14 44.76 13.46
    via1 42.6 13.3

    # route the anode: gate, pad, pin stack, quench drain and pull-up gate
    lassign $at(sensep) px py
    rect metal1 44.695 13.16 44.985 14.1
    rect metal1 44.035 14.05 46.08 15.95
    vias {via1 metal1 metal2} 44.3 14.3 45.85 15.7
    vias {via2 metal2 metal3} 45.2 14.35 45.85 15.65
    rect metal3 45.0 11.0 46.8 15.85
    rect metal1 45.705 17.5 46.3 18.5
    rect metal1 46.0 15.5 46.3 18.5
    vwire metal2 44.3 15.8 16.73 0.3
    hwire metal2 [expr {$px-0.16}] 44.45 16.6
    vwire metal2 $px 16.47 17.34 0.32
    via1 $px 17.18

    # route the quench gate
    via1 45.6 17.18
    hwire metal2 44.85 45.76 17.18 0.32
    via2 45.05 17.18

    # draw the detector inverter and the buffer, and join sense to the first
    foreach {n p x out top} $inverters {inverter $n $p $x $out $top}
    rect metal1 41.4 12.775 42.6 13.46

    # link det_early and det_b on metal2 over the bias resistor
    via1 43.25 15.2
    hwire metal2 38.04 43.41 15.2 0.32
    via1 38.2 15.2
    via1 38.85 14.3
    hwire metal2 36.44 39.01 14.3 0.32
    via1 36.6 14.3

    # take det down to its route
    via1 37.25 10.5
    rect metal2 36.55 10.3 37.41 10.7
    via2 36.75 10.5

    # route pullup from the pull-up PMOS to the resistor, and its source to vdd
    set so [expr {[lindex $size(sensep) 2]/2 + 0.145}]
    rect metal1 [expr {$px-0.91}] 17.5 [expr {$px-$so+0.115}] 17.92
    via1 [expr {$px-0.75}] 17.71
    vwire metal2 [expr {$px-0.75}] 12.74 17.87 0.32
    via1 [expr {$px-0.75}] 12.9
    vwire metal1 [expr {$px+$so}] 17.92 21.65 0.23
    vwire metal1 45.38 18.5 21.65 0.23
    set ox 0

    # draw the through-lines and tie them down
    rect metal4 1.0 0 5.0 $H
    rect metal4 7.0 0 9.0 $H
    rect metal3 11.0 0 12.0 $H
    rect metal3 13.0 0 14.0 $H
    set stack {via1 metal1 metal2 via2 metal2 metal3 via3 metal3 metal4}
    vias $stack 1.2 0.4 4.8 1.5
    vias $stack 1.2 23.5 4.8 24.6
    vias $stack 7.2 11.5 8.8 13.5

    # take the outputs to the right edge
    rect metal2 [expr {18.9 + $grow}] 4.85 $W 5.15
    rect metal2 [expr {18.9 + $grow}] 19.85 $W 20.15

    # label the pins in port order, then the probed inner nets
    set pins [list \
        anode metal3 [expr {$W-3}] 11.0 $W 14.0 \
        quench_b metal3 13.0 0 14.0 $H \
        bias metal3 11.0 0 12.0 $H \
        clk_open metal2 0 9.7 0.6 10.3 \
        clk_close metal2 0 14.7 0.6 15.3 \
        q_open metal2 [expr {$W-0.6}] 4.7 $W 5.3 \
        q_close metal2 [expr {$W-0.6}] 19.7 $W 20.3 \
        vdd metal4 7.0 0 9.0 $H \
        vss metal4 1.0 0 5.0 $H]
    set n 0
    foreach {name layer x1 y1 x2 y2} $pins {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make [incr n]
    }
    set right [expr {$shift + $grow}]
    foreach {name x} [list det [expr {37.25+$right}] det_b [expr {38.85+$right}] \
                          det_early [expr {43.25+$right}] sense [expr {42.6+$right}]] {
        box values ${x}um 15.0um ${x}um 15.0um
        label $name c metal1
    }

    # save the cell and everything below it
    set cells {}
    set todo pixel
    while {[llength $todo]} {
        set todo [lassign $todo cell]
        if {$cell ni $cells} {
            lappend cells $cell
            lappend todo {*}[cellname list children $cell]
        }
    }
    writeall force {*}$cells
    puts "pixel: saved [llength $cells] cells, [format %.2f $W] um wide"
}
}

pixel::draw_pixel
