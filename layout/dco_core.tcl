# The n half is the p half flipped about the x axis, since the core only swaps p for n
# there.  Each half has its own copy of every shared track, and metal4 joiners in the
# gaps between devices tie the two copies together.

units microns
drc off

set pitch 0.51
set gap 1.0
set channel_edge 0.8
set row_top -12.4

# channel tracks from the axis outwards, each with the pitch before it.  Ring nodes are
# a micron apart, since at minimum pitch neighbouring node tracks coupled 12 to 25 fF.
set tracks {
    vss 0 vdd 0.45 inj_en 0.45 inj_enb 0.45 inj 0.45 injb 0.45
    other1 1.0 other2 1.0 other3 1.0 own1 1.0 own2 1.0 own3 1.0
    vring 1.0 head 0.6 mid 0.45 tail 0.45
}
set locals {head_a head mid_a mid tail_a tail dh2 head dm2 mid dt2 tail dh3 head dm3 mid dt3 tail}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track_y {net} {
    global tracks locals channel_edge
    if {[dict exists $locals $net]} {
        set net [dict get $locals $net]
    }
    set y [expr {-$channel_edge}]
    foreach {name pitch} $tracks {
        set y [expr {$y - $pitch}]
        if {$name eq $net} {
            return $y
        }
    }
    error "no track for net $net"
}

# drop to a track
proc drop {net x y} {
    global span
    set top [track_y $net]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.15}]
    cut via3 $x $top
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# via stack, metal1 to metal4
proc stack {x y} {
    cut via1 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.37}] [expr {$x + 0.1}] [expr {$y + 0.37}]
    cut via2 $x $y
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.37}] [expr {$x + 0.1}] [expr {$y + 0.37}]
    cut via3 $x $y
}

# generator cells, one a size
proc generated {type w nf} {
    global made current
    set key $type/$w/$nf
    if {![dict exists $made $key]} {
        load scratch -silent
        box 0um 0um 0um 0um
        set name scratch[dict size $made]
        # The generator's full-height Metal2 on every source and drain stripe added about
        # 0.8 fF a stripe pair, so stripes stay on Metal1 and the straps take them on Metal2.
        # Narrow gates get no Via1 either, since the generator's Metal2 there breaks M2.b.
        set gate_vias [expr {$w < 1.0 ? 0 : 100}]
        magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l 0.13 nf $nf m 1 guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate $gate_vias
        dict set made $key [instance list celldef $name]
        load $current -silent
    }
    return [dict get $made $key]
}

proc footprint {type w nf} {
    set half [expr {$type eq "p" ? max($nf * 0.255 + 0.46, 1.2) : $nf * 0.255 + 0.15}]
    set left [expr {$nf == 1 ? max($half, 0.915) : $half}]
    return [list $left $half]
}

