# Resistor array of the bandgap core: R1, R2 and R3 interleaved in rows, the trim string below, p-tap guard ring.
# Tap pins leave at the bottom edge, T, X and EN at the top; dummies are tied to the ring at both heads.

namespace eval resarray {
    variable cell bandgap_res_array

    # Drawing constants, um.  Layout grid is 0.005 um.
    variable grid 0.005
    variable ring_w 0.6         ;# guard ring width (psubdiff, locali, metal1)
    variable cont_w 0.17        ;# licon/mcon strip width along the ring
    variable clear 1.0          ;# ring inner edge to any shape not tied to the ring
    variable track_w 0.48       ;# metal2 track width
    variable track_pitch 0.8    ;# metal2 track pitch
    variable track_gap 1.0      ;# row edge to the nearest track centre
    variable stub_w 0.5         ;# metal1 stub and metal2 tap line width
    variable col_w 0.6          ;# metal3 column width
    variable col_pitch 1.3      ;# metal3 column pitch
    variable via1_size 0.26     ;# Magic via1 (cut plus minimum metal surround)
    variable via2_size 0.28     ;# Magic via2
    variable strap_h 0.8        ;# metal1 strap height on the resistor heads
    variable pad_dy 0.2         ;# via1 below, via2 above the centre of a top tap pad
    variable pad_h 0.9          ;# metal2 height of a top tap pad
    variable tie_gap 0.6        ;# outermost trim dummy to its metal1 tie
    variable pin_h 0.6          ;# labelled length of a pin at the cell edge

    # Main rows: "auto" folds the main row to about the trim row's width (choose_rows);
    # a whole number forces that many rows.
    variable rows auto

    # Parameter keys this generator reads from P.
    variable keys {
        res.unit.device res.unit.w res.unit.l res.r1.units res.r2.units res.r3.units
        res.trim.device res.trim.w res.trim.l res.trim.segments res.dummies
    }
}

# ---------------------------------------------------------------- basic drawing

# Snap a length in um to the layout grid and format it for Magic.
proc resarray::um {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Set the box to a rectangle given in um, corners in any order.
proc resarray::set_box {x1 y1 x2 y2} {
    set xl [um [expr {min($x1, $x2)}]]
    set xh [um [expr {max($x1, $x2)}]]
    set yl [um [expr {min($y1, $y2)}]]
    set yh [um [expr {max($y1, $y2)}]]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
}

proc resarray::rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# A square via of Magic's minimum size centred on (x, y); the metals that
# enclose it are drawn by the caller.  The centre is snapped first: rounding each
# edge on its own could leave a via 5 nm short, for which Magic writes no cut.
proc resarray::via {layer x y} {
    variable via1_size
    variable via2_size
    set half [expr {($layer eq "via1" ? $via1_size : $via2_size) / 2.0}]
    set x [um $x]
    set y [um $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Current box (or selection box) in internal units, converted to um.
proc resarray::to_um {values} {
    set scale [cif scale out]
    set out {}
    foreach v $values {
        lappend out [expr {double([um [expr {$v * $scale}]])}]
    }
    return $out
}

# Label a rectangle on a layer and make it port number index.
proc resarray::pin {name index layer x1 y1 x2 y2 use} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port use $use
    port class bidirectional
}

# ---------------------------------------------------------------- parameters

proc resarray::read_params {} {
    variable keys
    global env P
    foreach name {PARAMS OUTDIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "environment variable $name is not set"
        }
    }
    if {![file readable $env(PARAMS)]} {
        error "parameter file $env(PARAMS) not found"
    }
    source $env(PARAMS)
    foreach key $keys {
        if {![info exists P($key)]} {
            error "$env(PARAMS) has no $key"
        }
    }
    foreach key {res.r1.units res.r2.units res.r3.units res.trim.segments res.dummies} {
        if {![string is integer -strict $P($key)] || $P($key) < 1} {
            error "$key = $P($key); it must be a whole number of 1 or more"
        }
    }
    foreach key {res.unit.w res.unit.l res.trim.w res.trim.l} {
        if {![string is double -strict $P($key)] || $P($key) <= 0} {
            error "$key = $P($key); it must be a length in um"
        }
    }
    if {$P(res.trim.segments) % 2 == 0} {
        # The last tap sits on a top head only when the segment count is odd (2^bits - 1).
        error "res.trim.segments = $P(res.trim.segments); the trim string needs an odd count"
    }
}

# ---------------------------------------------------------------- placement

# Interleave resistors given as {name count ...} into one mirror-symmetric sequence.
#
# Unit j of a resistor with n units wants the position (j + 1/2) N / n of a row of N
# units: every resistor spread evenly over the whole row, centred on its middle.  Units
# that want the left half are placed there in order of their wanted position; the
# right half is the mirror image, and the middle unit of each resistor with an odd
# count goes to the centre, the smallest resistor innermost.  Every mirrored pair has
# its centroid on the row's centre; only the centre units are off it, by at most half a
# pitch per resistor with an odd count.
proc resarray::interleave {resistors} {
    set total 0
    foreach {name count} $resistors {
        incr total $count
    }
    set wanted {}
    set odd {}
    set order 0
    foreach {name count} $resistors {
        for {set j 0} {$j < $count} {incr j} {
            if {2 * $j + 1 < $count} {
                lappend wanted [list [expr {($j + 0.5) * $total / $count}] $order $name]
            } elseif {2 * $j + 1 == $count} {
                lappend odd [list $count $order $name]
            }
        }
        incr order
    }
    # lsort is stable: equal wanted positions keep the resistors' order.
    set left {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $wanted]] {
        lappend left [lindex $item 2]
    }
    set centre {}
    set side 0
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 $odd]] {
        if {$side} {
            set centre [linsert $centre 0 [lindex $item 2]]
        } else {
            lappend centre [lindex $item 2]
        }
        set side [expr {!$side}]
    }
    return [concat $left $centre [lreverse $left]]
}

