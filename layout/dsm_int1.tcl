# First-integrator layout
#
# Draws dsm_int1 from cells/dsm_int1.spice with the kit's device generators and writes
# build/layout/dsm_int1.gds. Run it from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dsm_int1.tcl
#
# Floorplan, top to bottom:
#   capacitor array  16 x 16 unit MIMs: 186 units in two mirrored halves, a ring of dummies
#   array trunks     one metal3 trunk a net at each side: p-side nets left, n-side nets right
#   upper bus        one metal2 track a net, where the trunks end; the ports are labelled here
#   NMOS row         switches and amplifier NMOS, top-aligned, metal3 stubs up to the upper bus
#   lower bus        the PMOS row's tracks; metal3 jumpers beyond the rows join the two buses
#   PMOS row         switches and amplifier PMOS, top-aligned, metal3 stubs up to the lower bus
#
# Every unit has its top plate on metal4 and its bottom plate on metal3. The array rows face each
# other in pairs around a channel of metal2 tracks. Top-plate stubs run on metal4 and step down
# through metal3 pads, which keep 1.2 um from every other bottom plate (capm.2b) and 1.34 um from
# every MIM (capm.11).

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

# Run a stub from a metal2 strap at y to the net's track on a bus, and note where it lands
proc to_bus {side net x y} {
    global bus_y bus_x
    stub $x $y $bus_y($side,$net)
    lappend bus_x($side,$net) $x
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

# The p side's 14 x 7 half-array, top row first
# Rows 0 to 8 hold Cs1 (S) and Ci1 (I), point-symmetric about their centre, so that the two keep
# their ratio under a linear gradient. Rows 9 to 13, next to the transistors, hold the level-shift
# (N, P) and common-mode (O own, X cross) capacitors, point-symmetric about their own centre, so
# that the gate nets stay short. The n side mirrors the p side about the array's vertical axis,
# so that each half carries only its own side's nets. D is a dummy.
set half {
    {I I S I I D I}
    {I S I I I S I}
    {I I I S I I I}
    {S I I I I I S}
    {I I I D I I I}
    {S I I I I I S}
    {I I I S I I I}
    {I S I I I S I}
    {I D I I S I I}
    {P N P O P N D}
    {N P X P N P P}
    {P N P P P N P}
    {P P N P X P N}
    {D N P O P N P}
}

# Check that each group pairs off about its region's centre
foreach {first last} {0 8 9 13} {
    for {set r $first} {$r <= $last} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            set partner [lindex $half [expr {$first + $last - $r}] [expr {6 - $c}]]
            if {[lindex $half $r $c] ne $partner} { error "layout: the half-array is not symmetric at $r $c" }
        }
    }
}

# Fill the 16 x 16 array: ring of dummies, inner 14 x 14 from the half-array and its mirror
# A dummy inside that no ring dummy touches from above or below is loose: its plates are shorted
# and its bottom plate goes to a vss track.
for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 16} {incr j} { set unit($i,$j) {vss vss D} }
}
for {set r 0} {$r < 14} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set letter [lindex $half $r $c]
        if {$letter eq "D"} {
            if {$r != 0 && $r != 13} {
                set unit([expr {$r + 1}],[expr {$c + 1}]) {vss vss L}
                set unit([expr {$r + 1}],[expr {14 - $c}]) {vss vss L}
            }
            continue
        }
        lassign [dict get $groups $letter] tp bp tn bn
        set unit([expr {$r + 1}],[expr {$c + 1}]) [list $tp $bp $letter]
        set unit([expr {$r + 1}],[expr {14 - $c}]) [list $tn $bn $letter]
    }
}

# Unit geometry, from the generator's 7.07 x 7.07 cell, relative to the unit's centre
# plate (metal3) +-4.465 x +-3.735, capm -4.265..2.805 x +-3.535, top metal4 -4.07..2.61 x +-3.34,
# bottom-plate metal4 strip 3.965..4.445 x +-3.675
set pitch_x 10.2
set x_top_stub -1.5
# The n half's units are flipped left to right, so that the two halves mirror each other in every
# wire; its stubs and straps take the mirrored offsets.
proc flip {j} { return [expr {$j >= 8 ? -1.0 : 1.0}] }
set track_pitch 0.8

