# Bipolar array of the bandgap core: Q1 at the centre, dummy ring, p-tap guard ring.
# Magic's full cell runs in internal units (5 nm); the unit's ring edges are read off the kit's .mag.

namespace eval pnparray {
    variable cell bandgap_pnp_array

    # Unit cell: sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, 6.70 um square.
    variable unit_size 1340
    # Array pitch, as in the kit generator (xstep 6.44 um): the outer
    # collector rings of neighbours abut.
    variable pitch 1288
    # Centre of the emitter, in unit coordinates.
    variable emitter_mid 670
    # Edges of the unit's rings on locali, measured from the unit's edge:
    #   collector ring 26..125, base ring 189..261, emitter from 323.
    variable collector_li_in 125
    variable base_li_out 189
    variable base_li_in 261
    variable emitter_li_out 323
    # Outer edge of the collector ring's psubdiff.
    variable collector_out 26

    # Guard ring: width of its psubdiff, li and metal1; its contact strip.
    variable guard_width 112
    variable guard_cut_width 34

    # Straps (locali) in the middle of each side of a unit.
    variable strap_half 50

    # Emitter wiring: metal2 pad and stripe half width, via1 half width,
    # via2 half width, metal3 line half width.
    variable m2_half 200
    variable via1_half 150
    variable via2_half 100
    variable m3_half 160

    # Label size at the ends of the port wires.
    variable label_len 200
}

# Paint LAYER over the rectangle X1 Y1 X2 Y2 (internal units).
proc pnparray::paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place one unit, named INSTNAME, with its lower-left corner at X Y.
proc pnparray::place_unit {device instname x y} {
    variable unit_size
    box values $x $y $x $y
    magic::gencell sky130::$device $instname nx 1 ny 1
    # magic::gencell only prints errors from the kit's draw routine.
    if {[instance list exists $instname] eq ""} {
        error "gencell did not place unit $instname at ($x, $y)"
    }
    select cell $instname
    set bbox [box values]
    select clear
    set want [list $x $y [expr {$x + $unit_size}] [expr {$y + $unit_size}]]
    if {$bbox ne $want} {
        error "unit $instname has bounding box {$bbox}, expected {$want}:\
               not the 6.70 um cell this generator was written for"
    }
}

# Four locali straps that join ring edges at distances FROM and TO from
# the unit's edge, one in the middle of each side of the unit at X0 Y0.
proc pnparray::strap_rings {x0 y0 from to} {
    variable unit_size
    variable emitter_mid
    variable strap_half
    set m1 [expr {$emitter_mid - $strap_half}]
    set m2 [expr {$emitter_mid + $strap_half}]
    set far1 [expr {$unit_size - $to}]
    set far2 [expr {$unit_size - $from}]
    # left, right, bottom, top
    paint_rect locali [expr {$x0 + $from}] [expr {$y0 + $m1}] \
                      [expr {$x0 + $to}]   [expr {$y0 + $m2}]
    paint_rect locali [expr {$x0 + $far1}] [expr {$y0 + $m1}] \
                      [expr {$x0 + $far2}] [expr {$y0 + $m2}]
    paint_rect locali [expr {$x0 + $m1}]   [expr {$y0 + $from}] \
                      [expr {$x0 + $m2}]   [expr {$y0 + $to}]
    paint_rect locali [expr {$x0 + $m1}]   [expr {$y0 + $far1}] \
                      [expr {$x0 + $m2}]   [expr {$y0 + $far2}]
}

