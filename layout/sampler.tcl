# Drawn sampler core: bootstrapped hv switch, cap_cmim array with its dummy ring, vs reset
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sampler.tcl

# device sizes in um, as in spice/sampler.sp
set unit 18.2
array set device {
    switch        {sg13_hv_nmos 0.4 2}
    charge_bottom {sg13_hv_nmos 1 0.45}
    charge_top    {sg13_hv_pmos 2 1}
    input         {sg13_hv_nmos 1 0.45}
    top_gate      {sg13_hv_pmos 1 0.45}
    gate_off      {sg13_hv_nmos 2 1}
    pgate_hold    {sg13_hv_pmos 1 0.45}
    pgate_down    {sg13_hv_nmos 0.3 0.45}
    kick          {sg13_hv_nmos 1 0.45}
    reset_vs      {sg13_hv_nmos 0.3 1}
    reset_zero    {sg13_lv_nmos 0.3 0.5}
    reset_follow  {sg13_lv_nmos 0.3 0.5}
    invert_sample_n {sg13_hv_nmos 0.5 0.45}
    invert_sample_p {sg13_hv_pmos 1 0.45}
    invert_late_n   {sg13_hv_nmos 0.5 0.45}
    invert_late_p   {sg13_hv_pmos 1 0.45}
    invert_reset_n  {sg13_hv_nmos 0.3 0.45}
    invert_reset_p  {sg13_hv_pmos 0.6 0.45}
}

set output [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/sampler.gds"}]

# array pitch and plate edges, from the centre of a unit
set pitch 24.4
set plate 8.9
set bottom_plate 9.7

cellname create sampler
load sampler

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# square of side 2*half about a point
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# horizontal and vertical wires of a given width
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# via stack between two metal levels (1 to 6), centred on a point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$upper == 6} {
            square m5 $x $y 0.45
            square via5 $x $y 0.31
            square m6 $x $y 0.9
        } else {
            square m$level $x $y 0.2
            square m$upper $x $y 0.2
            square via$level $x $y 0.13
        }
    }
}