# Share each resistor's units among nrows rows: every row gets n / nrows, and the
# remainder goes centre-out (an odd one to a middle row, the rest in pairs of rows
# mirrored about the middle), each time to the rows that are shortest so far.
# Returns one {name count ...} list per row.
proc resarray::split_counts {counts nrows} {
    set length [lrepeat $nrows 0]
    foreach {name n} $counts {
        for {set r 0} {$r < $nrows} {incr r} {
            dict set share($r) $name [expr {$n / $nrows}]
            lset length $r [expr {[lindex $length $r] + $n / $nrows}]
        }
    }
    foreach {name n} $counts {
        set rest [expr {$n % $nrows}]
        set groups {}
        if {$rest % 2} {
            if {$nrows % 2} {
                lappend groups [list [expr {$nrows / 2}]]
            } else {
                set low [expr {$nrows / 2 - 1}]
                set high [expr {$nrows / 2}]
                lappend groups [list [expr {[lindex $length $high] < [lindex $length $low] ? $high : $low}]]
            }
            incr rest -1
        }
        # Pairs of mirrored rows, centre-out; the shortest pair first.
        set pairs {}
        for {set r [expr {($nrows - 1) / 2}]} {$r >= 0} {incr r -1} {
            set m [expr {$nrows - 1 - $r}]
            if {$m != $r} {
                lappend pairs [list [expr {[lindex $length $r] + [lindex $length $m]}] $r $m]
            }
        }
        foreach pair [lsort -integer -index 0 $pairs] {
            if {$rest < 2} {
                break
            }
            lappend groups [lrange $pair 1 2]
            incr rest -2
        }
        foreach group $groups {
            foreach r $group {
                dict incr share($r) $name
                lset length $r [expr {[lindex $length $r] + 1}]
            }
        }
    }
    set rows {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend rows $share($r)
    }
    return $rows
}

# The main array as nrows rows of names, bottom row first.  Each row is its own
# mirror-symmetric interleave of its share, and is centred on the array; odd rows are
# reversed, so that the centre units of resistors with odd shares alternate sides.
proc resarray::plan_rows {counts nrows} {
    set rows {}
    foreach share [split_counts $counts $nrows] {
        set row [interleave $share]
        if {[llength $rows] % 2} {
            set row [lreverse $row]
        }
        lappend rows $row
    }
    return $rows
}

