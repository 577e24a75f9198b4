# ----------------------------------------------------------------------------
# sram_column.tcl: Magic layout of the drawn SRAM column
# ----------------------------------------------------------------------------
#
# Run from the project root (make layout). The periphery takes its device
# sizes from build/cells/CELL.spice, so it follows the netlisted schematics.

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

# ----------------------------------------------------------------------------
# Bit cell, 4.0 x 3.72 um, rails and taps drawn by the array
# ----------------------------------------------------------------------------

set cell_width  4.0
set cell_height 3.72

load sram_column_bitcell
units microns

# nwell and diffusion
rect nwell 0.12 2.30 3.88 3.72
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
# Netlist look-up of the periphery devices
# ----------------------------------------------------------------------------

# devices(CELL,NAME) holds {drain gate source model W L}
proc read_cell {cell} {
    global cell_dir devices
    set handle [open $cell_dir/$cell.spice]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(m\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)(.*)$} \
                $line -> name drain gate source model params]} {
            continue
        }
        if {![regexp -nocase {\sW=([0-9.]+)} $params -> width] ||
            ![regexp -nocase {\sL=([0-9.]+)} $params -> length]} {
            error "no W or L for $name in $cell.spice"
        }
        set devices($cell,[string toupper $name]) [list $drain $gate $source $model $width $length]
    }
}

foreach cell {precharge write_driver sense_amp} {
    read_cell $cell
}

# Device CELL:NAME, dummy:CELL:NAME for a shorted dummy of that device's
# size, or CELL:NAME/2 for one of two fingers.
proc device {token} {
    global devices
    if {[string match */2 $token]} {
        lassign [device [string range $token 0 end-2]] drain gate source model width length
        return [list $drain $gate $source $model [expr {$width / 2.0}] $length]
    }
    set parts [split $token :]
    if {[lindex $parts 0] eq "dummy"} {
        set key [lindex $parts 1],[lindex $parts 2]
        if {![info exists devices($key)]} { error "no device $token" }
        lassign $devices($key) drain gate source model width length
        return [list VSS VSS VSS $model $width $length]
    }
    set key [lindex $parts 0],[lindex $parts 1]
    if {![info exists devices($key)]} { error "no device $token" }
    return $devices($key)
}

# ----------------------------------------------------------------------------
# Periphery rows
# ----------------------------------------------------------------------------
#
# A row is a line of diffusion strips with its routing channel below. Every
# contact and gate of the row drops to one metal1 track of its net in that
# channel (li for contacts, poly for gates). Nets that reach several
# channels, and the ports, run vertically on metal2 at their own x. The
# sense-amplifier rows are mirror images about the column's centre line,
# with left and right nets exchanged, so that both sides see the same wiring.

set contact_to_gate 0.285
set strip_gap       0.40
set track_pitch     0.46
set first_track     0.50
set centre          [expr {$cell_width / 2.0}]

# left and right nets of the sense amplifier
array set partner {
    BL BLB  inl inr  xl xr  latb lat  midb mid  SAQB SAQ
    BLB BL  inr inl  xr xl  lat latb  mid midb  SAQ SAQB
}

# x of the metal2 lines. The array fixes BL, BLB and the supplies, SE runs
# on the centre line, and the sense-amplifier pairs sit mirrored about it.
# A pair whose nets reach both halves of a row has a line on each side for
# each net (offsets a and b), joined by a track across the latch row or by
# a strap.
array set bus_x {BL 0.4 VSS 1.2 SE 2.0 VDD 2.8 BLB 3.6}
set offset 2.2
foreach {net sides} {inl 2 xl 2 latb 2 midb 1 SAQB 1} {
    set pair_a($net) $offset
    set offset [expr {$offset + 0.6}]
    if {$sides == 2} {
        set pair_b($net) $offset
        set offset [expr {$offset + 0.6}]
    }
}
set next_bus_x [expr {$centre + $offset + 0.6}]

proc bus_for {net} {
    global bus_x next_bus_x
    if {![info exists bus_x($net)]} {
        set bus_x($net) $next_bus_x
        set next_bus_x [expr {$next_bus_x + 0.6}]
    }
    return $bus_x($net)
}

# x of the metal2 line that a net uses on one side of the centre line
proc side_bus {net side} {
    global pair_a pair_b partner centre
    if {[info exists pair_a($net)]} {
        if {$side eq "left"} { return [expr {$centre - $pair_a($net)}] }
        if {![info exists pair_b($net)]} { error "$net has no line on the right" }
        return [expr {$centre + $pair_b($net)}]
    }
    if {[info exists partner($net)] && [info exists pair_a($partner($net))]} {
        set other $partner($net)
        if {$side eq "right"} { return [expr {$centre + $pair_a($other)}] }
        if {![info exists pair_b($other)]} { error "$net has no line on the left" }
        return [expr {$centre - $pair_b($other)}]
    }
    return [bus_for $net]
}

