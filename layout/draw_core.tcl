# Divot core layout: bipolar array, R1, R2A, R2B and the error amplifier (Magic, IHP SG13G2)

# Unit counts
set q1_units 24
set q2_units 192
set r1_high_units 7
set r1_ppd_units 2
set r2_units 64
set trim_units 15
set rz_units 5
set dummy_strips 2

# Unit resistors, width and length in um
set rhigh_size {0.5 15.83}
set rppd_size {0.5 13.5}
set trim_size {0.5 5.94}

# Transistors: total width and length in um, and fingers. The pair and the loads give one device's,
# and the schematic's dummies beside them (MN_DUMMYA and its kind) take the same sizes.
set mn_bias {1 4 1}
set mn_tail {0.5 4 1}
set mn_sink {2 4 2}
set mp_load {1 8 2}
set mn_input {8 2 2}
set mp_stage2 {8 8 16}

# Miller capacitor width and length in um, drawn in parts of at most 5625 um2 (MIM.g)
set cc_size {45 45}

set magic_gds build/layout/divot_core_magic.gds

# Nets that leave a block run on Metal4 spines in a channel at the left
set spines {vss vdd va vb vg nbias emitter2 r1_mid stage1_a stage1 miller slope_a[0] slope_b[0] tail}
set block_left [expr {1.6 * [llength $spines] + 1.4}]
set track_pitch 0.8

# Ports, labelled on their spine or on their Metal3 run. The tap names hold brackets, so every
# lookup of a net is lsearch -exact, never the default glob match.
set pins {vdd vss va vb vg nbias stage1_a}
foreach branch {a b} {
    for {set k 0} {$k <= $trim_units} {incr k} {
        lappend pins slope_$branch\[$k\]
    }
}

foreach net $spines {
    dict set spine_x $net [expr {0.8 + 1.6 * [lsearch -exact $spines $net]}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A single cut with 0.055 um of metal around it on both sides
proc via {kind x y} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $kind]
    foreach metal $metals {
        square $metal $x $y 0.155
    }
    square $kind $x $y 0.1
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}

