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
set CC_SIZE 12
set CR_SIZE 8.5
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
set TRACK_P 140
set MARGIN 140
set TRUNK_W 80
set TRUNK_P 140
set TRUNK_GAP 200
set RING_GAP 140
# via1 areas of 0.32 um: Magic's 0.26 um minimum leaves the cut short of via.5a's 0.085 um end enclosure
set VIA1 64
set VIA2 64
set VIA3 100
# via3 on a trunk no wider than the trunk, so neighbouring trunks keep 0.3 um
set VIA3T 80

# metal3 tracks and their pitch inside the CMFB quad, and clearances around the capacitors
set QTRACK_P 180
set QMARGIN 260
set MIM_GAP 240
set MIM_CLEAR 300

set trunk_nets {}
array set cache {}
array set track_y {}
array set track_x1 {}
array set track_x0 {}
array set tap_y {}
array set tap_x {}
set right_edge 0
set left_edge 0
# MIM top plates reach their trunks leftwards and bottom plates rightwards on metal4
set right_nets {fold_n gn casp casn top_n pcas_n cmfb crpb crnb inn vbn vbnc chopb ph2 ph2b vss}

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

# Generate a device once per parameter set and read its terminals; gate pads lie at the top with topc 1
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
        set top_pads [expr {[dict get $args topc] == 1}]
        lassign [mag_groups $def.mag {metal1 viali}] fbox boxes
        lassign $fbox fx0 fy0 fx1 fy1
        set bars {}; set others {}
        foreach b $boxes {
            set xc [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
            if {abs($xc - $fx0) < 30 || abs($xc - $fx1) < 30} { lappend bars $b } else { lappend others $b }
        }
        set ymin 1e9; set ymax -1e9
        foreach b $others {
            set ymin [expr {min($ymin, [lindex $b 1])}]
            set ymax [expr {max($ymax, [lindex $b 3])}]
        }
        set pads {}; set strips {}
        foreach b $others {
            set pad [expr {$top_pads ? $ymax - [lindex $b 3] < 10 : [lindex $b 1] - $ymin < 10}]
            if {$pad} { lappend pads $b } else { lappend strips $b }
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

proc gencell_args {type w l nf {flip 0}} {
    if {[string match *cap_mim* $type]} { return [list w $w l $l] }
    return [list w [expr {$w / double($nf)}] l $l nf $nf guard 1 topc $flip botc [expr {1 - $flip}] viagl 100 viagr 100]
}

# Place a row of MOS units {type w l nf s d g b}, abutted and centred on x = 0, their bounding boxes at y
proc place_mos_row {y units flip {dry 0}} {
    # separate unequal neighbours: their guard-ring contacts would not line up
    set spaced {}
    set previous {}
    foreach u $units {
        if {[lindex $u 0] ne "gap"} {
            set def [lindex [device [lindex $u 0] {*}[gencell_args {*}[lrange $u 0 3] $flip]] 0]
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
        lassign [lindex [device $type {*}[gencell_args $type $w $l $nf $flip]] 1] fx0 fy0 fx1 fy1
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
        set dev [device $type {*}[gencell_args $type $w $l $nf $flip]]
        lassign $dev def fbox terms
        lassign $fbox fx0 fy0 fx1 fy1
        set ox [expr {$x - $fx0}]
        set oy [expr {$y - $fy0}]
        if {!$dry} {
            box $ox $oy $ox $oy
            getcell $def child 0 0
        }
        lappend placed [list $u $ox $oy $dev]
        # fill the well across a gap between two p devices, up to the taller one
        if {!$dry && $join ne {} && [string match *pfet* $type]} {
            lassign $join - jx0 jtop
            paint_rect nwell [expr {$jx0 - 53}] [expr {$y - 53}] [expr {$x + $fx1 - $fx0 + 53}] \
                [expr {max($jtop, $y + $fy1 - $fy0) + 53}]
        }
        set join {}
        set last_box [list $type $x [expr {$y + $fy1 - $fy0}]]
        set x [expr {$x + $fx1 - $fx0}]
    }
    set ::right_edge [expr {max($::right_edge, $x)}]
    return $placed
}

# Terminals of placed units as {net side x yend}; strips and ring bars face the source and drain
# channel (up, or down in a flipped row), gate pads the other one
proc row_terminals {placed flip} {
    set sd [expr {$flip ? "down" : "up"}]
    set gate [expr {$flip ? "up" : "down"}]
    set out {}
    set last {}
    foreach p $placed {
        lassign $p u ox oy dev
        lassign $dev def fbox terms
        array unset t
        array set t $terms
        lassign $u type w l nf s d g b
        set i 0
        foreach st $t(strips) {
            lassign $st a bb c dd
            set k [expr {$i / 2}]
            set net [expr {$i % 2 == 0 ? [lindex $s [expr {$k % [llength $s]}]] : [lindex $d [expr {$k % [llength $d]}]]}]
            lappend out [list $net $sd [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($flip ? $bb : $dd)}]]
            incr i
        }
        set i 0
        foreach pd $t(pads) {
            lassign $pd a bb c dd
            lappend out [list [lindex $g [expr {$i % [llength $g]}]] $gate [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($flip ? $dd : $bb)}]]
            incr i
        }
        lassign [lindex $t(bars) 0] a bb c dd
        lappend out [list $b $sd [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($flip ? $bb : $dd)}]]
        set last [list $b $ox $oy [lindex $t(bars) end]]
    }
    if {$last ne {}} {
        lassign $last b ox oy bar
        lassign $bar a bb c dd
        lappend out [list $b $sd [expr {$ox + ($a + $c) / 2}] [expr {$oy + ($flip ? $bb : $dd)}]]
    }
    return $out
}