# vias onto the metal2 lines: bus_vias(x) is a list of {net y}
proc via_to_bus {net x y} {
    global bus_vias
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
    lappend bus_vias($x) [list $net $y]
}

# Diffusion strips of a list of devices, left to right: each strip is
# {width {contact net x} {gate net x length} ...}, x from the first contact.
# Neighbours share a contact where they have a net and a width in common.
# A token ending in /2 is one of two parallel fingers of half the width.
proc plan_strips {tokens} {
    global contact_to_gate strip_gap
    set strips {}
    set strip {}
    set x 0.0
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        lassign [device [lindex $tokens $i]] drain gate source model width length
        set last_net ""
        if {[llength $strip] > 0} {
            set last_net [lindex [lindex $strip end] 1]
        }
        if {[llength $strip] > 0 && [lindex $strip 0] == $width && \
                ($last_net eq $drain || $last_net eq $source)} {
            set far [expr {$last_net eq $drain ? $source : $drain}]
        } else {
            if {[llength $strip] > 0} {
                lappend strips $strip
                set x [expr {$x + 0.155 + $strip_gap + 0.155}]
            }
            # the terminal shared with the next device goes on the right
            set near $source
            set far $drain
            if {$i + 1 < $count} {
                lassign [device [lindex $tokens [expr {$i + 1}]]] next_drain - next_source
                if {$drain ne $next_drain && $drain ne $next_source && \
                        ($source eq $next_drain || $source eq $next_source)} {
                    set near $drain
                    set far $source
                }
            }
            set strip [list $width [list contact $near $x]]
        }
        set gate_x [expr {$x + $contact_to_gate + $length / 2.0}]
        set x [expr {$gate_x + $length / 2.0 + $contact_to_gate}]
        lappend strip [list gate $gate $gate_x $length] [list contact $far $x]
    }
    if {[llength $strip] > 0} {
        lappend strips $strip
    }
    return $strips
}

proc strips_span {strips} {
    if {[llength $strips] == 0} { return 0.0 }
    return [expr {[lindex [lindex [lindex $strips end] end] 2] + 0.31}]
}

# Shift strips by dx, or mirror them about axis after the shift.
proc move_strips {strips dx {axis ""}} {
    set moved {}
    foreach strip $strips {
        set items [list [lindex $strip 0]]
        foreach item [lrange $strip 1 end] {
            set x [expr {[lindex $item 2] + $dx}]
            if {$axis ne ""} { set x [expr {2.0 * $axis - $x}] }
            lappend items [lreplace $item 2 2 $x]
        }
        lappend moved $items
    }
    return $moved
}

# Draw one row, kind n or p, diffusion bottom at y0: outer-to-inner tokens
# of the left half, tokens centred on the axis, outer-to-inner tokens of the
# right half (drawn mirrored). Returns {pins top left right}, pins being
# {net x contact top} or {net x gate length}.
proc draw_row {kind left_tokens centre_tokens right_tokens y0} {
    global centre strip_gap
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set diffc [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set tap [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
    set tapc [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set tap_net [expr {$kind eq "n" ? "VSS" : "VDD"}]

    # place the three groups
    set middle [plan_strips $centre_tokens]
    set half [expr {[strips_span $middle] / 2.0}]
    set strips [move_strips $middle [expr {$centre - $half + 0.155}]]
    set inner [expr {$centre - $half - ([llength $middle] > 0 ? $strip_gap : $strip_gap / 2.0)}]
    set plan [plan_strips $left_tokens]
    set dx [expr {$inner - [strips_span $plan] + 0.155}]
    lappend strips {*}[move_strips $plan $dx]
    set plan [plan_strips $right_tokens]
    set dx [expr {$inner - [strips_span $plan] + 0.155}]
    lappend strips {*}[move_strips $plan $dx $centre]

    # diffusion, contacts and gates
    set pins {}
    set top $y0
    set low ""
    set high ""
    foreach strip $strips {
        set width [lindex $strip 0]
        set xs {}
        foreach item [lrange $strip 1 end] {
            lappend xs [lindex $item 2]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.155}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.155}]
        if {$low eq "" || $x1 < $low} { set low $x1 }
        if {$high eq "" || $x2 > $high} { set high $x2 }
        rect $diff $x1 $y0 $x2 [expr {$y0 + $width}]
        set top [expr {max($top, $y0 + $width)}]
        foreach item [lrange $strip 1 end] {
            lassign $item what net x length
            if {$what eq "contact"} {
                rect $diffc [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $width - 0.06}]
                lappend pins [list $net $x contact [expr {$y0 + $width + 0.02}]]
            } else {
                rect poly [expr {$x - $length / 2.0}] $y0 [expr {$x + $length / 2.0}] [expr {$y0 + $width + 0.13}]
                lappend pins [list $net $x gate $length]
            }
        }
    }

    # a tap at each end
    foreach x [list [expr {$low - $strip_gap - 0.155}] [expr {$high + $strip_gap + 0.155}]] {
        rect $tap [expr {$x - 0.155}] $y0 [expr {$x + 0.155}] [expr {$y0 + 0.42}]
        rect $tapc [expr {$x - 0.085}] [expr {$y0 + 0.125}] [expr {$x + 0.085}] [expr {$y0 + 0.295}]
        lappend pins [list $tap_net $x contact [expr {$y0 + 0.44}]]
    }
    set low [expr {$low - $strip_gap - 0.31}]
    set high [expr {$high + $strip_gap + 0.31}]
    set top [expr {max($top, $y0 + 0.42)}]
    if {$kind eq "p"} {
        rect nwell [expr {$low - 0.18}] [expr {$y0 - 0.18}] [expr {$high + 0.18}] [expr {$top + 0.18}]
        set top [expr {$top + 0.18}]
    } else {
        set top [expr {$top + 0.13}]
    }
    return [list $pins $top $low $high]
}

