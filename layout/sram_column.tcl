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

# li to metal1, metal1 to metal2
proc mcon {x y} {
    square viali $x $y 0.085
    square metal1 $x $y 0.145
}

# li to a metal1 line, narrow pad
proc line_mcon {x y} {
    square viali $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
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

# device CELL:NAME
proc device {token} {
    global devices
    set key [join [split $token :] ,]
    if {![info exists devices($key)]} { error "no device $token" }
    return $devices($key)
}

proc count_placed {token} {
    global placed
    set key [join [split $token :] ,]
    if {![info exists placed($key)]} { set placed($key) 0.0 }
    set placed($key) [expr {$placed($key) + 1.0}]
}

# ----------------------------------------------------------------------------
# Device chains
# ----------------------------------------------------------------------------
#
# A chain is a strip of diffusion with devices in series, drawn along x
# (vertical gates) or along y (horizontal gates). Its items alternate a
# terminal and a device token. A terminal is "=NET", a contact checked
# against the devices' nets, or "~", a junction with no contact, and may be
# followed by extra length and a least length, as in {=VSS 0 0.325}.
# Devices are centred across the strip on "middle". Where neighbours differ
# in width, the wider diffusion stops 0.075 um short of the narrower gate.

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

    # nets of the terminals, from the first one along the devices
    set spec [lindex [lindex $terms 0] 0]
    if {[string index $spec 0] ne "="} { error "a chain starts on a contact of a named net" }
    set net [string range $spec 1 end]
    lassign [device [lindex $tokens 0]] drain - source
    if {$net ne $drain && $net ne $source} {
        error "[lindex $tokens 0] has no terminal $net"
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

    # terminals and gates along the strip
    set along $start
    set terminals {}
    set gates {}
    for {set i 0} {$i <= $last} {incr i} {
        set term [lindex $terms $i]
        set spec [lindex $term 0]
        set extra [expr {[llength $term] > 1 ? [lindex $term 1] : 0.0}]
        set least [expr {[llength $term] > 2 ? [lindex $term 2] : 0.0}]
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
            set length [expr {max($length, $least)}]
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
# runs along the gate, or across it where "flat" is set. A shift moves the
# contact along the strip on a poly jog. Returns the contact's centre {x y}.
proc gate_pad {kind orient middle gate side {reach 0.0} {flat 0} {shift 0.0}} {
    lassign $gate net along length width
    set least [expr {0.085 + ($kind eq "p" ? 0.235 : 0.19)}]
    set reach [expr {max($reach, $least)}]
    set edge [expr {$middle + $side * $width / 2.0}]
    set centre [expr {$edge + $side * $reach}]
    set half [expr {max($length, 0.27) / 2.0}]
    set stalk_end [expr {$shift == 0.0 ? $centre + $side * 0.165 : $centre + $side * 0.075}]
    orect $orient poly [expr {$along - $length / 2.0}] $edge \
        [expr {$along + $length / 2.0}] $stalk_end
    set low  [expr {$along - $half}]
    set high [expr {$along + $half}]
    if {$shift != 0.0} {
        orect $orient poly [expr {min($along, $along + $shift) - $length / 2.0}] [expr {$centre - 0.075}] \
            [expr {max($along, $along + $shift) + $length / 2.0}] [expr {$centre + 0.075}]
        set low  [expr {min($along + $shift - 0.135, $along - $length / 2.0)}]
        set high [expr {max($along + $shift + 0.135, $along + $length / 2.0)}]
        if {abs($shift) > 0.345 + $length / 2.0} {
            set low  [expr {$along + $shift - 0.135}]
            set high [expr {$along + $shift + 0.135}]
        }
        set along [expr {$along + $shift}]
    }
    orect $orient poly $low [expr {$centre - 0.165}] $high [expr {$centre + 0.165}]
    orect $orient polycont [expr {$along - 0.085}] [expr {$centre - 0.085}] \
        [expr {$along + 0.085}] [expr {$centre + 0.085}]
    set long [expr {$flat ? 0.085 : 0.165}]
    set short [expr {$flat ? 0.165 : 0.085}]
    orect $orient locali [expr {$along - $short}] [expr {$centre - $long}] \
        [expr {$along + $short}] [expr {$centre + $long}]
    return [oxy $orient $along $centre]
}

# Tap row from x1 to x2 on y, p (VSS) or n (VDD), with li along it
proc tap_row {kind y x1 x2} {
    set tap  [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set tapc [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $tap $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect $tapc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
}

# Tap row onto its supply line
proc tap_vias {net y} {
    global vss_line vdd_line line_ys
    set x [expr {$net eq "VSS" ? $vss_line : $vdd_line}]
    mcon $x $y
    via1 $x $y
    lappend line_ys($net) $y
}

# li spines down both edges of the periphery, joining tap rows that have
# no via of their own, so that no supply via sits beside a latch line
proc edge_spines {y1 y2} {
    global cell_x
    foreach x [list [expr {$cell_x + 0.3}] [expr {$cell_x + 3.7}]] {
        rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    }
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

# metal2 supply lines of the periphery, clear of the latch lines' vias
set vss_line [expr {$cell_x + 0.85}]
set vdd_line [expr {$cell_x + 3.15}]

load sram_column
units microns

# ----------------------------------------------------------------------------
# Write driver
# ----------------------------------------------------------------------------
#
# Both pull-down stacks share one strip with VSS in the middle. WEN pads
# sit below the strip on the WEN line, DIN and DINB pads above it. The
# inner junctions are as long as the schematic's two unshared junctions
# (0.58 um), so that the schematic columns carry the drawn nl and nr.

set bottom_tap_y 0.2
rect psubdiff [expr {$cell_x + 0.3}] 0.0 [expr {$cell_x + 3.7}] 0.4
rect psubdiffcont [expr {$cell_x + 0.42}] 0.115 [expr {$cell_x + 3.58}] 0.285
rect locali [expr {$cell_x + 0.3}] 0.0 [expr {$cell_x + 3.7}] 0.4
rect viali [expr {$cell_x + 0.4}] 0.115 [expr {$cell_x + 3.6}] 0.285
rect metal1 0.0 0.0 $column_width 0.4
via1 $vss_line $bottom_tap_y
lappend line_ys(VSS) $bottom_tap_y

set wen_y [expr {$bottom_tap_y + 0.54}]
set write_width [lindex [device write_driver:MNWL] 5]
set write_middle [expr {$wen_y + 0.275 + $write_width / 2.0}]
set write [centred_chain n x $centre $write_middle {
    =BL write_driver:MNWL {~ 0.37} write_driver:MNDL {=VSS 0.05} write_driver:MNDR {~ 0.37}
    write_driver:MNWR =BLB}]
set write_top [expr {$write_middle + $write_width / 2.0}]

# WEN line under the two pass gates
foreach index {0 3} {
    lassign [gate_pad n x $write_middle [gate_of $write $index] -1 0.0 1] x y
    mcon $x $y
}
rect metal1 0.0 [expr {$wen_y - 0.115}] $column_width [expr {$wen_y + 0.115}]
port WEN metal1 0.15 $wen_y

# data gate contacts
foreach index {1 2} net {DINB DIN} {
    set write_pad($net) [gate_pad n x $write_middle [gate_of $write $index] 1]
    mcon {*}$write_pad($net)
}

# bit lines
foreach index {0 4} x [list $bl_x $blb_x] {
    set term [terminal $write $index]
    mcon [lindex $term 1] $write_middle
    wire metal1 0.32 [list [lindex $term 1] $write_middle $x $write_middle]
    via1 $x $write_middle
}
set bit_bottom $write_middle

# VSS to the tap row
contact_strap x [terminal $write 2] $bottom_tap_y

# ----------------------------------------------------------------------------
# Output buffers and the data inverter
# ----------------------------------------------------------------------------
#
# Three strips, each an n row under a p row with shared gates: the SAQB
# buffer, the DIN inverter and the SAQ buffer, mirrored. The second stage's
# gate contact sits between the rows, the first stage's above them.

set pad_y [expr {$write_top + 0.275}]
set buffer_tap_y [expr {$pad_y + 0.47}]
tap_row p $buffer_tap_y [expr {$cell_x + 0.3}] [expr {$cell_x + 3.7}]
tap_vias VSS $buffer_tap_y

set n_width 0.0
set p_width 0.0
foreach name {MNBL1 MNBL2 MNBR1 MNBR2} {
    set n_width [expr {max($n_width, [lindex [device sense_amp:$name] 5])}]
}
foreach name {MPBL1 MPBL2 MPBR1 MPBR2} {
    set p_width [expr {max($p_width, [lindex [device sense_amp:$name] 5])}]
}
set n_width [expr {max($n_width, [lindex [device write_driver:MNI] 5])}]
set p_width [expr {max($p_width, [lindex [device write_driver:MPI] 5])}]
set n_middle [expr {$buffer_tap_y + 0.145 + 0.3 + $n_width / 2.0}]
set p_middle [expr {$n_middle + $n_width / 2.0 + 0.6 + $p_width / 2.0}]
set gap_y [expr {$n_middle + $n_width / 2.0 + 0.275}]

set buffer_strips {
    {=midb sense_amp:MNBL1 {=VSS 0 0.325} sense_amp:MNBL2 =SAQB}
    {=midb sense_amp:MPBL1 {=VDD 0 0.325} sense_amp:MPBL2 =SAQB}
    {=DINB write_driver:MNI =VSS}
    {=DINB write_driver:MPI =VDD}
    {=SAQ sense_amp:MNBR2 {=VSS 0 0.325} sense_amp:MNBR1 =mid}
    {=SAQ sense_amp:MPBR2 {=VDD 0 0.325} sense_amp:MPBR1 =mid}
}
set measuring 1
set buffer_length [lindex [chain n x 0.0 $n_middle [lindex $buffer_strips 0]] 2]
set inverter_length [lindex [chain n x 0.0 $n_middle [lindex $buffer_strips 2]] 2]
set measuring 0
set side_start [expr {$centre - $buffer_length - 0.27 - $inverter_length / 2.0}]
set inverter_start [expr {$centre - $inverter_length / 2.0}]
set starts [list $side_start $inverter_start [expr {$centre + $inverter_length / 2.0 + 0.27}]]

foreach start $starts {n_items p_items} $buffer_strips {
    lappend buffer_rows [list [chain n x $start $n_middle $n_items] [chain p x $start $p_middle $p_items]]
}

# SAQB and SAQ buffers
set first_pad_y [expr {$p_middle + $p_width / 2.0 + 0.32 + 0.03}]
foreach index {0 2} first_net {latb lat} out_net {SAQB SAQ} {
    lassign [lindex $buffer_rows $index] n_row p_row
    set outer [expr {$index == 0 ? 0 : 2}]
    set output [expr {$index == 0 ? 2 : 0}]
    set first_gate [expr {$index == 0 ? 0 : 1}]
    set second_gate [expr {$index == 0 ? 1 : 0}]

    set inner_x [lindex [terminal $n_row $outer] 1]
    contact_strap x [terminal $n_row $outer] $gap_y
    contact_strap x [terminal $p_row $outer] $gap_y
    set reach [expr {$gap_y - $n_middle - [lindex [gate_of $n_row $second_gate] 3] / 2.0}]
    lassign [gate_pad n x $n_middle [gate_of $n_row $second_gate] 1 $reach 1] x y
    set p_gate [gate_of $p_row $second_gate]
    rect poly [expr {$x - [lindex $p_gate 2] / 2.0}] $y [expr {$x + [lindex $p_gate 2] / 2.0}] \
        [expr {$p_middle - [lindex $p_gate 3] / 2.0}]
    wire locali 0.17 [list $inner_x $gap_y $x $gap_y]

    # first stage, contact above the p row
    lassign [gate_of $n_row $first_gate] - along length
    rect poly [expr {$along - $length / 2.0}] $n_middle [expr {$along + $length / 2.0}] $p_middle
    set shift [expr {$inner_x - $along}]
    set reach [expr {$first_pad_y - $p_middle - [lindex [gate_of $p_row $first_gate] 3] / 2.0}]
    set first_pad($first_net) [gate_pad p x $p_middle [gate_of $p_row $first_gate] 1 $reach 1 $shift]
    mcon {*}$first_pad($first_net)

    # output line
    set out_x [lindex [terminal $n_row $output] 1]
    foreach row [list $n_row $p_row] middle [list $n_middle $p_middle] {
        mcon $out_x $middle
        via1 $out_x $middle
    }
    set line_x($out_net) $out_x
    set line_ys($out_net) [list $n_middle $p_middle]

    # VSS strap
    contact_strap x [terminal $n_row 1] $buffer_tap_y
}

# data inverter, DIN contact in the gap
lassign [lindex $buffer_rows 1] n_row p_row
set dinb_x [lindex [terminal $n_row 0] 1]
contact_strap x [terminal $n_row 0] $gap_y
contact_strap x [terminal $p_row 0] $gap_y
contact_strap x [terminal $n_row 1] $buffer_tap_y
lassign [gate_of $n_row 0] - along length
rect poly [expr {$along - $length / 2.0}] $n_middle [expr {$along + $length / 2.0}] $p_middle
set din_x [lindex [terminal $n_row 1] 1]
set reach [expr {$gap_y - $n_middle - [lindex [gate_of $n_row 0] 3] / 2.0}]
set din_pad [gate_pad n x $n_middle [gate_of $n_row 0] 1 $reach 0 [expr {$din_x - $along}]]
mcon {*}$din_pad
via1 {*}$din_pad
set line_x(DIN) $din_x
set line_ys(DIN) [list [lindex $din_pad 1]]
mcon $dinb_x $n_middle
via1 $dinb_x $n_middle
set line_x(DINB) $dinb_x
set line_ys(DINB) [list $n_middle]

# write pads to the data lines, vias staggered
foreach net {DINB DIN} rise {0.46 0.0} {
    lassign $write_pad($net) x y
    set y_via [expr {$y + $rise}]
    wire metal1 0.29 [list $x $y $x $y_via $line_x($net) $y_via]
    via1 $line_x($net) $y_via
    lappend line_ys($net) $y_via
}

# ----------------------------------------------------------------------------
# Sense-amplifier pmos: latch pair and reset pair
# ----------------------------------------------------------------------------

set latch_width [lindex [device sense_amp:MPL] 5]
set reset_width [lindex [device sense_amp:MRL] 5]
set well_bottom [expr {$n_middle + $n_width / 2.0 + 0.34}]

set tap_b_y [expr {$first_pad_y + 0.45}]
tap_row n $tap_b_y [expr {$cell_x + 0.3}] [expr {$cell_x + 3.7}]
rect locali [expr {$cell_x + 0.215}] [expr {$tap_b_y - 0.085}] [expr {$cell_x + 3.785}] [expr {$tap_b_y + 0.085}]
foreach index {0 1 2} {
    lassign [lindex $buffer_rows $index] n_row p_row
    contact_strap x [terminal $p_row 1] $tap_b_y
}

# the band's VDD via, below the latch lines
set x [lindex [terminal [lindex [lindex $buffer_rows 2] 1] 1] 1]
set y [expr {$p_middle + 0.5}]
rect locali [expr {min($x, $vdd_line) - 0.085}] [expr {$y - 0.085}] [expr {max($x, $vdd_line) + 0.085}] [expr {$y + 0.085}]
mcon $vdd_line $y
via1 $vdd_line $y
lappend line_ys(VDD) $y

# latch pair, crossed above and below
set cross_low_y [expr {$tap_b_y + 0.42}]
set latch_middle [expr {$cross_low_y + 0.32 + $latch_width / 2.0}]
set latch [centred_chain p x $centre $latch_middle {
    =latb sense_amp:MPL {=VDD 0.2} sense_amp:MPR =lat}]
contact_strap x [terminal $latch 1] $tap_b_y
set latb_x [lindex [terminal $latch 0] 1]
set lat_x  [lindex [terminal $latch 2] 1]
set cross_high_y [expr {$latch_middle + $latch_width / 2.0 + 0.32}]
set mpl_pad [gate_pad p x $latch_middle [gate_of $latch 0] 1 0.0 1 [expr {$latb_x + 0.11 - [lindex [gate_of $latch 0] 1]}]]
set mpr_pad [gate_pad p x $latch_middle [gate_of $latch 1] -1 0.0 1 [expr {$lat_x - 0.11 - [lindex [gate_of $latch 1] 1]}]]
mcon {*}$mpl_pad
mcon {*}$mpr_pad

# A second tap row over the latch pair gives both of its crossings the
# same surroundings, and keeps SE away from them.
set tap_a_y [expr {$cross_high_y + 0.47}]
tap_row n $tap_a_y [expr {$cell_x + 0.3}] [expr {$cell_x + 3.7}]
rect locali [expr {$cell_x + 0.215}] [expr {$tap_a_y - 0.085}] [expr {$cell_x + 3.785}] [expr {$tap_a_y + 0.085}]
edge_spines $tap_b_y $tap_a_y

# Reset pair, VDD down to the tap row. SE contacts are over the strip, on
# a metal1 bar where SE comes down the centre line. Under the strip, SE
# came nearer the latch pair's upper crossing than its lower one and gave
# lat 0.06 fF more of SE than latb.
set reset_bottom [expr {$tap_a_y + 0.145 + 0.27}]
set reset_middle [expr {$reset_bottom + $reset_width / 2.0}]
set reset_top [expr {$reset_bottom + $reset_width}]
set reset [centred_chain p x $centre $reset_middle {
    =latb sense_amp:MRL =VDD sense_amp:MRR =lat}]
contact_strap x [terminal $reset 1] $tap_a_y
set se_pads {}
foreach index {0 1} outer {0 2} {
    set gate [gate_of $reset $index]
    set shift [expr {[lindex [terminal $reset $outer] 1] - [lindex $gate 1]}]
    lappend se_pads [gate_pad p x $reset_middle $gate 1 0.0 1 $shift]
}
lassign [lindex $se_pads 0] x1 se_pad_y
lassign [lindex $se_pads 1] x2
set x1 [expr {$x1 + 0.08}]
set x2 [expr {$x2 - 0.08}]
mcon $x1 $se_pad_y
mcon $x2 $se_pad_y
rect metal1 $x1 [expr {$se_pad_y - 0.145}] $x2 [expr {$se_pad_y + 0.145}]
via1 $centre $se_pad_y
set line_ys(SE) [list $se_pad_y]

set well_top [expr {$reset_top + 0.18}]
set above_se [expr {$se_pad_y + 0.085 + 0.235 + 0.145}]
rect nwell 0.0 $well_bottom $column_width $well_top

# ----------------------------------------------------------------------------
# Sense-amplifier nmos: input and latch units in one common-centroid stack
# ----------------------------------------------------------------------------
#
# Each group of two units a side is ABBA along the stack, latch unit and
# input unit in series: latb MNL xl MINL tail MINR xr MNR lat, then the
# same strip turned over, lat MNR xr MINR tail MINL xl MNL latb. The strips
# are apart at lat, so that lat and latb both end strips and have drains of
# one shape. Input gates take BL on the left and BLB on the right, and each
# latch gate is contacted on the side of its net's line. The diffusion nets
# run on metal1 lines over the stack, mirrored about the centre line and
# all of one length. Every 0.1 fF between lat and latb, or xl and xr, is
# about 3 to 4 mV of offset in this amplifier, so each pair is kept in
# like surroundings.

set inputs {}
set latches {}
foreach key [lsort -dictionary [array names devices sense_amp,MINL*]] {
    lappend inputs [string range $key [string length "sense_amp,MINL"] end]
}
foreach key [lsort -dictionary [array names devices sense_amp,MNL*]] {
    lappend latches [string range $key [string length "sense_amp,MNL"] end]
}
if {[llength $inputs] % 2 != 0 || $inputs ne $latches} {
    error "sense_amp: input units {$inputs} and latch units {$latches} do not pair in groups of two"
}
# Drains that two units share are 0.45 um long rather than the least
# 0.28, because the schematic gives every unit a drain of its own 0.29 um
# long, and the schematic columns must carry the drawn x and tail loads
# within 10%.
set shared {0 0.45}
set strips {}
foreach {a b} $inputs {
    lappend strips [list =latb sense_amp:MNL$a [list =xl {*}$shared] sense_amp:MINL$a \
        [list =tail {*}$shared] sense_amp:MINR$a [list =xr {*}$shared] sense_amp:MNR$a =lat]
    lappend strips [list =lat sense_amp:MNR$b [list =xr {*}$shared] sense_amp:MINR$b \
        [list =tail {*}$shared] sense_amp:MINL$b [list =xl {*}$shared] sense_amp:MNL$b =latb]
}

set unit_length [lindex [device sense_amp:MNL[lindex $inputs 0]] 6]
set dummy_length 0.15
set stack_width [lindex [device sense_amp:MNL[lindex $inputs 0]] 5]

# Each strip lies between two tap rows, with a dummy gate at each end tied
# to the tap row beside it, so that the drains at the strip ends, lat's as
# well as latb's, all see the same surroundings. The dummies' contacts lie
# beyond the ends of the tap rows, so the rows can sit close.
set tap_y [expr {max($well_top + 0.13 + 0.145, $above_se)}]
set tap_c_y $tap_y
set stack_terms {}
set stack_gates {}
set stack_taps [list $tap_y]
set stack_tap [expr {$stack_width / 2.0}]
set dummy_pitch [expr {0.145 + 0.055 + $dummy_length / 2.0}]
foreach items $strips {
    set low_dummy [expr {$tap_y + $dummy_pitch}]
    set strip [chain n y [expr {$low_dummy + $dummy_length / 2.0 + 0.075}] $centre $items]
    lappend stack_terms {*}[lindex $strip 0]
    lappend stack_gates {*}[lindex $strip 1]
    set high_dummy [expr {[lindex $strip 2] + 0.075 + $dummy_length / 2.0}]
    foreach y [list $low_dummy $high_dummy] tap [list $tap_y [expr {$high_dummy + $dummy_pitch}]] {
        set gate [list VSS $y $dummy_length $stack_width]
        rect poly [expr {$centre - $stack_width / 2.0 - 0.13}] [expr {$y - $dummy_length / 2.0}] \
            [expr {$centre + $stack_width / 2.0 + 0.13}] [expr {$y + $dummy_length / 2.0}]
        foreach side {-1 1} {
            lassign [gate_pad n y $centre $gate $side 0.32 1] x y_pad
            wire locali 0.17 [list $x $y_pad $x $tap]
        }
    }
    set tap_y [expr {$high_dummy + $dummy_pitch}]
    lappend stack_taps $tap_y
}
set tap_d_y $tap_y
foreach y $stack_taps {
    tap_row p $y [expr {$centre - $stack_tap}] [expr {$centre + $stack_tap}]
    rect locali [expr {$cell_x + 0.215}] [expr {$y - 0.085}] [expr {$cell_x + 3.785}] [expr {$y + 0.085}]
}

# The latch units' gate pads reach the column edges, so each tap row of the
# stack has its own VSS via in place of edge spines, and a bare VDD via
# across the centre line keeps lat and latb in like surroundings.
foreach y $stack_taps {
    tap_vias VSS $y
    via1 $vdd_line $y
}

# metal1 lines over the stack
set stack_lines {latb -0.78 xl -0.33 tail 0.0 xr 0.33 lat 0.78}
foreach {net offset} $stack_lines {
    set stack_x($net) [expr {$centre + $offset}]
}
set span(latb) {}
set span(xl) {}
set span(tail) {}
foreach term $stack_terms {
    lassign $term net along
    line_mcon $stack_x($net) $along
    lappend span($net) $along
}
set x_low  [tcl::mathfunc::min {*}$span(xl)]
set x_high [tcl::mathfunc::max {*}$span(xl)]
foreach net {xl xr} {
    wire metal1 0.14 [list $stack_x($net) $x_low $stack_x($net) $x_high]
}

# gates: inputs to the bit lines, latch gates to their lines
foreach gate $stack_gates {
    lassign $gate net
    switch -- $net {
        BL   { set side -1; set line $bl_x }
        BLB  { set side 1;  set line $blb_x }
        lat  { set side 1;  set line $stack_x(lat) }
        latb { set side -1; set line $stack_x(latb) }
    }
    set reach [expr {($stack_width - [lindex $gate 3]) / 2.0 + 0.275}]
    lassign [gate_pad n y $centre $gate $side $reach 1] x y
    mcon $x $y
    if {$net eq "BL" || $net eq "BLB"} {
        wire metal1 0.29 [list $x $y $line $y]
        via1 $line $y
    } else {
        wire metal1 0.14 [list $x $y $line $y]
    }
}

# latch lines down to the pmos and the buffers, both of one length
set latch_top [tcl::mathfunc::max {*}$span(latb)]
foreach net {latb lat} {
    wire metal1 0.14 [list $stack_x($net) [lindex $first_pad($net) 1] $stack_x($net) $latch_top]
    lassign $first_pad($net) x y
    wire metal1 0.14 [list $x $y $stack_x($net) $y]
}
foreach row [list $latch $reset] middle [list $latch_middle $reset_middle] {
    foreach index {0 2} net {latb lat} {
        set x [lindex [terminal $row $index] 1]
        mcon $x $middle
        wire metal1 0.29 [list $x $middle $stack_x($net) $middle]
    }
}
foreach pad [list $mpl_pad $mpr_pad] net {lat latb} {
    lassign $pad x y
    set end [expr {$stack_x($net) + ($stack_x($net) > $x ? 0.07 : -0.07)}]
    rect metal1 $x [expr {$y - 0.07}] $end [expr {$y + 0.07}]
}

# ----------------------------------------------------------------------------
# Tail device and the SE line
# ----------------------------------------------------------------------------
#
# SE contacts on both ends of the tail gate keep its coupling to BL and BLB
# alike.

set tail_start [expr {$tap_d_y + 0.145 + 0.3}]
set tail [chain n y $tail_start $centre {=VSS sense_amp:MTAIL =tail}]
set tail_end [lindex $tail 2]
lassign [terminal $tail 0] - y x1 x2
rect locali [expr {$x1 - 0.08}] $tap_d_y [expr {$x2 + 0.08}] $y
lassign [terminal $tail 1] - tail_row_y
mcon $centre $tail_row_y
set tail_low [tcl::mathfunc::min {*}$span(tail)]
wire metal1 0.14 [list $centre $tail_low $centre $tail_row_y]

set se_y [expr {$tail_end + 0.33}]
foreach side {-1 1} {
    lassign [gate_pad n y $centre [gate_of $tail 0] $side 0.0 1] x y
    mcon $x $y
    wire metal1 0.29 [list $x $y $x $se_y]
}
rect metal1 0.0 [expr {$se_y - 0.115}] $column_width [expr {$se_y + 0.115}]
port SE metal1 0.15 $se_y
via1 $centre $se_y
lappend line_ys(SE) $se_y
set line_x(SE) $centre

# ----------------------------------------------------------------------------
# Precharge
# ----------------------------------------------------------------------------
#
# VDD, BL, BLB, VDD on one strip, with the three PCB gates joined by a
# poly bar below it. The strip is a mirror image about the centre line,
# so PCB couples alike to BL and BLB.

set pcb_y [expr {$se_y + 0.445}]
set pre_width [lindex [device precharge:MPBL] 5]
set pre_middle [expr {$pcb_y + 0.32 + $pre_width / 2.0}]
set pre [centred_chain p x $centre $pre_middle {
    =VDD precharge:MPBL =BL precharge:MPEQ =BLB precharge:MPBLB =VDD}]
set pre_bottom [expr {$pre_middle - $pre_width / 2.0}]
set pre_top    [expr {$pre_middle + $pre_width / 2.0}]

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
rect poly [expr {$centre - 0.165}] [expr {$pcb_y - 0.135}] [expr {$centre + 0.165}] $bar_top
square polycont $centre $pcb_y 0.085
rect locali [expr {$centre - 0.165}] [expr {$pcb_y - 0.085}] [expr {$centre + 0.165}] [expr {$pcb_y + 0.085}]
mcon $centre $pcb_y
rect metal1 0.0 [expr {$pcb_y - 0.115}] $column_width [expr {$pcb_y + 0.115}]
port PCB metal1 0.15 $pcb_y

# bit lines over the top of the strip
set pre_bit_y [expr {$pre_top + 0.2}]
foreach index {1 2} x [list $bl_x $blb_x] {
    set term [terminal $pre $index]
    contact_strap x $term $pre_bit_y
    mcon [lindex $term 1] $pre_bit_y
    wire metal1 0.32 [list [lindex $term 1] $pre_bit_y $x $pre_bit_y]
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
via1 $vdd_line $pre_tap_y
lappend line_ys(VDD) $pre_tap_y
set pre_well_top [expr {$pre_tap_y + 0.2 + 0.18}]
rect nwell 0.0 [expr {$pcb_y - 0.3}] $column_width $pre_well_top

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

# The array's supply lines meet the periphery's under the array. Both
# periphery lines span the same height, so that BL and BLB, which run
# beside them, carry the same load.
set joint_y [expr {$array_y - 0.55}]
foreach net {VSS VDD} {
    lappend rail_y($net) $joint_y
    lappend line_ys($net) $joint_y $bottom_tap_y
}
rect metal2 [expr {$vss_line - 0.07}] [expr {$joint_y - 0.2}] [expr {$vss_x + 0.15}] [expr {$joint_y + 0.2}]
rect metal2 [expr {$vdd_x - 0.15}] [expr {$joint_y - 0.2}] [expr {$vdd_line + 0.07}] [expr {$joint_y + 0.2}]
foreach net {VSS VDD} x [list $vss_x $vdd_x] {
    set ys $rail_y($net)
    rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
set line_x(VSS) $vss_line
set line_x(VDD) $vdd_line

# Periphery lines run between their lowest and highest via, and output and
# data lines on down to the lower edge.
set port_y 0.1
foreach net {VSS VDD SAQB SAQ DIN DINB SE} {
    set ys $line_ys($net)
    set low [tcl::mathfunc::min {*}$ys]
    if {$net in {SAQB SAQ DIN}} { set low $port_y }
    wire metal2 0.14 [list $line_x($net) $low $line_x($net) [tcl::mathfunc::max {*}$ys]]
}
foreach x [list $bl_x $blb_x] {
    rect metal2 [expr {$x - 0.15}] [expr {$bit_bottom - 0.2}] [expr {$x + 0.15}] $array_top
}

foreach net {SAQB SAQ DIN} {
    port $net metal2 $line_x($net) $port_y
}
port VSS metal2 $vss_line [expr {$bottom_tap_y + 0.4}]
port VDD metal2 $vdd_line [expr {$bottom_tap_y + 0.4}]
port BL metal2 $bl_x [expr {$bit_bottom + 0.4}]
port BLB metal2 $blb_x [expr {$bit_bottom + 0.4}]

# every device of the four cells is placed exactly once
foreach key [array names devices] {
    if {![info exists placed($key)]} { error "$key is not placed" }
}
foreach key [array names placed] {
    if {![info exists devices($key)]} { error "$key is placed but not in the netlists" }
    if {$placed($key) != 1.0} { error "$key is placed $placed($key) times" }
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

select top cell
lassign [box size] width height
box values 0 0 0 0
save sram_column
gds write sram_column
puts "sram_column: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
