# ----------------------------------------------------------------------------
# sram_column.tcl: Magic layout of the drawn SRAM column
# ----------------------------------------------------------------------------
#
# Run from the project root (make layout). Periphery devices take their
# sizes and nets from build/cells/CELL.spice, so they follow the schematics.

set root     [pwd]
set out_dir  $root/build/layout
set cell_dir $root/build/cells
file mkdir $out_dir
cd $out_dir
foreach name {sram_column sram_column_bitcell} {
    file delete -force $name.mag
}
file delete -force sram_column.gds
drc off

# ----------------------------------------------------------------------------
# Paint helpers, coordinates in um on the 5 nm grid
# ----------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
}

# Manhattan wire through points {x1 y1 x2 y2 ...}
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# li to metal1, and metal1 to metal2
proc mcon {x y} {
    square viali $x $y 0.085
    square metal1 $x $y 0.145
}

proc via1 {x y} {
    square via1 $x $y 0.13
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
}

# ----------------------------------------------------------------------------
# Bit cell, 4.0 x 3.72 um, rails and taps drawn by the array
# ----------------------------------------------------------------------------

set cell_width  4.0
set cell_height 3.72

load sram_column_bitcell
units microns

# nwell to both edges, so that it merges with the next column's
rect nwell 0.0 2.30 4.0 3.72
rect ndiff 0.255 1.05 3.745 1.47
rect ndiff 1.00 1.05 3.00 1.69
rect pdiff 1.055 2.72 2.945 3.14

# access gates on the word line
foreach x {0.8 3.2} {
    rect poly [expr {$x - 0.075}] 0.565 [expr {$x + 0.075}] 1.60
    rect poly [expr {$x - 0.165}] 0.565 [expr {$x + 0.165}] 0.835
    square polycont $x 0.70 0.085
    rect locali [expr {$x - 0.085}] 0.535 [expr {$x + 0.085}] 0.865
    square viali $x 0.70 0.085
}
rect metal1 0.0 0.585 4.0 0.815

# inverter gates, QB on the left and Q on the right
rect poly 1.525 0.92 1.675 2.265
rect poly 1.435 2.265 1.765 2.535
rect poly 1.475 2.535 1.725 3.27
square polycont 1.6 2.40 0.085
rect locali 1.515 2.235 1.685 2.565

rect poly 2.325 0.92 2.475 1.845
rect poly 2.235 1.845 2.565 2.115
rect poly 2.275 2.115 2.525 3.27
square polycont 2.4 1.98 0.085
rect locali 2.315 1.815 2.485 2.145

# diffusion contacts
foreach x {0.4 1.2 2.0 2.8 3.6} {
    square ndiffc $x 1.26 0.085
}
foreach x {1.2 2.0 2.8} {
    square pdiffc $x 2.93 0.085
}

# storage nodes and cross-coupling
rect locali 1.115 1.095 1.285 3.095
rect locali 1.115 1.895 2.485 2.065
rect locali 2.715 1.095 2.885 3.095
rect locali 1.515 2.315 2.885 2.485

# supply stubs to the rails at the cell edges
rect locali 1.915 0.0 2.085 1.425
rect locali 1.915 2.765 2.085 3.72

# bit lines
foreach x {0.4 3.6} {
    rect locali [expr {$x - 0.085}] 1.095 [expr {$x + 0.085}] 1.425
    square viali $x 1.26 0.085
    square metal1 $x 1.26 0.16
    square via1 $x 1.26 0.13
    rect metal2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] $cell_height
}

save sram_column_bitcell

# ----------------------------------------------------------------------------
# Netlist look-up
# ----------------------------------------------------------------------------

# devices(CELL,NAME) holds {drain gate source bulk model W L}
proc read_cell {cell} {
    global cell_dir devices
    set handle [open $cell_dir/$cell.spice]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(m\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} \
                $line -> name drain gate source bulk model params]} {
            continue
        }
        if {![regexp -nocase {\sW=([0-9.]+)} $params -> width] ||
            ![regexp -nocase {\sL=([0-9.]+)} $params -> length]} {
            error "no W or L for $name in $cell.spice"
        }
        if {[regexp -nocase {\snf=([0-9]+)} $params -> fingers] && $fingers != 1} {
            error "$name in $cell.spice has nf=$fingers; draw fingers as units"
        }
        set devices($cell,[string toupper $name]) \
            [list $drain $gate $source $bulk $model $width $length]
    }
}