# Stubs from a row's pins of one net down to its track at y
proc drop_pins {pins net y y0 side} {
    global centre
    set xs {}
    foreach pin $pins {
        lassign $pin pin_net x what value
        if {$pin_net ne $net} { continue }
        if {$side eq "left" && $x > $centre} { continue }
        if {$side eq "right" && $x < $centre} { continue }
        lappend xs $x
        if {$what eq "contact"} {
            rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $value
        } else {
            set half [expr {$value / 2.0}]
            set pad [expr {max($half, 0.165)}]
            rect poly [expr {$x - $half}] [expr {$y - 0.135}] [expr {$x + $half}] $y0
            rect poly [expr {$x - $pad}] [expr {$y - 0.135}] [expr {$x + $pad}] [expr {$y + 0.135}]
            square polycont $x $y 0.085
            rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
        }
        square viali $x $y 0.085
    }
    return $xs
}

proc track {left right y} {
    if {$right - $left < 0.40} { set right [expr {$left + 0.40}] }
    rect metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
}

# Route a row's channel, one metal1 track a slot from the top. A slot names
# a net. In a plain row it is one track of that net, joined to the net's
# metal2 line if it has one. In a mirrored row a slot is shared: the net's
# pins left of the centre line and its partner's pins right of it, each
# half joined to the line on its own side, so that the halves are mirror
# images. Nets with no partner (supplies, SE, tail) take the whole slot.
# The latch units are a palindrome rather than a mirror image, so in a full
# row each net takes its own track across the row, joined to its lines on
# both sides. "shield" is a track of the row's supply, and supply tracks run
# the full row. straps lists pairs whose two lines per net are joined below
# the slots.
proc route_channel {mode kind pins y0 low high order bus_nets straps} {
    global track_pitch first_track centre partner pair_a pair_b
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set slots {}
    foreach net $order {
        lappend slots [expr {$net eq "shield" ? $supply : $net}]
    }
    foreach pin $pins {
        set net [lindex $pin 0]
        set listed [expr {[lsearch -exact $slots $net] >= 0}]
        if {!$listed && $mode eq "mirror" && [info exists partner($net)]} {
            set listed [expr {[lsearch -exact $slots $partner($net)] >= 0}]
        }
        if {!$listed} { error "net $net of a row has no slot" }
    }

    set done {}
    set index 0
    foreach net $slots {
        set y [expr {$y0 - $first_track - $track_pitch * $index}]
        incr index
        if {$mode eq "full" && [info exists partner($net)]} {
            set xs [drop_pins $pins $net $y $y0 both]
            foreach side {left right} {
                set bx [side_bus $net $side]
                via_to_bus $net $bx $y
                lappend xs [expr {$bx - 0.015}] [expr {$bx + 0.015}]
            }
            track [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] $y
            continue
        }
        if {$mode ne "mirror" || ![info exists partner($net)]} {
            set xs {}
            if {[lsearch -exact $done $net] < 0} {
                set xs [drop_pins $pins $net $y $y0 both]
                lappend done $net
            }
            if {$net eq $supply} {
                lappend xs $low $high
            }
            if {[lsearch -exact $bus_nets $net] >= 0} {
                set bx [bus_for $net]
                via_to_bus $net $bx $y
                lappend xs [expr {$bx - 0.015}] [expr {$bx + 0.015}]
            }
            if {[llength $xs] == 0} { continue }
            track [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] $y
            continue
        }
        foreach side {left right} name [list $net $partner($net)] {
            set xs [drop_pins $pins $name $y $y0 $side]
            if {[llength $xs] == 0} { continue }
            set bx [side_bus $name $side]
            via_to_bus $name $bx $y
            lappend xs [expr {$bx - 0.015}] [expr {$bx + 0.015}]
            track [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] $y
        }
    }

    # straps between the two lines of each net of a pair, shielded
    foreach net $straps {
        foreach name [list $net $partner($net)] {
            set y [expr {$y0 - $first_track - $track_pitch * $index}]
            incr index
            set left [side_bus $name left]
            set right [side_bus $name right]
            via_to_bus $name $left $y
            via_to_bus $name $right $y
            track [expr {$left - 0.16}] [expr {$right + 0.16}] $y
        }
        set y [expr {$y0 - $first_track - $track_pitch * $index}]
        incr index
        set bx [bus_for $supply]
        via_to_bus $supply $bx $y
        track $low $high $y
    }
    return $index
}

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