# Even stripes go to the ends net and odd ones to the middle net, so a ring node takes
# the inner stripes and the fewest of them.
proc device {type w nf x ends middle gate} {
    global row_top pitch
    set top $row_top
    set origin [expr {$top - ($w / 2.0 - 0.095)}]
    getcell [generated $type $w $nf] child 0 0 parent [um $x] [um $origin]

    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + ($i - $nf / 2.0 + 0.5) * $pitch}]
    }
    set x_ends [lindex $stripes 0]
    set x_middle [lindex $stripes 1]
    set x_gate [expr {$nf >= 2 ? [lindex $stripes 2] : $x - 0.765}]

    # gate bar
    set y_gate [expr {$top + 0.22}]
    set low [expr {min([lindex $gates 0] - 0.215, $x_gate - 0.15)}]
    set high [expr {max([lindex $gates end] + 0.215, $x_gate + 0.15)}]
    rect metal1 $low [expr {$top + 0.115}] $high [expr {$top + 0.325}]
    if {$w < 1.0} {
        set low [expr {$x_gate - 0.41}]
        set high [expr {$x_gate + 0.11}]
    } else {
        set low [expr {min([lindex $gates 0] - 0.1, $x_gate - 0.15)}]
        set high [expr {max([lindex $gates end] + 0.1, $x_gate + 0.15)}]
    }
    rect metal2 $low [expr {$top + 0.075}] $high [expr {$top + 0.365}]
    if {$nf == 1} {
        cut via1 $x_gate $y_gate
    }
    cut via2 $x_gate $y_gate
    rect metal3 [expr {$x_gate - 0.19}] [expr {$y_gate - 0.19}] [expr {$x_gate + 0.19}] [expr {$y_gate + 0.19}]
    cut via3 $x_gate $y_gate
    drop $gate $x_gate $y_gate

    if {$w < 1.0} {
        set y [expr {$top - $w / 2.0 - 0.05}]
        foreach x_stripe [list $x_ends $x_middle] net [list $ends $middle] {
            rect metal1 [expr {$x_stripe - 0.16}] [expr {$y - 0.175}] [expr {$x_stripe + 0.16}] [expr {$y + 0.135}]
            cut via1 $x_stripe $y
            rect metal2 [expr {$x_stripe - 0.12}] [expr {$y - 0.5}] [expr {$x_stripe + 0.12}] [expr {$y + 0.15}]
            cut via2 $x_stripe $y
            rect metal3 [expr {$x_stripe - 0.12}] [expr {$y - 0.5}] [expr {$x_stripe + 0.12}] [expr {$y + 0.15}]
            cut via3 $x_stripe $y
            drop $net $x_stripe $y
        }
        set y_ends $y
    } else {
        set y_ends [expr {$top - 1.0}]
        set y_middle [expr {$top - 0.4}]
        foreach parity {0 1} y [list $y_ends $y_middle] net [list $ends $middle] {
            set picked {}
            for {set i $parity} {$i <= $nf} {incr i 2} {
                lappend picked [lindex $stripes $i]
            }
            set low [expr {[lindex $picked 0] - 0.15}]
            set high [expr {[lindex $picked end] + 0.15}]
            if {$high - $low < 0.5} {
                if {$parity == 0} {
                    set low [expr {$high - 0.5}]
                } else {
                    set high [expr {$low + 0.5}]
                }
            }
            rect metal2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
            foreach x_stripe $picked {
                rect metal1 [expr {$x_stripe - 0.13}] [expr {$y - 0.2}] [expr {$x_stripe + 0.13}] [expr {$y + 0.2}]
                cut via1 $x_stripe $y
            }
            set x_drop [lindex $picked 0]
            cut via2 $x_drop $y
            rect metal3 [expr {$x_drop - 0.19}] [expr {$y - 0.19}] [expr {$x_drop + 0.19}] [expr {$y + 0.19}]
            cut via3 $x_drop $y
            drop $net $x_drop $y
        }
    }

    # N-well tap under a pmos, tied to its source on the ends drop.  Magic reads any N-well
    # narrower than 2.28 um with p+ inside as a pnp, so every well is made wider.
    if {$type eq "p"} {
        set bottom [expr {$top - $w}]
        set well [expr {max($nf * 0.255 + 0.46, 1.2)}]
        set tap [expr {max(0.45, $nf * 0.255 + 0.1)}]
        rect nwell [expr {$x - $well}] [expr {$bottom - 1.5}] [expr {$x + $well}] [expr {$top + 0.4}]
        rect nsd [expr {$x - $tap}] [expr {$bottom - 1.2}] [expr {$x + $tap}] [expr {$bottom - 0.7}]
        rect nsc [expr {$x - $tap + 0.09}] [expr {$bottom - 1.11}] [expr {$x + $tap - 0.09}] [expr {$bottom - 0.79}]
        rect metal1 [expr {min($x - $tap, $x_ends - 0.3)}] [expr {$bottom - 1.2}] [expr {$x + $tap}] [expr {$bottom - 0.7}]
        set y_tap [expr {$bottom - 0.95}]
        stack $x_ends $y_tap
        rect metal4 [expr {$x_ends - 0.1}] [expr {$y_tap - 0.15}] [expr {$x_ends + 0.1}] [expr {$y_ends + 0.15}]
    }
}

# device row, gaps kept for drops and joiners
proc row {x devices} {
    global gap gaps
    set first 1
    foreach entry $devices {
        lassign $entry name type w nf ends middle gate
        lassign [footprint $type $w $nf] left right
        if {!$first} {
            dict set gaps $name [expr {$x + $gap / 2.0}]
            set x [expr {$x + $gap}]
        }
        set first 0
        set x [expr {$x + $left}]
        device $type $w $nf $x $ends $middle $gate
        set x [expr {$x + $right}]
    }
    return $x
}

# MIM unit below the row, dropped through two gaps
proc capacitor {top_net top_gap bottom_gap} {
    global gaps row_top
    set x_top [dict get $gaps $top_gap]
    set x_bottom [dict get $gaps $bottom_gap]
    set xc [expr {($x_top + $x_bottom) / 2.0}]
    set yc [expr {$row_top - 8.95}]
    magic::gencell sg13g2::cap_cmim cap_$top_net w 5.7 l 5.7
    set unit [instance list celldef cap_$top_net]
    select cell cap_$top_net
    delete
    getcell $unit child 0 0 parent [um $xc] [um $yc]

    # top plate
    set edge [expr {$yc + 3.45}]
    set y_island [expr {$edge + 0.9}]
    rect metal6 [expr {$x_top - 0.82}] $yc [expr {$x_top + 0.82}] [expr {$edge + 1.75}]
    rect metal5 [expr {$x_top - 0.5}] [expr {$edge + 0.4}] [expr {$x_top + 0.5}] [expr {$edge + 1.4}]
    cut via5 $x_top $y_island 0.31
    cut via4 $x_top $y_island
    drop $top_net $x_top $y_island

    # bottom plate, in the Metal5 margin
    set y_plate [expr {$edge - 0.25}]
    cut via4 $x_bottom $y_plate
    drop vss $x_bottom $y_plate
}