# Metal3 from the net's spine to x, joined to the spine by a Via3
proc spine_track {net y x} {
    global spine_x spine_low spine_high
    set left [dict get $spine_x $net]
    rect m3 [expr {$left - 0.3}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    via via3 $left $y
    if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {
        dict set spine_low $net $y
    }
    if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {
        dict set spine_high $net $y
    }
}

# Terminals are {x y net track}. Each gets a Metal2 stub from (x, y) to its track,
# one Metal3 track for each key on this side, and each net a Metal3 run along its track.
proc route {terminals side edge} {
    global spines pins track_pitch
    set keys {}
    foreach terminal $terminals {
        set key [lindex $terminal 3]
        if {[lsearch -exact $keys $key] < 0} {
            lappend keys $key
        }
    }
    foreach key $keys {
        dict set level $key [expr {$edge + $side * $track_pitch * (1 + [lsearch -exact $keys $key])}]
    }
    set runs [dict create]
    foreach terminal $terminals {
        lassign $terminal x y net key
        set track [dict get $level $key]
        rect m2 [expr {$x - 0.155}] [expr {min($y, $track) - 0.155}] [expr {$x + 0.155}] [expr {max($y, $track) + 0.155}]
        via via2 $x $track
        dict lappend runs [list $net $track] $x
    }
    dict for {run xs} $runs {
        lassign $run net track
        set xs [lsort -real $xs]
        if {[lsearch -exact $spines $net] >= 0} {
            spine_track $net $track [expr {[lindex $xs end] + 0.155}]
        } else {
            # a run with one terminal is widened to reach the Metal3 minimum area (M3.d)
            set reach [expr {[llength $xs] > 1 ? 0.155 : 0.3}]
            rect m3 [expr {[lindex $xs 0] - $reach}] [expr {$track - 0.2}] [expr {[lindex $xs end] + $reach}] [expr {$track + 0.2}]
            if {[lsearch -exact $pins $net] >= 0} {
                box values [lindex $xs 0] $track [lindex $xs 0] $track
                label $net c m3
            }
        }
    }
    return [expr {$edge + $side * $track_pitch * ([llength $keys] + 1)}]
}

# Tap ring (psd or nsd) 0.4 um wide around an inner box
proc ring {tap x1 y1 x2 y2} {
    set cut [dict get {psd psc nsd nsc} $tap]
    set a1 [expr {$x1 - 0.4}]
    set b1 [expr {$y1 - 0.4}]
    set a2 [expr {$x2 + 0.4}]
    set b2 [expr {$y2 + 0.4}]
    foreach {u1 v1 u2 v2} [list $a1 $b1 $a2 $y1  $a1 $y2 $a2 $b2  $a1 $b1 $x1 $b2  $x2 $b1 $a2 $b2] {
        rect $tap $u1 $v1 $u2 $v2
    }
    foreach {u1 v1 u2 v2} [list $a1 $b1 $a2 [expr {$b1 + 0.4}]  $a1 [expr {$b2 - 0.4}] $a2 $b2 \
                               $a1 $b1 [expr {$a1 + 0.4}] $b2  [expr {$a2 - 0.4}] $b1 $a2 $b2] {
        rect m1 [expr {$u1 + 0.07}] [expr {$v1 + 0.07}] [expr {$u2 - 0.07}] [expr {$v2 - 0.07}]
    }
    # Contact strips stop short of the corners, where two strips would give cuts too close together
    rect $cut [expr {$x1 + 0.2}] [expr {$b1 + 0.12}] [expr {$x2 - 0.2}] [expr {$b1 + 0.28}]
    rect $cut [expr {$x1 + 0.2}] [expr {$y2 + 0.12}] [expr {$x2 - 0.2}] [expr {$y2 + 0.28}]
    rect $cut [expr {$a1 + 0.12}] [expr {$y1 + 0.2}] [expr {$a1 + 0.28}] [expr {$y2 - 0.2}]
    rect $cut [expr {$x2 + 0.12}] [expr {$y1 + 0.2}] [expr {$x2 + 0.28}] [expr {$y2 - 0.2}]
}

# Bipolar array

proc bipolar_array {y0} {
    global q1_units q2_units block_left
    set units [expr {$q1_units + $q2_units}]
    set rows [expr {int(sqrt($units))}]
    while {$units % $rows} {
        incr rows -1
    }
    set cols [expr {$units / $rows}]
    if {$q1_units % 2} {
        error "Q1 needs an even count of units to sit point-symmetric in the array"
    }
    set pitch_x 6.7
    set pitch_y 7.11

    # Q1 takes point-symmetric pairs spread evenly from the centre outwards
    set pairs {}
    for {set i 0} {$i < $cols} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set dx [expr {($i - ($cols - 1) / 2.0) * $pitch_x}]
            set dy [expr {($j - ($rows - 1) / 2.0) * $pitch_y}]
            if {$dy > 0 || ($dy == 0 && $dx > 0)} {
                lappend pairs [list [format %.3f [expr {hypot($dx, $dy)}]] [expr {atan2($dy, $dx)}] $i $j]
            }
        }
    }
    set pairs [lsort -real -index 0 [lsort -real -index 1 $pairs]]
    set q1 [dict create]
    set count [expr {$q1_units / 2}]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $pairs [expr {int(($k + 0.5) * [llength $pairs] / $count)}]] - - i j
        dict set q1 $i,$j 1
        dict set q1 [expr {$cols - 1 - $i}],[expr {$rows - 1 - $j}] 1
    }

    # Units inside a ring of dummies. The origin of npn13G2 is its emitter, 3.35 and 3.33 um in from its corner.
    set left [expr {$block_left + 1.4}]
    set bottom [expr {$y0 + 1.4}]
    set right [expr {$left + ($cols + 2) * $pitch_x}]
    set top [expr {$bottom + ($rows + 2) * $pitch_y}]
    for {set gj 0} {$gj < $rows + 2} {incr gj} {
        set oy [expr {$bottom + $gj * $pitch_y + 3.33}]
        set last_active 0
        for {set gi 0} {$gi < $cols + 2} {incr gi} {
            set ox [expr {$left + $gi * $pitch_x + 3.35}]
            place npn13G2 $ox $oy

            # The kit cell's substrate ring has no contact, so each row's rings are joined into
            # one strip, and every joint gets a contact onto the row's emitter rail (vss) for LU.b.
            if {$gi < $cols + 1} {
                rect psd [expr {$ox + 3.0}] [expr {$oy - 0.5}] [expr {$ox + 3.7}] [expr {$oy + 0.5}]
                rect psc [expr {$ox + 3.27}] [expr {$oy - 0.08}] [expr {$ox + 3.43}] [expr {$oy + 0.08}]
                via via1 [expr {$ox + 3.35}] $oy
            }

            # collector to base
            rect m1 [expr {$ox + 0.6}] [expr {$oy - 1.26}] [expr {$ox + 0.975}] [expr {$oy + 1.25}]
            if {$gi == 0 || $gj == 0 || $gi == $cols + 1 || $gj == $rows + 1} {
                # dummy: collector and base on its own emitter
                via via1 [expr {$ox + 0.775}] $oy
                continue
            }
            set net [expr {[dict exists $q1 [expr {$gi - 1}],[expr {$gj - 1}]] ? "va" : "emitter2"}]
            set track [expr {$oy + ($net eq "va" ? 2.4 : 4.8)}]
            rect m1 [expr {$ox + 0.6}] [expr {$oy + 1.0}] [expr {$ox + 1.0}] [expr {$oy + 1.95}]
            via via1 [expr {$ox + 0.8}] [expr {$oy + 1.65}]
            rect m2 [expr {$ox + 0.645}] [expr {$oy + 1.5}] [expr {$ox + 0.955}] [expr {$track + 0.155}]
            via via2 [expr {$ox + 0.8}] $track
            set last_active [expr {$ox + 0.955}]
        }

        # the row's strip contacted at both ends, in the middle of the end units' rings
        foreach centre [list [expr {$left + 0.45}] [expr {$right - 0.45}]] \
                edge [list [expr {$block_left + 0.07}] [expr {$right + 1.33}]] {
            rect psc [expr {$centre - 0.08}] [expr {$oy - 0.08}] [expr {$centre + 0.08}] [expr {$oy + 0.08}]
            rect m1 [expr {min($edge, $centre - 0.15)}] [expr {$oy - 0.15}] [expr {max($edge, $centre + 0.15)}] [expr {$oy + 0.15}]
        }

        # emitters of the row, tied to the ring on the way to vss
        rect m2 [expr {$block_left - 0.755}] [expr {$oy - 0.6}] [expr {$right - 0.5}] [expr {$oy + 0.6}]
        via via1 [expr {$block_left + 0.2}] $oy
        via via2 [expr {$block_left - 0.6}] $oy
        spine_track vss $oy [expr {$block_left - 0.445}]
        if {$last_active > 0} {
            spine_track va [expr {$oy + 2.4}] $last_active
            spine_track emitter2 [expr {$oy + 4.8}] $last_active
        }
    }
    ring psd [expr {$block_left + 0.4}] [expr {$y0 + 0.4}] [expr {$right + 1.0}] [expr {$top + 1.0}]
    set ::array_right [expr {$right + 1.4}]
    return [expr {$top + 1.4}]
}