foreach cell {bitcell precharge write_driver sense_amp} {
    read_cell $cell
}

# The bit cell is drawn by hand above, so its sizes are checked here.
foreach {name width length} {MNL 0.64 0.15 MNR 0.64 0.15 MPL 0.42 0.25 MPR 0.42 0.25
        MAL 0.42 0.15 MAR 0.42 0.15} {
    if {![info exists devices(bitcell,$name)]} { error "bitcell has no $name" }
    lassign $devices(bitcell,$name) - - - - - drawn_width drawn_length
    if {$drawn_width != $width || $drawn_length != $length} {
        error "bitcell $name is W=$drawn_width L=$drawn_length, drawn W=$width L=$length"
    }
    set placed(bitcell,$name) 1.0
}

# Device CELL:NAME, dummy:CELL:NAME for a shorted dummy of that device's
# size on its bulk, or CELL:NAME/2 for one of two fingers.
proc device {token} {
    global devices
    if {[string match */2 $token]} {
        lassign [device [string range $token 0 end-2]] drain gate source bulk model width length
        return [list $drain $gate $source $bulk $model [expr {$width / 2.0}] $length]
    }
    set parts [split $token :]
    if {[lindex $parts 0] eq "dummy"} {
        set key [lindex $parts 1],[lindex $parts 2]
        if {![info exists devices($key)]} { error "no device $token" }
        lassign $devices($key) drain gate source bulk model width length
        return [list $bulk $bulk $bulk $bulk $model $width $length]
    }
    set key [lindex $parts 0],[lindex $parts 1]
    if {![info exists devices($key)]} { error "no device $token" }
    return $devices($key)
}

proc count_placed {token} {
    global placed
    if {[string match dummy:* $token]} { return }
    set share 1.0
    if {[string match */2 $token]} {
        set share 0.5
        set token [string range $token 0 end-2]
    }
    set key [join [split $token :] ,]
    if {![info exists placed($key)]} { set placed($key) 0.0 }
    set placed($key) [expr {$placed($key) + $share}]
}

# ----------------------------------------------------------------------------
# Device chains
# ----------------------------------------------------------------------------
#
# A chain is a strip of diffusion with devices in series, drawn along x
# (vertical gates) or along y (horizontal gates). Its items alternate a
# terminal and a device token. A terminal is "c" (contact), "=NET" (contact,
# checked against the devices' nets) or "~" (a junction with no contact),
# optionally followed by extra length, for instance {c 0.05}. Devices are
# centred across the strip on "middle". Where neighbours differ in width,
# the wider diffusion stops 0.075 um short of the narrower gate.

set contact_gap   0.055
set end_enclosure 0.04
set junction      0.21

# paint in along/across coordinates, nothing while a chain is measured
set measuring 0
proc orect {orient layer a1 c1 a2 c2} {
    global measuring
    if {$measuring} { return }
    if {$orient eq "x"} {
        rect $layer $a1 $c1 $a2 $c2
    } else {
        rect $layer $c1 $a1 $c2 $a2
    }
}

proc oxy {orient along across} {
    if {$orient eq "x"} { return [list $along $across] }
    return [list $across $along]
}

