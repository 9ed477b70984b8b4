# First-integrator layout
#
# Draws dsm_int1 with the kit's device generators and writes build/layout/dsm_int1.gds. Run it from
# the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dsm_int1.tcl
#
# Floorplan, top to bottom:
#   capacitor array  18 x 16 unit MIMs: 186 units in two mirrored halves, dummies, a ring of dummies
#   array trunks     one metal3 trunk a net at each side: p-side nets left, n-side nets right
#   upper bus        one metal2 track a net, where the trunks end; the ports are labelled here
#   NMOS row         switches, chopper and amplifier NMOS, metal3 stubs up to the upper bus
#   lower bus        the PMOS row's tracks; metal3 jumpers beyond the rows join the two buses
#   PMOS row         switches, chopper and amplifier PMOS, metal3 stubs up to the lower bus
#
# The tables place every unit and transistor; the schematic gives each transistor's nets and size.
# Every unit has its top plate on metal4 and its bottom plate on metal3. The array rows face each
# other in pairs around a channel of metal2 tracks. Top-plate stubs run on metal4 and step down
# through metal3 pads, which keep 1.2 um from every other bottom plate (capm.2b) and 1.34 um from
# every MIM (capm.11).

set schematic cells/dsm_int1.spice
set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------------------------
# Placement tables

# Capacitor groups: top and bottom plate of the p side, the same of the n side, units a side
set groups {
    S {virtual_p bottom_p virtual_n bottom_n 12}
    I {outp virtual_p outn virtual_n 48}
    N {ngate_p amp_in_p ngate_n amp_in_n 10}
    P {pgate_p amp_in_p pgate_n amp_in_n 19}
    O {virtual_p common_p_own virtual_n common_n_own 2}
    X {virtual_p common_p_cross virtual_n common_n_cross 2}
}

# The p side's 16 x 7 half-array, top row first; D is a dummy
# Rows 0 to 10 hold Cs1 (S), Ci1 (I) and the common-mode capacitors (O own, X cross), point-symmetric
# about their centre, so that Cs1 and Ci1 keep their ratio under a linear gradient. Rows 11 to 15,
# next to the transistors, hold the level-shift capacitors (N, P), point-symmetric about their own
# centre, so that the gate nets stay short. Keep every Ci1 unit out of rows 11 to 15 and row 10 mostly
# dummies: a gate net's coupling to its own side's output is a Miller capacitance while chop is low
# and a cross capacitance while chop is high, so four Ci1 units among the level-shift units (gate to
# output 1 to 3 fF) made the gains of the two chop states differ by 0.3%, which folds the quantization
# noise into the band. The common-mode units stand among Ci1's units, whose bottom plates are the
# virtual ground: beside the level-shift units their bottom plates coupled 7 fF into the amplifiers'
# inputs, which moved x1 across every swap. The n side mirrors the p side about the array's vertical
# axis, so that each half carries only its own side's nets.
set half {
    {D D D S D D D}
    {I I I I I I I}
    {I S I I I S I}
    {I I I S I I I}
    {S I O I X I S}
    {I I I D I I I}
    {S I X I O I S}
    {I I I S I I I}
    {I S I I I S I}
    {I I I I I I I}
    {D D D S D D D}
    {P N P D P N D}
    {N P P P N P P}
    {P N D P D N P}
    {P P N P P P N}
    {D N P D P N P}
}
set half_rows [llength $half]
set array_rows [expr {$half_rows + 2}]
set last_row [expr {$array_rows - 1}]

# Order of the tracks within a channel; "|" leaves one track empty where nets stand on both sides of it
# Gates and outputs keep apart, and the bottom plates keep apart from the virtual grounds and the
# gates: the top-plate group starts with the output. The amplifiers' input nets stand apart from
# the sides' nets, since each amplifier serves the other side while chop is high. A p-side net and
# its n-side twin share one track, the p net in the left half and the n net in the right, so that
# the two halves are mirror images.
set channel_order {vss {bottom_p bottom_n} | {common_p_own common_n_own} {common_p_cross common_n_cross}
    {outp outn} {virtual_p virtual_n} | {amp_in_p amp_in_n} {pgate_p pgate_n} {ngate_p ngate_n}}

# Trunks at each side of the array, from the array outwards
# No output runs beside a bottom plate, and the trunks stand 2.5 um apart: at 1 um pitch the 250 um
# trunks coupled 26 fF from each output to its bottom plate. The amplifier's nets run between the
# dummy ring and vss, which shields them from the side's bottom plate, outputs and virtual ground.
# The bottom plate's trunk stands beyond the common-mode trunks: fourth from vss, where it stood
# first, it coupled 0.16 fF to pgate_p near the bus and none to pgate_n, and each 0.1 fF of such
# coupling makes the gains of the two chop states differ by about 0.02%.
set trunks(L) {ngate_p pgate_p amp_in_p vss common_p_cross common_p_own bottom_p virtual_p outp}
set trunks(R) {ngate_n pgate_n amp_in_n vss common_n_cross common_n_own bottom_n virtual_n outn}