# Resistor strips side by side in one generator cell. The pattern names the string of each strip.
# A string is {from to} or {from to taps}, where taps names the bus of its nodes (taps[k] ahead of strip k).

proc strip_array {model size pattern strings y0} {
    global block_left spines
    lassign $size width length
    set count [llength $pattern]
    set pitch [expr {$width + 0.48}]
    set first [expr {$block_left + 1.4 + $width / 2}]

    # Strings run in serpentine with top and bottom jumpers taking turns. Dummies have both ends on vss.
    set bottom_ends {}
    set top_ends {}
    foreach key [dict keys $strings] {
        lassign [dict get $strings $key] from to taps
        set strips [lsearch -all -exact $pattern $key]
        set n [llength $strips]
        lappend bottom_ends [list [lindex $strips 0] $from $from]
        for {set k 1} {$k < $n} {incr k} {
            set side [expr {$k % 2 ? "top_ends" : "bottom_ends"}]
            set node [expr {$taps eq "" ? "$key.$k" : "$taps\[$k\]"}]
            lappend $side [list [lindex $strips [expr {$k - 1}]] $node $key] [list [lindex $strips $k] $node $key]
        }

        # A far end off the spines is free on its string's own track, since no jumper reaches the last strip there
        set far_key [expr {[lsearch -exact $spines $to] >= 0 ? $to : $key}]
        lappend [expr {$n % 2 ? "top_ends" : "bottom_ends"}] [list [lindex $strips end] $to $far_key]
    }
    foreach strip [lsearch -all $pattern dummy] {
        lappend bottom_ends [list $strip vss vss]
        lappend top_ends [list $strip vss vss]
    }

    set keys [lsort -unique [lmap end $bottom_ends {lindex $end 2}]]
    set ring_bottom [expr {$y0 + $::track_pitch * ([llength $keys] + 1)}]
    set centre [expr {$ring_bottom + 1.4 + $length / 2 + 0.43}]
    set ring_top [expr {$centre + $length / 2 + 0.43 + 1.0}]
    set reach [expr {$length / 2 + 0.24}]
    foreach side {bottom_ends top_ends} sign {-1 1} {
        set terminals {}
        foreach end [set $side] {
            lassign $end strip net key
            lappend terminals [list [expr {$first + $strip * $pitch}] [expr {$centre + $sign * $reach}] $net $key]
        }
        set $side $terminals
    }
    lappend top_ends [list [expr {$block_left + 0.2}] [expr {$ring_top + 0.2}] vss vss]

    set cell [magic::gencell_makecell sg13g2::$model w $width l $length nx $count m 1 guard 0 bar 0]
    place $cell [expr {$first + ($count - 1) * $pitch / 2}] $centre
    ring psd [expr {$block_left + 0.4}] [expr {$ring_bottom + 0.4}] \
        [expr {$first + ($count - 1) * $pitch + $width / 2 + 1.0}] $ring_top
    via via1 [expr {$block_left + 0.2}] [expr {$ring_top + 0.2}]
    route $bottom_ends -1 $ring_bottom
    return [route $top_ends 1 [expr {$ring_top + 0.4}]]
}

