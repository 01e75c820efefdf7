# ota1 layout

# Unit counts and sizes, as in the schematic
set N_TAIL 32
set N_PAIR 40
set N_SINK 40
set N_LOAD 16
set N_CMFB 8
set PAIR_W 10
set PAIR_L 0.5
set TAIL_W 1
set TAIL_L 2
set SINK_W 1
set SINK_L 6
set LOAD_W 1
set LOAD_L 2
set CHOP_IN_W 16
set CHOP_IN_L 0.15
set CHOP_FOLD_W 20
set CHOP_FOLD_L 0.15
set CHOP_LOAD_W 40
set CHOP_LOAD_L 0.35
set NCAS_W 60
set NCAS_L 1.5
set PCAS_W 200
set PCAS_L 1
set SWITCH_W 0.42
set SWITCH_NL 0.15
set SWITCH_PL 0.35
set CB_SIZE 20
set CC_SIZE 8.5
set CR_SIZE 6
# kick capacitors CDp and CDn: 0 leaves them out
set CD_SIZE 0

# Placement: fingers per generated device, devices per row, input array rows
set FINGER_W 10
set PAIR_NF 2
set PAIR_ROWS 2
set MIRROR_NF 8
set SINKS_PER_ROW 1
set TAILS_PER_ROW 3
set LOADS_PER_ROW 3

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
set TRUNK_GAP 200
set RING_GAP 140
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
# MIM top plates reach their tracks from the left, so the nets on MIM top plates keep left trunks
set right_nets {fold_n gn casn top_n pcas_n crno crnb inn vbn vbnc chopb ph2 ph2b vss}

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
    # separate unequal neighbours: their guard-ring contacts would not line up
    set spaced {}
    set previous {}
    foreach u $units {
        if {[lindex $u 0] ne "gap"} {
            set def [lindex [device {*}[lrange $u 0 0] {*}[gencell_args {*}[lrange $u 0 3]]] 0]
            if {$previous ne {} && $previous ne $def} { lappend spaced [list gap $::RING_GAP join] }
            set previous $def
        } else {
            set previous {}
        }
        lappend spaced $u
    }
    set units $spaced
    set width 0
    foreach u $units {
        lassign $u type w l nf
        if {$type eq "gap"} { set width [expr {$width + $w}]; continue }
        lassign [lindex [device $type {*}[gencell_args $type $w $l $nf]] 1] fx0 fy0 fx1 fy1
        set width [expr {$width + $fx1 - $fx0}]
    }
    set x [expr {-$width / 2}]
    set ::left_edge [expr {min($::left_edge, $x)}]
    set placed {}
    set join {}
    set last_box {}
    foreach u $units {
        lassign $u type w l nf
        if {$type eq "gap"} {
            if {$l eq "join" && [string match *pfet* [lindex $last_box 0]]} { set join $last_box }
            set x [expr {$x + $w}]
            continue
        }
        set dev [device $type {*}[gencell_args $type $w $l $nf]]
        lassign $dev def fbox terms
        lassign $fbox fx0 fy0 fx1 fy1
        set ox [expr {$x - $fx0}]
        set oy [expr {$y - $fy0}]
        box $ox $oy $ox $oy
        getcell $def child 0 0
        lappend placed [list $u $ox $oy $dev]
        # fill the well across a gap between two p devices, up to the taller one
        if {$join ne {} && [string match *pfet* $type]} {
            lassign $join - jx0 jtop
            paint_rect nwell [expr {$jx0 - 265}] [expr {$y - 265}] [expr {$x + $fx1 - $fx0 + 265}] \
                [expr {max($jtop, $y + $fy1 - $fy0) + 265}]
        }
        set join {}
        set last_box [list $type $x [expr {$y + $fy1 - $fy0}]]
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
            set k [expr {$i / 2}]
            set net [expr {$i % 2 == 0 ? [lindex $s [expr {$k % [llength $s]}]] : [lindex $d [expr {$k % [llength $d]}]]}]
            lappend out [list $net up [expr {$ox + ($a + $c) / 2}] [expr {$oy + $dd}] metal1]
            incr i
        }
        set i 0
        foreach pd $t(pads) {
            lassign $pd a bb c dd
            lappend out [list [lindex $g [expr {$i % [llength $g]}]] down [expr {$ox + ($a + $c) / 2}] [expr {$oy + $bb}] metal1]
            incr i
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
            if {$type eq "gap"} continue
            set candidates [expr {$side eq "down" ? $g : [concat $s $d [list $b]]}]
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
    puts "ROW y [expr {$y / 200.0}] to [expr {($ytop + $MARGIN + [llength $up] * $TRACK_P) / 200.0}] um, width [expr {($::right_edge - $::left_edge) / 200.0}] um"
    return [expr {$ytop + $MARGIN + [llength $up] * $TRACK_P}]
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
# well spacing 1.27 um plus 0.27 um of well beyond each device's box
set WELL_SPLIT 400

# One large device as fingers of about FINGER_W each
proc fingered {type w l s d g b} {
    set nf [expr {max(1, int(round($w / double($::FINGER_W))))}]
    if {$l >= 0.3 || $nf == 1} { return [list [list $type $w $l $nf $s $d $g $b]] }
    # under 0.3 um the generator staggers gate contacts top and bottom: draw single fingers instead
    return [lrepeat $nf [list $type [expr {$w / double($nf)}] $l 1 $s $d $g $b]]
}

# A two-sided mirror as multi-finger devices whose drain strips, two fingers each, go p n n p; an odd
# count puts one single unit of each side at the middle
proc interdigitated {type w l count s dp dn g b} {
    set sides {}
    for {set k 0} {$k < 2 * ($count / 2)} {incr k} {
        lappend sides [expr {[string index pnnp [expr {$k % 4}]] eq "p" ? $dp : $dn}]
    }
    set per [expr {$::MIRROR_NF / 2}]
    set devices {}
    for {set k 0} {$k < [llength $sides]} {incr k $per} {
        set drains [lrange $sides $k [expr {$k + $per - 1}]]
        lappend devices [list $type [expr {$w * 2 * [llength $drains]}] $l [expr {2 * [llength $drains]}] $s $drains $g $b]
    }
    if {$count % 2} {
        set half [expr {[llength $devices] / 2}]
        set devices [linsert $devices $half [list $type $w $l 1 $s $dp $g $b] [list $type $w $l 1 $s $dn $g $b]]
    }
    return $devices
}

# One-sided mirror as multi-finger devices
proc repeated {type w l count s d g b} {
    set devices {}
    for {set k 0} {$k < $count} {incr k $::MIRROR_NF} {
        set nf [expr {min($::MIRROR_NF, $count - $k)}]
        lappend devices [list $type [expr {$w * $nf}] $l $nf $s $d $g $b]
    }
    return $devices
}

# Build rows of at most per devices each, a dummy unit at both ends of every row
proc mirror_rows {y devices per dummy} {
    for {set k 0} {$k < [llength $devices]} {incr k $per} {
        set y [build_row $y [concat [list $dummy] [lrange $devices $k [expr {$k + $per - 1}]] [list $dummy]]]
    }
    return $y
}

set y 0

# Draw the folding sinks MF, both sides interleaved
set y [mirror_rows $y [interdigitated $NF $SINK_W $SINK_L $N_SINK vss fold_p fold_n vbn vss] $SINKS_PER_ROW \
    [list $NF $SINK_W $SINK_L 1 vss vss vss vss]]

# Draw the input and folding choppers
set y [build_row $y [concat \
    [fingered $NL $CHOP_IN_W $CHOP_IN_L gp inp chop vss] [fingered $NL $CHOP_IN_W $CHOP_IN_L gn inp chopb vss] \
    [fingered $NF $CHOP_FOLD_W $CHOP_FOLD_L casp fold_p chop vss] [fingered $NF $CHOP_FOLD_W $CHOP_FOLD_L casn fold_p chopb vss] \
    [fingered $NF $CHOP_FOLD_W $CHOP_FOLD_L casp fold_n chopb vss] [fingered $NF $CHOP_FOLD_W $CHOP_FOLD_L casn fold_n chop vss] \
    [fingered $NL $CHOP_IN_W $CHOP_IN_L gp inn chopb vss] [fingered $NL $CHOP_IN_W $CHOP_IN_L gn inn chop vss]]]

# Draw the n cascodes MC with the CMFB switches' n halves between them
set sw [list $NL $SWITCH_W $SWITCH_NL 1]
set y [build_row $y [concat [fingered $NL $NCAS_W $NCAS_L casp outp vbnc vss] \
    [list [concat $sw outp crpo ph1 vss]] [list [concat $sw vcm crpo ph2 vss]] [list [concat $sw cmfb crpb ph1 vss]] [list [concat $sw vbp crpb ph2 vss]] \
    [list [concat $sw vbp crnb ph2 vss]] [list [concat $sw cmfb crnb ph1 vss]] [list [concat $sw vcm crno ph2 vss]] [list [concat $sw outn crno ph1 vss]] \
    [fingered $NL $NCAS_W $NCAS_L casn outn vbnc vss]]]

# Draw the load chopper MU with the CMFB switches' p halves between them
set sw [list $PL $SWITCH_W $SWITCH_PL 1]
set y [build_row [expr {$y + $NWELL_GAP}] [concat \
    [fingered $PL $CHOP_LOAD_W $CHOP_LOAD_L top_p pcas_p chopb vdd] [fingered $PL $CHOP_LOAD_W $CHOP_LOAD_L top_p pcas_n chop vdd] \
    [list [concat $sw outp crpo ph1b vdd]] [list [concat $sw vcm crpo ph2b vdd]] [list [concat $sw cmfb crpb ph1b vdd]] [list [concat $sw vbp crpb ph2b vdd]] \
    [list [concat $sw vbp crnb ph2b vdd]] [list [concat $sw cmfb crnb ph1b vdd]] [list [concat $sw vcm crno ph2b vdd]] [list [concat $sw outn crno ph1b vdd]] \
    [fingered $PL $CHOP_LOAD_W $CHOP_LOAD_L top_n pcas_p chop vdd] [fingered $PL $CHOP_LOAD_W $CHOP_LOAD_L top_n pcas_n chopb vdd]]]

# Draw the p cascodes MQ, each in its own well on its source
set y [build_row $y [concat [fingered $PF $PCAS_W $PCAS_L pcas_p outp vbpc pcas_p] [list [list gap $WELL_SPLIT]] \
    [fingered $PF $PCAS_W $PCAS_L pcas_n outn vbpc pcas_n]]]

# Draw the input pair as a common-centroid array: rows of the pattern a b b a ..., the middle rows
# mirrored, so both sides' centroids fall on the array centre; dummy units close every row and a dummy
# row lies above and below
set pair_w [expr {$PAIR_W * $PAIR_NF}]
set unit_a [list $PL $pair_w $PAIR_L $PAIR_NF vtail fold_n gp vdd]
set unit_b [list $PL $pair_w $PAIR_L $PAIR_NF vtail fold_p gn vdd]
set dummy [list $PL $pair_w $PAIR_L $PAIR_NF vdd vdd vdd vdd]
set per_row [expr {2 * $N_PAIR / $PAIR_NF / $PAIR_ROWS}]
if {$per_row * $PAIR_ROWS * $PAIR_NF != 2 * $N_PAIR || $per_row % 2} {
    error "input pair: $N_PAIR units a side do not fill $PAIR_ROWS rows of $PAIR_NF-finger devices evenly"
}
set pattern {}
for {set k 0} {$k < $per_row} {incr k} { lappend pattern [string index abba [expr {$k % 4}]] }
set dummies [lrepeat [expr {$per_row + 2}] $dummy]
set y [build_row $y $dummies]
for {set r 0} {$r < $PAIR_ROWS} {incr r} {
    set order [expr {($r % 4 == 1 || $r % 4 == 2) ? [lreverse $pattern] : $pattern}]
    set units [list $dummy]
    foreach side $order { lappend units [expr {$side eq "a" ? $unit_a : $unit_b}] }
    lappend units $dummy
    set y [build_row $y $units]
}
set y [build_row $y $dummies]

# Draw the tail MT
set y [mirror_rows $y [repeated $PF $TAIL_W $TAIL_L $N_TAIL vdd vtail vbp vdd] $TAILS_PER_ROW \
    [list $PF $TAIL_W $TAIL_L 1 vdd vdd vdd vdd]]

# Draw the loads ML and the controlled loads MK, both sides interleaved
set loads [concat [interdigitated $PF $LOAD_W $LOAD_L $N_LOAD vdd top_p top_n vbp vdd] \
    [interdigitated $PF $LOAD_W $LOAD_L $N_CMFB vdd top_p top_n cmfb vdd]]
set y [mirror_rows $y $loads $LOADS_PER_ROW [list $PF $LOAD_W $LOAD_L 1 vdd vdd vdd vdd]]

# Draw the cascode capacitors CB
set cb [list $CM $CB_SIZE $CB_SIZE]
set y [build_row $y [list [concat $cb outp casp down down] [concat $cb outn casn down down]] \
    [expr {int($CB_SIZE * 200) + 900}]]

# Draw the input cross capacitors CDp and CDn
if {$CD_SIZE > 0} {
    set cd [list $CM $CD_SIZE $CD_SIZE]
    set y [build_row $y [list [concat $cd inp inn down down] [concat $cd inn inp down down]] \
        [expr {int($CD_SIZE * 200) + 900}]]
}

# Draw the CMFB capacitors as a cross-coupled quad (CCp and CCn on one diagonal, CRp and CRn on the other)
# in a ring of dummies as large as CC, tied to vdd; slots leave 2 um between the bottom plates
set MIM_SLOT [expr {int($CC_SIZE * 200) + 800}]
set cc [list $CM $CC_SIZE $CC_SIZE]
set cr [list $CM $CR_SIZE $CR_SIZE]
set dummy_mim [concat $cc - - up up]
set mim_bottom [build_row [expr {$y + 200}] [list $dummy_mim $dummy_mim $dummy_mim $dummy_mim] $MIM_SLOT]
set ring [list]
foreach p $last_placed { lappend ring [tie_dummy $p] }
set y $mim_bottom
set y [build_row $y [list [concat $cc - vdd up down] [concat $cr crpo crpb down down] \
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

# Pack the metal3 trunks into columns beside the rows: nets whose spans do not overlap share a column.
# A net with a single track needs no trunk and is labelled on its track.
set spans {}
foreach net $trunk_nets {
    set ys [lsort -integer $track_y($net)]
    if {[llength $ys] < 2} {
        set yt [lindex $ys 0]
        set x0 [expr {[lindex $track_x0($net) 0] - 40}]
        set x1 [expr {[lindex $track_x1($net) 0] + 40}]
        paint_rect metal2 $x0 [expr {$yt - $TRACK_W / 2}] $x1 [expr {$yt + $TRACK_W / 2}]
        box $x0 [expr {$yt - $TRACK_W / 2}] [expr {$x0 + $TRACK_W}] [expr {$yt + $TRACK_W / 2}]
        label $net c metal2
        continue
    }
    lappend spans [list $net [expr {[lindex $ys 0] - $TRACK_W / 2}] [expr {[lindex $ys end] + $TRACK_W / 2}]]
}
array set column_end {}
foreach span [lsort -integer -index 1 $spans] {
    lassign $span net y0 y1
    set side [expr {[lsearch $right_nets $net] >= 0 ? "right" : "left"}]
    set column 0
    while {[info exists column_end($side,$column)] && $column_end($side,$column) + $TRUNK_GAP > $y0} { incr column }
    set column_end($side,$column) $y1
    if {$side eq "right"} {
        set xt [expr {$right_edge + 400 + $column * $TRUNK_P}]
    } else {
        set xt [expr {$left_edge - 400 - $column * $TRUNK_P}]
    }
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
foreach net {inp inn outp outn vcm ph1 ph1b ph2 ph2b chop chopb vbp vbpc vbnc vbn vdd vss} {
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
