# ============================================================================
# ipfd.tcl   Magic drawing of the interleaved PFD
# ============================================================================

set pdk     $::env(PDK_ROOT)/ihp-sg13g2
set gds_out [lindex $argv end]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Row 0 holds the merge and gate network with its rail VSS at y = 0; row 1
# is flipped above it and shares its VDD rail. Every pin runs straight away
# from the shared rail to the channel beside its row, where each net has one
# Metal3 track.
set row_height 3.78
set pitch      0.48
set channel_gap 0.9

proc row_y {row y} {
    if {$row == 0} { return $y }
    return [expr {2 * $::row_height - $y}]
}

proc track_y {row track} {
    if {$row == 0} { return [expr {-$::channel_gap - $::pitch * $track}] }
    return [expr {2 * $::row_height + $::channel_gap + $::pitch * $track}]
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc um {value} { return [format "%.3fum" $value] }

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A cut with its lower metal long in x and its upper metal long in y, or the
# reverse, so each pad lines up with the wire that leaves it. Under a gate
# contact both pads run in y.
proc cut {type x y {shape cross}} {
    set lower [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $type]
    set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $type]
    set lower_long [expr {$shape eq "upright" || $lower in {m2 m4} ? "y" : "x"}]
    set upper_long [expr {$shape eq "upright" || $upper in {m2 m4} ? "y" : "x"}]
    foreach {layer long} [list $lower $lower_long $upper $upper_long] {
        if {$long eq "x"} {
            paint_box $layer [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
        } else {
            paint_box $layer [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
        }
    }
    paint_box $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A pad that only carries a cut through to the next metal is lengthened away
# from the channel, to the minimum metal area of 0.144 um2.
proc pad {layer x y row} {
    set away [expr {$row == 0 ? 1 : -1}]
    paint_box $layer [expr {$x - 0.11}] [expr {$y - 0.15 * $away}] [expr {$x + 0.11}] [expr {$y + 0.55 * $away}]
}

proc vertical {layer x y1 y2} {
    paint_box $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc horizontal {layer y x1 x2} {
    paint_box $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

# ----------------------------------------------------------------------------
# Kit cells and their pins
# ----------------------------------------------------------------------------

gds readonly true
gds read $pdk/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Pin access points in the cell's own frame. Each is on a Metal1 part wide
# enough for a cut and as near the VSS side as the cell allows, since the
# wires leave towards that side.
set access {
    dfrbp_1      {D {0.43 1.48} RESET_B {2.45 1.74} CLK {6.72 1.68} Q_N {11.53 1.0} Q {13.34 0.89}}
    tiehi        {L_HI {1.44 2.5}}
    nor2_1       {A {0.515 1.685} B {1.47 1.685} Y {1.02 0.9}}
    nor2_2       {A {0.94 1.685} B {1.96 1.685} Y {1.45 1.2}}
    nor2b_1      {A {1.94 1.685} B_N {0.445 1.685} Y {1.47 0.9}}
    nand2_2      {A {1.98 1.9} B {0.96 1.67} Y {1.44 2.2}}
    inv_2        {A {0.445 1.685} Y {0.925 0.9}}
    inv_4        {A {0.7 1.71} Y {1.925 0.9}}
    dlygate4sd1_1 {A {0.54 1.685} X {3.555 0.9}}
    fill_2       {}
    fill_4       {}
}
set widths {
    dfrbp_1 13.92 tiehi 1.92 nor2_1 1.92 nor2_2 2.88 nor2b_1 2.4 nand2_2 2.88
    inv_2 1.92 inv_4 2.88 dlygate4sd1_1 3.84 fill_2 0.96 fill_4 1.92 inverter 2.88 tgate_1.5 3.36 tgate_2 3.84
}

load ipfd
units microns
select top cell
box 0 0 0 0

# pins: instance.pin -> {x y row layer kind}, kind being a kit cell pin (cell),
# a device gate (gate), a device drain or source pad (device) or a pad that
# already carries its stacked cuts (stacked)
set pins [dict create]

proc add_pin {name x y row {layer m2} {kind cell}} {
    dict set ::pins $name [list $x $y $row $layer $kind]
}

proc x_of {x0 width mirrored x} {
    if {$mirrored} { return [expr {$x0 + $width - $x}] }
    return [expr {$x0 + $x}]
}

proc place_cell {name type row x0 mirrored} {
    set width [dict get $::widths $type]
    set orientation [expr {$row == 0 ? ($mirrored ? "h" : "0") : ($mirrored ? "180" : "v")}]
    set origin_x [expr {$mirrored ? $x0 + $width : $x0}]
    set origin_y [expr {$row == 0 ? 0 : 2 * $::row_height}]
    getcell sg13g2_$type $orientation child 0 0 parent [um $origin_x] [um $origin_y]
    identify x$name
    foreach {pin point} [dict get $::access $type] {
        lassign $point px py
        add_pin $name.$pin [x_of $x0 $width $mirrored $px] [row_y $row $py] $row
    }
    select clear
    return [expr {$x0 + $width}]
}

# ----------------------------------------------------------------------------
# Single transistors
# ----------------------------------------------------------------------------

# Each device is turned so that its gate runs along the row, with its width
# free of the row height and its source towards its own rail.
proc device {name type w cx cy turn source_cut drain_cut} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l 0.13 nf 1 guard 0 topc 1 botc 1 \
        viasrc $source_cut viadrn $drain_cut viagate 0 doports 0
    select cell $name
    rotate $turn
    set bbox [box values]
    set half_w [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2}]
    set half_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 2}]
    move to [um [expr {$cx - $half_w}]] [um [expr {$cy - $half_h}]]
    select clear

    # Metal1 over both gate contacts up to the minimum area
    set reach [expr {$w / 2 + 0.22}]
    foreach side {-1 1} {
        set x [expr {$cx + $side * $reach}]
        paint_box m1 [expr {$x - 0.11}] [expr {$cy - 0.22}] [expr {$x + 0.11}] [expr {$cy + 0.22}]
    }
}

# The well of a slot joins those of the kit cells beside it, whose taps
# under the rails also tie the substrate and well here.
proc slot_body {row x0 width} {
    paint_box nwell $x0 [row_y $row 1.75] [expr {$x0 + $width}] [row_y $row 4.17]
}

proc source_strap {row cx w cy rail} {
    paint_box m1 [expr {$cx - $w / 2 + 0.15}] [row_y $row $cy] [expr {$cx + $w / 2 - 0.15}] [row_y $row $rail]
}

set nmos_y 1.0
set pmos_y 2.75
set drain_offset 0.255

proc turns {row} {
    if {$row == 0} { return {90 270} }
    return {270 90}
}

proc inverter {name row x0 mirrored wn wp} {
    global nmos_y pmos_y drain_offset
    set width [dict get $::widths inverter]
    lassign [turns $row] nturn pturn
    set gate 0.47
    set cxp [expr {$gate + $wp / 2 + 0.22}]
    set cxn [expr {$gate + $wn / 2 + 0.22}]
    device ${name}_p sg13_lv_pmos $wp [x_of $x0 $width $mirrored $cxp] [row_y $row $pmos_y] $pturn 0 50
    device ${name}_n sg13_lv_nmos $wn [x_of $x0 $width $mirrored $cxn] [row_y $row $nmos_y] $nturn 0 50
    slot_body $row $x0 $width
    source_strap $row [x_of $x0 $width $mirrored $cxn] $wn [expr {$nmos_y - $drain_offset}] 0
    source_strap $row [x_of $x0 $width $mirrored $cxp] $wp [expr {$pmos_y + $drain_offset}] $::row_height
    cut via1 [x_of $x0 $width $mirrored $gate] [row_y $row $nmos_y] upright
    add_pin $name.A [x_of $x0 $width $mirrored $gate] [row_y $row $pmos_y] $row m2 gate
    add_pin $name.Y [x_of $x0 $width $mirrored [expr {$gate + 0.78}]] [row_y $row [expr {$pmos_y - $drain_offset}]] $row m2 device
    return [expr {$x0 + $width}]
}

# Pass gate held on: nMOS gate to VDD, pMOS gate to VSS. Pin A joins both
# drains, pin B both sources through a Metal3 strap.
proc tgate {name row x0 mirrored w} {
    global nmos_y pmos_y drain_offset
    set width [dict get $::widths tgate_$w]
    lassign [turns $row] nturn pturn
    set pgate 0.47
    set ngate [expr {$pgate + 0.6}]
    set cxp [expr {$pgate + $w / 2 + 0.22}]
    set cxn [expr {$ngate + $w / 2 + 0.22}]
    set ngate_far [expr {$cxn + $w / 2 + 0.22}]
    device ${name}_p sg13_lv_pmos $w [x_of $x0 $width $mirrored $cxp] [row_y $row $pmos_y] $pturn 100 100
    device ${name}_n sg13_lv_nmos $w [x_of $x0 $width $mirrored $cxn] [row_y $row $nmos_y] $nturn 100 100
    slot_body $row $x0 $width

    # gates to the rails
    set x [x_of $x0 $width $mirrored $pgate]
    paint_box m1 [expr {$x - 0.105}] [row_y $row 0] [expr {$x + 0.105}] [row_y $row $pmos_y]
    set x [x_of $x0 $width $mirrored $ngate_far]
    paint_box m1 [expr {$x - 0.105}] [row_y $row $nmos_y] [expr {$x + 0.105}] [row_y $row $::row_height]

    # drains
    set x [x_of $x0 $width $mirrored [expr {$cxp + 0.4}]]
    vertical m2 $x [row_y $row [expr {$nmos_y + $drain_offset}]] [row_y $row [expr {$pmos_y - $drain_offset}]]
    set x_a [x_of $x0 $width $mirrored [expr {$cxn + $w / 2 - 0.25}]]
    set y_a [row_y $row [expr {$nmos_y + $drain_offset}]]
    cut via2 $x_a $y_a
    cut via3 $x_a $y_a
    pad m3 $x_a $y_a $row
    add_pin $name.A $x_a $y_a $row m4 stacked

    # sources
    set x_b [x_of $x0 $width $mirrored [expr {$cxp + 0.1}]]
    set y_low [row_y $row [expr {$nmos_y - $drain_offset}]]
    set y_high [row_y $row [expr {$pmos_y + $drain_offset}]]
    cut via2 $x_b $y_low
    cut via2 $x_b $y_high
    vertical m3 $x_b $y_low $y_high
    add_pin $name.B [x_of $x0 $width $mirrored $cxn] $y_low $row m2 device
    return [expr {$x0 + $width}]
}

# ----------------------------------------------------------------------------
# Row 1: divide-by-2 flops at the centre, the falling-edge PFD mirrored on the
# left and the rising-edge PFD on the right
# ----------------------------------------------------------------------------

# Each half's flops stand a fill cell apart, and their NOR a wider one
# further off. Without them an output pin's wire runs within 1.1 um of the
# next pin's, and the DN flop's output beside the UP flop's inverted output,
# which falls as it rises.
set x 0
foreach {name type} {reset_fall nor2b_1 delay_fall dlygate4sd1_1 both_fall nor2_1 apart_fall_2 fill_4 dn_fall dfrbp_1 apart_fall_1 fill_2 up_fall dfrbp_1} {
    set x [place_cell $name $type 1 $x 1]
}
set x [place_cell ref_half dfrbp_1 1 $x 0]
set x [inverter fb_fall 1 $x 1 1.0 1.5]
set x [place_cell high tiehi 1 $x 0]
set x [inverter ref_fall 1 $x 0 1.0 1.5]
set x [place_cell fb_half dfrbp_1 1 $x 1]
foreach {name type} {up_rise dfrbp_1 apart_rise_1 fill_2 dn_rise dfrbp_1 apart_rise_2 fill_4 both_rise nor2_1 delay_rise dlygate4sd1_1 reset_rise nor2b_1} {
    set x [place_cell $name $type 1 $x 0]
}
set row1_width $x
set centre [expr {$row1_width / 2}]

# ----------------------------------------------------------------------------
# Row 0: the UP network mirrored on the left, the DN network on the right
# ----------------------------------------------------------------------------

set gap 2.88
set half_list {
    drive_b_3 inv_4 drive_b_2 inv_2 drive_b_1 inv_2 drive_3 inv_4 drive_2 inv_2 drive_1 inv_2
    gate nor2_2 gate_b nand2_2 late tgate_1.5 late_b inv_2 leg2 inverter leg1 inverter
    merged_pass tgate_2 merged inv_4 merge nor2_2
}
set half_width 0
foreach {name type} $half_list { set half_width [expr {$half_width + [dict get $widths $type]}] }

proc place_half {side x mirrored} {
    set order $::half_list
    if {!$mirrored} {
        set order {}
        foreach {name type} $::half_list { set order [linsert $order 0 $name $type] }
    }
    foreach {name type} $order {
        set inst ${side}_$name
        switch -glob $type {
            tgate_* { set x [tgate $inst 0 $x $mirrored [string range $type 6 end]] }
            inverter { set x [inverter $inst 0 $x $mirrored 1.0 1.5] }
            default { set x [place_cell $inst $type 0 $x $mirrored] }
        }
    }
}
set row0_left [expr {$centre - $gap / 2 - $half_width}]
place_half up $row0_left 1
place_half dn [expr {$centre + $gap / 2}] 0

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

set left  [expr {min(0, $row0_left) - 0.6}]
set right [expr {max($row1_width, $centre + $gap / 2 + $half_width) + 0.6}]
paint_box m1 $left -0.22 $right 0.22
paint_box m1 $left [expr {$row_height - 0.22}] $right [expr {$row_height + 0.22}]
paint_box m1 $left [expr {2 * $row_height - 0.22}] $right [expr {2 * $row_height + 0.22}]

# The clocks and the half outputs run between VSS shields in the upper
# channel, since any coupling between them that differs from net to net
# skews one half against the other.
set shields {7 9 11 13 15 17 19}

# The inverted t_d legs fall as the legs through the pass gates rise, so a
# VSS shield in the lower channel parts the two pairs.
set shields_low {11}

# both VSS rails and the shields joined at each end
set shield_top [track_y 1 [lindex $shields end]]
foreach x [list [expr {$left + 0.2}] [expr {$right - 0.2}]] {
    cut via1 $x 0
    cut via1 $x [expr {2 * $row_height}]
    vertical m2 $x [track_y 0 [lindex $shields_low end]] $shield_top
    foreach track $shields { cut via2 $x [track_y 1 $track] }
    foreach track $shields_low { cut via2 $x [track_y 0 $track] }
}
foreach track $shields { horizontal m3 [track_y 1 $track] [expr {$left + 0.2}] [expr {$right - 0.2}] }
foreach track $shields_low { horizontal m3 [track_y 0 $track] [expr {$left + 0.2}] [expr {$right - 0.2}] }

# ----------------------------------------------------------------------------
# Nets: name, channel track, pins. Pins of row 1 run to the upper channel,
# those of row 0 to the lower one. The four half outputs cross from one
# channel to the other on Metal5 at the centre.
# ----------------------------------------------------------------------------

set nets {
    RSTN         {1 0}  {reset_fall.B_N ref_half.RESET_B fb_half.RESET_B reset_rise.B_N}
    REF          {1 1}  {ref_half.CLK}
    FB           {1 1}  {fb_half.CLK}
    high         {1 2}  {up_fall.D dn_fall.D high.L_HI dn_rise.D up_rise.D}
    ref_half_b   {1 3}  {ref_half.D ref_half.Q_N}
    fb_half_b    {1 3}  {fb_half.D fb_half.Q_N}
    ref_rise     {1 8}  {ref_half.Q ref_fall.A up_rise.CLK}
    fb_rise      {1 10} {fb_half.Q fb_fall.A dn_rise.CLK}
    ref_fall     {1 12} {ref_fall.Y up_fall.CLK}
    fb_fall      {1 14} {fb_fall.Y dn_fall.CLK}
    reset_fall_b {1 3}  {reset_fall.Y up_fall.RESET_B dn_fall.RESET_B}
    reset_rise_b {1 3}  {reset_rise.Y up_rise.RESET_B dn_rise.RESET_B}
    late_fall    {1 5}  {delay_fall.X reset_fall.A}
    late_rise    {1 5}  {delay_rise.X reset_rise.A}
    both_fall    {1 5}  {both_fall.Y delay_fall.A}
    both_rise    {1 5}  {both_rise.Y delay_rise.A}
    up_fall_b    {1 4}  {up_fall.Q_N both_fall.A}
    up_rise_b    {1 4}  {up_rise.Q_N both_rise.A}
    dn_fall_b    {1 6}  {dn_fall.Q_N both_fall.B}
    dn_rise_b    {1 6}  {dn_rise.Q_N both_rise.B}
    up_fall      {1 16} {up_fall.Q}
    up_rise      {1 16} {up_rise.Q}
    dn_fall      {1 18} {dn_fall.Q}
    dn_rise      {1 18} {dn_rise.Q}
}
set nets_low {
    up_fall      {0 0}  {up_merge.B}
    dn_fall      {0 0}  {dn_merge.B}
    up_rise      {0 1}  {up_merge.A}
    dn_rise      {0 1}  {dn_merge.A}
    up_nor       {0 2}  {up_merge.Y up_merged.A up_merged_pass.A}
    dn_nor       {0 2}  {dn_merge.Y dn_merged.A dn_merged_pass.A}
    up_merged    {0 3}  {up_merged.Y up_leg1.A up_gate_b.A}
    dn_merged    {0 3}  {dn_merged.Y dn_leg1.A dn_gate_b.A}
    up_merged_b  {0 4}  {up_merged_pass.B up_gate.B}
    dn_merged_b  {0 4}  {dn_merged_pass.B dn_gate.B}
    up_delay_b   {0 5}  {up_leg1.Y up_leg2.A}
    dn_delay_b   {0 5}  {dn_leg1.Y dn_leg2.A}
    up_delay     {0 6}  {up_leg2.Y up_late_b.A up_late.A}
    dn_delay     {0 6}  {dn_leg2.Y dn_late_b.A dn_late.A}
    up_late_b    {0 7}  {up_late_b.Y dn_gate_b.B}
    dn_late_b    {0 9}  {dn_late_b.Y up_gate_b.B}
    up_late      {0 13} {up_late.B dn_gate.A}
    dn_late      {0 15} {dn_late.B up_gate.A}
    up_gate_b    {0 0}  {up_gate_b.Y up_drive_1.A}
    dn_gate_b    {0 0}  {dn_gate_b.Y dn_drive_1.A}
    up_gate      {0 1}  {up_gate.Y up_drive_b_1.A}
    dn_gate      {0 1}  {dn_gate.Y dn_drive_b_1.A}
    up_drive_1   {0 2}  {up_drive_1.Y up_drive_2.A}
    dn_drive_1   {0 2}  {dn_drive_1.Y dn_drive_2.A}
    up_drive_2   {0 3}  {up_drive_2.Y up_drive_3.A}
    dn_drive_2   {0 3}  {dn_drive_2.Y dn_drive_3.A}
    up_drive_b_1 {0 4}  {up_drive_b_1.Y up_drive_b_2.A}
    dn_drive_b_1 {0 4}  {dn_drive_b_1.Y dn_drive_b_2.A}
    up_drive_b_2 {0 5}  {up_drive_b_2.Y up_drive_b_3.A}
    dn_drive_b_2 {0 5}  {dn_drive_b_2.Y dn_drive_b_3.A}
    UP           {0 6}  {up_drive_3.Y}
    DN           {0 6}  {dn_drive_3.Y}
    UPB          {0 7}  {up_drive_b_3.Y}
    DNB          {0 7}  {dn_drive_b_3.Y}
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

set crossing {up_fall -1.8 up_rise -0.6 dn_fall 0.6 dn_rise 1.8}
set ports_left  {REF UP UPB}
set ports_right {FB DN DNB}

# A pin whose straight run to the channel would pass or run beside another
# net's pin leaves on Metal4 instead, over a stacked cut.
proc net_of_pin {pin} {
    foreach {net where members} [concat $::nets $::nets_low] {
        if {$pin in $members} { return $net }
    }
    error "pin $pin is on no net"
}

proc farther {row y1 y2} {
    if {$row == 0} { return [expr {$y1 > $y2}] }
    return [expr {$y1 < $y2}]
}

dict for {pin spot} $pins {
    lassign $spot x y row layer kind
    if {$layer ne "m2"} continue
    dict for {other other_spot} $pins {
        lassign $other_spot ox oy orow olayer
        if {$other eq $pin || $orow != $row || abs($ox - $x) >= 0.46} continue
        if {[net_of_pin $pin] eq [net_of_pin $other]} continue
        if {$olayer eq "m2" && [farther $row $y $oy] || ($y == $oy && $pin > $other)} {
            dict set pins $pin [list $x $y $row m4 $kind]
        }
    }
}

# The span of a net's track
proc plan {net row track members} {
    set xs {}
    foreach pin $members {
        lassign [dict get $::pins $pin] x y pin_row
        if {$pin_row != $row} { error "pin $pin of net $net is not in row $row" }
        lappend xs $x
    }
    if {[dict exists $::crossing $net]} { lappend xs [expr {$::centre + [dict get $::crossing $net]}] }
    if {$net in $::ports_left} { lappend xs $::left }
    if {$net in $::ports_right} { lappend xs $::right }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# A twisted net's pins right of the centre run to its right track, and the
# caller draws its own tracks.
proc route {net row track members x1 x2 {track_right ""}} {
    foreach pin $members {
        lassign [dict get $::pins $pin] x y pin_row layer kind
        set y_track [track_y $row [expr {$track_right ne "" && $x > $::centre ? $track_right : $track}]]
        if {$kind in {cell gate}} { cut via1 $x $y upright }
        if {$layer eq "m2"} {
            vertical m2 $x $y $y_track
            cut via2 $x $y_track
        } else {
            if {$kind ne "stacked"} {
                cut via2 $x $y
                cut via3 $x $y
                if {$kind ne "device"} { pad m2 $x $y $row }
                pad m3 $x $y $row
            }
            vertical m4 $x $y $y_track
            cut via3 $x $y_track
        }
    }
    set y_track [track_y $row $track]
    if {$track_right eq ""} { horizontal m3 $y_track $x1 $x2 }
    if {$net in [concat $::ports_left $::ports_right RSTN]} {
        set x_label [expr {$net in $::ports_right ? $x2 : $x1}]
        box [um [expr {$x_label - 0.1}]] [um [expr {$y_track - 0.1}]] [um [expr {$x_label + 0.1}]] [um [expr {$y_track + 0.1}]]
        label $net c m3
    }
}

set spans [dict create]
foreach {net where members} [concat $nets $nets_low] {
    dict set spans [lindex $where 0],$net [plan $net {*}$where $members]
}

# Nets that must match see the same wiring capacitance. The lighter ones of
# each group (the clocks of one half, the four half outputs, the two legs
# through the pass gates) get their track in the given channel lengthened on
# the side given, by lengths set from this drawing's extraction.
#
# The DN flops' outputs are left 0.19 and 0.24 fF lighter than the UP ones.
# Each DN output still couples 0.25 fF to the falling inverted outputs of the
# two flops of its half, against 0.13 fF on the UP output, and the lighter
# load brings UP - DN back to the schematic's at ss and tt.
set lengthen {
    ref_rise  1 right 12.50
    ref_fall  1 right 11.12
    up_rise   1 right 18.50
    up_fall   1 left  22.10
    dn_rise   1 right  4.65
    dn_fall   1 left   2.60
    dn_late   0 right 15.90
}
foreach {net row side extra} $lengthen {
    lassign [dict get $spans $row,$net] x1 x2
    if {$side eq "left"} { set x1 [expr {$x1 - $extra}] } else { set x2 [expr {$x2 + $extra}] }
    if {$x1 < $left || $x2 > $right} { error "net $net lengthened past the block's edge" }
    dict set spans $row,$net [list $x1 $x2]
}

# The inverted t_d legs swap tracks at the centre, so that each runs beside
# its own side's delayed leg, which rises as it falls. On fixed tracks the
# UP one would run next to both delayed legs and take more than twice the
# other's coupling.
# Each twisted net: its track right of the centre, where its left track
# ends and its right track starts, and the layer of its jog.
set twist {
    up_late_b {9  0.0 0.0 m2}
    dn_late_b {7 -0.7 0.7 m4}
}

foreach {net where members} [concat $nets $nets_low] {
    lassign $where row track
    lassign [dict get $spans $row,$net] x1 x2
    set track_of($row,$net) $track
    if {![dict exists $twist $net]} {
        route $net $row $track $members $x1 $x2
        lappend track_spans [list $row $track $x1 $x2 $net]
        continue
    }
    lassign [dict get $twist $net] track_right end_left start_right layer
    set end_left [expr {$centre + $end_left}]
    set start_right [expr {$centre + $start_right}]
    route $net $row $track $members $x1 $x2 $track_right
    horizontal m3 [track_y $row $track] $x1 $end_left
    horizontal m3 [track_y $row $track_right] $start_right $x2
    lappend track_spans [list $row $track $x1 $end_left $net]
    lappend track_spans [list $row $track_right $start_right $x2 $net]

    # jog between the tracks
    set y_left [track_y $row $track]
    set y_right [track_y $row $track_right]
    if {$layer eq "m2"} {
        cut via2 $end_left $y_left
        cut via2 $start_right $y_right
        vertical m2 $end_left $y_left $y_right
    } else {
        set y_mid [expr {($y_left + $y_right) / 2}]
        cut via3 $end_left $y_left
        cut via3 $start_right $y_right
        vertical m4 $end_left $y_left $y_mid
        horizontal m4 $y_mid $end_left $start_right
        vertical m4 $start_right $y_mid $y_right
    }
}

# crossings between the channels
foreach {net offset} $crossing {
    set x [expr {$centre + $offset}]
    set y_high [track_y 1 $track_of(1,$net)]
    set y_low  [track_y 0 $track_of(0,$net)]
    foreach y [list $y_high $y_low] {
        cut via3 $x $y
        cut via4 $x $y
        paint_box m4 [expr {$x - 0.11}] [expr {$y - 0.35}] [expr {$x + 0.11}] [expr {$y + 0.35}]
    }
    vertical m5 $x $y_low $y_high
}

# VSS shields beside each crossing, tied to the outer shield track
set y_low [track_y 0 1]
set y_top [track_y 1 [lindex $shields end]]
foreach offset {-2.4 -1.2 0 1.2 2.4} {
    set x [expr {$centre + $offset}]
    cut via3 $x $y_top
    cut via4 $x $y_top
    paint_box m4 [expr {$x - 0.11}] [expr {$y_top - 0.35}] [expr {$x + 0.11}] [expr {$y_top + 0.35}]
    vertical m5 $x $y_low $y_top
}

# two nets on one track must stay apart, and off the shields
foreach a $track_spans {
    lassign $a row track x1 x2 net
    if {($row == 1 && $track in $shields) || ($row == 0 && $track in $shields_low)} {
        puts "ipfd.tcl: net $net is on shield track $track"
        set clash 1
    }
    foreach b $track_spans {
        lassign $a row_a track_a x1_a x2_a net_a
        lassign $b row_b track_b x1_b x2_b net_b
        if {$net_a >= $net_b || $row_a != $row_b || $track_a != $track_b} continue
        if {$x1_a < $x2_b + 0.6 && $x1_b < $x2_a + 0.6} {
            puts "ipfd.tcl: nets $net_a and $net_b overlap on track $track_a of row $row_a"
            set clash 1
        }
    }
}
if {[info exists clash]} { quit -noprompt }

# ----------------------------------------------------------------------------
# Supply ports and output
# ----------------------------------------------------------------------------

box [um [expr {$left + 0.1}]] [um [expr {$row_height - 0.1}]] [um [expr {$left + 0.3}]] [um [expr {$row_height + 0.1}]]
label VDD c m1
box [um [expr {$left + 0.1}]] -0.1um [um [expr {$left + 0.3}]] 0.1um
label VSS c m1

set order 1
foreach port {REF FB RSTN UP UPB DN DNB VDD VSS} {
    port $port index $order
    incr order
}

select top cell
puts "ipfd.tcl: [format %.2f [expr {$right - $left}]] um wide"
gds write $gds_out
quit -noprompt
