# ---------------------------------------------------------------------------------------
# stack.tcl  drawn input stage from the kit's generators
# ---------------------------------------------------------------------------------------

drc off
units microns
file mkdir build/layout
load stack -silent

# ---------------------------------------------------------------------------------------
# Drawing helpers (microns)
# ---------------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via between two routing metals: both metals 0.3 um square, cut area 0.2 um.
proc via {lower upper cut x y} {
    square $lower $x $y 0.15
    square $upper $x $y 0.15
    square $cut   $x $y 0.10
}

proc via12 {x y} { via m1 m2 via1 $x $y }
proc via23 {x y} { via m2 m3 via2 $x $y }
proc via34 {x y} { via m3 m4 via3 $x $y }
proc via45 {x y} { via m4 m5 via4 $x $y }

# TopVia1: 0.42 um cut in a 0.62 um area, TopMetal1 pad at its minimum width
proc via56 {x y} {
    square m5   $x $y 0.50
    square m6   $x $y 0.82
    square via5 $x $y 0.31
}

proc net_label {net layer x y} {
    square $layer $x $y 0.15
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# ---------------------------------------------------------------------------------------
# Generated devices
# ---------------------------------------------------------------------------------------

set generated [dict create]
set closed    [dict create]

proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sg13g2::$device {*}$args]
        load stack -silent
        units microns
    }
    return [dict get $generated $key]
}

proc place {cell reference x y} {
    box values 0 0 0 0
    getcell $cell child {*}$reference parent [um $x] [um $y]
    return [box values]
}

# ---------------------------------------------------------------------------------------
# Rows and their track channels
# ---------------------------------------------------------------------------------------
# Each row of devices has a channel of Metal3 tracks above it, one track per
# net. Every terminal rises on a Metal2 stub to its net's track. Nets used in
# more than one row, or by the capacitor field, meet on a Metal4 spine to the
# right of the rows.

set track_pitch   0.8
set device_gap    2.0
set row_gap       2.0

set tracks {}

proc row_begin {name base} {
    global row
    set row [dict create name $name base $base cursor 0.0 top $base stubs {}]
}

proc stub {net x y} {
    global row
    dict lappend row stubs [list $net $x $y]
}

proc advance {right top} {
    global row device_gap
    dict set row cursor [expr {$right + $device_gap}]
    if {$top > [dict get $row top]} { dict set row top $top }
}

# Channel of the row, returns the base of the next row up.
proc row_end {} {
    global row tracks track_pitch row_gap
    set order {}
    foreach entry [dict get $row stubs] {
        set net [lindex $entry 0]
        if {[lsearch -exact $order $net] < 0} { lappend order $net }
    }
    set first [expr {[dict get $row top] + 1.5}]
    set name  [dict get $row name]
    set index 0
    foreach net $order {
        set y [expr {$first + $index * $track_pitch}]
        set xs {}
        foreach entry [dict get $row stubs] {
            lassign $entry n x y0
            if {$n ne $net} continue
            rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y + 0.15}]
            via23 $x $y
            lappend xs $x
        }
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 1.0)}]
        rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        lappend tracks [list $net $name $left $right $y]
        incr index
    }
    return [expr {$first + $index * $track_pitch + $row_gap}]
}

# ---------------------------------------------------------------------------------------
# MOS devices
# ---------------------------------------------------------------------------------------
# columns: the nf + 1 diffusion columns' nets, left to right
# gates:   the nf fingers' nets
# Gates are contacted at both ends, which keeps the guard ring's implant clear
# of the gate's ends (pSD.i, pSD.j); they are wired from the top. Diffusion
# and gate contacts carry Via1, so every terminal is already on Metal2.