proc dummies {} {
    return [lrepeat $::dummy_strips dummy]
}

# Transistor rows

proc fingers {source drain gate count} {
    set gates [lrepeat $count $gate]
    set diffusions [list $source]
    for {set k 1} {$k <= $count} {incr k} {
        lappend diffusions [expr {$k % 2 ? $drain : $source}]
    }
    return [list $gates $diffusions]
}

# A device is {gates diffusions finger_width length end space}: end is bare diffusion beyond both
# end columns, and space the gap to the next diffusion.
proc extent {devices} {
    set total 0
    foreach device $devices {
        lassign $device gates diffusions width length end space
        set total [expr {$total + 0.6 * [llength $diffusions] + $length * [llength $gates] + 2 * $end + $space}]
    }
    return [expr {$total - [lindex $devices end 5]}]
}

# One row inside its tap ring, from x = left. Gates are contacted below the diffusion, and each
# diffusion column is lifted to Metal2 above it. Returns the next free y, the ring's outer box
# and the bottom edge of the diffusions.
proc mos_row {kind devices y0 left} {
    set diffusion [dict get {n ndiff p pdiff} $kind]
    set contact [dict get {n ndc p pdc} $kind]
    set rail [dict get {n vss p vdd} $kind]

    # widest finger and gate nets first, to size the ring and the track bands
    set widest 0
    set gate_nets {}
    foreach device $devices {
        set widest [expr {max($widest, [lindex $device 2])}]
        lappend gate_nets {*}[lindex $device 0]
    }
    set right [expr {$left + [extent $devices] + 0.8}]
    set ring_bottom [expr {$y0 + $::track_pitch * ([llength [lsort -unique $gate_nets]] + 1)}]
    set base [expr {$ring_bottom + 0.4 + 0.8 + 0.65}]
    set ring_top [expr {$base + $widest + 0.5 + 0.8}]

    set x $left
    set tops {}
    set gate_ends {}
    foreach device $devices {
        lassign $device gates diffusions width length end space
        set start $x
        set x [expr {$x + $end}]
        set top [expr {$base + $width}]
        foreach net $diffusions gate [concat $gates {{}}] {
            set middle [expr {$x + 0.3}]
            rect $contact [expr {$middle - 0.08}] [expr {$base + 0.07}] [expr {$middle + 0.08}] [expr {$top - 0.07}]
            rect m1 [expr {$middle - 0.08}] [expr {$base + 0.02}] [expr {$middle + 0.08}] [expr {$top + 0.05}]
            rect m1 [expr {$middle - 0.155}] [expr {$top - 0.1}] [expr {$middle + 0.155}] [expr {$top + 0.5}]
            via via1 $middle [expr {$top + 0.3}]
            lappend tops [list $middle [expr {$top + 0.3}] $net $net]
            set x [expr {$x + 0.6}]
            if {$gate eq ""} {
                break
            }
            rect poly $x [expr {$base - 0.62}] [expr {$x + $length}] [expr {$top + 0.18}]
            rect pc [expr {$x + 0.07}] [expr {$base - 0.53}] [expr {$x + $length - 0.07}] [expr {$base - 0.37}]
            rect m1 [expr {$x + 0.02}] [expr {$base - 0.58}] [expr {$x + $length - 0.02}] [expr {$base - 0.32}]
            via via1 [expr {$x + $length / 2}] [expr {$base - 0.45}]
            lappend gate_ends [list [expr {$x + $length / 2}] [expr {$base - 0.45}] $gate $gate]
            set x [expr {$x + $length}]
        }
        set x [expr {$x + $end}]
        rect $diffusion $start $base $x $top
        set x [expr {$x + $space}]
    }

    ring [dict get {n psd p nsd} $kind] [expr {$left - 0.8}] [expr {$ring_bottom + 0.4}] $right $ring_top
    via via1 [expr {$left - 1.0}] [expr {$ring_top + 0.2}]
    lappend tops [list [expr {$left - 1.0}] [expr {$ring_top + 0.2}] $rail $rail]
    route $gate_ends -1 $ring_bottom
    set next [route $tops 1 [expr {$ring_top + 0.4}]]
    return [list $next [list [expr {$left - 1.2}] $ring_bottom [expr {$right + 0.4}] [expr {$ring_top + 0.4}]] $base]
}

