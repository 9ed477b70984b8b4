# First-integrator layout
#
# Draws dsm_int1 from cells/dsm_int1.spice with the kit's device generators and writes
# build/layout/dsm_int1.gds. Run it from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dsm_int1.tcl
#
# Floorplan, top to bottom:
#   capacitor array  16 x 16 unit MIMs, 186 active units in point-symmetric quads, a ring of dummies
#   array trunks     one metal3 trunk a net at each side: p-side nets left, n-side nets right
#   NMOS row         switches and amplifier NMOS, bottom-aligned, metal3 stubs down to the bus
#   bus              one metal2 track a net, labelled with the port names
#   PMOS row         switches and amplifier PMOS, top-aligned, metal3 stubs up to the bus
#
# Every unit has its top plate on metal4 and its bottom plate on metal3. Below each array row runs
# a channel of metal2 tracks: first the bottom-plate nets of the row above, then the top-plate nets
# of the row below. Top-plate stubs climb on metal4 and step down through metal3 pads, which keep
# 1.34 um from every MIM (capm.11).

set schematic cells/dsm_int1.spice
set out_dir build/layout
file mkdir $out_dir

drc off
snap internal
load dsm_int1
select top cell
catch {delete}

# ------------------------------------------------------------------------------------------------
# Paint helpers (um)

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# Paint a via with its two metals around it
# Each metal reaches past the cut by its rule's surround in x or in y, whichever the straps need.
proc via {kind x y} {
    switch $kind {
        mcon { set layers {locali metal1 viali}; set sizes {0.17 0.17 0.23 0.29 0.17 0.17} }
        via1 { set layers {metal1 metal2 via1}; set sizes {0.26 0.32 0.26 0.32 0.26 0.26} }
        via2 { set layers {metal2 metal3 via2}; set sizes {0.38 0.28 0.34 0.34 0.28 0.28} }
        via3 { set layers {metal3 metal4 via3}; set sizes {0.38 0.32 0.34 0.34 0.32 0.32} }
    }
    foreach layer $layers {sx sy} $sizes {
        rect $layer [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
    }
}

# Paint a horizontal strap of width w at y
proc hstrap {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Paint a vertical strap of width w at x
proc vstrap {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Run a metal3 stub from a metal2 strap at y1 to a metal2 track at y2, with a via2 at each end
proc stub {x y1 y2} {
    via via2 $x $y1
    via via2 $x $y2
    vstrap metal3 $x [expr {min($y1,$y2) - 0.17}] [expr {max($y1,$y2) + 0.17}] 0.34
}

# Place a generated cell with its lower-left corner at (x, y), reusing one cell for equal parameters
# The generator places a new device by its diffusion, not its bounding box, so each device is made
# once in a scratch cell and then placed with getcell, which places by the bounding box.
array set made {}
proc place {device x y args} {
    global made
    set key "$device $args"
    if {![info exists made($key)]} {
        load dsm_int1_generated
        box values 0 0 0 0
        set before [cellname list children dsm_int1_generated]
        eval magic::gencell sky130::$device [list g[llength [array names made]]] $args
        load dsm_int1_generated
        foreach c [cellname list children dsm_int1_generated] {
            if {[lsearch $before $c] < 0} { set made($key) $c }
        }
        load dsm_int1
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $made($key)
    return [box values]
}

# ------------------------------------------------------------------------------------------------
# Read the schematic

set f [open $schematic]
set text [string map {"\n+" " "} [read $f]]
close $f
array set mos {}
set capacitors {}
foreach line [split $text "\n"] {
    set line [lindex [split $line "\$"] 0]
    if {![string match {X*} $line]} { continue }
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    if {[string match *cap_mim* [lindex $words 3]]} {
        regexp {w=([0-9.]+)} $line -> w
        regexp {l=([0-9.]+)} $line -> l
        lappend capacitors [list $name [lindex $words 1] [lindex $words 2] $w $l]
        continue
    }
    set params {}
    foreach word [lrange $words 6 end] {
        if {[regexp {^(\w+)=([0-9.]+)$} $word -> key value]} { dict set params [string tolower $key] $value }
    }
    set type [expr {[string match *pfet* [lindex $words 5]] ? "pfet" : "nfet"}]
    set mos($name) [list $type [lindex $words 1] [lindex $words 2] [lindex $words 3] \
        [dict get $params w] [dict get $params l] [dict get $params nf]]
}
puts "layout: read [array size mos] transistors and [llength $capacitors] capacitors"

# ------------------------------------------------------------------------------------------------
# Capacitor array

# Groups: letter, top-plate net and bottom-plate net for the p side and the n side, units a side
set groups {
    S {virtual_p bottom_p virtual_n bottom_n 12}
    I {outp virtual_p outn virtual_n 48}
    N {ngate_p virtual_p ngate_n virtual_n 10}
    P {pgate_p virtual_p pgate_n virtual_n 19}
    O {virtual_p common_p_own virtual_n common_n_own 2}
    X {virtual_p common_p_cross virtual_n common_n_cross 2}
}

# Check the unit counts against the schematic
# A capacitor larger than a unit counts as the units of its area, so that the 2-unit common-mode
# capacitors can be drawn before the schematic splits them.
array set count {}
foreach c $capacitors {
    lassign $c name top bottom w l
    set units [expr {int(round($w * $l / (7.07 * 7.07)))}]
    if {![info exists count($top,$bottom)]} { set count($top,$bottom) 0 }
    incr count($top,$bottom) $units
}
dict for {letter g} $groups {
    lassign $g tp bp tn bn units
    foreach {t b} [list $tp $bp $tn $bn] {
        if {![info exists count($t,$b)] || $count($t,$b) != $units} {
            puts "layout: warning: the schematic has [expr {[info exists count($t,$b)] ? $count($t,$b) : 0}] units from $t to $b, the array $units"
        }
    }
}

# Seed rows of the upper-left quadrant of the 14 x 14 inner array
# Each seed (r, c) places the p side at (r, c) and (13-r, 13-c), the n side at (r, 13-c) and
# (13-r, c), so every group of each side has its centroid at the array's centre. "h" is the odd
# unit of Clsp (19 a side): p at (r, c), n at (r, 13-c), dummies at the other two places. "D" is a
# dummy.
set seeds {
    {I S I P I P P}
    {I N I S I N I}
    {P I S I P I I}
    {I O I S X I N}
    {I P I S I P I}
    {N I S I N I D}
    {I P h I P I D}
}

# Fill the 16 x 16 array: ring of dummies, inner 14 x 14 from the seeds
for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 16} {incr j} { set unit($i,$j) {vss vss D} }
}
proc put {r c top bottom letter} {
    global unit
    set unit([expr {$r + 1}],[expr {$c + 1}]) [list $top $bottom $letter]
}
for {set r 0} {$r < 7} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set letter [lindex $seeds $r $c]
        if {$letter eq "D"} { continue }
        set key [expr {$letter eq "h" ? "P" : $letter}]
        lassign [dict get $groups $key] tp bp tn bn
        put $r $c $tp $bp $letter
        put $r [expr {13 - $c}] $tn $bn $letter
        if {$letter ne "h"} {
            put [expr {13 - $r}] [expr {13 - $c}] $tp $bp $letter
            put [expr {13 - $r}] $c $tn $bn $letter
        }
    }
}