proc mos {type w l columns gates bulk} {
    global row
    set nf   [llength $gates]
    set cell [generate sg13_hv_${type}mos w $w l $l nf $nf guard 1 topc 1 botc 1 \
                  conn_gates 0 viagate 10 viasrc 100 viadrn 100 doports 0]
    lassign [cellname list property $cell FIXED_BBOX] ring_x1 ring_y1 ring_x2 ring_y2
    # NWell or ThickGateOx edge beyond the guard ring's centre line
    set margin [expr {$type eq "p" ? 0.77 : 0.42}]
    set half_w [expr {$ring_x2 + $margin}]
    set half_h [expr {$ring_y2 + $margin}]
    set x0 [expr {[dict get $row cursor] + $half_w}]
    set y0 [expr {[dict get $row base] + $half_h}]
    place $cell {0 0} $x0 $y0

    set pitch    [expr {$l + 0.38}]
    set diffusion $y0
    for {set j 0} {$j <= $nf} {incr j} {
        stub [lindex $columns $j] [expr {$x0 + ($j - $nf / 2.0) * $pitch}] $diffusion
    }
    set gate_y  [expr {$diffusion + $w / 2.0 + 0.22}]
    set lower_y [expr {$diffusion - $w / 2.0 - 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$x0 + ($k + 0.5 - $nf / 2.0) * $pitch}]
        stub [lindex $gates $k] $x $gate_y
        # lower gate contact: its Via1 pad alone is under Metal2's minimum area
        rect m2 [expr {$x - 0.15}] [expr {$lower_y - 0.3}] [expr {$x + 0.15}] [expr {$lower_y + 0.3}]
    }

    # well or substrate tie from the ring's top left corner
    set corner_x [expr {$x0 + $ring_x1 - 0.1}]
    set corner_y [expr {$y0 + $ring_y2}]
    square m1 $corner_x $corner_y 0.15
    via12 $corner_x $corner_y
    stub $bulk $corner_x $corner_y

    advance [expr {$x0 + $half_w}] [expr {$y0 + $half_h}]
}

# Unit cells: a long current source and its cascode, as in stack_usink and
# stack_usource.
proc unit_sink {out inner} {
    mos n 1 10 [list $inner VSS] {VBN}  VSS
    mos n 1 2  [list $out $inner] {VBNC} VSS
}

proc unit_source {out inner} {
    mos p 2 10 [list $inner VDD] {VBP}  VDD
    mos p 2 2  [list $out $inner] {VBPC} VDD
}

# Pair of input devices, 50 fingers each of 32u/4u, as two rows of 25 finger
# pairs interleaved ABBA around their drains, the second row with A and B
# exchanged. A dummy finger tied to the source ends each row. Fingers of 32u
# keep every point of the PMOS diffusion within 20 um of a well tie (LU.a).
proc input_row {type gate_a gate_b drain_a drain_b source bulk} {
    set columns [list $source $source]
    set gates   [list $source]
    for {set p 0} {$p < 25} {incr p} {
        if {$p % 4 == 0 || $p % 4 == 3} {
            lappend columns $drain_a $source
            lappend gates   $gate_a $gate_a
        } else {
            lappend columns $drain_b $source
            lappend gates   $gate_b $gate_b
        }
    }
    lappend columns $source
    lappend gates   $source
    mos $type 32 4 $columns $gates $bulk
}

# Both rows of a pair's PMOS share one NWell, painted across the channel
# between them.
proc input_pair {type name gate_a gate_b drain_a drain_b source bulk} {
    global base row device_gap
    row_begin ${name}_lower $base
    input_row $type $gate_a $gate_b $drain_a $drain_b $source $bulk
    set lower_top [dict get $row top]
    set base [row_end]
    row_begin ${name}_upper $base
    input_row $type $gate_b $gate_a $drain_b $drain_a $source $bulk
    if {$type eq "p"} {
        rect nwell 0 [expr {$lower_top - 1.0}] [expr {[dict get $row cursor] - $device_gap}] [expr {$base + 1.0}]
    }
    set base [row_end]
}

# ---------------------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------------------
# Snakes have an odd number of segments: the first contact is at the bottom
# left, the last at the top right. The generator leaves a 0.13 um gap in the
# poly below the last contact, so it is closed in the generated cell.
# Magic measures a snake along its centre line, about 0.48 um more per segment
# than the segments' own length, so l is set to give the schematic's length.