# Returns {terminals gates end}: a terminal is {net along low high}, the
# contact's centre along the strip and its extent across, or {net along}
# for a junction; a gate is {net along length width}.
proc chain {kind orient start middle items} {
    global contact_gap end_enclosure junction measuring
    set diff  [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set diffc [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]

    set terms {}
    set tokens {}
    foreach {term token} [lrange $items 0 end-1] {
        lappend terms $term
        lappend tokens $token
    }
    lappend terms [lindex $items end]
    set last [llength $tokens]

    # nets of the terminals
    lassign [device [lindex $tokens 0]] drain - source
    set spec [lindex [lindex $terms 0] 0]
    if {[string index $spec 0] eq "="} {
        set net [string range $spec 1 end]
    } elseif {$last > 1} {
        lassign [device [lindex $tokens 1]] next_drain - next_source
        set net [expr {$drain eq $next_drain || $drain eq $next_source ? $source : $drain}]
    } else {
        set net $drain
    }
    set nets [list $net]
    foreach token $tokens term [lrange $terms 1 end] {
        lassign [device $token] drain - source
        if {$net eq $drain} {
            set net $source
        } elseif {$net eq $source} {
            set net $drain
        } else {
            error "$token does not meet net $net"
        }
        set spec [lindex $term 0]
        if {[string index $spec 0] eq "=" && [string range $spec 1 end] ne $net} {
            error "$token ends on $net, not [string range $spec 1 end]"
        }
        lappend nets $net
    }
    if {[string index [lindex [lindex $terms 0] 0] 0] eq "="} {
        set first [string range [lindex [lindex $terms 0] 0] 1 end]
        lassign [device [lindex $tokens 0]] drain - source
        if {$first ne $drain && $first ne $source} {
            error "[lindex $tokens 0] has no terminal $first"
        }
    }

    # terminals and gates along the strip
    set along $start
    set terminals {}
    set gates {}
    for {set i 0} {$i <= $last} {incr i} {
        set term [lindex $terms $i]
        set spec [lindex $term 0]
        set extra [expr {[llength $term] > 1 ? [lindex $term 1] : 0.0}]
        set before [expr {$i > 0 ? [lindex [device [lindex $tokens [expr {$i - 1}]]] 5] : ""}]
        set after  [expr {$i < $last ? [lindex [device [lindex $tokens $i]] 5] : ""}]
        set widths [lsearch -all -inline -not -exact [list $before $after] ""]
        set narrow [tcl::mathfunc::min {*}$widths]
        set wide   [tcl::mathfunc::max {*}$widths]

        if {$spec eq "~"} {
            if {$i == 0 || $i == $last} { error "a chain cannot end on a junction" }
            set length [expr {$junction + $extra}]
            lappend terminals [list [lindex $nets $i] [expr {$along + $length / 2.0}]]
        } else {
            set low_side  [expr {$i == 0 ? $end_enclosure : $contact_gap}]
            set high_side [expr {$i == $last ? $end_enclosure : $contact_gap}]
            set length [expr {$low_side + 0.17 + $high_side + $extra}]
            if {$wide > $narrow} {
                set length [expr {max($length, 0.325 + $extra)}]
            }
            set centre [expr {$along + $length / 2.0}]
            if {$i == 0} { set centre [expr {$along + $low_side + 0.085}] }
            if {$i == $last} { set centre [expr {$along + $length - $high_side - 0.085}] }
            set low  [expr {$middle - $narrow / 2.0 + 0.06}]
            set high [expr {$middle + $narrow / 2.0 - 0.06}]
            orect $orient $diffc [expr {$centre - 0.085}] $low [expr {$centre + 0.085}] $high
            # li covers the contact by 0.08 along the strip where no contact
            # is next to it, otherwise across
            set lonely 1
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j <= $last && [lindex [lindex $terms $j] 0] ne "~"} { set lonely 0 }
            }
            if {$lonely} {
                orect $orient locali [expr {$centre - 0.165}] $low [expr {$centre + 0.165}] $high
            } else {
                orect $orient locali [expr {$centre - 0.085}] [expr {$low - 0.08}] \
                    [expr {$centre + 0.085}] [expr {$high + 0.08}]
            }
            lappend terminals [list [lindex $nets $i] $centre $low $high]
        }

        # diffusion of the terminal
        set end [expr {$along + $length}]
        orect $orient $diff $along [expr {$middle - $narrow / 2.0}] $end [expr {$middle + $narrow / 2.0}]
        if {$wide > $narrow} {
            if {$before eq $wide} {
                set a1 $along
                set a2 [expr {$end - 0.075}]
            } else {
                set a1 [expr {$along + 0.075}]
                set a2 $end
            }
            orect $orient $diff $a1 [expr {$middle - $wide / 2.0}] $a2 [expr {$middle + $wide / 2.0}]
        }
        set along $end

        # the gate that follows
        if {$i == $last} { break }
        set token [lindex $tokens $i]
        lassign [device $token] - gate - - - width length
        set a2 [expr {$along + $length}]
        orect $orient $diff $along [expr {$middle - $width / 2.0}] $a2 [expr {$middle + $width / 2.0}]
        orect $orient poly $along [expr {$middle - $width / 2.0 - 0.13}] $a2 [expr {$middle + $width / 2.0 + 0.13}]
        lappend gates [list $gate [expr {$along + $length / 2.0}] $length $width]
        if {!$measuring} { count_placed $token }
        set along $a2
    }
    return [list $terminals $gates $along]
}