# Number of main rows.  The array is folded while each row stays at least as wide as
# the trim row and the array no taller than it is wide, and while every resistor keeps
# a unit in every row (the chains snake from row to row).
proc resarray::choose_rows {counts dummies pitch spacing min_width row_pitch} {
    variable rows
    if {$rows ne "auto"} {
        return $rows
    }
    set smallest {}
    foreach {name n} $counts {
        if {$smallest eq "" || $n < $smallest} {
            set smallest $n
        }
    }
    set best 1
    for {set n 2} {$n <= $smallest} {incr n} {
        set ncols 0
        foreach row [plan_rows $counts $n] {
            set ncols [expr {max($ncols, [llength $row])}]
        }
        set width [expr {($ncols + 2 * $dummies) * $pitch - $spacing}]
        if {$width < $min_width || $width < $n * $row_pitch} {
            break
        }
        set best $n
    }
    return $best
}

# Generate one row of nx identical resistor bodies with Magic's device generator and
# measure it.  Returns a dict of the row's geometry relative to its lower-left corner,
# in um:
#   x0 pitch        centre of body i is x0 + i * pitch
#   top_hc bot_hc   centre heights of the top and bottom heads' metal1
#   width height    the row's bounding box
proc resarray::make_row {inst device w l nx} {
    variable cell
    set_box 0 0 0 0
    magic::gencell sky130::$device $inst w $w l $l nx $nx guard 0 vias 1 full_metal 1
    set def [instance list celldef $inst]
    if {$def eq ""} {
        error "magic::gencell drew no $device for $inst (see the messages above)"
    }
    # The generator's check procedure clamps bad values instead of failing.
    set params [cellname list property $def parameters]
    foreach {key want} [list w $w l $l nx $nx] {
        if {![dict exists $params $key] || abs([dict get $params $key] - $want) > 1e-6} {
            error "$inst: the generator changed $key to [dict get $params $key], not $want"
        }
    }

    # Measure the generated cell: the bodies' extent and the head metal1.
    load $def
    set_box -10000 -10000 10000 10000
    select area xpolycontact
    lassign [to_um [select bbox]] dx0 dy0 dx1 dy1
    set dyc [expr {($dy0 + $dy1) / 2.0}]
    select clear
    set_box $dx0 $dyc $dx1 $dy1
    select area metal1
    lassign [to_um [select bbox]] - mt0 - mt1
    select clear
    set_box $dx0 $dy0 $dx1 $dyc
    select area metal1
    lassign [to_um [select bbox]] - mb0 - mb1
    select clear
    load $cell

    select cell $inst
    lassign [to_um [box values]] llx lly urx ury
    select clear
    set width [expr {$urx - $llx}]
    set height [expr {$ury - $lly}]
    if {abs($width - ($dx1 - $dx0)) > 0.003 || abs($height - ($dy1 - $dy0)) > 0.003} {
        error "$inst: the instance is $width x $height um but its bodies span\
            [expr {$dx1 - $dx0}] x [expr {$dy1 - $dy0}] um"
    }
    set pitch [expr {($width - $w) / ($nx - 1)}]
    if {$pitch < $w + 0.3} {
        error "$inst: body pitch $pitch um is too small for width $w um"
    }
    if {$mt1 - $mt0 < 1.0 || $mb1 - $mb0 < 1.0} {
        error "$inst: head metal1 not found where expected"
    }
    return [dict create inst $inst def $def x0 [um [expr {$w / 2.0}]] pitch $pitch \
        top_hc [um [expr {($mt0 + $mt1) / 2.0 - $dy0}]] \
        bot_hc [um [expr {($mb0 + $mb1) / 2.0 - $dy0}]] \
        width $width height $height]
}

# Place one more instance of a row made by make_row, under the name inst, at height y
# (Magic refuses to place a copy exactly on top of another).
proc resarray::copy_row {row inst y} {
    set def [dict get $row def]
    set_box 0 $y 0 $y
    getcell $def
    identify $inst
    select clear
    if {[instance list celldef $inst] ne $def} {
        error "could not place another $def as $inst"
    }
    dict set row inst $inst
    return $row
}