# Transistor rows: twin pairs from the row's ends inwards, then the middle from left to right
# A twin pair is the p-side device, drawn on the left, and its n-side twin, drawn at the mirrored
# place with mirrored wiring. The level-shift switches stand next to the amplifiers, apart from every
# switch of a bottom plate, output or common-mode net, since their gate nets' stubs run up beside
# their neighbours' (see the bus order); the output-swap gates and the input swap switches separate
# them. The devices that reach the other side's nets stand nearer the middle than their own side's.
# In the middle, "interleave" draws two devices that share their source as one device with drain
# stripes A B B A, and "abba" draws two as four blocks A B B A of half the fingers each. The supply
# switches stand between the cascodes and the input devices, so that no amp_out stub runs beside a
# gate stub.
set rows(nfet) {
    twins {
        XMstraight_inv_n XMcross_inv_n
        XMstraight_nand_a XMcross_nand_a
        XMstraight_nand_b XMcross_nand_b
        XMstraight_nand_c XMcross_nand_c
        XMin_p_n XMin_n_n
        XMtop_p XMtop_n
        XMtop_dummy_p XMtop_dummy_n
        XMrefp_p_n XMrefp_n_n
        XMrefn_p_n XMrefn_n_n
        XMcmr_p_own_n XMcmr_n_own_n
        XMcmo_p_own_n XMcmo_n_own_n
        XMcmr_p_cross_n XMcmr_n_cross_n
        XMpdg_p XMpdg_n
        XMpdo_p_n XMpdo_n_n
        XMcmo_p_cross_n XMcmo_n_cross_n
        XMswap_dummy_p_straight_n XMswap_dummy_n_straight_n
        XMswap_dummy_p_cross_n XMswap_dummy_n_cross_n
        XMswap_in_p_straight XMswap_in_n_straight
        XMswap_in_p_cross XMswap_in_n_cross
        XMlsn_p XMlsn_n
        XMlsn_dummy_p XMlsn_dummy_n
        XMlsp_p_n XMlsp_n_n
        XMlsp_dummy_p_n XMlsp_dummy_n_n
        XMn_p XMn_n
        XMfoot_p XMfoot_n
        XMswap_out_p_straight_n XMswap_out_n_straight_n
        XMswap_out_p_cross_n XMswap_out_n_cross_n
        XMnc_p XMnc_n
    }
    middle {
        XMpdinv_n
    }
}
set rows(pfet) {
    twins {
        XMstraight_inv_p XMcross_inv_p
        XMstraight_nand_d XMcross_nand_d
        XMstraight_nand_e XMcross_nand_e
        XMstraight_nand_f XMcross_nand_f
        XMin_p_p XMin_n_p
        XMrefp_p_p XMrefp_n_p
        XMrefn_p_p XMrefn_n_p
        XMcmr_p_own_p XMcmr_n_own_p
        XMcmo_p_own_p XMcmo_n_own_p
        XMcmr_p_cross_p XMcmr_n_cross_p
        XMpdo_p_p XMpdo_n_p
        XMcmo_p_cross_p XMcmo_n_cross_p
        XMswap_dummy_p_straight_p XMswap_dummy_n_straight_p
        XMswap_dummy_p_cross_p XMswap_dummy_n_cross_p
        XMlsp_p_p XMlsp_n_p
        XMlsp_dummy_p_p XMlsp_dummy_n_p
        XMp_p XMp_n
        XMhead_p XMhead_n
        XMswap_out_p_straight_p XMswap_out_n_straight_p
        XMswap_out_p_cross_p XMswap_out_n_cross_p
        XMpc_p XMpc_n
    }
    middle {
        XMpdinv_p
    }
}

# Order of each bus's tracks from the top down; nets not listed follow in alphabetical order
# A p-side net and its n-side twin share one track, the p net in the left half and the n net in the
# right, so that the two amplifiers see mirror images of every wire: a clock edge that reaches one
# amplifier's gate more than the other's becomes an offset that alternates with chop. The gate
# tracks lie at the top, beside the dummy ring and each other, and vss shields them from every net
# that moves. amp_out jumps between the outputs at every swap, so it runs between static tracks, and
# static tracks stand beside every net that spans both halves (outputs, virtual grounds), so that
# each side meets the other's nets alike. Only the supplies, the references and the taps serve as
# static tracks: the cascode and level-shift biases are weak nodes. The inputs keep away from the
# clocks: with inn beside phi1, phi1's edge kicked inn through its 1 kohm source as Cs1 sampled it,
# an input offset of about 8 mV.
set bus_order(n) {{ngate_p ngate_n} {pgate_p pgate_n} {amp_in_p amp_in_n} vss {amp_out_p amp_out_n}
    vrefn {common_p_own common_n_own} {common_p_cross common_n_cross} vrefp virtual_p outp vcm outn
    virtual_n vx {bottom_p bottom_n} {inp inn} vbn vbp vcasn vcasp vdd phi1 phi1_b phi1d phi1d_b phi2
    phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b straight straight_b cross cross_b selp selp_b seln
    seln_b pd pd_b {footer_p footer_n} {ncascode_p ncascode_n}}