# A chain centred on "centre" along its length
proc centred_chain {kind orient centre middle items} {
    global measuring
    set measuring 1
    set length [lindex [chain $kind $orient 0.0 $middle $items] 2]
    set measuring 0
    return [chain $kind $orient [expr {$centre - $length / 2.0}] $middle $items]
}

# Poly contact beyond one edge of a gate's diffusion (side 1 high, -1 low);
# reach is the distance of the contact's centre from that edge. The li pad
# runs along the gate, or across it where "flat" is set. Returns the
# contact's centre {x y}.
proc gate_pad {kind orient middle gate side {reach 0.0} {flat 0}} {
    lassign $gate net along length width
    set least [expr {0.085 + ($kind eq "p" ? 0.235 : 0.19)}]
    set reach [expr {max($reach, $least)}]
    set edge [expr {$middle + $side * $width / 2.0}]
    set centre [expr {$edge + $side * $reach}]
    set half [expr {max($length, 0.27) / 2.0}]
    orect $orient poly [expr {$along - $length / 2.0}] $edge \
        [expr {$along + $length / 2.0}] [expr {$centre + $side * 0.165}]
    orect $orient poly [expr {$along - $half}] [expr {$centre - 0.165}] \
        [expr {$along + $half}] [expr {$centre + 0.165}]
    orect $orient polycont [expr {$along - 0.085}] [expr {$centre - 0.085}] \
        [expr {$along + 0.085}] [expr {$centre + 0.085}]
    set long [expr {$flat ? 0.085 : 0.165}]
    set short [expr {$flat ? 0.165 : 0.085}]
    orect $orient locali [expr {$along - $short}] [expr {$centre - $long}] \
        [expr {$along + $short}] [expr {$centre + $long}]
    return [oxy $orient $along $centre]
}

# look-ups in a chain's result
proc terminal {result index} { return [lindex [lindex $result 0] $index] }
proc gate_of {result index} { return [lindex [lindex $result 1] $index] }

# li strip over a contact, stretched across to y (orient x) or x (orient y)
proc contact_strap {orient term to} {
    lassign $term net along low high
    orect $orient locali [expr {$along - 0.085}] [expr {min($low, $to)}] \
        [expr {$along + 0.085}] [expr {max($high, $to)}]
}

# ----------------------------------------------------------------------------
# Column plan
# ----------------------------------------------------------------------------

set column_width $cell_width
set cell_x  [expr {($column_width - $cell_width) / 2.0}]
set centre  [expr {$column_width / 2.0}]

# metal2 lines of the array
set bl_x  [expr {$cell_x + 0.4}]
set vss_x [expr {$cell_x + 1.2}]
set vdd_x [expr {$cell_x + 2.8}]
set blb_x [expr {$cell_x + 3.6}]

load sram_column
units microns

set ports {BL BLB PCB WEN DIN SE SAQ SAQB VDD VSS}

# ----------------------------------------------------------------------------
# Write driver
# ----------------------------------------------------------------------------
#
# Both pull-down stacks share one strip with VSS in the middle. WEN pads
# sit above the strip on the WEN line, DIN and DINB pads below it.

set write_base 0.0
set write_middle [expr {$write_base + 1.0 + 1.5}]
set write [centred_chain n x $centre $write_middle {
    =BL write_driver:MNWL {~ 0.06} write_driver:MNDL {=VSS 0.05} write_driver:MNDR {~ 0.06}
    write_driver:MNWR =BLB}]
set write_top [expr {$write_middle + 1.5}]
set write_bottom [expr {$write_middle - 1.5}]