# Move a row to put its lower-left corner at (x, y); return its geometry with x0,
# top_hc and bot_hc in the top cell's coordinates.
proc resarray::move_row {row x y} {
    set inst [dict get $row inst]
    select cell $inst
    move to [um $x]um [um $y]um
    select cell $inst
    lassign [to_um [box values]] llx lly
    select clear
    if {abs($llx - [um $x]) > 0.003 || abs($lly - [um $y]) > 0.003} {
        error "$inst: moved to $llx $lly instead of $x $y"
    }
    dict set row x0 [expr {[dict get $row x0] + $llx}]
    foreach key {top_hc bot_hc} {
        dict set row $key [expr {[dict get $row $key] + $lly}]
    }
    dict set row y $lly
    return $row
}

proc resarray::unit_x {row index} {
    return [expr {[dict get $row x0] + $index * [dict get $row pitch]}]
}

# A metal2 line on a track at height y from a unit's stub at x to the metal3 column
# at cx, with the via2 on the column.
proc resarray::to_column {x y cx} {
    variable stub_w
    variable col_w
    variable track_w
    set hs [expr {$stub_w / 2.0}]
    set hc [expr {$col_w / 2.0}]
    set ht [expr {$track_w / 2.0}]
    rect metal2 [expr {min($x - $hs, $cx - $hc)}] [expr {$y - $ht}] \
        [expr {max($x + $hs, $cx + $hc)}] [expr {$y + $ht}]
    via via2 $cx $y
}

# ---------------------------------------------------------------- main