proc resistor {type w length segments first last} {
    global row closed
    set excess [expr {$segments > 1 ? 0.477 * $segments + 0.1 : 0.0}]
    set l [expr {round(($length - $excess) / $segments * 100.0) / 100.0}]
    set cell [generate $type w $w l $l nx $segments snake [expr {$segments > 1}] \
                  bar 0 guard 0 doports 0]
    if {$segments > 1 && ![dict exists $closed $cell]} {
        load $cell -silent
        select top cell
        lassign [box values] x1 y1 x2 y2
        rect poly [expr {$x2 - $w}] [expr {$y2 - 0.43}] $x2 [expr {$y2 - 0.30}]
        dict set closed $cell 1
        load stack -silent
    }
    set x1 [expr {[dict get $row cursor] + 1.0}]
    lassign [place $cell {ll} $x1 [dict get $row base]] x1 y1 x2 y2

    # first contact: a Metal2 jog to a stub left of the body
    set contact_y [expr {$y1 + 0.19}]
    rect m2 [expr {$x1 - 0.75}] [expr {$contact_y - 0.15}] [expr {$x1 + $w / 2.0}] [expr {$contact_y + 0.15}]
    stub $first [expr {$x1 - 0.6}] $contact_y
    stub $last  [expr {$x2 - $w / 2.0}] [expr {$y2 - 0.19}]
    advance $x2 $y2
}

# Two equal resistors split in halves and placed ABBA.
proc resistor_pair {type w length segments a_first a_last b_first b_last} {
    set half [expr {$length / 2.0}]
    resistor $type $w $half $segments $a_first ${a_first}_mid
    resistor $type $w $half $segments $b_first ${b_first}_mid
    resistor $type $w $half $segments ${b_first}_mid $b_last
    resistor $type $w $half $segments ${a_first}_mid $a_last
}

# ---------------------------------------------------------------------------------------
# Device rows, pair 3 at the bottom
# ---------------------------------------------------------------------------------------

set base 0.0

# pair 3
row_begin resistors3 $base
# loads, common-mode reference, replica and lag-lead resistors
resistor_pair rppd  2.0  401  3 OUT3P M3 OUT3N M3
resistor_pair rhigh 0.5 3382 17 SP3 R3 R3 SN3
resistor rppd  0.5 5838 57 VE   VSS
resistor rhigh 0.5  169  3 CMO3 Z3
set base [row_end]

row_begin devices3 $base
# pseudo-resistors
mos p 1 4 {GP3a LP3} {LP3} LP3
mos p 1 4 {GP3b LP3} {LP3} LP3
mos p 1 4 {GN3a LN3} {LN3} LN3
mos p 1 4 {GN3b LN3} {LN3} LN3
# fast-settle switches
mos n 1 1 {GN3a LN3} {FS} VSS
mos n 1 1 {GN3b LN3} {FS} VSS
mos n 1 1 {GP3a LP3} {FS} VSS
mos n 1 1 {GP3b LP3} {FS} VSS
# series device 3
mos n 3 2 {SN3 VSS} {SG3} VSS
# replica W
unit_source LN3 uw_d
mos n 8.89 4 {VE LN3 VE} {LN3 LN3} VSS
# CMFB 3
unit_source T3 u3t_d
mos p 5 4 {DA3 T3 DB3 T3 DA3} {R3 M3 M3 R3} T3
mos n 1 10 {DA3 VSS} {DA3} VSS
mos n 1 10 {DB3 VSS} {DB3} VSS
mos n 1 10 {DC3 VSS} {DA3} VSS
mos n 1 10 {CMO3 VSS} {DB3} VSS
mos p 2 10 {DC3 VDD} {DC3} VDD
mos p 2 10 {CMO3 VDD} {DC3} VDD
set base [row_end]

input_pair n nmos3 GN3a GN3b OUT3N OUT3P SN3 VSS
input_pair p pmos3 GP3a GP3b OUT3N OUT3P SP3 SP3