# Unit geometry, from the generator's 7.07 x 7.07 cell, relative to the unit's centre
# plate (metal3) +-4.465 x +-3.735, capm -4.265..2.805 x +-3.535, top metal4 -4.07..2.61 x +-3.34
set pitch_x 10.2
set x_top_stub -1.5
set x_bottom_stub 3.6
set track_pitch 0.6

# Order the nets within a channel
set net_order {vss virtual_p virtual_n bottom_p bottom_n outp outn ngate_p ngate_n pgate_p pgate_n
    common_p_own common_n_own common_p_cross common_n_cross}
proc ordered {nets} {
    global net_order
    set result {}
    foreach n $net_order { if {[lsearch $nets $n] >= 0} { lappend result $n } }
    return $result
}

# Lay out the rows and channels from the top down
set cy(0) 0.0
set channel_tracks(-1) [list [list vss 5.5]]
for {set i 0} {$i < 16} {incr i} {
    set bottoms {}
    set tops {}
    for {set j 0} {$j < 16} {incr j} {
        lappend bottoms [lindex $unit($i,$j) 1]
        if {$i < 15} { lappend tops [lindex $unit([expr {$i + 1}],$j) 0] }
    }
    set tracks {}
    set y [expr {$cy($i) - 3.735 - 0.45}]
    set tops [lsort -unique $tops]
    foreach n [ordered [lsort -unique $bottoms]] {
        if {[lsearch $tops $n] >= 0} { continue }
        lappend tracks [list $n $y]
        set y [expr {$y - $track_pitch}]
    }
    # Keep top-plate pads 1.2 um from this row's bottom plates (capm.2b)
    set y [expr {min($y, $cy($i) - 3.735 - 1.25 - 0.2)}]
    foreach n [ordered $tops] {
        lappend tracks [list $n $y]
        set y [expr {$y - $track_pitch}]
    }
    set channel_tracks($i) $tracks
    if {$i < 15} {
        set cy([expr {$i + 1}]) [expr {$y + $track_pitch - 0.2 - 1.25 - 3.735}]
    }
}