proc resarray::main {} {
    variable cell
    variable ring_w
    variable cont_w
    variable clear
    variable track_w
    variable track_pitch
    variable track_gap
    variable stub_w
    variable col_w
    variable col_pitch
    variable strap_h
    variable pad_dy
    variable pad_h
    variable tie_gap
    variable pin_h
    global env P

    read_params
    set outdir $env(OUTDIR)
    set dummies $P(res.dummies)
    set segments $P(res.trim.segments)
    set last_tap TAP$segments
    set hs [expr {$stub_w / 2.0}]
    set ht [expr {$track_w / 2.0}]
    set hc [expr {$col_w / 2.0}]
    set hh [expr {$strap_h / 2.0}]

    # Each resistor: units, the net at its first unit, the net at its last unit.
    set resistors [dict create \
        R1 [list $P(res.r1.units) T X] \
        R2 [list $P(res.r2.units) T $last_tap] \
        R3 [list $P(res.r3.units) TAP0 EN]]
    set names [dict keys $resistors]
    set counts {}
    foreach name $names {
        lappend counts $name [lindex [dict get $resistors $name] 0]
    }
    set ntracks [llength $names]
    # Height of one set of tracks beside a row, from the row's edge.
    set band [expr {$track_gap + ($ntracks - 1) * $track_pitch}]

    cellname create $cell
    load $cell
    drc off
    units internal
    snap internal

    # The trim row first: its size sets how far the main row is folded.
    set trim_n [expr {$segments + 2 * $dummies}]
    set trim [make_row TRIM $P(res.trim.device) $P(res.trim.w) $P(res.trim.l) $trim_n]
    set spacing [expr {[dict get $trim pitch] - $P(res.trim.w)}]
    set row_h_guess [expr {[dict get $trim height] - $P(res.trim.l) + $P(res.unit.l)}]
    set nrows [choose_rows $counts $dummies [expr {$P(res.unit.w) + $spacing}] $spacing \
        [dict get $trim width] [expr {$row_h_guess + 2 * $band + $track_pitch}]]
    if {![string is integer -strict $nrows] || $nrows < 1} {
        error "resarray::rows = $nrows; it must be auto or a whole number of 1 or more"
    }
    set grid [plan_rows $counts $nrows]
    for {set r 0} {$r < $nrows} {incr r} {
        puts "bandgap_res_array: row $r: [join [lindex $grid $r] {}]"
    }

    # One generated cell for each row length; rows of a length made before are copies.
    set rowgeo {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row_n($r) [expr {[llength [lindex $grid $r]] + 2 * $dummies}]
        set made ""
        for {set q 0} {$q < $r} {incr q} {
            if {$row_n($q) == $row_n($r)} {
                set made [lindex $rowgeo $q]
                break
            }
        }
        if {$made eq ""} {
            lappend rowgeo [make_row MAIN$r $P(res.unit.device) $P(res.unit.w) $P(res.unit.l) $row_n($r)]
        } else {
            lappend rowgeo [copy_row $made MAIN$r [expr {-2.0 * $r * [dict get $made height]}]]
        }
    }
    set row_w 0.0
    foreach row $rowgeo {
        set row_w [expr {max($row_w, [dict get $row width])}]
    }
    set row_h [dict get [lindex $rowgeo 0] height]
    set trim_w [dict get $trim width]
    set trim_h [dict get $trim height]
    set core_w [expr {max($row_w, $trim_w)}]

    # Each resistor's units in chain order {row index}: rows bottom to top, left to
    # right in even rows and right to left in odd rows.
    foreach name $names {
        set chain($name) {}
        for {set r 0} {$r < $nrows} {incr r} {
            set cols [lsearch -all -exact [lindex $grid $r] $name]
            if {$r % 2} {
                set cols [lreverse $cols]
            }
            foreach c $cols {
                lappend chain($name) [list $r [expr {$c + $dummies}]]
            }
        }
    }

    # Metal3 columns beside the rows, innermost first.  The link from row r to row r+1
    # is on the side where row r ends: the right for even r.  Every chain starts in
    # row 0 on the left and ends in the top row.
    set columns(left) {}
    set columns(right) {}
    for {set r 0} {$r < $nrows - 1} {incr r} {
        foreach name $names {
            lappend columns([expr {$r % 2 ? "left" : "right"}]) link:$name:$r
        }
    }
    set end_side [expr {($nrows - 1) % 2 ? "left" : "right"}]
    foreach name $names {
        lassign [dict get $resistors $name] - start end
        if {$start ni $columns(left)} {lappend columns(left) $start}
        if {$end ni $columns($end_side)} {lappend columns($end_side) $end}
    }

    # Horizontal plan.
    set band_left [expr {([llength $columns(left)] - 1) * $col_pitch + $col_w + $clear}]
    set band_right [expr {([llength $columns(right)] - 1) * $col_pitch + $col_w + $clear}]
    set core_x [expr {$ring_w + $clear + $band_left}]
    set core_r [expr {$core_x + $core_w}]
    set width [expr {$core_r + $band_right + $clear + $ring_w}]
    set i 0
    foreach key $columns(left) {
        set col_x($key) [expr {$core_x - $clear - $hc - $i * $col_pitch}]
        set col_y($key) {}
        incr i
    }
    set i 0
    foreach key $columns(right) {
        set col_x($key) [expr {$core_r + $clear + $hc + $i * $col_pitch}]
        set col_y($key) {}
        incr i
    }

    # Vertical plan: TAP0 line, trim row, last-tap line, then the main rows.
    set tap0_y [expr {$ring_w + $clear + $ht}]
    set trim_y [expr {$tap0_y + $ht + $clear}]
    set tapn_y [expr {$trim_y + $trim_h + $clear + $ht}]
    set row_y [expr {$tapn_y + $track_pitch + $band}]
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rowgeo $r]
        lset rowgeo $r [move_row $row [expr {$core_x + ($core_w - [dict get $row width]) / 2.0}] $row_y]
        set i 0
        foreach name $names {
            set track($r,$name,bottom) [expr {$row_y - $track_gap - $i * $track_pitch}]
            set track($r,$name,top) [expr {$row_y + $row_h + $track_gap + $i * $track_pitch}]
            incr i
        }
        set row_y [expr {$row_y + $row_h + 2 * $band + $track_pitch}]
    }
    set height [expr {$row_y - $band - $track_pitch + $ht + $clear + $ring_w}]
    set trim [move_row $trim [expr {$core_x + ($core_w - $trim_w) / 2.0}] $trim_y]

    # ------------------------------------------------ guard ring (VSS)
    set half [expr {$ring_w / 2.0}]
    set inset [expr {($ring_w - $cont_w) / 2.0}]
    foreach {x1 y1 x2 y2} [list \
            0 0 $width $ring_w \
            0 [expr {$height - $ring_w}] $width $height \
            0 0 $ring_w $height \
            [expr {$width - $ring_w}] 0 $width $height] {
        rect psubdiff $x1 $y1 $x2 $y2
        rect locali $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list \
            $inset $inset [expr {$width - $inset}] [expr {$ring_w - $inset}] \
            $inset [expr {$height - $ring_w + $inset}] [expr {$width - $inset}] [expr {$height - $inset}] \
            $inset $inset [expr {$ring_w - $inset}] [expr {$height - $inset}] \
            [expr {$width - $ring_w + $inset}] $inset [expr {$width - $inset}] [expr {$height - $inset}]] {
        rect psubdiffcont $x1 $y1 $x2 $y2
        rect mcon $x1 $y1 $x2 $y2
    }

    # ------------------------------------------------ main rows: stubs, tracks, links
    foreach name $names {
        lassign [dict get $resistors $name] count start end
        set xs {}
        set rs {}
        foreach unit $chain($name) {
            lassign $unit r index
            set row [lindex $rowgeo $r]
            set x [unit_x $row $index]
            lappend xs $x
            lappend rs $r
            # Both heads of every unit reach the resistor's tracks beside its row.
            rect metal1 [expr {$x - $hs}] [dict get $row top_hc] \
                [expr {$x + $hs}] [expr {$track($r,$name,top) + $hs}]
            via via1 $x $track($r,$name,top)
            rect metal1 [expr {$x - $hs}] [expr {$track($r,$name,bottom) - $hs}] \
                [expr {$x + $hs}] [dict get $row bot_hc]
            via via1 $x $track($r,$name,bottom)
        }
        # Links: unit k to unit k+1 at the top heads for odd k, the bottom heads for even k;
        # on the row's track, or through a column when the chain turns to the next row.
        for {set k 1} {$k < $count} {incr k} {
            set side [expr {$k % 2 ? "top" : "bottom"}]
            set r1 [lindex $rs [expr {$k - 1}]]
            set r2 [lindex $rs $k]
            set x1 [lindex $xs [expr {$k - 1}]]
            set x2 [lindex $xs $k]
            if {$r1 == $r2} {
                set y $track($r1,$name,$side)
                rect metal2 [expr {min($x1, $x2) - $hs}] [expr {$y - $ht}] \
                    [expr {max($x1, $x2) + $hs}] [expr {$y + $ht}]
            } elseif {$r2 == $r1 + 1} {
                set key link:$name:$r1
                foreach x [list $x1 $x2] r [list $r1 $r2] {
                    to_column $x $track($r,$name,$side) $col_x($key)
                    lappend col_y($key) $track($r,$name,$side)
                }
            } else {
                error "$name skips from row $r1 to row $r2"
            }
        }
        # Ends: the first unit's bottom head and the last unit's free head.
        set last_side [expr {$count % 2 ? "top" : "bottom"}]
        foreach {net x r side} [list $start [lindex $xs 0] [lindex $rs 0] bottom \
                $end [lindex $xs end] [lindex $rs end] $last_side] {
            to_column $x $track($r,$name,$side) $col_x($net)
            lappend col_y($net) $track($r,$name,$side)
        }
    }

    # ------------------------------------------------ dummies tied to VSS
    # Main rows: both heads strapped on metal1 to the ring's sides.
    set w_main $P(res.unit.w)
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rowgeo $r]
        foreach {first last edge} [list 0 [expr {$dummies - 1}] $half \
                [expr {$row_n($r) - $dummies}] [expr {$row_n($r) - 1}] [expr {$width - $half}]] {
            set xa [expr {[unit_x $row $first] - $w_main / 2.0}]
            set xb [expr {[unit_x $row $last] + $w_main / 2.0}]
            foreach y [list [dict get $row top_hc] [dict get $row bot_hc]] {
                rect metal1 [expr {min($xa, $edge)}] [expr {$y - $hh}] \
                    [expr {max($xb, $edge)}] [expr {$y + $hh}]
            }
        }
    }
    # Trim row: the heads strapped, and a metal1 tie beside the outermost dummy down to
    # the ring's bottom side.
    set w_trim $P(res.trim.w)
    set top_y [dict get $trim top_hc]
    set bot_y [dict get $trim bot_hc]
    foreach {first last dir} [list 0 [expr {$dummies - 1}] -1 \
            [expr {$trim_n - $dummies}] [expr {$trim_n - 1}] 1] {
        set xa [expr {[unit_x $trim $first] - $w_trim / 2.0}]
        set xb [expr {[unit_x $trim $last] + $w_trim / 2.0}]
        if {$dir < 0} {
            set tie [list [expr {$xa - $tie_gap - $stub_w}] [expr {$xa - $tie_gap}]]
        } else {
            set tie [list [expr {$xb + $tie_gap}] [expr {$xb + $tie_gap + $stub_w}]]
        }
        set xl [expr {min($xa, [lindex $tie 0])}]
        set xr [expr {max($xb, [lindex $tie 1])}]
        rect metal1 $xl [expr {$top_y - $hh}] $xr [expr {$top_y + $hh}]
        rect metal1 [lindex $tie 0] $half [lindex $tie 1] [expr {$top_y + $hh}]
        rect metal1 $xl $half $xr [expr {$bot_y + $hh}]
    }

    # ------------------------------------------------ trim string and its taps
    set seg0 $dummies
    for {set k 0} {$k <= $segments} {incr k} {
        if {$k == 0} {
            set x [unit_x $trim $seg0]
        } elseif {$k == $segments} {
            set x [unit_x $trim [expr {$seg0 + $segments - 1}]]
        } else {
            set xa [unit_x $trim [expr {$seg0 + $k - 1}]]
            set xb [unit_x $trim [expr {$seg0 + $k}]]
            set x [expr {($xa + $xb) / 2.0}]
            set y [expr {$k % 2 ? $top_y : $bot_y}]
            rect metal1 $xa [expr {$y - $hh}] $xb [expr {$y + $hh}]
        }
        if {$k % 2 == 0} {
            # Bottom junction: metal2 straight down to the bottom edge.
            via via1 $x $bot_y
            rect metal2 [expr {$x - $hs}] 0 [expr {$x + $hs}] [expr {$bot_y + $hs}]
            set tap_layer($k) metal2
        } else {
            # Top junction: via1 and via2 side by side on a metal2 pad, metal3 down.
            via via1 $x [expr {$top_y - $pad_dy}]
            via via2 $x [expr {$top_y + $pad_dy}]
            rect metal2 [expr {$x - $hs}] [expr {$top_y - $pad_h / 2.0}] \
                [expr {$x + $hs}] [expr {$top_y + $pad_h / 2.0}]
            rect metal3 [expr {$x - $hc}] 0 [expr {$x + $hc}] [expr {$top_y + $pad_dy + $hc}]
            set tap_layer($k) metal3
        }
        set tap_x($k) $x
    }

    # TAP0 and the last tap reach their columns on metal2 lines below and above the trim row.
    to_column $tap_x(0) $tap0_y $col_x(TAP0)
    lappend col_y(TAP0) $tap0_y
    to_column $tap_x($segments) $tapn_y $col_x($last_tap)
    rect metal2 [expr {$tap_x($segments) - $hs}] $top_y [expr {$tap_x($segments) + $hs}] $tapn_y
    lappend col_y($last_tap) $tapn_y

    # ------------------------------------------------ columns
    # T, X and EN run up to the top edge; taps and links join only their own vias.
    foreach key [concat $columns(left) $columns(right)] {
        set ys [lsort -real $col_y($key)]
        if {[llength $ys] < 2 && [string match link:* $key]} {
            error "column $key joins [llength $ys] tracks"
        }
        set y_low [expr {[lindex $ys 0] - $hc}]
        if {[string match link:* $key] || [string match TAP* $key]} {
            set y_high [expr {[lindex $ys end] + $hc}]
        } else {
            set y_high $height
        }
        rect metal3 [expr {$col_x($key) - $hc}] $y_low [expr {$col_x($key) + $hc}] $y_high
    }

    # ------------------------------------------------ ports, in the schematic's order
    set index 1
    foreach net {T X} {
        pin $net $index metal3 [expr {$col_x($net) - $hc}] [expr {$height - $pin_h}] \
            [expr {$col_x($net) + $hc}] $height signal
        incr index
    }
    for {set k 0} {$k <= $segments} {incr k} {
        set hw [expr {$tap_layer($k) eq "metal2" ? $hs : $hc}]
        pin TAP$k $index $tap_layer($k) [expr {$tap_x($k) - $hw}] 0 [expr {$tap_x($k) + $hw}] $pin_h signal
        incr index
    }
    pin EN $index metal3 [expr {$col_x(EN) - $hc}] [expr {$height - $pin_h}] \
        [expr {$col_x(EN) + $hc}] $height signal
    incr index
    pin VSS $index metal1 0 [expr {$height / 2.0 - $pin_h / 2.0}] $ring_w \
        [expr {$height / 2.0 + $pin_h / 2.0}] ground
    select clear

    # ------------------------------------------------ summary
    set xc [expr {$core_x + $core_w / 2.0}]
    set y_first [dict get [lindex $rowgeo 0] y]
    set yc [expr {($y_first + [dict get [lindex $rowgeo end] y] + $row_h) / 2.0}]
    foreach name $names {
        set sx 0.0
        set sy 0.0
        foreach unit $chain($name) {
            lassign $unit r index
            set row [lindex $rowgeo $r]
            set sx [expr {$sx + [unit_x $row $index] - $xc}]
            set sy [expr {$sy + [dict get $row y] + $row_h / 2.0 - $yc}]
        }
        set n [llength $chain($name)]
        puts [format "bandgap_res_array: %s centroid offset (%.3f, %.3f) um over %d units" \
            $name [expr {$sx / $n}] [expr {$sy / $n}] $n]
    }
    set lengths {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend lengths $row_n($r)
    }
    puts [format "bandgap_res_array: %.3f x %.3f um, %d main rows of %s units (%d dummies each), %d trim units" \
        $width $height $nrows [join $lengths /] [expr {2 * $dummies}] $trim_n]

    write_outputs $outdir
}