# tracks
proc tracks_to {left} {
    global span
    dict for {net range} $span {
        lassign $range low high
        if {$net in {vss vdd inj_en inj_enb}} {
            set low $left
        }
        set y [track_y $net]
        rect metal3 [expr {$low - 0.25}] [expr {$y - 0.1}] [expr {$high + 0.25}] [expr {$y + 0.1}]
    }
}

set made [dict create]
set left_end -5.5

# joiners: net, p half track, n half track, gap
set joiners {
    vss vss vss MXNp1
    vring vring vring MXNp2
    vdd vdd vdd MNDa22
    inj inj inj MNIa2
    injb injb injb MNSa2
    inj_en inj_en inj_en MNSa1
    inj_enb inj_enb inj_enb MNTa2
    p1 own1 other1 MPp1
    n1 other1 own1 MNp1
    p2 own2 other2 MPp2
    n2 other2 own2 MNp2
    p3 own3 other3 MPp3
    n3 other3 own3 MNp3
}

# p half
set current dco_core_half
load $current -silent
set span [dict create]
set gaps [dict create]

set stage {}
foreach k {1 2 3} {
    set next [expr {$k % 3 + 1}]
    dict set stage $k [list \
        [list MXPp$k p 3.6 1 vring own$k other$k] \
        [list MPp$k p 3.0 6 vring own$next own$k] \
        [list MNp$k n 3.0 4 vss own$next own$k] \
        [list MXNp$k n 2.4 1 vss own$k other$k]]
}
set injector {
    {MNTa1 n 2.6 1 head_a own1 inj_enb}
    {MNSa1 n 4.0 2 head_a own1 inj_en}
    {MNIa1 n 4.0 2 mid_a head_a inj}
    {MNHa n 4.0 2 mid_a own1 inj_enb}
    {MNIa2 n 4.0 2 mid_a tail_a injb}
    {MNSa2 n 4.0 2 tail_a other1 inj_en}
    {MNTa2 n 2.6 1 tail_a own1 inj_enb}
}
foreach k {2 3} {
    dict set dummy $k [list \
        [list MNDa${k}s1 n 4.0 2 dh$k own$k vdd] \
        [list MNDa${k}1 n 4.0 2 dm$k dh$k vdd] \
        [list MNDa${k}2 n 4.0 2 dm$k dt$k vss] \
        [list MNDa${k}s2 n 4.0 2 dt$k other$k vdd]]
}

set x 0.0
set x [row $x $injector]
set x [row [expr {$x + $gap}] [dict get $stage 1]]
set x [row [expr {$x + $gap}] [dict get $stage 2]]
set x [row [expr {$x + $gap}] [dict get $dummy 2]]
set x [row [expr {$x + $gap}] [dict get $stage 3]]
set x [row [expr {$x + $gap}] [dict get $dummy 3]]
set right_end $x

capacitor mid_a MNIa1 MNHa
capacitor dm2 MNDa21 MNDa2s2
capacitor dm3 MNDa31 MNDa3s2

foreach {net below above at} $joiners {
    set x [dict get $gaps $at]
    foreach track [list $below $above] {
        lassign [dict get $span $track] low high
        dict set span $track [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}
set joiner_gaps $gaps

tracks_to $left_end
save dco_core_half

# top cell
set current dco_core
load $current -silent
getcell dco_core_half child 0 0 parent 0um 0um
getcell dco_core_half v child 0 0 parent 0um 0um

set span [dict create]
set gaps [dict create]
row -5.2 {
    {MNE n 0.3 1 vss inj_enb inj_en}
    {MPE p 0.5 1 vdd inj_enb inj_en}
}

rect psd $left_end -0.3 $right_end 0.3
rect psc [expr {$left_end + 0.09}] -0.21 [expr {$right_end - 0.09}] 0.21
rect metal1 $left_end -0.3 $right_end 0.3

set ports {vring vss p1 n1 p2 n2 p3 n3 inj injb inj_en vdd}
foreach {net below above at} $joiners {
    set x [dict get $joiner_gaps $at]
    set y_below [track_y $below]
    set y_above [expr {-[track_y $above]}]
    rect metal4 [expr {$x - 0.1}] [expr {$y_below - 0.15}] [expr {$x + 0.1}] [expr {$y_above + 0.15}]
    cut via3 $x $y_below
    cut via3 $x $y_above
    if {$net eq "vss"} {
        stack $x 0.0
    }
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        box [um [expr {$x - 0.1}]] [um -0.1] [um [expr {$x + 0.1}]] [um 0.1]
        label $net c metal4
        port make [expr {$index + 1}]
    }
}

save dco_core
gds write dco_core.gds
quit -noprompt