# pair 2
row_begin resistors2 $base
# loads, common-mode reference, replica and lag-lead resistors
resistor_pair rppd  2.0  401  3 OUT2P M2 OUT2N M2
resistor_pair rhigh 0.5 3382 17 SP2 R2 R2 SN2
resistor rppd  0.5 1946 19 UA  UB
resistor rppd  0.5 1946 19 VC  VD
resistor rppd  0.5 6811 67 LP3 VSS
resistor rhigh 0.5  169  3 CMO2 Z2
set base [row_end]

row_begin devices2 $base
# pseudo-resistors
mos p 1 4 {GP2a LP2} {LP2} LP2
mos p 1 4 {GP2b LP2} {LP2} LP2
mos p 1 4 {GN2a LN2} {LN2} LN2
mos p 1 4 {GN2b LN2} {LN2} LN2
# fast-settle switches, a transmission gate on LP2
mos p 1 1 {GN2a LN2} {FSB} LN2
mos p 1 1 {GN2b LN2} {FSB} LN2
mos p 1 1 {GP2a LP2} {FSB} LP2
mos p 1 1 {GP2b LP2} {FSB} LP2
mos n 1 1 {GP2a LP2} {FS} VSS
mos n 1 1 {GP2b LP2} {FS} VSS
# series device 2
mos n 5.5 2 {SN2 SP3 SN2} {SG2 SG2} VSS
# replica U, lower half
mos p 8.89 4 {UB LP2 UB} {LP2 LP2} UB
unit_sink LP2 uu_d
# replica V
unit_source LN2 uv_d
mos n 8.89 4 {VC LN2 VC} {LN2 LN2} VSS
mos p 8.89 4 {VD LP3 VD} {LP3 LP3} VD
# CMFB 2
unit_sink T2 u2t_d
mos n 10 2 {DA2 T2 CMO2 T2 DA2} {M2 R2 R2 M2} VSS
mos p 2 10 {DA2 VDD} {DA2} VDD
mos p 2 10 {CMO2 VDD} {DA2} VDD
set base [row_end]

input_pair n nmos2 GN2a GN2b OUT2N OUT2P SN2 VSS
input_pair p pmos2 GP2a GP2b OUT2N OUT2P SP2 SP2

# pair 1
row_begin resistors1 $base
# loads, common-mode reference, replica and lag-lead resistors
resistor_pair rppd  2.0  401  3 OUT1P M1 OUT1N M1
resistor_pair rhigh 0.5 3382 17 ITOP R1 R1 SN1
resistor rppd  0.5 8757 87 VDD TP
resistor rppd  0.5 2919 29 VDD LN1
resistor rhigh 0.5  169  3 CMO1 Z1
set base [row_end]

row_begin devices1 $base
# pseudo-resistors
mos p 1 4 {GP1a LP1} {LP1} LP1
mos p 1 4 {GP1b LP1} {LP1} LP1
mos p 1 4 {GN1a LN1} {LN1} LN1
mos p 1 4 {GN1b LN1} {LN1} LN1
# fast-settle switches
mos p 1 1 {GN1a LN1} {FSB} LN1
mos p 1 1 {GN1b LN1} {FSB} LN1
mos p 1 1 {GP1a LP1} {FSB} LP1
mos p 1 1 {GP1b LP1} {FSB} LP1
# series device 1
mos p 9 2 {SP2 SN1 SP2 SN1 SP2} {SG1 SG1 SG1 SG1} SN1
# replica T
mos p 8.89 4 {TP LP1 TP} {LP1 LP1} TP
unit_sink LP1 ut_d
# replica U, upper half
mos n 8.89 4 {UA LN1 UA} {LN1 LN1} VSS
# CMFB 1
unit_sink T1 u1t_d
mos n 10 2 {DA1 T1 DB1 T1 DA1} {M1 R1 R1 M1} VSS
mos p 2 10 {DA1 VDD} {DA1} VDD
mos p 2 10 {DB1 VDD} {DB1} VDD
mos p 2 10 {DC1 VDD} {DA1} VDD
mos p 2 10 {CMO1 VDD} {DB1} VDD
mos n 1 10 {DC1 VSS} {DC1} VSS
mos n 1 10 {CMO1 VSS} {DC1} VSS
set base [row_end]