# Rows from y0 upwards, each centred on the widest, which starts where the blocks below do.
# Returns the next free y, the centre line and each row's ring box and diffusion bottom.
proc mos_rows {kind rows y0} {
    global block_left
    set widest 0
    foreach row $rows {
        set widest [expr {max($widest, [extent $row])}]
    }
    set centre [expr {$block_left + 1.2 + $widest / 2.0}]
    set drawn {}
    foreach row $rows {
        lassign [mos_row $kind $row $y0 [expr {$centre - [extent $row] / 2.0}]] y0 box base
        lappend drawn [list $box $base]
    }
    return [list $y0 $centre $drawn]
}

proc transistors {size source drain gate} {
    lassign $size width length count
    lassign [fingers $source $drain $gate $count] gates diffusions
    return [list $gates $diffusions [expr {double($width) / $count}] $length 0 1.2]
}

# One finger of each of two matched devices ({gate source drain}, the source in common) on a
# diffusion of their own, between dummy gates of the rail at the finger pitch. Both fingers then
# lie one dummy and two columns from one end of their diffusion, and a finger and a column more
# from the other. Each dummy joins the drain beside it to itself, so it stays in the netlist, and the
# schematic has it (MN_DUMMYA and its kind).
proc cross_unit {first second rail width length} {
    lassign $first gate_a source drain_a
    lassign $second gate_b - drain_b
    return [list [list $rail $gate_a $gate_b $rail] [list $drain_a $drain_a $source $drain_b $drain_b] \
        $width $length 0 0.3]
}

# Two fingers round their drain between dummy gates, the diffusion of a cross unit. Every terminal
# of the dummies is on the rail, so LVS and layout/core_netlist.py drop them.
proc twin_unit {source drain gate rail width length} {
    return [list [list $rail $gate $gate $rail] [list $source $source $drain $source $source] \
        $width $length 0 0.3]
}