# A closed rectangular ring of LAYER, WIDTH wide, whose outer edge is
# X1 Y1 X2 Y2.
proc pnparray::paint_ring {layer x1 y1 x2 y2 width} {
    paint_rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint_rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Label the rectangle X1 Y1 X2 Y2 on LAYER as port NAME, number INDEX.
proc pnparray::make_port {name index layer use x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 25 0 0 0 c $layer
    select area label
    port make $index
    port use $use
    port class inout
    select clear
}

proc pnparray::build {params_file outdir} {
    variable cell
    variable unit_size
    variable pitch
    variable emitter_mid
    variable collector_li_in
    variable base_li_out
    variable base_li_in
    variable emitter_li_out
    variable collector_out
    variable guard_width
    variable guard_cut_width
    variable m2_half
    variable via1_half
    variable via2_half
    variable m3_half
    variable label_len

    # The parameter file does `array set P {...}`.
    source $params_file
    foreach key {pnp.n pnp.side pnp.device} {
        if {![info exists P($key)]} {
            error "$params_file does not set P($key)"
        }
    }
    set n $P(pnp.n)
    set side $P(pnp.side)
    set device $P(pnp.device)
    if {![string is integer -strict $n] || ![string is integer -strict $side]
            || $side < 3 || $side % 2 == 0 || $side * $side != $n + 1} {
        error "pnp.n = $n, pnp.side = $side: n + 1 must be the square of an\
               odd side of 3 or more"
    }
    if {$device ne "sky130_fd_pr__pnp_05v5_W3p40L3p40"} {
        error "pnp.device = $device: this generator is laid out for\
               sky130_fd_pr__pnp_05v5_W3p40L3p40 only"
    }

    # Units per side with the dummy ring, and the centre index.
    set units [expr {$side + 2}]
    set centre [expr {($units - 1) / 2}]

    # The guard ring's outer edge is the cell's boundary, at (0, 0).  Units
    # start where the guard ring's inner edge meets their collector ring.
    set origin [expr {$guard_width - $collector_out}]
    set extent [expr {2 * $guard_width + ($units - 1) * $pitch \
                      + $unit_size - 2 * $collector_out}]

    set gds_final [file join $outdir gds $cell.gds]
    set mag_final [file join $outdir mag $cell.mag]
    set gds_tmp $gds_final.tmp
    set mag_tmpdir [file join $outdir mag .tmp_$cell]
    file mkdir [file dirname $gds_final] [file dirname $mag_final] $mag_tmpdir
    file delete -force $gds_tmp

    cellname create $cell
    load $cell
    units internal
    snap internal

    # Units: Q1 at the centre, QN1..QNn around it in row order, dummies
    # D1.. in the outer ring.
    set qn 0
    set dn 0
    for {set row 0} {$row < $units} {incr row} {
        for {set col 0} {$col < $units} {incr col} {
            set x [expr {$origin + $col * $pitch}]
            set y [expr {$origin + $row * $pitch}]
            set dummy [expr {$row == 0 || $col == 0
                             || $row == $units - 1 || $col == $units - 1}]
            if {$dummy} {
                set name D[incr dn]
            } elseif {$row == $centre && $col == $centre} {
                set name Q1
            } else {
                set name QN[incr qn]
            }
            place_unit $device $name $x $y
            # Base ring to collector ring.
            strap_rings $x $y [expr {$collector_li_in - 25}] \
                              [expr {$base_li_out + 25}]
            if {$dummy} {
                # Emitter to base ring.
                strap_rings $x $y [expr {$base_li_in - 25}] \
                                  [expr {$emitter_li_out + 25}]
            }
        }
    }
    if {$qn != $n} {
        error "placed $qn units around Q1, expected $n"
    }

    # Guard ring: psubdiff with a contact strip, locali, mcon, metal1.  Its
    # inner edge abuts the outer collector rings of the dummy units.
    set cut_off [expr {($guard_width - $guard_cut_width) / 2}]
    paint_ring psubdiff 0 0 $extent $extent $guard_width
    paint_ring locali 0 0 $extent $extent $guard_width
    paint_ring metal1 0 0 $extent $extent $guard_width
    set c1 $cut_off
    set c2 [expr {$extent - $cut_off}]
    paint_ring psubdiffcont $c1 $c1 $c2 $c2 $guard_cut_width
    paint_ring mcon $c1 $c1 $c2 $c2 $guard_cut_width

    # Emitter centres along x or y, by unit index.
    set mid {}
    for {set i 0} {$i < $units} {incr i} {
        lappend mid [expr {$origin + $i * $pitch + $emitter_mid}]
    }
    set left [lindex $mid 0]
    set right [lindex $mid end]

    # Active emitters: via1 array and a metal2 pad.
    for {set row 1} {$row <= $side} {incr row} {
        set yc [lindex $mid $row]
        for {set col 1} {$col <= $side} {incr col} {
            set xc [lindex $mid $col]
            paint_rect metal2 [expr {$xc - $m2_half}] [expr {$yc - $m2_half}] \
                              [expr {$xc + $m2_half}] [expr {$yc + $m2_half}]
            paint_rect via1 [expr {$xc - $via1_half}] [expr {$yc - $via1_half}] \
                            [expr {$xc + $via1_half}] [expr {$yc + $via1_half}]
        }
    }

    # EN: a metal2 stripe along each active row, from the left spine to the
    # right one; in the centre row it stops one unit short of Q1 on each side.
    for {set row 1} {$row <= $side} {incr row} {
        set yc [lindex $mid $row]
        set y1 [expr {$yc - $m2_half}]
        set y2 [expr {$yc + $m2_half}]
        if {$row == $centre} {
            set inner_l [lindex $mid [expr {$centre - 1}]]
            set inner_r [lindex $mid [expr {$centre + 1}]]
            paint_rect metal2 [expr {$left - $m2_half}] $y1 \
                              [expr {$inner_l + $m2_half}] $y2
            paint_rect metal2 [expr {$inner_r - $m2_half}] $y1 \
                              [expr {$right + $m2_half}] $y2
        } else {
            paint_rect metal2 [expr {$left - $m2_half}] $y1 \
                              [expr {$right + $m2_half}] $y2
        }
    }
    # Spines over the left and right dummy columns, up to the top edge.
    set spine_y1 [expr {[lindex $mid 1] - $m2_half}]
    foreach xc [list $left $right] {
        paint_rect metal2 [expr {$xc - $m2_half}] $spine_y1 \
                          [expr {$xc + $m2_half}] $extent
    }

    # E1: via2 on Q1's pad and a metal3 line up to the top edge.
    set qx [lindex $mid $centre]
    set qy [lindex $mid $centre]
    paint_rect metal3 [expr {$qx - $m3_half}] [expr {$qy - $m3_half}] \
                      [expr {$qx + $m3_half}] $extent
    paint_rect via2 [expr {$qx - $via2_half}] [expr {$qy - $via2_half}] \
                    [expr {$qx + $via2_half}] [expr {$qy + $via2_half}]

    # Ports, in the order E1 EN VSS.
    set top1 [expr {$extent - $label_len}]
    make_port E1 1 metal3 signal [expr {$qx - $m3_half}] $top1 \
                                 [expr {$qx + $m3_half}] $extent
    make_port EN 2 metal2 signal [expr {$left - $m2_half}] $top1 \
                                 [expr {$left + $m2_half}] $extent
    make_port VSS 3 metal1 ground [expr {$extent / 2 - $label_len}] 0 \
                                  [expr {$extent / 2 + $label_len}] $guard_width

    # Check that the ports came out in the intended order.
    set order {}
    foreach index {1 2 3} {
        lappend order [port $index name]
    }
    if {$order ne {E1 EN VSS}} {
        error "port order is {$order}, expected {E1 EN VSS}"
    }

    select top cell

    # GDS first, under a temporary file name; the cell keeps its name.
    gds write $gds_tmp
    if {![file exists $gds_tmp] || [file size $gds_tmp] == 0} {
        error "Magic wrote no GDS to $gds_tmp"
    }
    # `save` takes the cell name from the file name, so save under the real
    # name in a scratch folder and move the file into place.
    set mag_tmp [file join $mag_tmpdir $cell.mag]
    save $mag_tmp
    if {![file exists $mag_tmp]} {
        error "Magic saved no .mag to $mag_tmp"
    }
    file rename -force $mag_tmp $mag_final
    file delete -force $mag_tmpdir
    file rename -force $gds_tmp $gds_final

    set um [expr {$extent * 0.005}]
    puts "bandgap_pnp_array: n = $n, ${units} x ${units} units (with dummies),\
          [format %.3f $um] x [format %.3f $um] um, pitch [format %.2f [expr {$pitch * 0.005}]] um"
    puts "wrote $gds_final"
    puts "wrote $mag_final"
}

if {[catch {
    if {![info exists env(PARAMS)] || $env(PARAMS) eq ""} {
        error "set PARAMS to the Tcl parameter file"
    }
    if {![info exists env(OUTDIR)] || $env(OUTDIR) eq ""} {
        error "set OUTDIR to the output folder"
    }
    pnparray::build $env(PARAMS) $env(OUTDIR)
} message]} {
    puts stderr "bandgap_pnp_array.tcl: $message"
    # Leave neither a half-written file nor an older layout that could be
    # taken for this run's.
    if {[info exists env(OUTDIR)] && $env(OUTDIR) ne ""} {
        set gds [file join $env(OUTDIR) gds bandgap_pnp_array.gds]
        set mag [file join $env(OUTDIR) mag bandgap_pnp_array.mag]
        catch {
            file delete -force $gds $gds.tmp $mag \
                [file join $env(OUTDIR) mag .tmp_bandgap_pnp_array]
        }
    }
    exit 1
}
quit -noprompt