# place a generated device with its origin at a point
proc place {type name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name doports 0 {*}$args
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# MOS with its gate contact below and no vias
proc mos {name x y} {
    global device
    lassign $device($name) type width length
    set options {}
    if {$width < 0.35} {
        # the kit's default puts the poly contact 0.168 um from a narrow device's diffusion contact (M1.b)
        lappend options gate_to_polycont 0.32
    }
    place $type $name $x $y w $width l $length nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 {*}$options
}

# pad centres of a placed MOS: left, right and gate contact. With the gate contact below, the
# generator centres the poly, which lifts the channel by half of (gate_to_polycont - 0.03).
proc pads {name x y} {
    global device
    lassign $device($name) type width length
    set offset [expr {$length / 2.0 + 0.19}]
    set reach [expr {$width < 0.35 ? 0.32 : 0.22}]
    set channel [expr {$y + ($reach - 0.03) / 2.0}]
    return [list [expr {$x - $offset}] [expr {$x + $offset}] $channel \
        [expr {$channel - $width / 2.0 - $reach}]]
}

# cap_cmim array

# unit roles on the grid: A is C_A, H a unit of C_H, B a unit of C_B, K a boost capacitor unit, D a dummy
set rows {
     2 {D D D D D}
     1 {D H H B D}
     0 {D B A H D}
    -1 {D D B D D}
    -2 {K K H D D}
    -3 {K D D D D}
}
set dummies 0
foreach {row roles} $rows {
    for {set column -2} {$column <= 2} {incr column} {
        set role [lindex $roles [expr {$column + 2}]]
        set role_at($column,$row) $role
        if {$role eq "D"} {set name cdummy[incr dummies]} else {set name c${role}_${column}_$row}
        place cap_cmim [string map {- m} $name] [expr {$column * $pitch}] [expr {$row * $pitch}] \
            w $unit l $unit
    }
}

proc centre {column row} {
    global pitch
    return [list [expr {$column * $pitch}] [expr {$row * $pitch}]]
}

# vs: C_A to the C_B units beside and below it, and across the channel corner to the one up right
set edge [expr {$pitch - $plate}]
rect m6 [expr {-$edge - 0.5}] -2 [expr {-$plate + 0.5}] 2
rect m6 -2 [expr {-$edge - 0.5}] 2 [expr {-$plate + 0.5}]
rect m6 [expr {$plate - 0.5}] 5 13.8 13.8
rect m6 10.6 10.6 [expr {$edge + 1.7}] [expr {$edge + 1.7}]

# vs leaves between the dummies left of C_B at (-1, 0), on top metal alone
rect m6 -37.4 -13.1 [expr {-$pitch - $plate + 0.5}] 2
hwire m6 -62.5 -36.0 -12.2 1.8
set vs_end {-61.5 -12.2}

# vh: C_H tops and the C_A bottom plate meet on Metal4 below the array
set spine -12.2
rect m6 [expr {-$edge - 0.5}] 22.4 [expr {-$plate + 0.5}] 26.4
stack $spine 24.4 4 6
rect m6 22.4 -13.3 26.4 [expr {-$plate + 0.5}]
stack 24.4 -12.2 4 6
rect m6 -13.3 -50.8 [expr {-$plate + 0.5}] -46.8
stack $spine -48.8 4 6
rect m5 -12.9 5 [expr {-$bottom_plate + 0.5}] 7
stack $spine 6 4 5
vwire m4 $spine -89.4 24.9 1.0
hwire m4 [expr {$spine - 0.5}] 24.9 -12.2 1.0

# boost capacitor: top plates on the channel left of the core unit, bottom plates on Metal4 below
rect m6 [expr {-2 * $pitch + $plate - 0.5}] -52 [expr {-$pitch - $plate + 0.5}] -44
vwire m6 -36.5 -87.9 -44 1.8
rect m5 -25.4 -62 -23.4 [expr {-48.8 - $bottom_plate + 0.5}]
stack -24.4 -61.3 4 5
vwire m4 -24.4 -90.5 -61.3 1.0

# two more units in the ring left of it, bottom plates joined across the channel between them
rect m6 [expr {-2 * $pitch + $plate - 0.5}] -75.2 -36.0 -71.2
rect m5 -50.3 [expr {-3 * $pitch + $bottom_plate - 0.5}] -47.3 [expr {-2 * $pitch - $bottom_plate + 0.5}]
rect m5 -49.8 -85.0 -47.8 [expr {-3 * $pitch - $bottom_plate + 0.5}]
stack -48.8 -84.5 4 5
hwire m4 -49.3 -23.9 -84.5 1.0

# strap across the channel to the right of or above a unit centre, from plate edge to plate edge
proc strap {layer x y right edge half} {
    global pitch
    set reach [expr {$pitch / 2.0 - $edge + 0.5}]
    if {$right} {
        rect $layer [expr {$x - $reach}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
    }
}

# vss plates joined across the channels, bottom on Metal5 and dummy tops on top metal
set skip_bottom {-2,-1/-2,0 -2,-3/-1,-3 -1,1/0,1 -2,0/-1,0 1,-1/1,0}
set skip_top {-2,-1/-2,0 -2,-3/-1,-3}
foreach {row roles} $rows {
    for {set column -2} {$column <= 2} {incr column} {
        foreach {right up} {1 0 0 1} {
            set other_column [expr {$column + $right}]
            set other_row [expr {$row + $up}]
            if {![info exists role_at($other_column,$other_row)]} continue
            set pair "$column,$row/$other_column,$other_row"
            set first $role_at($column,$row)
            set second $role_at($other_column,$other_row)
            lassign [centre $column $row] x y
            set x [expr {$x + $right * $pitch / 2.0}]
            set y [expr {$y + $up * $pitch / 2.0}]
            set joined_bottom [expr {$first ni {A K} && $second ni {A K} && $pair ni $skip_bottom}]
            if {$joined_bottom} {
                strap m5 $x $y $right $bottom_plate 3
            }
            if {$first eq "D" && $second eq "D" && $pair ni $skip_top} {
                strap m6 $x $y $right $plate 2
                if {$joined_bottom} {square via5 $x $y 0.31}
            }
        }
    }
}

# switch cluster below the array

# Coupling from gate to pgate works against the start and costs boost, so the two nets never run
# side by side: a vss bus lies between them above and below the row, and pgate stays at the pmos end.
set row_y -95.2
set strip_y [expr {$row_y - 7.6}]
set lower_bus [dict create]
set upper_bus [dict create]
foreach net {sample_late sample sample_b pgate vss gate} step {0.68 1.68 2.68 3.68 4.68 5.68} {
    dict set lower_bus $net [expr {$strip_y + $step}]
}
set level [expr {$row_y + 2.2}]
foreach net {pgate vss gate pzp bottom vh vdd top sample_b sample_late} {
    dict set upper_bus $net $level
    set level [expr {$level + 1.0}]
}

set upper_reach [dict create]
set lower_reach [dict create]
proc reach {dictionary net x} {
    upvar $dictionary extents
    if {[dict exists $extents $net]} {
        lassign [dict get $extents $net] low high
        dict set extents $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extents $net [list $x $x]
    }
}

# a row of MOS from x in a direction (1 right, -1 left), each with its contacts wired up to the
# buses above and its gate down to the buses below; returns the x past the last one
proc wire_row {x direction y entries upper lower upper_name lower_name} {
    global device
    upvar $upper_name upper_reach $lower_name lower_reach
    foreach {name left right gate} $entries {
        set half [expr {[lindex $device($name) 2] / 2.0 + 0.8}]
        set x [expr {$x + $direction * $half}]
        mos $name $x $y
        lassign [pads $name $x $y] left_x right_x pad_y gate_y
        foreach net [list $left $right] pad_x [list $left_x $right_x] {
            if {![dict exists $upper $net]} continue
            set bus_y [dict get $upper $net]
            vwire m1 $pad_x $pad_y [expr {$bus_y + 0.2}] 0.3
            stack $pad_x $bus_y 1 2
            reach upper_reach $net $pad_x
        }
        set bus_y [dict get $lower $gate]
        vwire m1 $x [expr {$bus_y - 0.2}] [expr {$gate_y + 0.05}] 0.3
        stack $x $bus_y 1 2
        reach lower_reach $gate $x
        set x [expr {$x + $direction * ($half + 1.0)}]
    }
    return $x
}

proc row_width {entries} {
    global device
    set width 0.0
    foreach {name left right gate} $entries {
        set width [expr {$width + [lindex $device($name) 2] + 2 * 0.8 + 1.0}]
    }
    return $width
}

# pmos in an n-well of their own, tied to a net on the buses above: the tap sits at the right end and
# the row runs leftwards from it; returns the well's left edge
proc nwell_row {right y net entries upper lower upper_name lower_name} {
    upvar $upper_name upper_reach $lower_name lower_reach
    set tap_x [expr {$right - 1.3}]
    set left [expr {$tap_x - 0.3 - [row_width $entries] - 1.0}]
    wire_row [expr {$left + 1.0}] 1 $y $entries $upper $lower upper_reach lower_reach
    rect nwell $left [expr {$y - 1.6}] $right [expr {$y + 1.2}]
    rect hvnsd [expr {$tap_x - 0.3}] [expr {$y - 0.3}] [expr {$tap_x + 0.3}] [expr {$y + 0.3}]
    square hvnsc $tap_x $y 0.08
    vwire m1 $tap_x [expr {$y - 0.15}] [expr {[dict get $upper $net] + 0.2}] 0.3
    stack $tap_x [dict get $upper $net] 1 2
    reach upper_reach $net $tap_x
    return $left
}

# pmos on the boosted well, its tap, then the nmos, ending short of the vh spine;
# name, left and right contacts, gate
set pmos_row {
    pgate_hold    pgate  vdd    sample_late
    top_gate      gate   top    pgate
    charge_top    vdd    top    gate
}
set nmos_row {
    kick          pgate  bottom sample_late
    pgate_down    pgate  bottom gate
    gate_off      gate   vss    sample_b
    charge_bottom bottom vss    sample_b
    input         bottom pzp    gate
    switch        pzp    vh     gate
}
set row_end [expr {$spine - 3.5}]
set nmos_start [expr {$row_end - [row_width $nmos_row]}]
set well_right [expr {$nmos_start - 3.0}]
set tap_x [expr {$well_right - 1.3}]
set well_left [expr {$tap_x - 0.3 - [row_width $pmos_row] - 1.0}]
wire_row [expr {$well_left + 1.0}] 1 $row_y $pmos_row $upper_bus $lower_bus upper_reach lower_reach
wire_row $nmos_start 1 $row_y $nmos_row $upper_bus $lower_bus upper_reach lower_reach

# n-well of the pmos, tied to top
rect nwell $well_left [expr {$row_y - 1.6}] $well_right [expr {$row_y + 1.2}]
rect hvnsd [expr {$tap_x - 0.3}] [expr {$row_y - 0.3}] [expr {$tap_x + 0.3}] [expr {$row_y + 0.3}]
square hvnsc $tap_x $row_y 0.08
vwire m1 $tap_x [expr {$row_y - 0.15}] [expr {[dict get $upper_bus top] + 0.2}] 0.3
stack $tap_x [dict get $upper_bus top] 1 2
reach upper_reach top $tap_x

# inverters for sample_b and sample_late left of the well, on hv devices: their pmos have an n-well of
# their own on vdd
set x [wire_row [expr {$well_left - 3.0}] -1 $row_y {
    invert_sample_n sample_b    vss sample
    invert_late_n   sample_late vss sample_b
} $upper_bus $lower_bus upper_reach lower_reach]
set inverter_well_right [expr {$x - 2.0}]
set inverter_well_left [nwell_row $inverter_well_right $row_y vdd {
    invert_late_p   sample_late vdd sample_b
    invert_sample_p sample_b    vdd sample
} $upper_bus $lower_bus upper_reach lower_reach]
foreach net {sample_b sample_late} link_x [list [expr {$well_left - 1.5}] [expr {$well_left - 2.3}]] {
    stack $link_x [dict get $upper_bus $net] 2 3
    stack $link_x [dict get $lower_bus $net] 2 3
    vwire m3 $link_x [dict get $lower_bus $net] [dict get $upper_bus $net] 0.4
    reach upper_reach $net $link_x
    reach lower_reach $net $link_x
}

# substrate tie strip under the row, joined to the vss bus at its left end
set inverter_x [expr {$inverter_well_left - 1.5}]
rect psd [expr {$inverter_x + 1.2}] [expr {$strip_y - 0.3}] $row_end [expr {$strip_y + 0.3}]
for {set x [expr {$inverter_x + 2.0}]} {$x < $row_end - 0.2} {set x [expr {$x + 0.5}]} {
    square psc $x $strip_y 0.08
}
hwire m1 [expr {$inverter_x - 0.6}] $row_end $strip_y 0.44
vwire m1 [expr {$inverter_x - 0.6}] [expr {$strip_y - 0.22}] [expr {[dict get $upper_bus vss] + 0.2}] 0.3
stack [expr {$inverter_x - 0.6}] [dict get $upper_bus vss] 1 2
reach upper_reach vss [expr {$inverter_x - 0.6}]
reach lower_reach sample [expr {$inverter_x - 0.5}]

# the array's nets onto the buses
stack $spine [dict get $upper_bus vh] 2 4
reach upper_reach vh $spine
stack -24.4 [dict get $upper_bus bottom] 2 4
reach upper_reach bottom -24.4
stack -36.5 [dict get $upper_bus top] 2 6
reach upper_reach top -36.5
rect m5 -4.5 [dict get $upper_bus vss] -3.5 [expr {-3 * $pitch - $bottom_plate + 0.5}]
stack -4 [dict get $upper_bus vss] 2 5
reach upper_reach vss -4
reach upper_reach pzp -10

# gate buses above and below the row meet on Metal3 past the switch, pgate ones in the well gap
foreach net {gate pgate vss} x [list $row_end [expr {$well_right + 1.5}] [expr {$inverter_x - 0.6}]] {
    stack $x [dict get $upper_bus $net] 2 3
    stack $x [dict get $lower_bus $net] 2 3
    vwire m3 $x [dict get $lower_bus $net] [dict get $upper_bus $net] 0.4
    reach upper_reach $net $x
    reach lower_reach $net $x
}

# vs reset cluster left of the array

set reset_y -12.2
set reset_strip_y -16.4
set reset_lower [dict create mid_rst [expr {$reset_strip_y + 1.68}] mid_rst_b [expr {$reset_strip_y + 2.68}]]
set reset_upper [dict create reset_middle -10.8 zero -9.8 vbuf -8.8 vdd -7.8 mid_rst_b -6.8 vss -5.8]
set reset_upper_reach [dict create]
set reset_lower_reach [dict create]
set x [wire_row [expr {[lindex $vs_end 0] - 1.5}] -1 $reset_y {
    reset_vs     reset_middle vs           mid_rst
} $reset_upper $reset_lower reset_upper_reach reset_lower_reach]
set reset_vs_x [expr {[lindex $vs_end 0] - 1.5 - [lindex $device(reset_vs) 2] / 2.0 - 0.8}]

# thin-oxide devices kept clear of the thick-oxide switch
set x [wire_row [expr {$x - 2.0}] -1 $reset_y {
    reset_zero   zero         reset_middle mid_rst
    reset_follow vbuf         reset_middle mid_rst_b
} $reset_upper $reset_lower reset_upper_reach reset_lower_reach]

# vs drops from top metal straight onto the reset switch
lassign [pads reset_vs $reset_vs_x $reset_y] left_x right_x pad_y
rect m1 [expr {$right_x - 0.13}] [expr {$pad_y - 0.08}] [lindex $vs_end 0] [expr {$pad_y + 0.2}]
stack {*}$vs_end 1 6

# inverter for mid_rst_b on hv devices, clear of the thin-oxide pair, its pmos in an n-well on vdd
set x [wire_row [expr {$x - 2.0}] -1 $reset_y {
    invert_reset_n mid_rst_b vss mid_rst
} $reset_upper $reset_lower reset_upper_reach reset_lower_reach]
set reset_well_left [nwell_row [expr {$x - 2.0}] $reset_y vdd {
    invert_reset_p mid_rst_b vdd mid_rst
} $reset_upper $reset_lower reset_upper_reach reset_lower_reach]
set reset_link_x [expr {$reset_well_left - 1.0}]
stack $reset_link_x [dict get $reset_upper mid_rst_b] 2 3
stack $reset_link_x [dict get $reset_lower mid_rst_b] 2 3
vwire m3 $reset_link_x [dict get $reset_lower mid_rst_b] [dict get $reset_upper mid_rst_b] 0.4
reach reset_upper_reach mid_rst_b $reset_link_x
reach reset_lower_reach mid_rst_b $reset_link_x

# substrate ties and ground from the array
set reset_inverter_x [expr {$reset_link_x - 1.5}]
set tie_left [expr {$reset_inverter_x + 1.2}]
rect psd $tie_left [expr {$reset_strip_y - 0.3}] -62.0 [expr {$reset_strip_y + 0.3}]
for {set x [expr {$tie_left + 0.8}]} {$x < -62.1} {set x [expr {$x + 0.5}]} {square psc $x $reset_strip_y 0.08}
hwire m1 [expr {$reset_inverter_x - 0.6}] -61.0 $reset_strip_y 0.44
vwire m1 [expr {$reset_inverter_x - 0.6}] [expr {$reset_strip_y - 0.22}] [expr {[dict get $reset_upper vss] + 0.2}] 0.3
stack [expr {$reset_inverter_x - 0.6}] [dict get $reset_upper vss] 1 2
reach reset_upper_reach vss [expr {$reset_inverter_x - 0.6}]
reach reset_lower_reach mid_rst [expr {$reset_inverter_x - 0.5}]
rect m5 -61.5 -17.4 [expr {-2 * $pitch - $bottom_plate + 0.5}] -15.4
stack -61.0 $reset_strip_y 1 5
set port_x [expr {$reset_inverter_x - 1.5}]
reach reset_upper_reach zero $port_x
reach reset_upper_reach vbuf $port_x

# vdd up the left side to the reset cluster
set vdd_x [expr {$port_x - 1.0}]
reach upper_reach vdd $vdd_x
reach reset_upper_reach vdd $vdd_x
stack $vdd_x [dict get $upper_bus vdd] 2 3
stack $vdd_x [dict get $reset_upper vdd] 2 3
vwire m3 $vdd_x [dict get $upper_bus vdd] [dict get $reset_upper vdd] 0.4

# buses
foreach {buses reaches} {upper_bus upper_reach lower_bus lower_reach reset_upper reset_upper_reach \
        reset_lower reset_lower_reach} {
    dict for {net extent} [set $reaches] {
        lassign $extent low high
        hwire m2 [expr {$low - 0.2}] [expr {$high + 0.2}] [dict get [set $buses] $net] 0.5
    }
}

# port labels on metal
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
pin pzp m2 -10.2 [dict get $upper_bus pzp]
pin vh m4 $spine -70.0
pin vs m6 -50.0 -12.2
pin sample m2 [expr {$inverter_x - 0.5}] [dict get $lower_bus sample]
pin mid_rst m2 [expr {$reset_inverter_x - 0.5}] [dict get $reset_lower mid_rst]
pin zero m2 $port_x [dict get $reset_upper zero]
pin vbuf m2 $port_x [dict get $reset_upper vbuf]
pin vdd m2 [expr {$vdd_x - 0.1}] [dict get $upper_bus vdd]
pin vss m2 -4.2 [dict get $upper_bus vss]

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