load sram_column
units microns

set ports {BL BLB PCB WEN DIN SE SAQ SAQB VDD VSS}

# Rows from the bottom: {mode kind left centre right slots straps}. In a
# mirrored row the right tokens are drawn as the mirror image of their list.
# The sense amplifier's input units are ABBA BAAB and the latch units ABBA,
# each row with a dummy at both ends, and the tail device is split into two
# fingers on the centre line.
# PCB takes the precharge row's first track, so that the stubs of BL and BLB
# cross it alike and neither line runs beside it. Beside BLB it coupled
# twice as much to BLB as to BL and left the pair 5 mV apart at ss.
set rows {
    {plain n {} {write_driver:MNWL write_driver:MNDL write_driver:MNDR write_driver:MNWR
        write_driver:MNI} {}
        {VSS BL BLB WEN DIN DINB nl nr} {}}
    {plain p {} {precharge:MPBL precharge:MPBLB precharge:MPEQ write_driver:MPI} {}
        {PCB VDD BL BLB DIN DINB} {}}
    {mirror n {sense_amp:MNBL2 sense_amp:MNBL1} {} {sense_amp:MNBR2 sense_amp:MNBR1}
        {VSS midb shield latb shield SAQB} {}}
    {mirror n {dummy:sense_amp:MINL0 sense_amp:MINL0 sense_amp:MINR0 sense_amp:MINR1
        sense_amp:MINL1}
        {sense_amp:MTAIL/2 sense_amp:MTAIL/2}
        {dummy:sense_amp:MINR3 sense_amp:MINR3 sense_amp:MINL3 sense_amp:MINL2
        sense_amp:MINR2}
        {VSS xl xr shield inl inr shield tail SE shield} {inl}}
    {full n {dummy:sense_amp:MNL0 sense_amp:MNL0 sense_amp:MNR0} {}
        {dummy:sense_amp:MNL1 sense_amp:MNL1 sense_amp:MNR1}
        {VSS latb lat shield xl xr} {}}
    {mirror p {sense_amp:MPBL2 sense_amp:MPBL1 sense_amp:MISOL sense_amp:MRXL
        sense_amp:MRL}
        {sense_amp:MPL sense_amp:MPR}
        {sense_amp:MPBR2 sense_amp:MPBR1 sense_amp:MISOR sense_amp:MRXR sense_amp:MRR}
        {VDD latb lat shield xl shield inl shield BL SE shield midb shield SAQB} {}}
}

# every device of the three cells is placed exactly once
foreach key [array names devices] {
    set placed($key) 0.0
}
foreach row $rows {
    foreach token [concat {*}[lrange $row 2 4]] {
        if {[string match dummy:* $token]} { continue }
        set share 1.0
        if {[string match */2 $token]} {
            set share 0.5
            set token [string range $token 0 end-2]
        }
        set key [join [split $token :] ,]
        if {![info exists placed($key)]} { error "$token is not in the netlists" }
        set placed($key) [expr {$placed($key) + $share}]
    }
}
foreach key [array names placed] {
    if {$placed($key) != 1.0} { error "$key is placed $placed($key) times" }
}