# Order the tracks of a channel shared by a row below (stubs up) and a row above (stubs down): where
# two stubs of different nets meet in x, the lower row's net takes the lower track. With no such order,
# each row keeps its own tracks. Returns {net rows} from the bottom, rows holding below, above or both.
proc channel_order {below_terms above_terms} {
    set below {}; set above {}
    foreach t $below_terms { lassign $t n side; if {$side eq "up" && [lsearch $below $n] < 0} { lappend below $n } }
    foreach t $above_terms { lassign $t n side; if {$side eq "down" && [lsearch $above $n] < 0} { lappend above $n } }
    set nets $below
    foreach n $above { if {[lsearch $nets $n] < 0} { lappend nets $n } }
    array set after {}
    array set count {}
    foreach n $nets { set after($n) {}; set count($n) 0 }
    foreach a $below_terms {
        lassign $a na sa xa
        if {$sa ne "up"} continue
        foreach b $above_terms {
            lassign $b nb sb xb
            if {$sb ne "down" || $na eq $nb || abs($xa - $xb) >= 90} continue
            if {[lsearch $after($na) $nb] < 0} { lappend after($na) $nb; incr count($nb) }
        }
    }
    set order {}
    set ready {}
    foreach n $nets { if {$count($n) == 0} { lappend ready $n } }
    while {[llength $ready]} {
        set n [lindex $ready 0]
        set ready [lrange $ready 1 end]
        lappend order $n
        foreach m $after($n) { if {[incr count($m) -1] == 0} { lappend ready $m } }
    }
    set out {}
    if {[llength $order] == [llength $nets]} {
        foreach n $order {
            set rows [expr {[lsearch $below $n] >= 0 ? ([lsearch $above $n] >= 0 ? "both" : "below") : "above"}]
            lappend out [list $n $rows]
        }
    } else {
        foreach n $below { lappend out [list $n below] }
        foreach n $above { lappend out [list $n above] }
    }
    return $out
}