set bus_order(p) {{pgate_p pgate_n} vdd vss {amp_out_p amp_out_n} vrefn {common_p_own common_n_own}
    {common_p_cross common_n_cross} vrefp outp outn vcm {bottom_p bottom_n} {inp inn} vbp vcasp pd pd_b
    phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2a phi2a_b chop chop_b straight straight_b cross cross_b
    selp selp_b seln seln_b {header_p header_n} {pcascode_p pcascode_n}}
# The supplies' tracks run the whole width of their bus, as shields; the lower bus carries vss as a
# shield only, between the gates and amp_out
set shields {n vss p {vdd vss}}

# Pitches (um)
set pitch_x 10.2
set track_pitch 0.8
set trunk_pitch 2.5
set gap 0.8
set middle_gap 3.0

# ------------------------------------------------------------------------------------------------
# Read the schematic's ports, transistors and capacitor units

set f [open $schematic]
set text [string map {"\n+" " "} [read $f]]
close $f
set ports [regexp -all -inline {\S+} [lindex [regexp -inline {\.subckt dsm_int1 ([^\n]*)} $text] 1]]
array set mos {}
array set units {}
foreach line [split $text "\n"] {
    set line [lindex [split $line "\$"] 0]
    set words [regexp -all -inline {\S+} $line]
    if {![string match X* [lindex $words 0]]} { continue }
    if {[string match *cap_mim* [lindex $words 3]]} {
        incr units([lindex $words 1],[lindex $words 2])
        continue
    }
    regexp {W=([0-9.]+)} $line -> w
    regexp {L=([0-9.]+)} $line -> l
    regexp {nf=([0-9]+)} $line -> nf
    set type [expr {[string match *pfet* [lindex $words 5]] ? "pfet" : "nfet"}]
    set mos([lindex $words 0]) [list $type {*}[lrange $words 1 3] $w $l $nf]
}
puts "layout: read [array size mos] transistors and [array size units] capacitor groups"

# Check the tables against the schematic
dict for {letter g} $groups {
    lassign $g tp bp tn bn count
    foreach {t b} [list $tp $bp $tn $bn] {
        if {![info exists units($t,$b)] || $units($t,$b) != $count} {
            error "layout: the array has $count units from $t to $b, the schematic [array get units $t,$b]"
        }
    }
}
set tabled {}
foreach type {nfet pfet} {
    foreach entry [concat [dict get $rows($type) twins] [dict get $rows($type) middle]] {
        foreach name [lrange $entry [expr {[llength $entry] > 1}] end] {
            if {![info exists mos($name)] || [lindex $mos($name) 0] ne $type} {
                error "layout: $name of the $type row is no $type of the schematic"
            }
            lappend tabled $name
        }
    }
}
foreach name [array names mos] {
    if {[lsearch -exact $tabled $name] < 0} { error "layout: $name has no place in the row tables" }
}

# ------------------------------------------------------------------------------------------------
# Paint helpers (um)

drc off
snap internal
load dsm_int1
select top cell
catch {delete}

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

proc hstrap {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vstrap {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# Place a generated device with its lower-left corner at (x, y) and return its box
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
        magic::gencell sky130::$device g[array size made] {*}$args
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
# Capacitor array

# Check that each group pairs off about its region's centre
foreach {first last} [list 0 10 11 [expr {$half_rows - 1}]] {
    for {set r $first} {$r <= $last} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            if {[lindex $half $r $c] ne [lindex $half [expr {$first + $last - $r}] [expr {6 - $c}]]} {
                error "layout: the half-array is not symmetric at $r $c"
            }
        }
    }
}