# WEN line over the two pass gates
set wen_y [expr {$write_top + 0.275}]
foreach index {0 3} {
    lassign [gate_pad n x $write_middle [gate_of $write $index] 1 0.0 1] x y
    mcon $x $y
}
wire metal1 0.23 [list 0.0 $wen_y $column_width $wen_y]

# data gates to their metal2 lines
foreach index {1 2} net {DINB DIN} {
    lassign [gate_pad n x $write_middle [gate_of $write $index] -1] x y
    mcon $x $y
    via1 $x $y
    set line_x($net) $x
}

# bit lines
foreach index {0 4} x [list $bl_x $blb_x] {
    set term [terminal $write $index]
    contact_strap x $term $write_middle
    mcon [lindex $term 1] $write_middle
    wire metal1 0.23 [list [lindex $term 1] $write_middle $x $write_middle]
    via1 $x $write_middle
}

# VSS up between the WEN pads to the tap row
set write_tap_y [expr {$wen_y + 0.54}]
set term [terminal $write 2]
contact_strap x $term $write_tap_y
rect psubdiff [expr {$cell_x + 0.3}] [expr {$write_tap_y - 0.2}] [expr {$cell_x + 3.7}] [expr {$write_tap_y + 0.2}]
rect psubdiffcont [expr {$cell_x + 0.42}] [expr {$write_tap_y - 0.085}] [expr {$cell_x + 3.58}] [expr {$write_tap_y + 0.085}]
rect locali [expr {$cell_x + 0.3}] [expr {$write_tap_y - 0.2}] [expr {$cell_x + 3.7}] [expr {$write_tap_y + 0.2}]
rect viali [expr {$cell_x + 0.4}] [expr {$write_tap_y - 0.085}] [expr {$cell_x + 3.6}] [expr {$write_tap_y + 0.085}]
rect metal1 0.0 [expr {$write_tap_y - 0.2}] $column_width [expr {$write_tap_y + 0.2}]
via1 $vss_x $write_tap_y
set rail_y(VSS) [list $write_tap_y]

# ----------------------------------------------------------------------------
# Precharge
# ----------------------------------------------------------------------------
#
# VDD, BL, BLB, VDD on one strip, with the three PCB gates joined by a
# poly bar below it. The strip is a mirror image about the centre line,
# so PCB couples alike to BL and BLB.

set pre_middle [expr {$write_tap_y + 0.2 + 0.13 + 0.18 + 1.185 + 0.7}]
set pre [centred_chain p x $centre $pre_middle {
    =VDD precharge:MPBL =BL precharge:MPEQ =BLB precharge:MPBLB =VDD}]
set pre_bottom [expr {$pre_middle - 0.7}]
set pre_top    [expr {$pre_middle + 0.7}]

# PCB: gates down to a bar, one contact on the centre line
set bar_top [expr {$pre_bottom - 0.13}]
set first [lindex [gate_of $pre 0] 1]
set final [lindex [gate_of $pre 2] 1]
foreach index {0 1 2} {
    lassign [gate_of $pre $index] - along length width
    rect poly [expr {$along - $length / 2.0}] [expr {$bar_top - 0.15}] \
        [expr {$along + $length / 2.0}] [expr {$pre_middle - $width / 2.0}]
}
rect poly [expr {$first - 0.075}] [expr {$bar_top - 0.15}] [expr {$final + 0.075}] $bar_top
set pcb_y [expr {$pre_bottom - 0.32}]
rect poly [expr {$centre - 0.165}] [expr {$pcb_y - 0.135}] [expr {$centre + 0.165}] $bar_top
square polycont $centre $pcb_y 0.085
rect locali [expr {$centre - 0.165}] [expr {$pcb_y - 0.085}] [expr {$centre + 0.165}] [expr {$pcb_y + 0.085}]
mcon $centre $pcb_y
wire metal1 0.23 [list 0.0 $pcb_y $column_width $pcb_y]

# bit lines over the top of the strip
set pre_bit_y [expr {$pre_top + 0.2}]
foreach index {1 2} x [list $bl_x $blb_x] {
    set term [terminal $pre $index]
    contact_strap x $term $pre_bit_y
    mcon [lindex $term 1] $pre_bit_y
    wire metal1 0.23 [list [lindex $term 1] $pre_bit_y $x $pre_bit_y]
    via1 $x $pre_bit_y
}