# Place the units
set x0 0.0
for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 16} {incr j} {
        set cx($j) [expr {$x0 + $j * $pitch_x}]
        place sky130_fd_pr__cap_mim_m3_1 [expr {$cx($j) - 4.465}] [expr {$cy($i) - 3.735}] w 7.07 l 7.07
    }
}
set array_left [expr {$cx(0) - 4.465}]
set array_right [expr {$cx(15) + 4.465}]
set array_bottom [expr {$cy(15) - 3.735}]
puts "layout: array [format %.1f [expr {$array_right - $array_left}]] x [format %.1f [expr {$cy(0) + 3.735 - $array_bottom}]] um"

# Track of a net in a channel
proc track_y {k net} {
    global channel_tracks
    foreach t $channel_tracks($k) { if {[lindex $t 0] eq $net} { return [lindex $t 1] } }
    error "no track for $net in channel $k"
}

# Connect each unit: bottom plate down to channel i, top plate up to channel i-1
for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 16} {incr j} {
        lassign $unit($i,$j) top bottom
        # Drop the bottom plate on metal3 to its track
        set x [expr {$cx($j) + $x_bottom_stub}]
        set y [track_y $i $bottom]
        vstrap metal3 $x [expr {$y - 0.2}] [expr {$cy($i) - 3.6}] 0.6
        via via2 $x $y
        # Lift the top plate on metal4, then step down to its track beside the stub
        set x [expr {$cx($j) + $x_top_stub}]
        if {$i == 0} { set y [expr {$cy(0) + 5.5}] } else { set y [track_y [expr {$i - 1}] $top] }
        vstrap metal4 $x [expr {$cy($i) + 3.2}] [expr {$y + 0.2}] 0.6
        via via3 $x $y
        hstrap metal3 $y [expr {$x - 0.25}] [expr {$x + 0.95}] 0.4
        via via2 [expr {$x + 0.7}] $y
    }
}

# ------------------------------------------------------------------------------------------------
# Transistor rows

# Device geometry, relative to the generated cell's centre
# Finger pitch is L + 0.29 um, stretched to 0.48 um where minimum-length gates take their
# contacts alternately at the top and bottom.
proc finger_pitch {l nf} {
    set p [expr {$l + 0.29}]
    if {$nf > 1 && $p < 0.48} { set p 0.48 }
    return $p
}
proc fingers {w nf} {
    # Split a wide single-finger switch into fingers of at most 4 um
    if {$nf == 1 && $w > 4.0} { set nf [expr {int(ceil($w / 4.0))}] }
    return $nf
}