# Fill the array: ring of dummies, inner 16 x 14 from the half-array and its mirror
# A dummy inside that no ring dummy touches from above or below is loose (L): its plates are shorted
# and its bottom plate goes to a vss track.
for {set i 0} {$i < $array_rows} {incr i} {
    for {set j 0} {$j < 16} {incr j} { set unit($i,$j) {vss vss D} }
}
for {set r 0} {$r < $half_rows} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set letter [lindex $half $r $c]
        if {$letter eq "D"} {
            if {$r != 0 && $r != $half_rows - 1} {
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

# Lay out the rows and channels from the top down
# Rows face each other in pairs, 2p above and 2p+1 below, and share channel p between them: the
# upper row's stubs go down and the lower row's go up, so that a net that both rows use takes one
# track. Between pairs the rows stand 1.27 um apart, the bottom-plate spacing (capm.2b). Every track
# keeps its top-plate pads 1.2 um from both rows' bottom plates.
set cy(0) 0.0
for {set p 0} {$p < $array_rows / 2} {incr p} {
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
    set y [expr {$cy($upper) - 3.735 - 1.25 - 0.2}]
    set channel($p) {}
    set spacer 0
    foreach track $channel_order {
        if {$track eq "|"} { set spacer [expr {[dict size $channel($p)] > 0}] }
        set present {}
        foreach n $track { if {[lsearch -exact $nets $n] >= 0} { lappend present $n } }
        if {[llength $present] == 0} { continue }
        if {$spacer} { set y [expr {$y - $track_pitch}]; set spacer 0 }
        foreach n $present { dict set channel($p) $n $y }
        set y [expr {$y - $track_pitch}]
    }
    if {[dict size $channel($p)] == 0} { set y [expr {$y - $track_pitch}] }
    set cy($lower) [expr {$y + $track_pitch - 0.2 - 1.25 - 3.735}]
    if {$p < $array_rows / 2 - 1} { set cy([expr {$lower + 1}]) [expr {$cy($lower) - 7.47 - 1.27}] }
}

# Place the units
# Unit geometry, from the generator's 7.07 x 7.07 cell, relative to the unit's centre: plate
# (metal3) +-4.465 x +-3.735, capm -4.265..2.805 x +-3.535, top metal4 -4.07..2.61 x +-3.34,
# bottom-plate metal4 strip 3.965..4.445 x +-3.675. The n half's units are flipped left to right,
# so that the two halves mirror each other in every wire.
proc flip {j} { return [expr {$j >= 8 ? -1.0 : 1.0}] }
for {set j 0} {$j < 16} {incr j} { set cx($j) [expr {$j * $pitch_x}] }
for {set i 0} {$i < $array_rows} {incr i} {
    for {set j 0} {$j < 16} {incr j} {
        place sky130_fd_pr__cap_mim_m3_1 [expr {$cx($j) - 4.465}] [expr {$cy($i) - 3.735}] w 7.07 l 7.07
        if {[flip $j] < 0} {
            sideways
            if {abs(([lindex [box values] 0] + [lindex [box values] 2]) / 400.0 - $cx($j)) > 0.003} {
                error "layout: flipped unit $i $j moved"
            }
        }
    }
}
set array_left [expr {$cx(0) - 4.465}]
set array_right [expr {$cx(15) + 4.465}]
set array_bottom [expr {$cy($last_row) - 3.735}]
puts "layout: array [format %.1f [expr {$array_right - $array_left}]] x [format %.1f [expr {$cy(0) + 3.735 - $array_bottom}]] um"

# Stub places on a unit, as offsets from its centre before any flip: bottom plate, top plate, pad
# Upper row: bottom plate down at +3.6, top plate down on metal4 at -1.5 with its pad to the right.
# Lower row: bottom plate up at -4.0, top plate up on metal4 at +0.9 with its pad to the left.
proc stub_places {i} { return [expr {$i % 2 == 0 ? {3.6 -1.5 1.0} : {-4.0 0.9 -1.0}}] }

# Wire a unit's plates to its pair's channel, and return the x of each net's landing on a track
proc plates_to_channel {i j} {
    global unit cx cy channel last_row
    lassign $unit($i,$j) top bottom letter
    set f [flip $j]
    set landings {}
    if {$letter eq "D" || $letter eq "L"} {
        # Short the dummy's plates on metal4
        rect metal4 [expr {$cx($j) + 2.4 * $f}] [expr {$cy($i) - 3.34}] [expr {$cx($j) + 4.2 * $f}] [expr {$cy($i) + 3.34}]
        # Join it to the dummy beside it in the ring
        if {($i == 0 || $i == $last_row) && $j < 15} {
            rect metal4 [expr {$cx($j) + 3.9}] [expr {$cy($i) - 3.34}] [expr {$cx($j) + 6.3}] [expr {$cy($i) + 3.34}]
        }
        # Join it to the dummy above, across the channel
        if {$letter eq "D" && $i > 0 && [lindex $unit([expr {$i - 1}],$j) 2] eq "D"} {
            vstrap metal4 [expr {$cx($j) - 1.5 * $f}] [expr {$cy($i) + 3.2}] [expr {$cy([expr {$i - 1}]) - 3.2}] 2.0
        }
        if {$letter eq "D"} { return {} }
    }
    lassign [stub_places $i] xb xt pad
    set k [expr {$i / 2}]
    # Run the bottom plate on metal3 to its track
    set x [expr {$cx($j) + $xb * $f}]
    set y [dict get $channel($k) $bottom]
    set edge [expr {$i % 2 == 0 ? $cy($i) - 3.6 : $cy($i) + 3.6}]
    vstrap metal3 $x [expr {min($y, $edge) - 0.2}] [expr {max($y, $edge) + 0.2}] 0.6
    via via2 $x $y
    lappend landings $bottom $x
    if {$letter eq "L"} { return $landings }
    # Run the top plate on metal4 to its track, then step down beside the stub
    set x [expr {$cx($j) + $xt * $f}]
    set y [dict get $channel($k) $top]
    set edge [expr {$i % 2 == 0 ? $cy($i) - 3.2 : $cy($i) + 3.2}]
    vstrap metal4 $x [expr {min($y, $edge) - 0.2}] [expr {max($y, $edge) + 0.2}] 0.6
    via via3 $x $y
    set d [expr {$pad * $f}]
    hstrap metal3 $y [expr {$x - 0.25 * $d}] [expr {$x + 0.95 * $d}] 0.4
    via via2 [expr {$x + 0.7 * $d}] $y
    lappend landings $top [expr {$x + 0.7 * $d}]
    return $landings
}

for {set i 0} {$i < $array_rows} {incr i} {
    for {set j 0} {$j < 16} {incr j} {
        foreach {net x} [plates_to_channel $i $j] {
            lappend landing([expr {$i / 2}],$net,[expr {$j < 8 ? "L" : "R"}]) $x
        }
    }
}

# ------------------------------------------------------------------------------------------------
# Transistor shapes

# Cell shape of a device: finger pitch, half width and half height
# Finger pitch is L + 0.29 um, stretched to 0.48 um where minimum-length gates take their contacts
# alternately at the top and bottom.
proc shape {type fw l nf} {
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} { set pitch 0.48 }
    set hw [expr {$nf * $pitch / 2.0 + ($type eq "pfet" ? 0.835 : 0.78)}]
    set hh [expr {$fw / 2.0 + ($type eq "pfet" ? 1.095 : 0.995)}]
    return [list $pitch $hw $hh]
}

# Fingers of a row entry as drawn: type, finger width, length, fingers a block, blocks
# A wide single-finger switch is split into fingers of at most 4 um.
proc fingers {entry} {
    global mos
    lassign $entry kind a b
    if {$b eq ""} {
        lassign $mos($kind) type - - - w l nf
        if {$nf == 1 && $w > 4.0} { set nf [expr {int(ceil($w / 4.0))}] }
        return [list $type [expr {round($w / $nf * 200.0) / 200.0}] $l $nf 1]
    }
    lassign $mos($a) type - - source w l nf
    # Interleaved devices share their source; both kinds share their size
    set same [expr {$kind eq "interleave" ? {0 3 4 5 6} : {0 4 5 6}}]
    foreach k $same {
        if {[lindex $mos($a) $k] ne [lindex $mos($b) $k]} { error "layout: $a and $b do not fit $kind" }
    }
    set fw [expr {round($w / $nf * 200.0) / 200.0}]
    if {$kind eq "interleave"} { return [list $type $fw $l [expr {2 * $nf}] 1] }
    return [list $type $fw $l [expr {$nf / 2}] 4]
}

# Width and height of a row entry
proc entry_size {entry} {
    global gap
    lassign [fingers $entry] type fw l nf blocks
    lassign [shape $type $fw $l $nf] pitch hw hh
    return [list [expr {$blocks * 2 * $hw + ($blocks - 1) * $gap}] [expr {2 * $hh}]]
}

# ------------------------------------------------------------------------------------------------
# Row places and buses

# Choose the nets of each bus
# The upper bus (n) carries the ports, the trunks and the NMOS row's nets; the lower bus (p) carries
# vdd and the PMOS row's nets.
set wanted(n) [concat $ports $trunks(L) $trunks(R)]
set wanted(p) {vdd vss}
foreach name [array names mos] {
    lassign $mos($name) type drain gate source
    lappend wanted([string index $type 0]) $drain $gate $source
}
foreach side {n p} {
    set bus_nets($side) {}
    set bus_tracks($side) {}
    foreach track [concat $bus_order($side) [lsort $wanted($side)]] {
        set present {}
        foreach net $track {
            if {[lsearch -exact $wanted($side) $net] >= 0 && [lsearch -exact $bus_nets($side) $net] < 0} {
                lappend present $net
                lappend bus_nets($side) $net
            }
        }
        if {[llength $present] > 0} { lappend bus_tracks($side) $present }
    }
}

# Place the rows about the array's centre
# The middle entries sit at the centre; the p-side twins go out to the left from the middle, and
# each n-side twin takes the mirrored place. A twin that would cross a keep-out zone moves beyond it,
# unless all its nets lie below every trunk's track on the upper bus: their stubs then end under
# every trunk.
set center [expr {($array_left + $array_right) / 2.0}]
proc under_trunks {entry} {
    global mos bus_nets trunks
    set lowest 0
    foreach net [concat $trunks(L) $trunks(R)] {
        set lowest [expr {max($lowest, [lsearch -exact $bus_nets(n) $net])}]
    }
    foreach name [lrange $entry [expr {[llength $entry] > 1}] end] {
        foreach net [lrange $mos($name) 1 3] {
            if {[lsearch -exact $bus_nets(n) $net] <= $lowest} { return 0 }
        }
    }
    return 1
}
proc row_places {type keepouts} {
    global rows gap center middle_gap
    set middle [dict get $rows($type) middle]
    set width [expr {-$gap}]
    foreach entry $middle { set width [expr {$width + [lindex [entry_size $entry] 0] + $gap}] }
    set x [expr {$center - $width / 2.0}]
    set places {}
    foreach entry $middle {
        lappend places [list $entry $x 0]
        set x [expr {$x + [lindex [entry_size $entry] 0] + $gap}]
    }
    set edge [expr {$center - $width / 2.0 - $middle_gap}]
    foreach {a b} [lreverse [dict get $rows($type) twins]] {
        # lreverse turns each pair round: b is the p-side device
        set w [lindex [entry_size $b] 0]
        set x [expr {$edge - $w}]
        foreach zone $keepouts {
            lassign $zone z1 z2
            if {$x < $z2 && $x + $w > $z1 && !([under_trunks $a] && [under_trunks $b])} {
                set x [expr {$z1 - $gap - $w}]
            }
        }
        lappend places [list $b $x 0] [list $a [expr {2 * $center - $x - $w}] 1]
        set edge [expr {$x - $gap}]
    }
    return $places
}

# Trunk places, outwards from the array
foreach side {L R} edge [list [expr {$array_left - 2.0}] [expr {$array_right + 2.0}]] sign {-1 1} {
    set k 0
    foreach n $trunks($side) { set trunk_x($side,$n) [expr {$edge + $sign * $k * $trunk_pitch}]; incr k }
}

# The NMOS row keeps clear of the trunks, whose ends land on the bus that it reaches from below
set outer [expr {$trunk_x(L,[lindex $trunks(L) end])}]
set inner [expr {$trunk_x(L,[lindex $trunks(L) 0])}]
set places(nfet) [row_places nfet [list [list [expr {$outer - 0.8}] [expr {$inner + 0.8}]]]]
set places(pfet) [row_places pfet {}]
set rows_left 1e9
set rows_right -1e9
foreach type {nfet pfet} {
    set height($type) 0.0
    foreach p $places($type) {
        lassign $p entry x
        lassign [entry_size $entry] w h
        set rows_left [expr {min($rows_left, $x)}]
        set rows_right [expr {max($rows_right, $x + $w)}]
        set height($type) [expr {max($height($type), $h)}]
    }
    puts "layout: $type row [llength $places($type)] entries, [format %.1f $height($type)] um high"
}
set bus_left [expr {min($outer, $rows_left) - 1.5}]
set bus_right [expr {max($trunk_x(R,[lindex $trunks(R) end]), $rows_right) + 1.5}]

# Stack the buses and rows under the array
set y [expr {$array_bottom - 2.0}]
foreach side {n p} {
    foreach track $bus_tracks($side) {
        foreach net $track {
            set bus_y($side,$net) $y
            set bus_x($side,$net) {}
        }
        set y [expr {$y - $track_pitch}]
    }
    if {$side eq "n"} {
        set nrow_top [expr {$y - 1.2}]
        set y [expr {$nrow_top - $height(nfet) - 2.0}]
    }
}
set prow_top [expr {$y - 1.2}]

# ------------------------------------------------------------------------------------------------
# Routing

# Run a metal3 stub from a metal2 strap at y to the net's track on a bus, and note where it lands
proc to_bus {side net x y} {
    global bus_y bus_x
    via via2 $x $y
    via via2 $x $bus_y($side,$net)
    vstrap metal3 $x [expr {min($y, $bus_y($side,$net)) - 0.17}] [expr {max($y, $bus_y($side,$net)) + 0.17}] 0.34
    lappend bus_x($side,$net) $x
}

# Draw one generated device and wire its stripes and gates to the bus
# stripes: the net of each source or drain stripe, left to right (nf + 1 of them); gates: the net
# of each finger; stub_x: each net's stub, as an offset from the device's centre. The cell's top
# is at y, and its stubs run up to the bus of side n (NMOS) or p (PMOS). Returns the right edge.
proc device {type fw l nf x y side stripes gates stub_x {flip 0}} {
    lassign [shape $type $fw $l $nf] pitch hw hh
    set cx [expr {$x + $hw}]
    set cyy [expr {$y - $hh}]
    # Magic's own bounding box leaves out the implants (NMOS) or the well's growth (PMOS)
    set margin [expr {$type eq "pfet" ? 0.265 : 0.21}]
    set placed [place sky130_fd_pr__${type}_01v8 [expr {$x + $margin}] [expr {$cyy - $hh + $margin}] \
        w $fw l $l nf $nf topc 1 botc 1 viagt 100]
    # Flip a mirrored twin's cell too, since the generator alternates short gates' contacts
    if {$flip} {
        sideways
        set placed [box values]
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
        set pad_rows [list $y_top $y_bottom]
        set drawn [expr {$flip ? $nf - 1 - $k : $k}]
        if {$alternate} { set pad_rows [expr {$drawn % 2 == 0 ? $y_bottom : $y_top}] }
        # Grow every gate pad to the minimum metal1 area, used or not
        foreach yg $pad_rows { rect metal1 [expr {$xp - 0.145}] [expr {$yg - 0.16}] [expr {$xp + 0.145}] [expr {$yg + 0.16}] }
        set g [lindex $gates $k]
        if {!$alternate} { set pad_rows [expr {$g eq [lindex $gate_nets 0] ? $y_top : $y_bottom}] }
        lappend pads($g,$pad_rows) $xp
    }

    # Tie the gate pads on metal2 and run one stub through every strap of the net
    foreach g $gate_nets {
        set xg [expr {$cx + [dict get $stub_x $g]}]
        set ends {}
        foreach yg [list $y_top $y_bottom] {
            if {![info exists pads($g,$yg)]} { continue }
            foreach xp $pads($g,$yg) { via via1 $xp $yg }
            set xs [concat $pads($g,$yg) $xg]
            hstrap metal2 $yg [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] 0.32
            lappend ends $yg
        }
        if {[llength $ends] == 2} { via via2 $xg [lindex $ends 0] }
        to_bus $side $g $xg [tcl::mathfunc::min {*}$ends]
    }

    # Tie the source and drain stripes on metal2, one strap a net
    # A single finger's two straps run outwards at mid-height; otherwise the straps share the
    # stripe height.
    set nets {}
    foreach n $stripes { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
    set levels [llength $nets]
    for {set k 0} {$k < $levels} {incr k} {
        set level [expr {$nf == 1 || $levels == 1 ? 0.0 : ($levels == 2 ? ($k - 0.5) * 0.5 : ($k - ($levels - 1) / 2.0) * 0.3)}]
        set ys([lindex $nets $k]) [expr {$cyy + $level * $fw}]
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
            foreach xs $places($n) { hstrap metal2 $ys($n) [expr {min($xs, $xn) - 0.13}] [expr {max($xs, $xn) + 0.13}] 0.32 }
        } else {
            set xs [concat $places($n) $xn]
            hstrap metal2 $ys($n) [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] 0.32
        }
        to_bus $side $n $xn $ys($n)
    }
    return [expr {$x + 2 * $hw}]
}

# Draw a plain transistor, or nf of its fingers: source left, gate centre, drain right
# A single finger's stubs sit 0.65 um from its centre. A mirrored device reverses its wiring.
proc transistor {name x y side mirror {nf 0}} {
    global mos
    lassign $mos($name) - drain gate source
    lassign [fingers $name] type fw l nf_drawn
    if {$nf == 0} { set nf $nf_drawn }
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$k % 2 == 0 ? $source : $drain}] }
    lassign [shape $type $fw $l $nf] pitch hw
    if {$nf == 1} {
        set stub_x [dict create $source -0.65 $drain 0.65 $gate 0.0]
    } else {
        set stub_x [dict create $source [expr {0.35 - $hw}] $drain [expr {$hw - 0.35}] $gate 0.0]
    }
    if {$source eq $drain} { dict set stub_x $source [expr {0.35 - $hw}] }
    if {$mirror} {
        set stripes [lreverse $stripes]
        dict for {net offset} $stub_x { dict set stub_x $net [expr {-$offset}] }
    }
    return [device $type $fw $l $nf $x $y $side $stripes [lrepeat $nf $gate] $stub_x $mirror]
}