proc resarray::write_outputs {outdir} {
    variable cell
    set gds_dir [file join $outdir gds]
    set mag_dir [file join $outdir mag]
    file mkdir $gds_dir $mag_dir
    set tag [pid]
    set gds_tmp [file join $gds_dir $cell.gds.tmp$tag]
    set mag_tmp [file join $outdir mag.tmp$tag]
    file delete -force $mag_tmp
    file mkdir $mag_tmp
    set here [pwd]
    set failed [catch {
        load $cell
        gds write $gds_tmp
        if {![file exists $gds_tmp] || [file size $gds_tmp] == 0} {
            error "gds write produced no $gds_tmp"
        }
        # Save from inside the temporary folder so that the cells refer to each other
        # by bare name, as they will in the final folder.
        set children [cellname list children $cell]
        cd $mag_tmp
        foreach child $children {
            load $child
            save $child
        }
        load $cell
        save $cell
        cd $here
        set names [concat $children [list $cell]]
        foreach name $names {
            if {![file exists [file join $mag_tmp $name.mag]]} {
                error "save wrote no $name.mag"
            }
        }
        foreach name $names {
            file rename -force [file join $mag_tmp $name.mag] [file join $mag_dir $name.mag]
        }
        file rename -force $gds_tmp [file join $gds_dir $cell.gds]
    } message]
    cd $here
    file delete -force $mag_tmp $gds_tmp
    if {$failed} {
        error "writing the outputs: $message"
    }
}

if {[catch {resarray::main} message]} {
    puts stderr "bandgap_res_array: error: $message"
    exit 1
}
exit 0