# Draw one transistor and connect its source, drain and gate to the bus
# side n: the cell's bottom at y, stubs down; side p: the cell's top at y, stubs up.
proc transistor {name x y side} {
    global mos bus_y
    lassign $mos($name) type drain gate source w l nf_schematic
    set nf [fingers $w $nf_schematic]
    set fw [expr {$w / $nf}]
    set fw [expr {round($fw * 200.0) / 200.0}]
    set pitch [finger_pitch $l $nf]
    set extra [expr {$type eq "pfet" ? 0.835 : 0.78}]
    set hw [expr {$nf * $pitch / 2.0 + $extra}]
    set hh [expr {$fw / 2.0 + ($type eq "pfet" ? 1.095 : 0.995)}]
    set cx [expr {$x + $hw}]
    set cyy [expr {$side eq "n" ? $y + $hh : $y - $hh}]
    # Magic's own bounding box leaves out the implants (NMOS) or the well's growth (PMOS)
    if {$type eq "nfet"} {
        set placed [place sky130_fd_pr__nfet_01v8 [expr {$cx - $hw + 0.21}] [expr {$cyy - $hh + 0.21}] \
            w $fw l $l nf $nf topc 1 botc 1 viagb 100]
    } else {
        set placed [place sky130_fd_pr__pfet_01v8 [expr {$cx - $hw + 0.265}] [expr {$cyy - $hh + 0.265}] \
            w $fw l $l nf $nf topc 1 botc 1 viagt 100]
    }
    lassign $placed x1 y1 x2 y2
    if {abs(($x1 + $x2) / 400.0 - $cx) > 0.003 || abs(($y1 + $y2) / 400.0 - $cyy) > 0.003} {
        error "layout: $name placed at [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}], not $cx $cyy"
    }
    set goff [expr {$type eq "pfet" ? 0.35 : 0.305}]
    set y_top [expr {$cyy + $fw / 2.0 + $goff}]
    set y_bottom [expr {$cyy - $fw / 2.0 - $goff}]
    # Choose the stubs: source left, gate centre, drain right
    set x_source [expr {$cx - $hw + 0.35}]
    set x_drain [expr {$cx + $hw - 0.35}]
    set x_gate $cx
    if {$nf == 1} {
        set x_source [expr {$cx - 0.65}]
        set x_drain [expr {$cx + 0.65}]
    }
    # Tie the gate pads on metal2
    # The generator alternates the gate contacts of gates shorter than 0.26 um
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set top_pads {}
    set bottom_pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set xp [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
        if {$alternate && $k % 2 == 0} { lappend bottom_pads $xp } else { lappend top_pads $xp }
    }
    # Grow every gate pad to the minimum metal1 area, used or not
    for {set k 0} {$k < $nf} {incr k} {
        set xp [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
        foreach yg [list $y_top $y_bottom] {
            if {$alternate && (($k % 2 == 0) != ($yg == $y_bottom))} { continue }
            rect metal1 [expr {$xp - 0.145}] [expr {$yg - 0.16}] [expr {$xp + 0.145}] [expr {$yg + 0.16}]
        }
    }
    set gate_ends {}
    foreach pads [list $top_pads $bottom_pads] yg [list $y_top $y_bottom] {
        if {[llength $pads] == 0} { continue }
        foreach xp $pads { via via1 $xp $yg }
        set xs [concat $pads $x_gate]
        hstrap metal2 $yg [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] 0.32
        via via2 $x_gate $yg
        lappend gate_ends $yg
    }
    # Tie the source and drain stripes on metal2
    if {$nf == 1} {
        set y_source $cyy
        set y_drain $cyy
    } else {
        set y_source [expr {$cyy - $fw / 4.0}]
        set y_drain [expr {$cyy + $fw / 4.0}]
    }
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            via via1 $xs $y_source
            lappend sources $xs
        } else {
            via via1 $xs $y_drain
            lappend drains $xs
        }
    }
    foreach xs [list [concat $sources $x_source] [concat $drains $x_drain]] ys [list $y_source $y_drain] {
        hstrap metal2 $ys [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] 0.32
    }
    # Run the stubs to the bus
    set ends [expr {$side eq "n" ? "min" : "max"}]
    stub $x_source $y_source $bus_y($side,$source)
    stub $x_drain $y_drain $bus_y($side,$drain)
    set far [expr {$side eq "n" ? [tcl::mathfunc::max {*}$gate_ends] : [tcl::mathfunc::min {*}$gate_ends]}]
    foreach yg $gate_ends { via via2 $x_gate $yg }
    vstrap metal3 $x_gate [expr {min($far, $bus_y($side,$gate)) - 0.17}] [expr {max($far, $bus_y($side,$gate)) + 0.17}] 0.34
    via via2 $x_gate $bus_y($side,$gate)
    return [expr {$x + 2 * $hw}]
}

# Width of a transistor's generated cell
proc transistor_size {name} {
    global mos
    lassign $mos($name) type drain gate source w l nf_schematic
    set nf [fingers $w $nf_schematic]
    set fw [expr {round($w / $nf * 200.0) / 200.0}]
    set extra [expr {$type eq "pfet" ? 0.835 : 0.78}]
    set hh [expr {$fw / 2.0 + ($type eq "pfet" ? 1.095 : 0.995)}]
    return [list [expr {$nf * [finger_pitch $l $nf] + 2 * $extra}] [expr {2 * $hh}]]
}