# Draw the stubs of a channel to its metal2 tracks, the first track centre at y0
proc draw_channel {order below_terms above_terms y0} {
    global TRACK_P VIA1 track_y track_x0 track_x1 trunk_nets
    set k 0
    foreach entry $order {
        lassign $entry net rows
        set yt [expr {$y0 + $k * $TRACK_P}]
        set xmax -1000000
        set xmin 1000000
        set sets {}
        if {$rows ne "above"} { lappend sets $below_terms up }
        if {$rows ne "below"} { lappend sets $above_terms down }
        foreach {terms side} $sets {
            foreach t $terms {
                lassign $t tn ts x yend
                if {$tn ne $net || $ts ne $side} continue
                paint_rect metal1 [expr {$x - 23}] [expr {min($yend, $yt)}] [expr {$x + 23}] [expr {max($yend, $yt)}]
                centred via1 $x $yt $VIA1
                set xmax [expr {max($xmax, $x)}]
                set xmin [expr {min($xmin, $x)}]
            }
        }
        # join a net's stubs from both rows where they nearly meet, leaving no notch
        if {$rows eq "both"} {
            foreach a $below_terms {
                lassign $a na sa xa
                if {$na ne $net || $sa ne "up"} continue
                foreach c $above_terms {
                    lassign $c nc sc xc
                    if {$nc ne $net || $sc ne "down" || $xa == $xc || abs($xa - $xc) >= 100} continue
                    paint_rect metal1 [expr {min($xa, $xc) - 23}] [expr {$yt - 32}] [expr {max($xa, $xc) + 23}] [expr {$yt + 32}]
                }
            }
        }
        lappend track_y($net) $yt
        lappend track_x1($net) $xmax
        lappend track_x0($net) $xmin
        if {[lsearch $trunk_nets $net] < 0} { lappend trunk_nets $net }
        incr k
    }
    return [expr {$k * $TRACK_P}]
}

