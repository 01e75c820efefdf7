# ota1 layout

# Work in units of 5 nm (magscale 1 2) throughout
snap internal
drc off

# Start from an empty cell: load would read an ota1.mag left by an earlier run
file delete -force ota1.mag ota1.gds
load ota1

set TRACK_W 80
set TRACK_P 180
set MARGIN 140
set TRUNK_W 80
set TRUNK_P 200
# via1 areas of 0.32 um: Magic's 0.26 um minimum leaves the cut short of via.5a's 0.085 um end enclosure
set VIA1 64
set VIA2 64
set VIA3 100

set trunk_nets {}
array set cache {}
array set track_y {}
array set track_x1 {}
array set track_x0 {}
set right_edge 0
set left_edge 0
set left_first {dia_p fold_p outp crpo top_p crpb inp}
set right_nets {dia_n fold_n outn crno top_n crnb inn}

proc paint_rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc centred {layer xc yc size} {
    set h [expr {$size / 2}]
    paint_rect $layer [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# Read one layer group of a generated cell's .mag as bounding boxes of touching rectangles
proc mag_groups {file layers} {
    set fh [open $file]
    set rects {}
    set take 0
    set fbox {}
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set take [expr {[lsearch $layers $layer] >= 0}]
        } elseif {$take && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        } elseif {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set fbox [list $a $b $c $d]
        }
    }
    close $fh
    set groups {}
    foreach r $rects {
        set merged [list $r]
        set rest {}
        foreach g $groups {
            set hit 0
            foreach q $g {
                if {[lindex $q 0] <= [lindex $r 2] && [lindex $r 0] <= [lindex $q 2] &&
                    [lindex $q 1] <= [lindex $r 3] && [lindex $r 1] <= [lindex $q 3]} {
                    set hit 1
                    break
                }
            }
            if {$hit} { set merged [concat $merged $g] } else { lappend rest $g }
        }
        set groups [concat $rest [list $merged]]
    }
    set boxes {}
    foreach g $groups {
        set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
        foreach q $g {
            lassign $q a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
        lappend boxes [list [expr {int($x0)}] [expr {int($y0)}] [expr {int($x1)}] [expr {int($y1)}]]
    }
    return [list $fbox $boxes]
}

# Generate a device once per parameter set and read its terminals
proc device {kind args} {
    global cache
    set key "$kind $args"
    if {[info exists cache($key)]} { return $cache($key) }
    box 0 -400000 0 -400000
    eval magic::gencell sky130::$kind scratch $args
    select cell scratch
    set def [instance list celldef]
    delete
    writeall force $def
    if {[string match *cap_mim* $kind]} {
        lassign [mag_groups $def.mag {metal4 via3 mimcapcontact}] fbox boxes
        set boxes [lsort -real -decreasing -command area_cmp $boxes]
        set terms [list top [lindex $boxes 0] bottom [lindex $boxes 1]]
        lassign [mag_groups $def.mag {metal3}] - plates
        lappend terms plate [lindex $plates 0]
    } else {
        lassign [mag_groups $def.mag {metal1 viali}] fbox boxes
        lassign $fbox fx0 fy0 fx1 fy1
        set bars {}; set others {}
        foreach b $boxes {
            set xc [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
            if {abs($xc - $fx0) < 30 || abs($xc - $fx1) < 30} { lappend bars $b } else { lappend others $b }
        }
        set ymin 1e9
        foreach b $others { set ymin [expr {min($ymin, [lindex $b 1])}] }
        set pads {}; set strips {}
        foreach b $others {
            if {[lindex $b 1] - $ymin < 10} { lappend pads $b } else { lappend strips $b }
        }
        set terms [list bars [lsort -integer -index 0 $bars] pads [lsort -integer -index 0 $pads] \
                       strips [lsort -integer -index 0 $strips]]
    }
    set cache($key) [list $def $fbox $terms]
    return $cache($key)
}

proc area_cmp {a b} {
    set aa [expr {([lindex $a 2] - [lindex $a 0]) * ([lindex $a 3] - [lindex $a 1])}]
    set bb [expr {([lindex $b 2] - [lindex $b 0]) * ([lindex $b 3] - [lindex $b 1])}]
    return [expr {$aa < $bb ? -1 : ($aa > $bb ? 1 : 0)}]
}

proc gencell_args {type w l nf} {
    if {[string match *cap_mim* $type]} { return [list w $w l $l] }
    return [list w [expr {$w / double($nf)}] l $l nf $nf guard 1 topc 0 botc 1 viagl 100 viagr 100]
}

# Place a row of MOS units {type w l nf s d g b}, abutted and centred on x = 0, their bounding boxes at y
proc place_mos_row {y units} {
    set width 0
    foreach u $units {
        lassign $u type w l nf
        lassign [lindex [device $type {*}[gencell_args $type $w $l $nf]] 1] fx0 fy0 fx1 fy1
        set width [expr {$width + $fx1 - $fx0}]
    }
    set x [expr {-$width / 2}]
    set ::left_edge [expr {min($::left_edge, $x)}]
    set placed {}
    foreach u $units {
        lassign $u type w l nf
        set dev [device $type {*}[gencell_args $type $w $l $nf]]
        lassign $dev def fbox terms
        lassign $fbox fx0 fy0 fx1 fy1
        set ox [expr {$x - $fx0}]
        set oy [expr {$y - $fy0}]
        box $ox $oy $ox $oy
        getcell $def child 0 0
        lappend placed [list $u $ox $oy $dev]
        set x [expr {$x + $fx1 - $fx0}]
    }
    set ::right_edge [expr {max($::right_edge, $x)}]
    return $placed
}

# Place a row of MIM units {type w l top bottom topside bottomside}, each centred in a slot, the row on x = 0
proc place_mim_row {y slot units} {
    set x [expr {-[llength $units] * $slot / 2}]
    set ::left_edge [expr {min($::left_edge, $x)}]
    set placed {}
    foreach u $units {
        lassign $u type w l
        set dev [device $type {*}[gencell_args $type $w $l 1]]
        set ox [expr {$x + $slot / 2}]
        set oy [expr {$y + $slot / 2}]
        box $ox $oy $ox $oy
        getcell [lindex $dev 0] child 0 0
        lappend placed [list $u $ox $oy $dev]
        set x [expr {$x + $slot}]
    }
    set ::right_edge [expr {max($::right_edge, $x)}]
    return $placed
}

# Terminals of placed units as {net side x yend layer}; side up rises to the channel above
proc row_terminals {placed} {
    set out {}
    set last {}
    foreach p $placed {
        lassign $p u ox oy dev
        lassign $dev def fbox terms
        array unset t
        array set t $terms
        if {[string match *cap_mim* [lindex $u 0]]} {
            lassign $u type w l top bottom topside bottomside
            foreach {net which side} [list $top top $topside $bottom bottom $bottomside] {
                if {$net eq "-"} continue
                lassign $t($which) a b c d
                set xc [expr {$ox + ($a + $c) / 2}]
                set yend [expr {$side eq "up" ? $oy + $d : $oy + $b}]
                lappend out [list $net $side $xc $yend metal4]
            }
            continue
        }
        lassign $u type w l nf s d g b
        set i 0
        foreach st $t(strips) {
            lassign $st a bb c dd
            set net [expr {$i % 2 == 0 ? $s : $d}]
            lappend out [list $net up [expr {$ox + ($a + $c) / 2}] [expr {$oy + $dd}] metal1]
            incr i
        }
        foreach pd $t(pads) {
            lassign $pd a bb c dd
            lappend out [list $g down [expr {$ox + ($a + $c) / 2}] [expr {$oy + $bb}] metal1]
        }
        lassign [lindex $t(bars) 0] a bb c dd
        lappend out [list $b up [expr {$ox + ($a + $c) / 2}] [expr {$oy + $dd}] metal1]
        set last [list $b $ox $oy [lindex $t(bars) end]]
    }
    if {$last ne {}} {
        lassign $last b ox oy bar
        lassign $bar a bb c dd
        lappend out [list $b up [expr {$ox + ($a + $c) / 2}] [expr {$oy + $dd}] metal1]
    }
    return $out
}

proc unit_nets {units side} {
    set nets {}
    foreach u $units {
        if {[string match *cap_mim* [lindex $u 0]]} {
            lassign $u type w l top bottom topside bottomside
            set candidates {}
            if {$topside eq $side} { lappend candidates $top }
            if {$bottomside eq $side} { lappend candidates $bottom }
        } else {
            lassign $u type w l nf s d g b
            set candidates [expr {$side eq "down" ? [list $g] : [list $s $d $b]}]
        }
        foreach n $candidates {
            if {$n ne "-" && [lsearch $nets $n] < 0} { lappend nets $n }
        }
    }
    return $nets
}

# Draw the stubs of one side to their tracks; the first track centre is y0, the others step by dir
proc draw_channel {terms nets side y0 dir} {
    global TRACK_P VIA1 VIA2 VIA3 track_y track_x0 track_x1 trunk_nets
    set k 0
    foreach net $nets {
        set yt [expr {$y0 + $dir * $k * $TRACK_P}]
        set xmax -1000000
        set xmin 1000000
        foreach t $terms {
            lassign $t tn ts x yend layer
            if {$tn ne $net || $ts ne $side} continue
            if {$layer eq "metal1"} {
                paint_rect metal1 [expr {$x - 23}] [expr {min($yend, $yt)}] [expr {$x + 23}] [expr {max($yend, $yt)}]
                centred via1 $x $yt $VIA1
            } else {
                # stack via3 on via2: the kit's Magic rules allow it, and a MIM has no metal1
                paint_rect metal4 [expr {$x - 40}] [expr {min($yend, $yt)}] [expr {$x + 40}] [expr {max($yend, $yt)}]
                centred via2 $x $yt $VIA2
                centred via3 $x $yt $VIA3
            }
            set xmax [expr {max($xmax, $x)}]
            set xmin [expr {min($xmin, $x)}]
        }
        lappend track_y($net) $yt
        lappend track_x1($net) $xmax
        lappend track_x0($net) $xmin
        if {[lsearch $trunk_nets $net] < 0} { lappend trunk_nets $net }
        incr k
    }
}

# Build one row with its gate channel below and its source/drain channel above; returns the next free y.
# Metal1 stubs rise from the strips and guard-ring bars, or drop from the gate pads, across the li-only
# rings to one metal2 track per net; the generator's gate pads block a strip from passing on metal1.
proc build_row {y units {slot 0}} {
    global TRACK_P MARGIN
    set down [unit_nets $units down]
    set up [unit_nets $units up]
    set ybottom [expr {$y + [llength $down] * $TRACK_P + $MARGIN}]
    if {$slot > 0} {
        set placed [place_mim_row $ybottom $slot $units]
        set height $slot
    } else {
        set placed [place_mos_row $ybottom $units]
        set height 0
        foreach p $placed {
            lassign [lindex $p 3 1] fx0 fy0 fx1 fy1
            set height [expr {max($height, $fy1 - $fy0)}]
        }
    }
    set terms [row_terminals $placed]
    draw_channel $terms $down down [expr {$ybottom - $MARGIN - $TRACK_P / 2}] -1
    set ytop [expr {$ybottom + $height}]
    draw_channel $terms $up up [expr {$ytop + $MARGIN + $TRACK_P / 2}] 1
    set ::last_placed $placed
    return [expr {$ytop + $MARGIN + [llength $up] * $TRACK_P}]
}

# Repeat a unit pattern over side p and side n, the unit names in order
proc mirror_units {pattern unit netsp netsn} {
    set out {}
    foreach side [split $pattern ""] {
        if {$side eq "p"} { lappend out [concat $unit $netsp] } else { lappend out [concat $unit $netsn] }
    }
    return $out
}

# Tie a MIM dummy's plates together on metal4 and return its plate
proc tie_dummy {p} {
    lassign $p u ox oy dev
    array set t [lindex $dev 2]
    lassign $t(top) a b c d
    lassign $t(bottom) e f g h
    paint_rect metal4 [expr {$ox + $c - 10}] [expr {$oy - 100}] [expr {$ox + $e + 10}] [expr {$oy + 100}]
    lassign $t(plate) a b c d
    return [list [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]]
}

set PF sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set NF sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set CM sky130_fd_pr__cap_mim_m3_1
set NWELL_GAP 400

set y 0

# Draw the folding sinks MF, 8 units a side, interleaved p n n p
set y [build_row $y [mirror_units pnnppnnppnnppnnp [list $NF 1 1 1] {vss fold_p vbn vss} {vss fold_n vbn vss}]]

# Draw the diode MD and its recycling copies MM around the row centre
set mp [list vss fold_p dia_p vss]
set mn [list vss fold_n dia_n vss]
set y [build_row $y [list [concat $NL 3 0.5 1 $mp] [concat $NL 3 0.5 1 $mn] [concat $NL 3 0.5 1 $mp] \
    [concat $NL 3 0.5 1 $mn] [list $NL 3 0.5 1 vss dia_p dia_p vss] [list $NL 3 0.5 1 vss dia_n dia_n vss] \
    [concat $NL 3 0.5 1 $mn] [concat $NL 3 0.5 1 $mp] [concat $NL 3 0.5 1 $mn] [concat $NL 3 0.5 1 $mp]]]

# Draw the n cascodes MC
set y [build_row $y [list [list $NL 84 1 12 fold_p outp vbnc vss] [list $NL 84 1 12 fold_n outn vbnc vss]]]

# Draw the p cascodes MQ
set y [build_row [expr {$y + $NWELL_GAP}] [list [list $PF 168 1 24 top_p outp vbpc vdd] [list $PF 168 1 24 top_n outn vbpc vdd]]]

# Draw the input units in one common-centroid row: inp units at 1 4 6 7, inn units at 2 3 5 8, with
# the direct units MBp and MBn side by side at the centre and a dummy at each end
set ap [list vtail dia_p inp vdd]
set an [list vtail dia_n inn vdd]
set dummy [list $PL 10 0.5 2 vdd vdd vdd vdd]
set y [build_row $y [list $dummy [concat $PL 10 0.5 2 $ap] [concat $PL 10 0.5 2 $an] [concat $PL 10 0.5 2 $an] \
    [list $PL 10 0.5 2 vtail fold_n inp vdd] [list $PL 10 0.5 2 vtail fold_p inn vdd] \
    [concat $PL 10 0.5 2 $ap] [concat $PL 10 0.5 2 $ap] [concat $PL 10 0.5 2 $an] $dummy]]

# Draw the input cross capacitors CDp and CDn just above the input units
set cd [list $CM 13.5 13.5]
set y [build_row $y [list [concat $cd inp inn up down] [concat $cd inn inp up down]] 3600]

# Draw the tail MT
set tail {}
for {set i 0} {$i < 16} {incr i} { lappend tail [list $PF 2 1 1 vdd vtail vbp vdd] }
set y [build_row $y $tail]

# Draw the loads ML, 20 units a side over two rows, and the controlled loads MK, interleaved p n n p
set y [build_row $y [mirror_units pnnppnnppnnppnnppnnp [list $PF 2 1 1] {vdd top_p vbp vdd} {vdd top_n vbp vdd}]]
set y [build_row $y [mirror_units nppnnppnnppnnppnnppn [list $PF 2 1 1] {vdd top_p vbp vdd} {vdd top_n vbp vdd}]]
set y [build_row $y [mirror_units pnnppnnppnnppnnppnnp [list $PF 2 1 1] {vdd top_p cmfb vdd} {vdd top_n cmfb vdd}]]

# Draw the CMFB switches next to their capacitors, p side first
set y [build_row $y [list \
    [list $PL 0.42 0.35 1 outp crpo ph1b vdd] [list $PL 0.42 0.35 1 vcm crpo ph2b vdd] \
    [list $PL 0.42 0.35 1 cmfb crpb ph1b vdd] [list $PL 0.42 0.35 1 vbp crpb ph2b vdd] \
    [list $PL 0.42 0.35 1 outn crno ph1b vdd] [list $PL 0.42 0.35 1 vcm crno ph2b vdd] \
    [list $PL 0.42 0.35 1 cmfb crnb ph1b vdd] [list $PL 0.42 0.35 1 vbp crnb ph2b vdd]]]

# Draw the CMFB switches, n side
set y [build_row [expr {$y + $NWELL_GAP}] [list \
    [list $NL 0.42 0.15 1 outp crpo ph1 vss] [list $NL 0.42 0.15 1 vcm crpo ph2 vss] \
    [list $NL 0.42 0.15 1 cmfb crpb ph1 vss] [list $NL 0.42 0.15 1 vbp crpb ph2 vss] \
    [list $NL 0.42 0.15 1 outn crno ph1 vss] [list $NL 0.42 0.15 1 vcm crno ph2 vss] \
    [list $NL 0.42 0.15 1 cmfb crnb ph1 vss] [list $NL 0.42 0.15 1 vbp crnb ph2 vss]]]

# Draw the CMFB capacitors as a cross-coupled quad (CCp and CCn on one diagonal, CRp and CRn on the other)
# in a ring of 8.5 um dummies tied to vss; slots of 12.5 um leave 2 um between the 10.4 um bottom plates
set MIM_SLOT 2500
set cc [list $CM 8.5 8.5]
set cr [list $CM 6 6]
set dummy_mim [concat $cc - - up up]
set mim_bottom [build_row [expr {$y + 200}] [list $dummy_mim $dummy_mim $dummy_mim $dummy_mim] $MIM_SLOT]
set ring [list]
foreach p $last_placed { lappend ring [tie_dummy $p] }
set y $mim_bottom
set y [build_row $y [list [concat $cc - vss up down] [concat $cr crpo crpb down down] \
    [concat $cc outn cmfb down down] $dummy_mim] $MIM_SLOT]
set core_low $last_placed
set y [build_row $y [list $dummy_mim [concat $cc outp cmfb up up] [concat $cr crno crnb up up] $dummy_mim] $MIM_SLOT]
set core_high $last_placed
set y [build_row $y [list $dummy_mim $dummy_mim $dummy_mim $dummy_mim] $MIM_SLOT]
set top_row $last_placed

# Join the ring's plates on metal3
set plates {}
foreach p [concat [list [lindex $core_low 0] [lindex $core_low 3] [lindex $core_high 0] [lindex $core_high 3]] $top_row] {
    lappend plates [tie_dummy $p]
}
set bottom_plates [lrange $ring 0 3]
set top_plates [lrange $plates 4 7]
foreach row [list $bottom_plates $top_plates] {
    for {set i 0} {$i < 3} {incr i} {
        lassign [lindex $row $i] a b c d
        lassign [lindex $row [expr {$i + 1}]] e f g h
        set yc [expr {($b + $d) / 2}]
        paint_rect metal3 [expr {$c - 10}] [expr {$yc - 100}] [expr {$e + 10}] [expr {$yc + 100}]
    }
}
foreach column {0 3} index {0 1} {
    set stack [list [lindex $bottom_plates $column] [lindex $plates $index] [lindex $plates [expr {$index + 2}]] \
        [lindex $top_plates $column]]
    for {set i 0} {$i < 3} {incr i} {
        lassign [lindex $stack $i] a b c d
        lassign [lindex $stack [expr {$i + 1}]] e f g h
        set xc [expr {($a + $c) / 2}]
        paint_rect metal3 [expr {$xc - 100}] [expr {$d - 10}] [expr {$xc + 100}] [expr {$f + 10}]
    }
}

# Draw a metal3 trunk per net beside the rows and join its tracks with via2. The n-side nets go right
# and the p-side nets left in the same order, so both sides see the same wire lengths and neighbours
# and the inp and inn trunks never run side by side.
set order $left_first
foreach net $trunk_nets {
    if {[lsearch $left_first $net] < 0 && [lsearch $right_nets $net] < 0} { lappend order $net }
}
foreach net $trunk_nets {
    if {[lsearch $right_nets $net] >= 0} {
        set xt [expr {$right_edge + 400 + [lsearch $right_nets $net] * $TRUNK_P}]
    } else {
        set xt [expr {$left_edge - 400 - [lsearch $order $net] * $TRUNK_P}]
    }
    set side [expr {[lsearch $right_nets $net] >= 0 ? "right" : "left"}]
    set ys [lsort -integer $track_y($net)]
    set y0 [expr {[lindex $ys 0] - $TRACK_W / 2}]
    set y1 [expr {max([lindex $ys end] + $TRACK_W / 2, $y0 + 200)}]
    paint_rect metal3 [expr {$xt - $TRUNK_W / 2}] $y0 [expr {$xt + $TRUNK_W / 2}] $y1
    foreach yt $track_y($net) x0 $track_x0($net) x1 $track_x1($net) {
        if {$side eq "left"} {
            paint_rect metal2 [expr {$xt - $TRUNK_W / 2}] [expr {$yt - $TRACK_W / 2}] [expr {$x1 + 40}] [expr {$yt + $TRACK_W / 2}]
        } else {
            paint_rect metal2 [expr {$x0 - 40}] [expr {$yt - $TRACK_W / 2}] [expr {$xt + $TRUNK_W / 2}] [expr {$yt + $TRACK_W / 2}]
        }
        centred via2 $xt $yt $VIA2
    }
    box [expr {$xt - $TRUNK_W / 2}] $y0 [expr {$xt + $TRUNK_W / 2}] [expr {$y0 + $TRUNK_W}]
    label $net c metal3
}

# Mark the ports in the subcircuit's order
set index 1
foreach net {inp inn outp outn vcm ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vdd vss} {
    select clear
    findlabel $net
    port make $index
    incr index
}

select top cell
writeall force
save ota1
gds write ota1.gds
quit -noprompt