input_pair n nmos1 GN1a GN1b OUT1N OUT1P SN1 VSS
input_pair p pmos1 GP1a GP1b OUT1N OUT1P ITOP ITOP

set rows_right 0.0
foreach track $tracks {
    set rows_right [expr {max($rows_right, [lindex $track 3])}]
}

# ---------------------------------------------------------------------------------------
# Capacitor field
# ---------------------------------------------------------------------------------------
# 47 columns of 30 x 30 um units on the generator's 31.8 um pitch: a ring
# column each side, 40 input-capacitor columns, 5 columns for the output and
# lag-lead capacitors. Three bands of ten rows (pair 1 at the top) between a
# ring row above and below. Pair 1's band is wired into the channel below it,
# pairs 2 and 3 into the channel above theirs. Plates are joined here, not by
# the generator, so that no strap end overhangs a neighbour.

set pitch         31.8
set columns       47
set strap_top     0.82
set strap_bottom  0.50
set bus_pitch     2.2
set bus_margin    2.5

set band_nets {
    {GP1a GP1b GN1a GN1b OUT1P OUT1N Z1}
    {GP2a GP2b GN2a GN2b OUT2P OUT2N Z2}
    {GP3a GP3b GN3a GN3b OUT3P OUT3N Z3}
}

# gate of each input column: CP?a, CP?b, CN?a, CN?b in ABBA groups
set input_pattern {0 1 1 0 2 3 3 2}

set spine_region  [expr {$rows_right + 1.0}]
set spine_slots   28
set field_left    [expr {$spine_region + $spine_slots * 0.8 + 6.0}]
set field_x0      [expr {$field_left + 15.6}]

proc column_x {c} {
    global field_x0 pitch
    return [expr {$field_x0 + $c * $pitch}]
}

set channel_a [expr {$bus_margin * 2 + 15 * $bus_pitch}]
set channel_b [expr {$bus_margin * 2 +  6 * $bus_pitch}]

# row centres, top ring row first
set ring_bottom 15.6
set centres(ring_bottom) $ring_bottom
for {set j 9} {$j >= 0} {incr j -1} {
    set centres(3,$j) [expr {$ring_bottom + (10 - $j) * $pitch}]
}
for {set j 9} {$j >= 0} {incr j -1} {
    set centres(2,$j) [expr {$centres(3,0) + $pitch + $channel_b - 0.6 + (9 - $j) * $pitch}]
}
for {set j 9} {$j >= 0} {incr j -1} {
    set centres(1,$j) [expr {$centres(2,0) + $pitch + $channel_a - 0.6 + (9 - $j) * $pitch}]
}
set centres(ring_top) [expr {$centres(1,0) + $pitch}]

set band_cell [generate cap_cmim w 30 l 30 nx $columns ny 10 tconnect 0 bconnect 0 doports 0]
set ring_cell [generate cap_cmim w 30 l 30 nx $columns ny 1  tconnect 0 bconnect 0 doports 0]
set field_centre [column_x [expr {($columns - 1) / 2.0}]]
place $ring_cell {0 0} $field_centre $centres(ring_bottom)
place $ring_cell {0 0} $field_centre $centres(ring_top)
foreach band {1 2 3} {
    place $band_cell {0 0} $field_centre [expr {($centres($band,0) + $centres($band,9)) / 2.0}]
}

proc strap_top {x y1 y2} {
    global strap_top
    rect m6 [expr {$x - $strap_top}] $y1 [expr {$x + $strap_top}] $y2
}

proc strap_bottom {x y1 y2} {
    global strap_bottom
    rect m5 [expr {$x - $strap_bottom}] $y1 [expr {$x + $strap_bottom}] $y2
}

proc strap_across {c1 c2 y} {
    global strap_top
    rect m6 [column_x $c1] [expr {$y - $strap_top}] [column_x $c2] [expr {$y + $strap_top}]
}