# VDD up past them to the tap row
set pre_tap_y [expr {$pre_bit_y + 0.5}]
foreach index {0 3} {
    contact_strap x [terminal $pre $index] $pre_tap_y
}
rect nsubdiff [expr {$cell_x + 0.3}] [expr {$pre_tap_y - 0.2}] [expr {$cell_x + 3.7}] [expr {$pre_tap_y + 0.2}]
rect nsubdiffcont [expr {$cell_x + 0.42}] [expr {$pre_tap_y - 0.085}] [expr {$cell_x + 3.58}] [expr {$pre_tap_y + 0.085}]
rect locali [expr {$cell_x + 0.3}] [expr {$pre_tap_y - 0.2}] [expr {$cell_x + 3.7}] [expr {$pre_tap_y + 0.2}]
rect viali [expr {$cell_x + 0.4}] [expr {$pre_tap_y - 0.085}] [expr {$cell_x + 3.6}] [expr {$pre_tap_y + 0.085}]
rect metal1 0.0 [expr {$pre_tap_y - 0.2}] $column_width [expr {$pre_tap_y + 0.2}]
via1 $vdd_x $pre_tap_y
set rail_y(VDD) [list $pre_tap_y]
set pre_well_top [expr {$pre_tap_y + 0.2 + 0.18}]
rect nwell 0.0 [expr {$pcb_y - 0.4}] $column_width $pre_well_top

# ----------------------------------------------------------------------------
# Array: 16 cells mirrored in pairs, rails and taps on the cell edges
# ----------------------------------------------------------------------------

set array_y [expr {$pre_well_top + 0.13 + 0.2}]
for {set k 0} {$k < 16} {incr k} {
    set y [expr {$array_y + $k * $cell_height}]
    if {$k % 2 == 0} {
        getcell sram_column_bitcell child 0 0 parent $cell_x $y
        set word_y [expr {$y + 0.70}]
    } else {
        getcell sram_column_bitcell v child 0 0 parent $cell_x [expr {$y + $cell_height}]
        set word_y [expr {$y + $cell_height - 0.70}]
    }
    rect metal1 0.0 [expr {$word_y - 0.115}] $column_width [expr {$word_y + 0.115}]
    port WL$k metal1 0.15 $word_y
}

for {set b 0} {$b <= 16} {incr b} {
    set y [expr {$array_y + $b * $cell_height}]
    if {$b % 2 == 0} {
        set tap psubdiff; set tapc psubdiffcont; set net VSS
    } else {
        set tap nsubdiff; set tapc nsubdiffcont; set net VDD
    }
    rect $tap [expr {$cell_x + 0.3}] [expr {$y - 0.2}] [expr {$cell_x + 3.7}] [expr {$y + 0.2}]
    rect $tapc [expr {$cell_x + 0.42}] [expr {$y - 0.085}] [expr {$cell_x + 3.58}] [expr {$y + 0.085}]
    rect locali [expr {$cell_x + 0.3}] [expr {$y - 0.2}] [expr {$cell_x + 3.7}] [expr {$y + 0.2}]
    rect viali [expr {$cell_x + 0.4}] [expr {$y - 0.085}] [expr {$cell_x + 3.6}] [expr {$y + 0.085}]
    rect metal1 0.0 [expr {$y - 0.2}] $column_width [expr {$y + 0.2}]
    if {$net eq "VSS"} { via1 $vss_x $y } else { via1 $vdd_x $y }
    lappend rail_y($net) $y
}
set array_top [expr {$array_y + 16 * $cell_height}]

# ----------------------------------------------------------------------------
# Metal2 lines and port labels
# ----------------------------------------------------------------------------

set port_y 0.1
foreach net {VSS VDD} x [list $vss_x $vdd_x] {
    set ys $rail_y($net)
    rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
foreach x [list $bl_x $blb_x] {
    rect metal2 [expr {$x - 0.15}] [expr {$write_middle - 0.2}] [expr {$x + 0.15}] $array_top
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

select top cell
box values 0 0 0 0
save sram_column
gds write sram_column
puts "sram_column: [format %.2f $column_width] x [format %.2f [expr {$array_top + 0.2}]] um"
quit -noprompt