# Order a row: p-side devices left, their n-side twins mirrored right, the rest in the middle
proc twin {name} {
    global mos
    set padded "${name}_"
    foreach {a b} {_p_ _n_ _n_ _p_} {
        foreach i [regexp -all -indices -inline $a $padded] {
            set i [lindex $i 0]
            set other [string range [string replace $padded $i [expr {$i + 2}] $b] 0 end-1]
            if {[info exists mos($other)] && [lindex $mos($other) 0] eq [lindex $mos($name) 0]} {
                return $other
            }
        }
    }
    return ""
}
proc row_order {type} {
    global mos row_names
    set left {}
    set middle {}
    set right {}
    foreach name $row_names {
        if {[lindex $mos($name) 0] ne $type} { continue }
        set other [twin $name]
        if {$other eq ""} {
            lappend middle $name
        } elseif {[lsearch $left $other] < 0 && [lsearch $right $name] < 0} {
            lappend left $name
            set right [linsert $right 0 $other]
        }
    }
    return [concat $left $middle $right]
}

# Keep the schematic's order of devices
set row_names {}
foreach line [split $text "\n"] {
    set name [lindex [regexp -all -inline {\S+} $line] 0]
    if {[info exists mos($name)]} { lappend row_names $name }
}
set gap 0.8
foreach type {nfet pfet} {
    set order($type) [row_order $type]
    set width($type) 0.0
    set height($type) 0.0
    foreach name $order($type) {
        lassign [transistor_size $name] w h
        set width($type) [expr {$width($type) + $w + $gap}]
        set height($type) [expr {max($height($type), $h)}]
    }
    puts "layout: $type row [llength $order($type)] devices, [format %.1f $width($type)] x [format %.1f $height($type)] um"
}

# ------------------------------------------------------------------------------------------------
# Trunks and bus

set left_nets {vss virtual_p bottom_p outp ngate_p pgate_p common_p_own common_p_cross}
set right_nets {vss virtual_n bottom_n outn ngate_n pgate_n common_n_own common_n_cross}
set center [expr {($array_left + $array_right) / 2.0}]
set row_half [expr {max($width(nfet), $width(pfet)) / 2.0}]
set inner_left [expr {min($array_left - 0.3, $center - $row_half) - 2.0}]
set inner_right [expr {max($array_right + 0.9, $center + $row_half) + 2.0}]
set k 0
foreach n $left_nets { set trunk_x(L,$n) [expr {$inner_left - $k * 1.0}]; incr k }
set k 0
foreach n $right_nets { set trunk_x(R,$n) [expr {$inner_right + $k * 1.0}]; incr k }
set bus_left [expr {$trunk_x(L,[lindex $left_nets end]) - 1.0}]
set jumper_left [expr {$trunk_x(R,[lindex $right_nets end]) + 1.0}]

# Order the buses: supplies, clocks and selects, references and biases, inputs, then inner nets
# The NMOS row and the array reach the upper bus, the PMOS row the lower one, so that stubs from
# the two rows never meet; metal3 jumpers beyond the right trunks join the nets of both buses.
set ports [regexp -all -inline {\S+} [lindex [regexp -inline {\.subckt dsm_int1 ([^\n]*)} $text] 1]]
set preferred {vdd vss phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b selp selp_b seln seln_b
    pd pd_b vrefp vrefn vcm vx vbn vbp vcasn vcasp inp inn bottom_p bottom_n common_p_own
    common_n_own common_p_cross common_n_cross virtual_p virtual_n ngate_p ngate_n pgate_p pgate_n
    outp outn}