# Buses of each band's channel, Metal4, and the input buses, Metal3
set channel_top_a [expr {$centres(1,9) - 15.6}]
set channel_top_b [expr {$centres(2,9) - 15.6}]
for {set k 0} {$k < 7} {incr k} {
    set bus_y(1,$k) [expr {$channel_top_a - $bus_margin - $k * $bus_pitch}]
    set bus_y(2,$k) [expr {$channel_top_a - $bus_margin - (9 + $k) * $bus_pitch}]
    set bus_y(3,$k) [expr {$channel_top_b - $bus_margin - $k * $bus_pitch}]
}
set input_y(INP) [expr {$channel_top_a - $bus_margin - 7 * $bus_pitch}]
set input_y(INN) [expr {$channel_top_a - $bus_margin - 8 * $bus_pitch}]

set field_buses {}

# A column's top plate into its bus: strap, jog, TopVia1, Via4.
proc to_bus {c y from} {
    global strap_top
    set x [column_x $c]
    if {$from > $y} {
        strap_top $x [expr {$y - $strap_top}] $from
    } else {
        strap_top $x $from [expr {$y + $strap_top}]
    }
    rect m6 $x [expr {$y - $strap_top}] [expr {$x + 3.82}] [expr {$y + $strap_top}]
    via56 [expr {$x + 3.0}] $y
    rect m5 [expr {$x + 2.5}] [expr {$y - 0.5}] [expr {$x + 5.3}] [expr {$y + 0.5}]
    via45 [expr {$x + 5.0}] $y
}

foreach band {1 2 3} {
    set nets [lindex $band_nets [expr {$band - 1}]]
    set top    $centres($band,0)
    set bottom $centres($band,9)
    # end of the band that faces its channel
    set near [expr {$band == 1 ? $bottom : $top}]

    # input columns: bottom plate down or up to its gate bus
    for {set c 1} {$c <= 40} {incr c} {
        set x [column_x $c]
        set bus [lindex $input_pattern [expr {($c - 1) % 8}]]
        strap_bottom $x $bottom $top
        strap_bottom $x $near $bus_y($band,$bus)
        via45 $x $bus_y($band,$bus)
        set bus_end($band,$bus) $x
    }

    # output and lag-lead capacitors: 15 units each
    foreach c {41 43 44} bus {4 5 6} {
        strap_top [column_x $c] $bottom $top
        to_bus $c $bus_y($band,$bus) $near
        set bus_end($band,$bus) [column_x $c]
    }
    strap_top [column_x 42] $centres($band,0) $centres($band,4)
    strap_top [column_x 42] $centres($band,5) $centres($band,9)
    strap_across 41 42 $centres($band,2)
    strap_across 42 43 $centres($band,7)
    strap_top [column_x 45] $centres($band,0) $centres($band,4)
    strap_top [column_x 45] $centres($band,5) $centres($band,9)
    strap_across 44 45 $centres($band,2)
    # spare units, tied to the ring
    strap_across 45 46 $centres($band,7)

    for {set k 0} {$k < 7} {incr k} {
        set y $bus_y($band,$k)
        rect m4 [expr {$field_left - 3.0}] [expr {$y - 0.25}] [expr {$bus_end($band,$k) + 5.3}] [expr {$y + 0.25}]
        lappend field_buses [list [lindex $nets $k] $y [expr {$field_left - 2.5}]]
    }
}

# Top plates of the input columns run through the bands and channels to the
# input buses. The top plate goes to INP or INN and the bottom plate to the gate:
# the kit's cap_cmim puts its 55 mohm at the top plate, and on a gate held by
# pseudo-resistors (1,818 S with 100 units in parallel) it left ngspice's
# operating point and power-up unconverged.
set upper $centres(1,0)
set lower $centres(3,9)
for {set c 1} {$c <= 40} {incr c} {
    set x [column_x $c]
    strap_top $x $lower $upper
    set y $input_y([expr {[lindex $input_pattern [expr {($c - 1) % 8}]] % 2 ? "INN" : "INP"}])
    via56 $x $y
    rect m5 $x [expr {$y - 0.5}] [expr {$x + 2.3}] [expr {$y + 0.5}]
    via45 [expr {$x + 2.0}] $y
    rect m4 [expr {$x + 1.7}] [expr {$y - 0.25}] [expr {$x + 3.3}] [expr {$y + 0.25}]
    via34 [expr {$x + 3.0}] $y
}
foreach net {INP INN} {
    set y $input_y($net)
    rect m3 [expr {[column_x 1] - 1.0}] [expr {$y - 0.25}] [expr {[column_x 40] + 3.5}] [expr {$y + 0.25}]
    net_label $net m3 [expr {[column_x 1] - 0.5}] $y
}