# nets that need a metal2 line: ports and nets of more than one row
set bus_nets $ports
foreach row $rows {
    set nets {}
    foreach token [concat {*}[lrange $row 2 4]] {
        lassign [device $token] drain gate source
        foreach net [list $drain $gate $source] {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    foreach net $nets {
        if {[info exists seen($net)] && [lsearch -exact $bus_nets $net] < 0} {
            lappend bus_nets $net
        }
        set seen($net) 1
    }
}

# rows and channels
set top 0.0
set low 0.0
set high $cell_width
foreach row $rows {
    lassign $row mode kind left middle right order straps
    set count [expr {[llength $order] + 3 * [llength $straps]}]
    set channel [expr {$first_track + $track_pitch * ($count - 1) + 0.135}]
    set y0 [expr {$top + 0.45 + $channel}]
    lassign [draw_row $kind $left $middle $right $y0] pins top row_low row_high
    set low [expr {min($low, $row_low)}]
    set high [expr {max($high, $row_high)}]
    route_channel $mode $kind $pins $y0 $row_low $row_high $order $bus_nets $straps
}

# ----------------------------------------------------------------------------
# Array: 16 cells mirrored in pairs, rails and taps on the cell edges
# ----------------------------------------------------------------------------

set array_y [expr {$top + 1.0}]
for {set k 0} {$k < 16} {incr k} {
    set y [expr {$array_y + $k * $cell_height}]
    if {$k % 2 == 0} {
        getcell sram_column_bitcell child 0 0 parent 0 $y
        set word_y [expr {$y + 0.70}]
    } else {
        getcell sram_column_bitcell v child 0 0 parent 0 [expr {$y + $cell_height}]
        set word_y [expr {$y + $cell_height - 0.70}]
    }
    rect metal1 0.0 [expr {$word_y - 0.115}] 0.30 [expr {$word_y + 0.115}]
    port WL$k metal1 0.15 $word_y
}

for {set b 0} {$b <= 16} {incr b} {
    set y [expr {$array_y + $b * $cell_height}]
    if {$b % 2 == 0} {
        set tap psubdiff; set tapc psubdiffcont; set net VSS
    } else {
        set tap nsubdiff; set tapc nsubdiffcont; set net VDD
    }
    rect $tap 0.3 [expr {$y - 0.2}] 3.7 [expr {$y + 0.2}]
    rect $tapc 0.42 [expr {$y - 0.085}] 3.58 [expr {$y + 0.085}]
    rect locali 0.3 [expr {$y - 0.2}] 3.7 [expr {$y + 0.2}]
    rect viali 0.4 [expr {$y - 0.085}] 3.6 [expr {$y + 0.085}]
    rect metal1 0.0 [expr {$y - 0.2}] $cell_width [expr {$y + 0.2}]
    via_to_bus $net $bus_x($net) $y
}
set array_top [expr {$array_y + 16 * $cell_height}]

# ----------------------------------------------------------------------------
# Metal2 lines and port labels
# ----------------------------------------------------------------------------

# A line runs between its lowest and highest via, as long as its mirror
# image. Bit lines run on into the array and ports down to the lower edge.
set port_y 0.1
foreach x [array names bus_vias] {
    set net [lindex [lindex $bus_vias($x) 0] 0]
    set ys {}
    foreach via $bus_vias($x) {
        if {[lindex $via 0] ne $net} { error "nets $net and [lindex $via 0] share the line at x $x" }
        lappend ys [lindex $via 1]
    }
    set span_low($x) [tcl::mathfunc::min {*}$ys]
    set span_high($x) [tcl::mathfunc::max {*}$ys]
    set line_net($x) $net
}
foreach x [array names line_net] {
    set net $line_net($x)
    set y1 $span_low($x)
    set y2 $span_high($x)
    foreach mirror [array names line_net] {
        if {abs($mirror - (2.0 * $centre - $x)) < 0.001} {
            set y1 [expr {min($y1, $span_low($mirror))}]
            set y2 [expr {max($y2, $span_high($mirror))}]
        }
    }
    if {$net eq "BL" || $net eq "BLB"} { set y2 $array_top }
    if {[lsearch -exact $ports $net] >= 0} { set y1 $port_y }
    rect metal2 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
}
foreach net $ports {
    set lines {}
    foreach x [array names line_net] {
        if {$line_net($x) eq $net} { lappend lines $x }
    }
    if {[llength $lines] != 1} { error "port $net has [llength $lines] metal2 lines" }
    port $net metal2 [lindex $lines 0] $port_y
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

select top cell
box values 0 0 0 0
save sram_column
gds write sram_column
puts "sram_column: [format %.2f [expr {$high - $low}]] x [format %.2f [expr {$array_top - $port_y + 0.3}]] um"
quit -noprompt