# Order the nets within a channel
# Gates and outputs keep apart, and the bottom plates keep apart from the virtual grounds and the
# gates: the top-plate group starts with the output.
set net_order {vss bottom_p bottom_n common_p_own common_n_own common_p_cross common_n_cross
    outp outn virtual_p virtual_n pgate_p pgate_n ngate_p ngate_n}
proc ordered {nets} {
    global net_order
    set result {}
    foreach n $net_order { if {[lsearch $nets $n] >= 0} { lappend result $n } }
    return $result
}

# Lay out the rows and channels from the top down
# Rows face each other in pairs, 2p above and 2p+1 below, and share channel p between them: the
# upper row's stubs go down and the lower row's go up, so that a net that both rows use takes one
# track. Between pairs the rows stand 1.27 um apart, the bottom-plate spacing (capm.2b).
# Every track keeps its top-plate pads 1.2 um from both rows' bottom plates.
set cy(0) 0.0
for {set p 0} {$p < 8} {incr p} {
    set upper [expr {2 * $p}]
    set lower [expr {$upper + 1}]
    set nets {}
    foreach i [list $upper $lower] {
        for {set j 0} {$j < 16} {incr j} {
            lassign $unit($i,$j) top bottom letter
            if {$letter eq "D"} { continue }
            lappend nets $bottom
            if {$letter ne "L"} { lappend nets $top }
        }
    }
    set tracks {}
    set y [expr {$cy($upper) - 3.735 - 1.25 - 0.2}]
    foreach n [ordered [lsort -unique $nets]] {
        lappend tracks [list $n $y]
        set y [expr {$y - $track_pitch}]
    }
    set channel_tracks($p) $tracks
    if {[llength $tracks] == 0} { set y [expr {$y - $track_pitch}] }
    set cy($lower) [expr {$y + $track_pitch - 0.2 - 1.25 - 3.735}]
    if {$p < 7} { set cy([expr {$lower + 1}]) [expr {$cy($lower) - 7.47 - 1.27}] }
}

# Stub places on a unit, as offsets from its centre before any flip
# Upper row: bottom plate down at +3.6, top plate down on metal4 at -1.5 with its pad to the right.
# Lower row: bottom plate up at -4.0, top plate up on metal4 at +0.9 with its pad to the left.
proc stub_places {i} {
    if {$i % 2 == 0} { return {3.6 -1.5 1.0} }
    return {-4.0 0.9 -1.0}
}