# Ring and spare units: both plates on VSS, which the output and lag-lead
# capacitors' bottom plates join
foreach c {0 41 42 43 44 45 46} {
    strap_bottom [column_x $c] $centres(ring_bottom) $centres(ring_top)
}
foreach c {0 46} {
    strap_top [column_x $c] $centres(ring_bottom) $centres(ring_top)
}
foreach y [list $centres(ring_bottom) $centres(ring_top)] {
    strap_across 0 46 $y
    rect m5 [column_x 0] [expr {$y - $strap_bottom}] [column_x 46] [expr {$y + $strap_bottom}]
}
via56 [column_x 0] $input_y(INN)
set ring_tie $input_y(INP)
rect m5 [expr {$field_left - 2.5}] [expr {$ring_tie - 0.5}] [column_x 0] [expr {$ring_tie + 0.5}]
lappend field_buses [list VSS $ring_tie {}]

# ---------------------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------------------
# A net gets a spine when it has tracks in two rows or a bus in the field.
# Spines whose spans do not overlap share a slot.

set spans [dict create]
foreach track $tracks {
    lassign $track net name left right y
    dict lappend spans $net $y
    dict set rows_of $net $name 1
}
foreach bus $field_buses {
    lassign $bus net y
    dict lappend spans $net $y
    dict set rows_of $net field 1
}

set spined {}
dict for {net names} $rows_of {
    if {[dict size $names] > 1} { lappend spined $net }
}
set spined [lsort -command {apply {{a b} {
    global spans
    expr {[tcl::mathfunc::min {*}[dict get $spans $a]] < [tcl::mathfunc::min {*}[dict get $spans $b]] ? -1 : 1}
}}} $spined]

set slot_free {}
foreach net $spined {
    set ys [dict get $spans $net]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set slot -1
    for {set s 0} {$s < [llength $slot_free]} {incr s} {
        if {[lindex $slot_free $s] < $low - 1.0} { set slot $s; break }
    }
    if {$slot < 0} {
        set slot [llength $slot_free]
        lappend slot_free $high
    } else {
        lset slot_free $slot $high
    }
    if {$slot >= $spine_slots} { error "spine slots exhausted at $net" }
    set spine_x($net) [expr {$spine_region + 1.0 + $slot * 0.8}]
    rect m4 [expr {$spine_x($net) - 0.15}] $low [expr {$spine_x($net) + 0.15}] $high
}

foreach track $tracks {
    lassign $track net name left right y
    if {![info exists spine_x($net)]} continue
    set x $spine_x($net)
    rect m3 $right [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via34 $x $y
}
foreach bus $field_buses {
    lassign $bus net y start
    set x $spine_x($net)
    if {$start eq ""} {
        set start [expr {$field_left - 2.5}]
    } else {
        via45 $start $y
    }
    rect m5 [expr {$x - 0.25}] [expr {$y - 0.25}] $start [expr {$y + 0.25}]
    via45 $x $y
}

# ---------------------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------------------
# Every named net of the stage, once, on its first track, so that benches and
# probes find it by name after extraction.

set labelled {INP INN}
foreach track $tracks {
    lassign $track net name left right y
    if {[string match *_mid $net] || [string match *_d $net]} continue
    if {[lsearch -exact $labelled $net] >= 0} continue
    net_label $net m3 [expr {$left + 0.3}] $y
    lappend labelled $net
}

# ---------------------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------------------

select top cell
puts "stack: [box values]"
gds write build/layout/stack_magic.gds
quit -noprompt