# Draw two transistors that share their source as one interdigitated device
# Drain stripes go A B B A A B B A ..., each with its two fingers, so both sides have one centroid.
# Side A's gates take the top contacts and side B's the bottom ones.
proc interleave {a b x y side} {
    global mos
    lassign $mos($a) - drain_a gate_a source
    lassign $mos($b) - drain_b gate_b
    lassign [fingers [list interleave $a $b]] type fw l nf
    set stripes {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        set d [expr {($k - 1) / 2 % 4}]
        lappend stripes [expr {$k % 2 == 0 ? $source : ($d == 0 || $d == 3 ? $drain_a : $drain_b)}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set d [expr {$k / 2 % 4}]
        lappend gates [expr {$d == 0 || $d == 3 ? $gate_a : $gate_b}]
    }
    lassign [shape $type $fw $l $nf] pitch hw
    set stub_x [dict create $source [expr {0.35 - $hw}] $drain_a [expr {1.0 - $hw}] $gate_a [expr {1.65 - $hw}] \
        $gate_b [expr {$hw - 1.65}] $drain_b [expr {$hw - 1.0}]]
    return [device $type $fw $l $nf $x $y $side $stripes $gates $stub_x]
}

# Draw two transistors as four blocks A B B A, the right two wired as the mirror of the left two
proc abba {a b x y side} {
    global gap
    set nf [lindex [fingers [list abba $a $b]] 3]
    foreach name [list $a $b $b $a] mirror {0 0 1 1} {
        set x [expr {[transistor $name $x $y $side $mirror $nf] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Join the nets of both buses with metal3 jumpers beyond the rows
# A shared track's p net jumps on the left and its n net at the mirrored place on the right; every
# other net but the outputs jumps on both sides, so that the jumpers too are mirror images. amp_out jumps in the gap
# beside the middle of the NMOS row instead, so that its tracks end short of the gate devices: each
# gate stub that crossed an amp_out track took a charge from the swap, which shrank x1 in every cycle
# that chop toggled.
set jumper_x(L) $bus_left
set jumper_x(R) $bus_right
set middle_width [expr {-$gap}]
foreach entry [dict get $rows(nfet) middle] { set middle_width [expr {$middle_width + [lindex [entry_size $entry] 0] + $gap}] }
set offset [expr {$middle_width / 2.0 + $middle_gap / 2.0}]
foreach net {amp_out_p amp_out_n} x [list [expr {$center - $offset}] [expr {$center + $offset}]] {
    to_bus p $net $x $bus_y(n,$net)
    lappend bus_x(n,$net) $x
}
foreach track $bus_tracks(p) {
    if {[lsearch -exact $track amp_out_p] >= 0} { continue }
    if {[lsearch -exact $track pgate_p] >= 0} { continue }
    set jumps {}
    foreach net $track {
        if {[lsearch -exact $bus_nets(n) $net] < 0} { continue }
        if {[llength $track] == 2} {
            lappend jumps [expr {$net eq [lindex $track 0] ? "L" : "R"}] $net
        } elseif {$net eq "outp" || $net eq "outn"} {
            lappend jumps [expr {$net eq "outp" ? "L" : "R"}] $net
        } else {
            lappend jumps L $net R $net
        }
    }
    if {[llength $jumps] == 0} { continue }
    foreach {side net} $jumps {
        to_bus p $net $jumper_x($side) $bus_y(n,$net)
        lappend bus_x(n,$net) $jumper_x($side)
    }
    # Jump outp on the left and outn at the mirrored place on the right, to keep the outputs short
    if {$track eq "outp"} { continue }
    set jumper_x(L) [expr {$jumper_x(L) - 0.8}]
    set jumper_x(R) [expr {$jumper_x(R) + 0.8}]
}

# Run the channel tracks to the trunks
foreach k [lsort -integer [array names channel]] {
    dict for {n y} $channel($k) {
        set xs {}
        foreach side {L R} {
            if {![info exists landing($k,$n,$side)]} { continue }
            set xs [concat $xs $landing($k,$n,$side)]
            if {[info exists trunk_x($side,$n)]} {
                lappend xs $trunk_x($side,$n)
                via via2 $trunk_x($side,$n) $y
                if {![info exists trunk_top($side,$n)]} { set trunk_top($side,$n) [expr {$y + 0.3}] }
            }
        }
        hstrap metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.3
    }
}

# Tie the dummy ring to the vss trunks at the bottom row
set y $cy($last_row)
rect metal4 [expr {$trunk_x(L,vss) - 0.3}] [expr {$y - 1.0}] [expr {$cx(0) - 3.9}] [expr {$y + 1.0}]
via via3 $trunk_x(L,vss) $y
rect metal4 [expr {$cx(15) + 3.9}] [expr {$y - 1.0}] [expr {$trunk_x(R,vss) + 0.3}] [expr {$y + 1.0}]
via via3 $trunk_x(R,vss) $y
foreach side {L R} {
    if {![info exists trunk_top($side,vss)]} { set trunk_top($side,vss) [expr {$y + 0.3}] }
}

# Run the trunks down to the upper bus
foreach side {L R} {
    foreach n $trunks($side) {
        vstrap metal3 $trunk_x($side,$n) [expr {$bus_y(n,$n) - 0.3}] $trunk_top($side,$n) 0.4
        via via2 $trunk_x($side,$n) $bus_y(n,$n)
        lappend bus_x(n,$n) $trunk_x($side,$n)
    }
}

# Run the pgate trunks on down to the lower bus, through the NMOS row's gap under the trunks
# A jumper beyond the rows drew both buses' pgate tracks out past the other trunks of the same
# side, whose crossings coupled pgate_p to bottom_p and outp (0.16 fF and 0.23 fF) but not to their
# n-side twins. That coupling acts as a Miller capacitance in one chop state and as a cross
# capacitance in the other, so the two states' gains differed by 0.036%.
foreach side {L R} net {pgate_p pgate_n} {
    set x $trunk_x($side,$net)
    vstrap metal3 $x [expr {$bus_y(p,$net) - 0.3}] [expr {$bus_y(n,$net) + 0.3}] 0.4
    via via2 $x $bus_y(p,$net)
    lappend bus_x(p,$net) $x
}

# Draw the rows
foreach type {nfet pfet} side {n p} top [list $nrow_top $prow_top] {
    set row_left 1e9
    set row_right -1e9
    foreach p $places($type) {
        lassign $p entry x mirror
        if {[llength $entry] == 1} {
            set right [transistor $entry $x $top $side $mirror]
        } else {
            set right [[lindex $entry 0] [lindex $entry 1] [lindex $entry 2] $x $top $side]
        }
        set row_left [expr {min($row_left, $x)}]
        set row_right [expr {max($row_right, $right)}]
    }
    # Tie the guard rings to the body rail and the rail to the bus
    set y [expr {$top - ($type eq "nfet" ? 0.21 : 0.265)}]
    hstrap metal1 $y [expr {$row_left - 1.0}] $row_right 0.23
    via via1 [expr {$row_left - 0.6}] $y
    to_bus $side [expr {$type eq "nfet" ? "vss" : "vdd"}] [expr {$row_left - 0.6}] $y
    if {$type eq "pfet"} {
        rect nwell [expr {$row_left - 0.2}] [expr {$top - $height(pfet)}] [expr {$row_right + 0.2}] $top
    }
}

# Draw the bus tracks between their outermost connections and label the ports at their left ends
foreach side {n p} {
    foreach net $bus_nets($side) {
        set xs $bus_x($side,$net)
        if {[lsearch -exact [dict get $shields $side] $net] >= 0} { lappend xs $bus_left $bus_right }
        if {[llength $xs] == 0} { set xs [list [expr {$rows_left + 0.5}]] }
        set bus_from($side,$net) [expr {[tcl::mathfunc::min {*}$xs] - 0.45}]
        set bus_to($side,$net) [expr {[tcl::mathfunc::max {*}$xs] + 0.45}]
        hstrap metal2 $bus_y($side,$net) $bus_from($side,$net) $bus_to($side,$net) 0.3
    }
    # Check that the twins of a shared track keep to their halves
    foreach track $bus_tracks($side) {
        if {[llength $track] == 2} {
            lassign $track left right
            if {$bus_to($side,$left) + 0.3 > $bus_from($side,$right)} {
                error "layout: $left and $right overlap on their shared track of bus $side"
            }
        }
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