set wanted(n) [concat $ports $left_nets $right_nets]
set wanted(p) {vdd}
foreach name [array names mos] {
    set side [expr {[lindex $mos($name) 0] eq "nfet" ? "n" : "p"}]
    foreach net [lrange $mos($name) 1 3] { lappend wanted($side) $net }
}
foreach side {n p} {
    set bus_nets($side) {}
    foreach net [concat $preferred [lsort $wanted($side)]] {
        if {[lsearch -exact $wanted($side) $net] >= 0 && [lsearch -exact $bus_nets($side) $net] < 0} {
            lappend bus_nets($side) $net
        }
    }
}
set both {}
foreach net $bus_nets(p) { if {[lsearch -exact $bus_nets(n) $net] >= 0} { lappend both $net } }
set bus_right [expr {$jumper_left + [llength $both] * 0.8 + 0.5}]
set lowest [lindex [lindex $channel_tracks(15) end] 1]
set nrow_base [expr {$lowest - 3.0 - $height(nfet)}]
set y [expr {$nrow_base - 2.0}]
foreach side {n p} {
    foreach net $bus_nets($side) {
        set bus_y($side,$net) $y
        hstrap metal2 $y $bus_left $bus_right 0.3
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y - 1.0}]
}
set prow_top [expr {$y - 1.0}]

# Join the two buses
set k 0
foreach net $both {
    set x [expr {$jumper_left + $k * 0.8}]
    stub $x $bus_y(n,$net) $bus_y(p,$net)
    incr k
}

# Label the ports on their upper bus tracks
set k 0
foreach n $ports {
    box values [u $bus_left] [u [expr {$bus_y(n,$n) - 0.15}]] [u [expr {$bus_left + 0.6}]] [u [expr {$bus_y(n,$n) + 0.15}]]
    label $n FreeSans 0.3 0 0 0 c metal2
    port make [incr k]
}

# Run the channel tracks to the trunks, and the trunks down to the bus
foreach k [lsort -integer [array names channel_tracks]] {
    foreach t $channel_tracks($k) {
        lassign $t n y
        set xs {}
        # Collect the stub places on this track
        if {$k >= 0} {
            for {set j 0} {$j < 16} {incr j} {
                if {[lindex $unit($k,$j) 1] eq $n} { lappend xs [expr {$cx($j) + $x_bottom_stub}] }
            }
        }
        if {$k < 15} {
            for {set j 0} {$j < 16} {incr j} {
                if {[lindex $unit([expr {$k + 1}],$j) 0] eq $n} { lappend xs [expr {$cx($j) + $x_top_stub + 0.7}] }
            }
        }
        if {[info exists trunk_x(L,$n)]} { lappend xs $trunk_x(L,$n); via via2 $trunk_x(L,$n) $y }
        if {[info exists trunk_x(R,$n)]} { lappend xs $trunk_x(R,$n); via via2 $trunk_x(R,$n) $y }
        hstrap metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.3
    }
}
set trunk_top [expr {$cy(0) + 5.5 + 0.3}]
foreach side {L R} nets [list $left_nets $right_nets] {
    foreach n $nets {
        vstrap metal3 $trunk_x($side,$n) [expr {$bus_y(n,$n) - 0.3}] $trunk_top 0.6
        via via2 $trunk_x($side,$n) $bus_y(n,$n)
    }
}

# ------------------------------------------------------------------------------------------------
# Place the rows

foreach type {nfet pfet} {
    set x [expr {$center - $width($type) / 2.0 + $gap / 2.0}]
    set row_left $x
    foreach name $order($type) {
        if {$type eq "nfet"} {
            set x [transistor $name $x $nrow_base n]
        } else {
            set x [transistor $name $x $prow_top p]
        }
        set x [expr {$x + $gap}]
    }
    set row_right [expr {$x - $gap}]
    # Tie the guard rings to the body rail and the rail to the bus
    if {$type eq "nfet"} {
        set y [expr {$nrow_base + 0.21}]
        hstrap metal1 $y [expr {$row_left - 1.0}] $row_right 0.23
        via via1 [expr {$row_left - 0.6}] $y
        stub [expr {$row_left - 0.6}] $y $bus_y(n,vss)
    } else {
        set y [expr {$prow_top - 0.265}]
        hstrap metal1 $y [expr {$row_left - 1.0}] $row_right 0.23
        via via1 [expr {$row_left - 0.6}] $y
        stub [expr {$row_left - 0.6}] $y $bus_y(p,vdd)
        rect nwell [expr {$row_left - 0.2}] [expr {$prow_top - $height(pfet)}] [expr {$row_right + 0.2}] $prow_top
    }
}

# ------------------------------------------------------------------------------------------------
# Write the layout

select top cell
puts "layout: bounding box [box values]"
gds write $out_dir/dsm_int1.gds
puts "layout: wrote $out_dir/dsm_int1.gds"
quit -noprompt