# Place the units
set x0 0.0
for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 16} {incr j} {
        set cx($j) [expr {$x0 + $j * $pitch_x}]
        place sky130_fd_pr__cap_mim_m3_1 [expr {$cx($j) - 4.465}] [expr {$cy($i) - 3.735}] w 7.07 l 7.07
        if {[flip $j] < 0} {
            sideways
            set flipped [box values]
            if {abs(([lindex $flipped 0] + [lindex $flipped 2]) / 400.0 - $cx($j)) > 0.003} {
                error "layout: flipped unit $i $j moved"
            }
        }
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

# Connect each unit to its pair's channel
for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 16} {incr j} {
        lassign $unit($i,$j) top bottom letter
        set f [flip $j]
        if {$letter eq "D" || $letter eq "L"} {
            # Short the dummy's plates on metal4
            rect metal4 [expr {$cx($j) + 2.4 * $f}] [expr {$cy($i) - 3.34}] [expr {$cx($j) + 4.2 * $f}] [expr {$cy($i) + 3.34}]
            # Join it to the dummy beside it in the ring
            if {($i == 0 || $i == 15) && $j < 15} {
                rect metal4 [expr {$cx($j) + 3.9}] [expr {$cy($i) - 3.34}] [expr {$cx($j) + 6.3}] [expr {$cy($i) + 3.34}]
            }
            # Join it to the dummy above, across the channel
            if {$letter eq "D" && $i > 0 && ([lindex $unit([expr {$i - 1}],$j) 2] eq "D")} {
                vstrap metal4 [expr {$cx($j) + $x_top_stub * $f}] [expr {$cy($i) + 3.2}] [expr {$cy([expr {$i - 1}]) - 3.2}] 2.0
            }
            if {$letter eq "D"} { continue }
        }
        # Run the bottom plate on metal3 to its track
        lassign [stub_places $i] xb xt pad
        set k [expr {$i / 2}]
        set x [expr {$cx($j) + $xb * $f}]
        set y [track_y $k $bottom]
        set edge [expr {$i % 2 == 0 ? $cy($i) - 3.6 : $cy($i) + 3.6}]
        vstrap metal3 $x [expr {min($y, $edge) - 0.2}] [expr {max($y, $edge) + 0.2}] 0.6
        via via2 $x $y
        if {$letter eq "L"} { continue }
        # Run the top plate on metal4 to its track, then step down beside the stub
        set x [expr {$cx($j) + $xt * $f}]
        set y [track_y $k $top]
        set edge [expr {$i % 2 == 0 ? $cy($i) - 3.2 : $cy($i) + 3.2}]
        vstrap metal4 $x [expr {min($y, $edge) - 0.2}] [expr {max($y, $edge) + 0.2}] 0.6
        via via3 $x $y
        set d [expr {$pad * $f}]
        hstrap metal3 $y [expr {$x - 0.25 * $d}] [expr {$x + 0.95 * $d}] 0.4
        via via2 [expr {$x + 0.7 * $d}] $y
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

# Draw one generated device and wire it by a finger plan
# stripes: the net of each source or drain stripe, left to right (nf + 1 of them); gates: the net
# of each finger; stub_x: each net's stub, as an offset from the device's centre. The cell's top
# is at y, and its stubs run up to the bus of side n (NMOS) or p (PMOS). Returns the right edge.
proc device {type fw l nf x y side stripes gates stub_x} {
    global bus_y bus_x
    set pitch [finger_pitch $l $nf]
    set extra [expr {$type eq "pfet" ? 0.835 : 0.78}]
    set hw [expr {$nf * $pitch / 2.0 + $extra}]
    set hh [expr {$fw / 2.0 + ($type eq "pfet" ? 1.095 : 0.995)}]
    set cx [expr {$x + $hw}]
    set cyy [expr {$y - $hh}]
    # Magic's own bounding box leaves out the implants (NMOS) or the well's growth (PMOS)
    if {$type eq "nfet"} {
        set placed [place sky130_fd_pr__nfet_01v8 [expr {$cx - $hw + 0.21}] [expr {$cyy - $hh + 0.21}] \
            w $fw l $l nf $nf topc 1 botc 1 viagt 100]
    } else {
        set placed [place sky130_fd_pr__pfet_01v8 [expr {$cx - $hw + 0.265}] [expr {$cyy - $hh + 0.265}] \
            w $fw l $l nf $nf topc 1 botc 1 viagt 100]
    }
    lassign $placed x1 y1 x2 y2
    if {abs(($x1 + $x2) / 400.0 - $cx) > 0.003 || abs(($y1 + $y2) / 400.0 - $cyy) > 0.003} {
        error "layout: device placed at [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}], not $cx $cyy"
    }
    set goff [expr {$type eq "pfet" ? 0.35 : 0.305}]
    set y_top [expr {$cyy + $fw / 2.0 + $goff}]
    set y_bottom [expr {$cyy - $fw / 2.0 - $goff}]

    # Find each finger's gate pads
    # The generator alternates the gate contacts of gates shorter than 0.26 um; longer gates have
    # both, and a second gate net takes the bottom ones.
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set gate_nets {}
    foreach g $gates { if {[lsearch -exact $gate_nets $g] < 0} { lappend gate_nets $g } }
    for {set k 0} {$k < $nf} {incr k} {
        set xp [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
        set rows [list $y_top $y_bottom]
        if {$alternate} { set rows [expr {$k % 2 == 0 ? $y_bottom : $y_top}] }
        # Grow every gate pad to the minimum metal1 area, used or not
        foreach yg $rows {
            rect metal1 [expr {$xp - 0.145}] [expr {$yg - 0.16}] [expr {$xp + 0.145}] [expr {$yg + 0.16}]
        }
        set g [lindex $gates $k]
        if {!$alternate} {
            set rows [expr {[lsearch -exact $gate_nets $g] == 0 ? $y_top : $y_bottom}]
        }
        lappend pads($g,$rows) $xp
    }

    # Tie the gate pads on metal2 and drop a stub through every strap of the net
    foreach g $gate_nets {
        set xg [expr {$cx + [dict get $stub_x $g]}]
        set ends {}
        foreach yg [list $y_top $y_bottom] {
            if {![info exists pads($g,$yg)]} { continue }
            foreach xp $pads($g,$yg) { via via1 $xp $yg }
            set xs [concat $pads($g,$yg) $xg]
            hstrap metal2 $yg [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] 0.32
            via via2 $xg $yg
            lappend ends $yg
        }
        set far [tcl::mathfunc::min {*}$ends]
        vstrap metal3 $xg [expr {min($far, $bus_y($side,$g)) - 0.17}] [expr {max($far, $bus_y($side,$g)) + 0.17}] 0.34
        via via2 $xg $bus_y($side,$g)
        lappend bus_x($side,$g) $xg
    }

    # Tie the source and drain stripes on metal2, one strap a net
    # A single finger's two straps run outwards at mid-height; otherwise the straps share the
    # stripe height.
    set nets {}
    foreach n $stripes { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
    set levels [llength $nets]
    for {set k 0} {$k < $levels} {incr k} {
        if {$nf == 1 || $levels == 1} {
            set ys([lindex $nets $k]) $cyy
        } elseif {$levels == 2} {
            set ys([lindex $nets $k]) [expr {$cyy + ($k == 0 ? -0.25 : 0.25) * $fw}]
        } else {
            set ys([lindex $nets $k]) [expr {$cyy + ($k - ($levels - 1) / 2.0) * 0.3 * $fw}]
        }
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set n [lindex $stripes $k]
        set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        via via1 $xs $ys($n)
        lappend places($n) $xs
    }
    foreach n $nets {
        set xn [expr {$cx + [dict get $stub_x $n]}]
        if {$nf == 1 && $levels == 2} {
            # Run each strap of a single finger out to its own stub
            foreach xs $places($n) {
                hstrap metal2 $ys($n) [expr {min($xs, $xn) - 0.13}] [expr {max($xs, $xn) + 0.13}] 0.32
            }
        } else {
            set xs [concat $places($n) $xn]
            hstrap metal2 $ys($n) [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] 0.32
        }
        to_bus $side $n $xn $ys($n)
    }
    return [expr {$x + 2 * $hw}]
}

# Draw one transistor of the schematic, or nf_use of its fingers
# Source left, gate centre, drain right; a single finger's stubs sit 0.65 um from its centre.
proc transistor {name x y side {nf_use 0} {mirror auto}} {
    global mos
    lassign $mos($name) type drain gate source w l nf_schematic
    set nf [fingers $w $nf_schematic]
    set fw [expr {round($w / $nf * 200.0) / 200.0}]
    if {$nf_use > 0} { set nf $nf_use }
    set stripes {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$k % 2 == 0 ? $source : $drain}] }
    for {set k 0} {$k < $nf} {incr k} { lappend gates $gate }
    set pitch [finger_pitch $l $nf]
    set hw [expr {$nf * $pitch / 2.0 + ($type eq "pfet" ? 0.835 : 0.78)}]
    if {$nf == 1} {
        set stub_x [dict create $source -0.65 $drain 0.65 $gate 0.0]
    } else {
        set stub_x [dict create $source [expr {0.35 - $hw}] $drain [expr {$hw - 0.35}] $gate 0.0]
    }
    if {$source eq $drain} { dict set stub_x $source [expr {0.35 - $hw}] }
    # Mirror an n-side twin's wiring
    global mirrored
    if {$mirror eq "auto"} { set mirror [info exists mirrored($name)] }
    if {$mirror} {
        set stripes [lreverse $stripes]
        dict for {net offset} $stub_x { dict set stub_x $net [expr {-$offset}] }
    }
    return [device $type $fw $l $nf $x $y $side $stripes $gates $stub_x]
}

# Draw two transistors that share their source as one interdigitated device
# Drain stripes go A B B A A B B A ..., each with its two fingers, so both sides have one centroid.
# Side A's gates take the top contacts and side B's the bottom ones.
proc interdigitated {name_a name_b x y side} {
    global mos
    lassign $mos($name_a) type drain_a gate_a source w l nf_a
    lassign $mos($name_b) type_b drain_b gate_b source_b w_b l_b nf_b
    if {$source ne $source_b || $w != $w_b || $l != $l_b || $nf_a != $nf_b || $type ne $type_b} {
        error "layout: $name_a and $name_b do not share a source and a size"
    }
    set nf [expr {2 * $nf_a}]
    set fw [expr {round($w / $nf_a * 200.0) / 200.0}]
    set stripes {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            lappend stripes $source
        } else {
            lappend stripes [expr {(($k - 1) / 2) % 4 == 0 || (($k - 1) / 2) % 4 == 3 ? $drain_a : $drain_b}]
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        set d [expr {$k / 2}]
        if {$k % 2 == 1} { set d [expr {($k - 1) / 2}] }
        lappend gates [expr {$d % 4 == 0 || $d % 4 == 3 ? $gate_a : $gate_b}]
    }
    set hw [expr {$nf * [finger_pitch $l $nf] / 2.0 + ($type eq "pfet" ? 0.835 : 0.78)}]
    set stub_x [dict create $source [expr {0.35 - $hw}] $drain_a [expr {1.0 - $hw}] $gate_a [expr {1.65 - $hw}] \
        $gate_b [expr {$hw - 1.65}] $drain_b [expr {$hw - 1.0}]]
    return [device $type $fw $l $nf $x $y $side $stripes $gates $stub_x]
}

# Draw an amplifier pair: interdigitated where the two sides share a source, otherwise as four
# blocks A B B A of half the fingers each, the right two wired as the mirror of the left two
proc amplifier_pair {pair x y side} {
    global mos gap
    lassign [split $pair :] - a b
    if {[lindex $mos($a) 3] eq [lindex $mos($b) 3]} {
        return [interdigitated $a $b $x $y $side]
    }
    set nf [expr {[lindex $mos($a) 6] / 2}]
    foreach name [list $a $b $b $a] mirror {0 0 1 1} {
        set x [expr {[transistor $name $x $y $side $nf $mirror] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Width of a transistor's generated cell
proc transistor_size {name} {
    global mos gap
    # An amplifier pair: one interdigitated device, or four blocks A B B A
    if {[string match pair:* $name]} {
        lassign [split $name :] - a b
        lassign $mos($a) type drain gate source w l nf_schematic
        set extra [expr {$type eq "pfet" ? 0.835 : 0.78}]
        set fw [expr {round($w / $nf_schematic * 200.0) / 200.0}]
        set hh [expr {$fw / 2.0 + ($type eq "pfet" ? 1.095 : 0.995)}]
        if {$source eq [lindex $mos($b) 3]} {
            set nf [expr {2 * $nf_schematic}]
            return [list [expr {$nf * [finger_pitch $l $nf] + 2 * $extra}] [expr {2 * $hh}]]
        }
        set nf [expr {$nf_schematic / 2}]
        return [list [expr {4 * ($nf * [finger_pitch $l $nf] + 2 * $extra) + 3 * $gap}] [expr {2 * $hh}]]
    }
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
        } elseif {[lindex $mos($name) 6] >= 4} {
            # Keep the amplifier's twins together in the middle
            if {[lsearch $middle "pair:$other:$name"] < 0} { lappend middle "pair:$name:$other" }
        } elseif {[lsearch $left $other] < 0 && [lsearch $right $name] < 0} {
            lappend left $name
            set right [linsert $right 0 $other]
        }
    }
    # Put the devices that reach the other side's nets next to the middle
    set own {}
    set crossing {}
    foreach name $left {
        set reaches 0
        foreach net [lrange $mos($name) 1 3] {
            if {[regexp {(_n$|_n_|^outn$)} $net]} { set reaches 1 }
        }
        if {$reaches} { lappend crossing $name } else { lappend own $name }
    }
    set left [concat $own $crossing]
    set right {}
    foreach name $left { set right [linsert $right 0 [twin $name]] }
    return [list $left $middle $right]
}

# Keep the schematic's order of devices
set row_names {}
foreach line [split $text "\n"] {
    set name [lindex [regexp -all -inline {\S+} $line] 0]
    if {[info exists mos($name)]} { lappend row_names $name }
}
set gap 0.8
foreach type {nfet pfet} {
    set parts($type) [row_order $type]
    set order($type) [concat {*}$parts($type)]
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

# Order the trunks so that no gate or output runs beside a bottom plate, and space them 2.5 um
# apart: at 1 um pitch the 250 um trunks coupled 26 fF from each output to its bottom plate.
set left_nets {vss bottom_p common_p_own common_p_cross ngate_p pgate_p virtual_p outp}
set right_nets {vss bottom_n common_n_own common_n_cross ngate_n pgate_n virtual_n outn}
set trunk_pitch 2.5
set center [expr {($array_left + $array_right) / 2.0}]
set row_half [expr {max($width(nfet), $width(pfet)) / 2.0}]
set inner_left [expr {$array_left - 2.0}]
set inner_right [expr {$array_right + 2.0}]
set k 0
foreach n $left_nets { set trunk_x(L,$n) [expr {$inner_left - $k * $trunk_pitch}]; incr k }
set k 0
foreach n $right_nets { set trunk_x(R,$n) [expr {$inner_right + $k * $trunk_pitch}]; incr k }

# Lay out the rows, mirrored about the array's centre
# The middle devices sit at the centre; the p-side devices go out to the left in order, and each
# n-side twin takes the mirrored place. The NMOS row keeps clear of the trunks, whose stubs come
# down into the bus that it reaches from below.
proc row_places {parts keepouts} {
    global gap center
    lassign $parts left middle right
    set mid_width [expr {-$gap}]
    foreach name $middle { set mid_width [expr {$mid_width + [lindex [transistor_size $name] 0] + $gap}] }
    set x [expr {$center - max($mid_width, 0.0) / 2.0}]
    foreach name $middle {
        set place($name) $x
        set x [expr {$x + [lindex [transistor_size $name] 0] + $gap}]
    }
    set edge [expr {$center - max($mid_width, 0.0) / 2.0 - $gap}]
    foreach name [lreverse $left] {
        set twin_name [twin $name]
        set w [lindex [transistor_size $name] 0]
        set x [expr {$edge - $w}]
        foreach zone $keepouts {
            lassign $zone z1 z2
            if {$x < $z2 && $x + $w > $z1} { set x [expr {$z1 - $gap - $w}] }
        }
        set place($name) $x
        set place($twin_name) [expr {2 * $center - $x - $w}]
        set edge [expr {$x - $gap}]
    }
    global mirrored
    foreach name $right { set mirrored($name) 1 }
    set places {}
    foreach name [concat $left $middle $right] { lappend places $place($name) }
    return $places
}
set keepouts [list [list [expr {$trunk_x(L,[lindex $left_nets end]) - 0.8}] [expr {$trunk_x(L,vss) + 0.8}]]]
set places(nfet) [row_places $parts(nfet) $keepouts]
set places(pfet) [row_places $parts(pfet) {}]
foreach type {nfet pfet} {
    set name [lindex $order($type) end]
    set end($type) [expr {[lindex $places($type) end] + [lindex [transistor_size $name] 0]}]
}
set rows_left [expr {min([lindex $places(nfet) 0], [lindex $places(pfet) 0])}]
set rows_right [expr {max($end(nfet), $end(pfet))}]
set bus_left [expr {min($trunk_x(L,[lindex $left_nets end]), $rows_left) - 1.5}]
set bus_right [expr {max($trunk_x(R,[lindex $right_nets end]), $rows_right) + 1.5}]

# Order the buses: inner analog nets, vss, references and biases, vdd, clocks and selects
# The array reaches the upper bus from above and the NMOS row from below; the PMOS row reaches the
# lower bus, between the two rows. Metal3 jumpers beyond the rows join the nets of both buses,
# p-side nets on the left and the others on the right.
# Each track runs only between its outermost connections, p-side nets on the left half and n-side
# nets on the right half, so that the inner nets of the two sides do not run side by side.
set ports [regexp -all -inline {\S+} [lindex [regexp -inline {\.subckt dsm_int1 ([^\n]*)} $text] 1]]
# The inner nets run p side out, n side back, so that each p-side track has the mirror image of
# its n-side twin's neighbours.
set preferred {outp virtual_p pgate_p ngate_p bottom_p common_p_own common_p_cross common_n_cross
    common_n_own bottom_n ngate_n pgate_n virtual_n outn vss vrefp vrefn vcm vx vbn vbp vcasn
    vcasp inp inn vdd phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b selp selp_b seln seln_b pd
    pd_b}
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

set y [expr {$array_bottom - 2.0}]
foreach side {n p} {
    foreach net $bus_nets($side) {
        set bus_y($side,$net) $y
        set bus_x($side,$net) {}
        set y [expr {$y - $track_pitch}]
    }
    if {$side eq "n"} {
        set nrow_top [expr {$y - 1.2}]
        set y [expr {$nrow_top - $height(nfet) - 2.0}]
    }
}
set prow_top [expr {$y - 1.2}]

# Join the two buses
set kl 0
set kr 0
foreach net $both {
    if {[lsearch -exact $left_nets $net] >= 0} {
        set x [expr {$bus_left - $kl * 0.8}]
        incr kl
    } else {
        set x [expr {$bus_right + $kr * 0.8}]
        incr kr
    }
    stub $x $bus_y(n,$net) $bus_y(p,$net)
    lappend bus_x(n,$net) $x
    lappend bus_x(p,$net) $x
}

# Run the channel tracks to the trunks
foreach k [lsort -integer [array names channel_tracks]] {
    foreach t $channel_tracks($k) {
        lassign $t n y
        set xs {}
        set sides {}
        # Collect the stub places on this track
        foreach i [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            lassign [stub_places $i] xb xt pad
            for {set j 0} {$j < 16} {incr j} {
                lassign $unit($i,$j) top bottom letter
                if {$letter eq "D"} { continue }
                set f [flip $j]
                if {$bottom eq $n} { lappend xs [expr {$cx($j) + $xb * $f}]; lappend sides [expr {$j < 8 ? "L" : "R"}] }
                if {$letter ne "L" && $top eq $n} {
                    lappend xs [expr {$cx($j) + ($xt + 0.7 * $pad) * $f}]
                    lappend sides [expr {$j < 8 ? "L" : "R"}]
                }
            }
        }
        foreach side {L R} {
            if {[info exists trunk_x($side,$n)] && [lsearch $sides $side] >= 0} {
                lappend xs $trunk_x($side,$n)
                via via2 $trunk_x($side,$n) $y
                if {![info exists trunk_top($side,$n)]} { set trunk_top($side,$n) [expr {$y + 0.3}] }
            }
        }
        hstrap metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.3
    }
}

# Tie the dummy ring to the vss trunks at the bottom row
set y [expr {$cy(15)}]
rect metal4 [expr {$trunk_x(L,vss) - 0.3}] [expr {$y - 1.0}] [expr {$cx(0) - 3.9}] [expr {$y + 1.0}]
via via3 $trunk_x(L,vss) $y
rect metal4 [expr {$cx(15) + 3.9}] [expr {$y - 1.0}] [expr {$trunk_x(R,vss) + 0.3}] [expr {$y + 1.0}]
via via3 $trunk_x(R,vss) $y
foreach side {L R} {
    if {![info exists trunk_top($side,vss)]} { set trunk_top($side,vss) [expr {$y + 0.3}] }
}

# Run the trunks down to the upper bus
foreach side {L R} nets [list $left_nets $right_nets] {
    foreach n $nets {
        vstrap metal3 $trunk_x($side,$n) [expr {$bus_y(n,$n) - 0.3}] $trunk_top($side,$n) 0.4
        via via2 $trunk_x($side,$n) $bus_y(n,$n)
        lappend bus_x(n,$n) $trunk_x($side,$n)
    }
}

# ------------------------------------------------------------------------------------------------
# Place the rows

foreach type {nfet pfet} {
    set row_left [lindex $places($type) 0]
    foreach name $order($type) x $places($type) {
        set top [expr {$type eq "nfet" ? $nrow_top : $prow_top}]
        set side [expr {$type eq "nfet" ? "n" : "p"}]
        if {[string match pair:* $name]} {
            set right [amplifier_pair $name $x $top $side]
        } else {
            set right [transistor $name $x $top $side]
        }
    }
    set row_right $right
    # Tie the guard rings to the body rail and the rail to the bus
    if {$type eq "nfet"} {
        set y [expr {$nrow_top - 0.21}]
        hstrap metal1 $y [expr {$row_left - 1.0}] $row_right 0.23
        via via1 [expr {$row_left - 0.6}] $y
        to_bus n vss [expr {$row_left - 0.6}] $y
    } else {
        set y [expr {$prow_top - 0.265}]
        hstrap metal1 $y [expr {$row_left - 1.0}] $row_right 0.23
        via via1 [expr {$row_left - 0.6}] $y
        to_bus p vdd [expr {$row_left - 0.6}] $y
        rect nwell [expr {$row_left - 0.2}] [expr {$prow_top - $height(pfet)}] [expr {$row_right + 0.2}] $prow_top
    }
}

# ------------------------------------------------------------------------------------------------
# Draw the bus tracks between their outermost connections and label the ports

foreach side {n p} {
    foreach net $bus_nets($side) {
        set xs $bus_x($side,$net)
        if {[llength $xs] == 0} { set xs [list [expr {$rows_left + 0.5}]] }
        set bus_from($side,$net) [expr {[tcl::mathfunc::min {*}$xs] - 0.45}]
        hstrap metal2 $bus_y($side,$net) $bus_from($side,$net) [expr {[tcl::mathfunc::max {*}$xs] + 0.45}] 0.3
    }
}
set k 0
foreach n $ports {
    set x $bus_from(n,$n)
    box values [u $x] [u [expr {$bus_y(n,$n) - 0.15}]] [u [expr {$x + 0.3}]] [u [expr {$bus_y(n,$n) + 0.15}]]
    label $n FreeSans 0.3 0 0 0 c metal2
    port make [incr k]
}

# ------------------------------------------------------------------------------------------------
# Write the layout

select top cell
puts "layout: bounding box [box values]"
gds write $out_dir/dsm_int1.gds
puts "layout: wrote $out_dir/dsm_int1.gds"
quit -noprompt