# Build a stack of rows {units gap} from y, each row flipped against the one below, so that two
# neighbours share one channel of gate tracks or of source and drain tracks; gap adds space below a row.
# Metal1 stubs rise from the strips and ring bars, or drop from the gate pads, across the li-only
# rings to one metal2 track per net. Returns the top.
proc build_stack {y rows} {
    global TRACK_P MARGIN
    set flip 0
    set below_terms {}
    foreach r $rows {
        lassign $r units gap
        set ytracks [expr {[llength $below_terms] ? $y + $MARGIN : $y}]
        # learn the row's stubs at a trial height, then place it once the channel's order is known
        set trial [row_terminals [place_mos_row 0 $units $flip 1] $flip]
        set order [channel_order $below_terms $trial]
        set ybottom [expr {$ytracks + [llength $order] * $TRACK_P + $MARGIN + $gap}]
        set moved [place_mos_row $ybottom $units $flip]
        set terms [row_terminals $moved $flip]
        draw_channel $order $below_terms $terms [expr {$ytracks + $TRACK_P / 2}]
        set height 0
        foreach p $moved {
            lassign [lindex $p 3 1] fx0 fy0 fx1 fy1
            set height [expr {max($height, $fy1 - $fy0)}]
        }
        set y [expr {$ybottom + $height}]
        set below_terms $terms
        puts "ROW flip $flip at [expr {$ybottom / 200.0}] um, [llength $order] tracks below"
        set flip [expr {1 - $flip}]
    }
    set order [channel_order $below_terms {}]
    set y [expr {$y + $MARGIN}]
    draw_channel $order $below_terms {} [expr {$y + $TRACK_P / 2}]
    return [expr {$y + [llength $order] * $TRACK_P}]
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

# Unit lists of rows of at most per devices each, a dummy unit at both ends of every row
proc mirror_rows {devices per dummy} {
    set rows {}
    for {set k 0} {$k < [llength $devices]} {incr k $per} {
        lappend rows [concat [list $dummy] [lrange $devices $k [expr {$k + $per - 1}]] [list $dummy]]
    }
    return $rows
}

set rows {}

# Folding sinks MF, both sides interleaved
foreach r [mirror_rows [interdigitated $NF $SINK_W $SINK_L $N_SINK vss fold_p fold_n vbn vss] $SINKS_PER_ROW \
               [list $NF $SINK_W $SINK_L 1 vss vss vss vss]] {
    lappend rows [list $r 0]
}

# Input and folding choppers beside the n cascodes MC, with the CMFB switches' n halves between them
set sw [list $NL $SWITCH_W $SWITCH_NL 1]
lappend rows [list [concat \
    [fingered $NL $CHOP_IN_W $CHOP_IN_L gp inp chop vss] [fingered $NL $CHOP_IN_W $CHOP_IN_L gn inp chopb vss] \
    [fingered $NF $CHOP_FOLD_W $CHOP_FOLD_L casp fold_p chop vss] [fingered $NF $CHOP_FOLD_W $CHOP_FOLD_L casn fold_p chopb vss] \
    [fingered $NF $CHOP_FOLD_W $CHOP_FOLD_L casp fold_n chopb vss] [fingered $NF $CHOP_FOLD_W $CHOP_FOLD_L casn fold_n chop vss] \
    [fingered $NL $CHOP_IN_W $CHOP_IN_L gp inn chopb vss] [fingered $NL $CHOP_IN_W $CHOP_IN_L gn inn chop vss] \
    [fingered $NL $NCAS_W $NCAS_L casp outp vbnc vss] \
    [list [concat $sw outp crpo ph1 vss]] [list [concat $sw vcm crpo ph2 vss]] [list [concat $sw cmfb crpb ph1 vss]] [list [concat $sw vbp crpb ph2 vss]] \
    [list [concat $sw vbp crnb ph2 vss]] [list [concat $sw cmfb crnb ph1 vss]] [list [concat $sw vcm crno ph2 vss]] [list [concat $sw outn crno ph1 vss]] \
    [fingered $NL $NCAS_W $NCAS_L casn outn vbnc vss]] 0]

# Tail MT in rows; its last row goes beside the load chopper
set tail_rows [mirror_rows [repeated $PF $TAIL_W $TAIL_L $N_TAIL vdd vtail vbp vdd] $TAILS_PER_ROW \
                   [list $PF $TAIL_W $TAIL_L 1 vdd vdd vdd vdd]]

# Load chopper MU with the CMFB switches' p halves between them
set sw [list $PL $SWITCH_W $SWITCH_PL 1]
lappend rows [list [concat \
    [fingered $PL $CHOP_LOAD_W $CHOP_LOAD_L top_p pcas_p chopb vdd] [fingered $PL $CHOP_LOAD_W $CHOP_LOAD_L top_p pcas_n chop vdd] \
    [list [concat $sw outp crpo ph1b vdd]] [list [concat $sw vcm crpo ph2b vdd]] [list [concat $sw cmfb crpb ph1b vdd]] [list [concat $sw vbp crpb ph2b vdd]] \
    [list [concat $sw vbp crnb ph2b vdd]] [list [concat $sw cmfb crnb ph1b vdd]] [list [concat $sw vcm crno ph2b vdd]] [list [concat $sw outn crno ph1b vdd]] \
    [fingered $PL $CHOP_LOAD_W $CHOP_LOAD_L top_n pcas_p chop vdd] [fingered $PL $CHOP_LOAD_W $CHOP_LOAD_L top_n pcas_n chopb vdd] \
    [lindex $tail_rows end]] $NWELL_GAP]

# p cascodes MQ, each in its own well on its source
lappend rows [list [concat [fingered $PF $PCAS_W $PCAS_L pcas_p outp vbpc pcas_p] [list [list gap $WELL_SPLIT]] \
    [fingered $PF $PCAS_W $PCAS_L pcas_n outn vbpc pcas_n]] 0]

# Input pair as a common-centroid array: rows of the pattern a b b a ..., the middle rows mirrored, so
# both sides' centroids fall on the array centre; dummy units close every row and a dummy row lies above
# and below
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
lappend rows [list $dummies 0]
for {set r 0} {$r < $PAIR_ROWS} {incr r} {
    set order [expr {($r % 4 == 1 || $r % 4 == 2) ? [lreverse $pattern] : $pattern}]
    set units [list $dummy]
    foreach side $order { lappend units [expr {$side eq "a" ? $unit_a : $unit_b}] }
    lappend units $dummy
    lappend rows [list $units 0]
}
lappend rows [list $dummies 0]

# Remaining tail rows
foreach r [lrange $tail_rows 0 end-1] { lappend rows [list $r 0] }

# Loads ML and controlled loads MK, both sides interleaved
set loads [concat [interdigitated $PF $LOAD_W $LOAD_L $N_LOAD vdd top_p top_n vbp vdd] \
    [interdigitated $PF $LOAD_W $LOAD_L $N_CMFB vdd top_p top_n cmfb vdd]]
foreach r [mirror_rows $loads $LOADS_PER_ROW [list $PF $LOAD_W $LOAD_L 1 vdd vdd vdd vdd]] { lappend rows [list $r 0] }

set y_top [build_stack 0 $rows]

# Capacitors over the rows, kept clear of the trunks: CB (and CD) one above the other, then the CMFB
# quad (CCp and CCn on one diagonal, CRp and CRn on the other) in a ring of dummies as large as CC,
# tied to vdd. A top plate reaches its trunk leftwards, a bottom plate rightwards, on metal4; the quad's
# inner plates drop to metal3 tracks between its rows first. Returns {taps width height}, each tap
# {net y x side}; draw 0 only measures.
proc mim_block {x0 y0 draw} {
    global CM CB_SIZE CC_SIZE CR_SIZE CD_SIZE MIM_GAP MIM_CLEAR QTRACK_P QMARGIN VIA3
    set taps {}
    set y $y0
    set width 0
    set singles [list [list $CB_SIZE outp casp] [list $CB_SIZE outn casn]]
    if {$CD_SIZE > 0} { lappend singles [list $CD_SIZE inp inn] [list $CD_SIZE inn inp] }
    foreach s $singles {
        lassign $s size top bottom
        lassign [device $CM {*}[gencell_args $CM $size $size 1]] def fbox terms
        array set t $terms
        lassign $t(plate) px0 py0 px1 py1
        set ox [expr {$x0 - $px0}]
        set oy [expr {$y - $py0}]
        if {$draw} { box $ox $oy $ox $oy; getcell $def child 0 0 }
        lassign $t(top) a b c d
        lappend taps [list $top [expr {$oy + ($b + $d) / 2}] [expr {$ox + $a}] left]
        lassign $t(bottom) a b c d
        lappend taps [list $bottom [expr {$oy + ($b + $d) / 2}] [expr {$ox + $c}] right]
        set y [expr {$y + $py1 - $py0 + $MIM_GAP}]
        set width [expr {max($width, $px1 - $px0)}]
    }
    # quad: slots as large as a CC plate, rows 1 and 2 inner
    set cc [device $CM {*}[gencell_args $CM $CC_SIZE $CC_SIZE 1]]
    set cr [device $CM {*}[gencell_args $CM $CR_SIZE $CR_SIZE 1]]
    array set t [lindex $cc 2]
    lassign $t(plate) px0 py0 px1 py1
    set pw [expr {$px1 - $px0}]
    set ph [expr {$py1 - $py0}]
    set slot [expr {$pw + $MIM_GAP}]
    set qw [expr {4 * $slot - $MIM_GAP}]
    set width [expr {max($width, $qw)}]
    set low {crpo crpb outn cmfb}
    set high {outp cmfb crno crnb}
    set ch_low [expr {2 * $QMARGIN + [llength $low] * $QTRACK_P}]
    set ch_high [expr {2 * $QMARGIN + [llength $high] * $QTRACK_P}]
    set row_y [list $y [expr {$y + $ph + $ch_low}] [expr {$y + 2 * $ph + $ch_low + $MIM_GAP}] \
        [expr {$y + 3 * $ph + $ch_low + $MIM_GAP + $ch_high}]]
    set inner [list 1 1 $cr crpo crpb 1 2 $cc outn cmfb 2 1 $cc outp cmfb 2 2 $cr crno crnb]
    set track_low [expr {[lindex $row_y 1] - $QMARGIN - $QTRACK_P / 2}]
    set track_high [expr {[lindex $row_y 2] + $ph + $QMARGIN + $QTRACK_P / 2}]
    set x_left [expr {$x0 - $MIM_CLEAR}]
    set x_right [expr {$x0 + $qw + $MIM_CLEAR}]
    # inner plates: stubs to the tracks, tracks out of the quad, a via up to metal4 there
    foreach {r c dev top bottom} $inner {
        lassign $dev def fbox terms
        array set u $terms
        lassign $u(plate) ux0 uy0 ux1 uy1
        set ox [expr {$x0 + $c * $slot + ($pw - ($ux1 - $ux0)) / 2 - $ux0}]
        set oy [expr {[lindex $row_y $r] + ($ph - ($uy1 - $uy0)) / 2 - $uy0}]
        if {$draw} { box $ox $oy $ox $oy; getcell $def child 0 0 }
        set nets [expr {$r == 1 ? $low : $high}]
        foreach net [list $top $bottom] which {top bottom} {
            lassign $u($which) a b c2 d
            set xs [expr {$ox + ($a + $c2) / 2}]
            set k [lsearch $nets $net]
            set yt [expr {$r == 1 ? $track_low - $k * $QTRACK_P : $track_high + $k * $QTRACK_P}]
            set yend [expr {$r == 1 ? $oy + $b : $oy + $d}]
            set side [expr {[lsearch $::right_nets $net] >= 0 ? "right" : "left"}]
            set xe [expr {$side eq "left" ? $x_left : $x_right}]
            if {$draw} {
                paint_rect metal4 [expr {$xs - 40}] [expr {min($yend, $yt)}] [expr {$xs + 40}] [expr {max($yend, $yt)}]
                centred via3 $xs $yt $VIA3
                paint_rect metal3 [expr {min($xs, $xe) - 40}] [expr {$yt - 40}] [expr {max($xs, $xe) + 40}] [expr {$yt + 40}]
                centred via3 $xe $yt $VIA3
            }
            lappend taps [list $net $yt $xe $side]
        }
    }
    # ring of dummies: plates tied on metal4, neighbours joined on metal4, tied to vdd on the left
    set ring {}
    foreach {r c} {0 0 0 1 0 2 0 3 1 3 2 3 3 3 3 2 3 1 3 0 2 0 1 0} {
        set ox [expr {$x0 + $c * $slot - $px0}]
        set oy [expr {[lindex $row_y $r] - $py0}]
        lappend ring [list $r $c $ox $oy]
        if {!$draw} continue
        box $ox $oy $ox $oy
        getcell [lindex $cc 0] child 0 0
        lassign $t(top) a b c2 d
        lassign $t(bottom) e f g h
        paint_rect metal4 [expr {$ox + $c2 - 10}] [expr {$oy - 100}] [expr {$ox + $e + 10}] [expr {$oy + 100}]
    }
    lassign $t(top) a b c2 d
    lassign $t(bottom) e f g h
    set xm [expr {($a + $c2) / 2}]
    for {set i 0} {$i < [llength $ring]} {incr i} {
        lassign [lindex $ring $i] r c ox oy
        lassign [lindex $ring [expr {($i + 1) % [llength $ring]}]] r2 c2n ox2 oy2
        if {!$draw} continue
        if {$r == $r2} {
            set xa [expr {min($ox, $ox2) + $g - 10}]
            set xb [expr {max($ox, $ox2) + $a + 10}]
            paint_rect metal4 $xa [expr {$oy - 100}] $xb [expr {$oy + 100}]
        } else {
            set ya [expr {min($oy, $oy2) + $d - 10}]
            set yb [expr {max($oy, $oy2) + $b + 10}]
            paint_rect metal4 [expr {$ox + $xm - 100}] $ya [expr {$ox + $xm + 100}] $yb
        }
    }
    lassign [lindex $ring end] r c ox oy
    lappend taps [list vdd $oy [expr {$ox + $a}] left]
    set height [expr {[lindex $row_y 3] + $ph - $y0}]
    return [list $taps $width $height]
}

# Pack the metal3 trunks into columns inside the cell's edges, left and right: nets whose spans do not
# overlap share a column. A net with a single track and no capacitor needs no trunk and is labelled on
# its track.
set MIM_Y 200
lassign [mim_block 0 $MIM_Y 0] taps mim_w mim_h
foreach tap $taps {
    lassign $tap net ty tx side
    lappend tap_y($net) $ty
    lappend tap_side($net) $side
    if {[lsearch $trunk_nets $net] < 0} { lappend trunk_nets $net }
}
set spans {}
array set trunk_side {}
foreach net $trunk_nets {
    set ys {}
    if {[info exists track_y($net)]} { set ys $track_y($net) }
    if {[info exists tap_y($net)]} {
        set ys [concat $ys $tap_y($net)]
        set trunk_side($net) [lindex $tap_side($net) 0]
        foreach s $tap_side($net) { if {$s ne $trunk_side($net)} { error "capacitor net $net needs trunks on both sides" } }
    } else {
        set trunk_side($net) [expr {[lsearch $right_nets $net] >= 0 ? "right" : "left"}]
    }
    set ys [lsort -integer $ys]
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
array set trunk_x {}
set columns(left) 0
set columns(right) 0
foreach span [lsort -integer -index 1 $spans] {
    lassign $span net y0 y1
    set side $trunk_side($net)
    set column 0
    while {[info exists column_end($side,$column)] && $column_end($side,$column) + $TRUNK_GAP > $y0} { incr column }
    set column_end($side,$column) $y1
    set columns($side) [expr {max($columns($side), $column + 1)}]
    if {$side eq "right"} {
        set trunk_x($net) [expr {$right_edge - 100 - $column * $TRUNK_P}]
    } else {
        set trunk_x($net) [expr {$left_edge + 100 + $column * $TRUNK_P}]
    }
}

# Place the capacitors between the trunk columns
set free_x0 [expr {$left_edge + 100 + ($columns(left) - 1) * $TRUNK_P + $TRUNK_W / 2 + 60 + $VIA3 / 2 + $MIM_CLEAR}]
set free_x1 [expr {$right_edge - 100 - ($columns(right) - 1) * $TRUNK_P - $TRUNK_W / 2 - 60 - $VIA3 / 2 - $MIM_CLEAR}]
if {$free_x1 - $free_x0 < $mim_w} {
    puts "MIM block [expr {$mim_w / 200.0}] um wide, [expr {($free_x1 - $free_x0) / 200.0}] um free between the trunks"
    set right_edge [expr {$right_edge + $mim_w - ($free_x1 - $free_x0)}]
    foreach net [array names trunk_x] {
        if {$trunk_side($net) eq "right"} { set trunk_x($net) [expr {$trunk_x($net) + $mim_w - ($free_x1 - $free_x0)}] }
    }
    set free_x1 [expr {$free_x0 + $mim_w}]
}
set mim_x [expr {($free_x0 + $free_x1 - $mim_w) / 2}]
lassign [mim_block $mim_x $MIM_Y 1] taps
if {$MIM_Y + $mim_h > $y_top} { puts "MIM block above the rows" }

# Draw the trunks, their tracks and taps
foreach span $spans {
    lassign $span net y0 y1
    set xt $trunk_x($net)
    set side $trunk_side($net)
    paint_rect metal3 [expr {$xt - $TRUNK_W / 2}] $y0 [expr {$xt + $TRUNK_W / 2}] $y1
    if {[info exists track_y($net)]} {
        foreach yt $track_y($net) x0 $track_x0($net) x1 $track_x1($net) {
            set xa [expr {min($xt - $TRUNK_W / 2, $x0 - 40)}]
            set xb [expr {max($xt + $TRUNK_W / 2, $x1 + 40)}]
            paint_rect metal2 $xa [expr {$yt - $TRACK_W / 2}] $xb [expr {$yt + $TRACK_W / 2}]
            centred via2 $xt $yt $VIA2
        }
    }
    box [expr {$xt - $TRUNK_W / 2}] $y0 [expr {$xt + $TRUNK_W / 2}] [expr {$y0 + $TRUNK_W}]
    label $net c metal3
}
foreach tap $taps {
    lassign $tap net ty tx side
    set xt $trunk_x($net)
    paint_rect metal4 [expr {min($xt, $tx) - 50}] [expr {$ty - 50}] [expr {max($xt, $tx) + 50}] [expr {$ty + 50}]
    centred via3 $xt $ty $VIA3T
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