# Two matched devices in cross units, AB and BA in turn along every row and column, in as few
# rows as fit within the bipolar array's width. Both devices are then at the same places in x and in y.
# The loads take an even count of rows (even_rows), so that both orders meet in every column of
# their well.
proc matched_rows {size first second rail even_rows} {
    global row_budget
    lassign $size width length count
    if {$count % 2} {
        error "matched devices need an even count of fingers"
    }
    set finger [expr {double($width) / $count}]
    set pitch [expr {3.0 + 4 * $length + 0.3}]
    for {set columns $count} {$columns > 1} {incr columns -1} {
        set rows [expr {$count / $columns}]
        if {$count % $columns == 0 && ($rows % 2 == 0 || (!$even_rows && $columns % 2 == 0)) \
                && $columns * $pitch - 0.3 <= $row_budget} {
            break
        }
    }
    set drawn {}
    for {set row 0} {$row < $count / $columns} {incr row} {
        set units {}
        for {set column 0} {$column < $columns} {incr column} {
            set order [expr {($row + $column) % 2 ? [list $second $first] : [list $first $second]}]
            lappend units [cross_unit {*}$order $rail $finger $length]
        }
        lappend drawn $units
    }
    return $drawn
}

# count units in rows of at most per_row each, the fuller rows first
proc spread {count per_row unit} {
    set rows {}
    for {set left [expr {($count + $per_row - 1) / $per_row}]} {$left > 0} {incr left -1} {
        set here [expr {($count + $left - 1) / $left}]
        lappend rows [lrepeat $here $unit]
        incr count -$here
    }
    return $rows
}

# Layout

drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create divot_core
load divot_core
set spine_low [dict create]
set spine_high [dict create]

set y [bipolar_array 0]

# transistor rows, ring included, stay within the bipolar array's width
set row_budget [expr {$array_right - $block_left - 2.4}]

# R2A and R2B interleaved, R1's rhigh units spread evenly among them
set strips [expr {2 * $r2_units + $r1_high_units}]
set r1_at {}
for {set k 0} {$k < $r1_high_units} {incr k} {
    lappend r1_at [expr {int(($k + 0.5) * $strips / $r1_high_units)}]
}
set pattern [dummies]
set turn 0
for {set k 0} {$k < $strips} {incr k} {
    if {[lsearch $r1_at $k] >= 0} {
        lappend pattern r1
    } else {
        lappend pattern [lindex {r2a r2b} [expr {[incr turn] % 2}]]
    }
}
lappend pattern {*}[dummies]
set y [strip_array rhigh $rhigh_size $pattern [dict create r2a {va slope_a[0]} r2b {vb slope_b[0]} r1 {vb r1_mid}] [expr {$y + 1.0}]]

# Slope strings in pairs of A B B A, so that A and B stay within one strip of each other at every tap
set pattern [dummies]
for {set k 0} {$k < 2 * $trim_units} {incr k} {
    lappend pattern [lindex {r2a_trim r2b_trim r2b_trim r2a_trim} [expr {$k % 4}]]
}
lappend pattern {*}[dummies]
set strings [dict create]
foreach branch {a b} {
    dict set strings r2${branch}_trim [list slope_$branch\[0\] slope_$branch\[$trim_units\] slope_$branch]
}
set y [strip_array rhigh $trim_size $pattern $strings [expr {$y + 1.0}]]

set pattern [concat [dummies] [lrepeat $r1_ppd_units r1] [dummies]]
set y [strip_array rppd $rppd_size $pattern [dict create r1 {r1_mid emitter2}] [expr {$y + 1.0}]]

# Input pair, and the tail, bias and sink mirror at the end of its last row where they fit
set rows [matched_rows $mn_input {va tail stage1_a} {vb tail stage1} vss 0]
set sinks [list [transistors $mn_bias vss nbias nbias] \
    [transistors $mn_tail vss tail nbias] \
    [transistors $mn_sink vss vg nbias]]
if {[extent [concat [lindex $rows end] $sinks]] <= $row_budget} {
    lset rows end [concat [lindex $rows end] $sinks]
} else {
    lappend rows $sinks
}
set y [lindex [mos_rows n $rows [expr {$y + 1.0}]] 0]

# Loads in the middle rows of the n-well, MP_STAGE2 beside them and in rows above and below
lassign $mp_stage2 stage2_width stage2_length stage2_count
if {$stage2_count % 2} {
    error "MP_STAGE2 needs an even count of fingers, two to a unit"
}
set stage2 [twin_unit vdd vg stage1 vdd [expr {double($stage2_width) / $stage2_count}] $stage2_length]
set stage2_extent [expr {[extent [list $stage2]] + 0.3}]
set load_rows [matched_rows $mp_load {stage1_a vdd stage1_a} {stage1_a vdd stage1} vdd 1]
set stage2_units [expr {$stage2_count / 2}]
set beside [expr {int(($row_budget - [extent [lindex $load_rows 0]]) / (2 * $stage2_extent))}]
set beside [expr {max(0, min($beside, $stage2_units / (2 * [llength $load_rows])))}]
set rest [expr {$stage2_units - 2 * $beside * [llength $load_rows]}]
set per_row [expr {max(1, int(($row_budget + 0.3) / $stage2_extent))}]
set rows [lreverse [spread [expr {$rest / 2}] $per_row $stage2]]
set first_load [llength $rows]
foreach row $load_rows {
    lappend rows [concat [lrepeat $beside $stage2] $row [lrepeat $beside $stage2]]
}
lappend rows {*}[spread [expr {$rest - $rest / 2}] $per_row $stage2]
lassign [mos_rows p $rows [expr {$y + 1.0}]] y centre drawn

# The well reaches as far on either side of the load rows' middle, so that every load finger has
# the same distances to its edges.
lassign [lindex $drawn 0 0] left bottom right top
foreach row $drawn {
    lassign [lindex $row 0] x1 y1 x2 y2
    set left [expr {min($left, $x1)}]
    set bottom [expr {min($bottom, $y1)}]
    set right [expr {max($right, $x2)}]
    set top [expr {max($top, $y2)}]
}
set load_finger [expr {double([lindex $mp_load 0]) / [lindex $mp_load 2]}]
set last_load [expr {$first_load + [llength $load_rows] - 1}]
set middle [expr {([lindex $drawn $first_load 1] + [lindex $drawn $last_load 1] + $load_finger) / 2}]
set half_width [expr {max($centre - $left, $right - $centre) + 0.3}]
set half_height [expr {max($middle - $bottom, $top - $middle) + 0.3}]
rect nwell [expr {$centre - $half_width}] [expr {$middle - $half_height}] [expr {$centre + $half_width}] [expr {$middle + $half_height}]
set y [expr {max($y, $middle + $half_height)}]

# Rz
set pattern [concat [dummies] [lrepeat $rz_units rz] [dummies]]
set y [strip_array rhigh $rhigh_size $pattern [dict create rz {stage1 miller}] [expr {$y + 1.0}]]

# Miller capacitor above: bottom plates (Metal5) on vg, top plates (TopMetal1) on miller.
# The parts abut in Metal5, and one TopMetal1 plate covers them all.
lassign $cc_size cc_width cc_length
set parts [expr {int(ceil($cc_width * $cc_length / 5625.0))}]
set part_length [expr {double($cc_length) / $parts}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cc_width l $part_length m 1]
set plate [expr {$y + 5.0}]
for {set k 0} {$k < $parts} {incr k} {
    place $cap [expr {$cc_width / 2.0 + 0.6}] [expr {$plate + ($k + 0.5) * ($part_length + 1.2)}]
}
rect m6 0.8 [expr {$plate + 0.8}] [expr {$cc_width + 0.4}] [expr {$plate + $parts * ($part_length + 1.2) - 0.8}]
set x_vg [dict get $spine_x vg]
via via4 $x_vg [expr {$plate + 2.0}]
via via4 $x_vg [expr {$plate + 2.6}]
dict set spine_high vg [expr {$plate + 2.6}]
set x_miller [dict get $spine_x miller]
rect m6 [expr {$x_miller - 1.0}] [expr {$plate - 2.7}] [expr {$x_miller + 1.0}] [expr {$plate + 1.5}]
rect m5 [expr {$x_miller - 0.5}] [expr {$plate - 4.0}] [expr {$x_miller + 0.5}] [expr {$plate - 1.3}]
square via5 $x_miller [expr {$plate - 1.9}] 0.31
via via4 $x_miller [expr {$plate - 3.5}]
dict set spine_high miller [expr {$plate - 3.5}]

# Spines and port labels
foreach net $spines {
    set x [dict get $spine_x $net]
    set low [expr {[dict get $spine_low $net] - 0.3}]
    set high [expr {[dict get $spine_high $net] + 0.3}]
    rect m4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    if {[lsearch -exact $pins $net] >= 0} {
        box values $x [expr {$high - 0.3}] $x [expr {$high - 0.3}]
        label $net c m4
    }
}

select top cell
file mkdir [file dirname $magic_gds]
gds write $magic_gds
quit -noprompt
