# Boost latch layout (Magic, sky130A): run from the project root

set root [pwd]
set outdir [file join $root build layout]
file mkdir $outdir
foreach suffix {mag gds lef} { file delete -force [file join $outdir bstlatch.$suffix] }

proc read_devices {path} {
    set devices [dict create]
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s+w=(\S+)\s+l=(\S+)} \
                $line -> name drain gate source bulk kind w l]} {
            dict set devices $name [dict create d $drain g $gate s $source kind $kind w $w l $l]
        }
    }
    close $file
    return $devices
}

proc lookup {table key fallback} {
    if {[dict exists $table $key]} { return [dict get $table $key] }
    return $fallback
}

set devices [read_devices [file join $root cells bstlatch.spice]]

# A wide device may be written as its drawn fingers (NAMEa, NAMEb, ...), which are placed as one
dict for {name device} $devices {
    if {![regexp {^(.*)a$} $name -> base] || ![dict exists $devices ${base}b]} continue
    set total 0
    foreach letter {a b c d e f} {
        if {![dict exists $devices $base$letter]} break
        set finger [dict get $devices $base$letter]
        foreach key {d g s kind w l} {
            if {[dict get $finger $key] ne [dict get $device $key]} { error "$base$letter differs from ${base}a" }
        }
        set total [expr {$total + [dict get $finger w]}]
        set devices [dict remove $devices $base$letter]
    }
    dict set device w $total
    dict set devices $base $device
}
set net_uses [dict create]
dict for {name device} $devices {
    foreach terminal {d g s} { dict incr net_uses [dict get $device $terminal] }
}

# Fingers. The mon stage and unit 7 are cut to fingers of at most 3 um, so their shared row
# stays low.
set fingers {
    Xhead0 6 Xhead1 6 Xhead2 6 Xhead3 6
    Xout0p 2 Xout1p 2 Xout2p 2 Xout3p 2
    Xout0n 2 Xout1n 2 Xout2n 2 Xout3n 2
    Xrsthi1 6 Xrstlo1 6 Xrsthi2 5 Xrstlo2 5
    Xsethi1 5 Xsethi2 3 Xsetlo1 5 Xsetlo2 3
    Xdinvp 4 Xdinvn 4
    Xtail2n 2 Xtail2p 2 Xtail3n 2 Xtail3p 2
    Xmonlon 3 Xmonlop 3 Xmonhin 3 Xmonhip 3 Xmonrn 5 Xmonrp 5 Xmonln 6 Xmonlp 6
    Xu7an1 2 Xu7an2 2 Xu7bn1 2 Xu7bn2 2 Xu7on1 3 Xu7on2 3
    Xu7ap1 2 Xu7ap2 2 Xu7bp1 2 Xu7bp2 2 Xu7op1 3 Xu7op2 3
    Xrelhin1 2 Xrelhin2 2 Xrelhin3 2 Xrelhin4 3
    Xrellon1 2 Xrellon2 2 Xrellon3 2 Xrellon4 2 Xrellon5 3
}

# Units 1 to 6 of the release line are wired on li and metal1 beside their own devices, so their
# nets never enter a channel. Unit 7 goes through the channels to the compares.
set local_nets {}
foreach k {1 2 3 4 5 6} {
    lappend local_nets pass${k}_b take${k}_b line$k u${k}ax u${k}bx u${k}ox
}

# Unit 1 is the start of the line, so its line input is tied to the tap at the end of the row
set local_gates {Xu1an1 Xu1ap1}

# Devices drawn with the drain strip on the left
set flipped {}
foreach k {1 2 3 4 5 6} {
    lappend flipped Xu${k}on1 Xu${k}on2 Xu${k}an1 Xu${k}an2 Xu${k}op2 Xu${k}bp1 Xu${k}ap2
}

# Placement, left to right in each row. Nmos rows face their gates up and pmos rows down, so a
# row pair shares a gate channel and the pairs meet at their source/drain channels. Unit 7 sits
# at the left edge over the compares it drives, with the mon stage next to it and units 6 to 1
# beyond.

# Each unit takes six device columns: the output gate, the take gate and the pass gate. The gap
# before the pass gate makes room for the take_b riser.
proc unit_row {kind} {
    set items {}
    foreach k {6 5 4 3 2 1} {
        lappend items Xu${k}o${kind}1 Xu${k}o${kind}2 Xu${k}b${kind}2 Xu${k}b${kind}1 {gap 0.3} \
            Xu${k}a${kind}1 Xu${k}a${kind}2
        if {$k % 2 == 0} { lappend items tap }
    }
    return $items
}

proc decode_row {kind} {
    set items [list tap Xrinv0$kind Xrinv1$kind Xrinv2$kind tap]
    set count 0
    foreach k {1 2 3 4 5 6 7 0} {
        lappend items [list chain Xdec$k${kind}1 Xdec$k${kind}2 Xdec$k${kind}3] Xdec$k$kind
        if {[incr count] % 2 == 0} { lappend items tap }
    }
    return $items
}

set rows [list \
    n1 n {tap Xoff0 Xoff1 Xoff2 Xoff3 tap {gap 1.76} Xsethi2 Xsethi1 Xout0n Xout1n Xkinvn Xkeepn Xout2n Xout3n
          Xsetlo1 Xsetlo2 tap {gap 2.88} Xtail1n Xtail2n Xtail3n Xdinvn tap} \
    p1 p {tap Xhead0 Xhead1 tap Xrsthi2 Xrsthi1 Xout0p Xout1p Xkinvp Xkeepp Xout2p Xout3p Xrstlo1 Xrstlo2
          tap Xtail1p Xtail2p Xtail3p Xdinvp tap Xhead2 Xhead3 tap} \
    n2 n {tap Xrelhin2 Xrelhin1 Xrelhin3 Xrelhin4 tap Xrellon2 Xrellon1 Xrellon3 Xrellon4 Xrellon5 tap
          {chain Xarmhi0n1 Xarmhi0n2} {chain Xarmhi1n1 Xarmhi1n2} {chain Xarmlo0n1 Xarmlo0n2}
          {chain Xarmlo1n1 Xarmlo1n2} tap {chain Xsel0n1 Xsel0n2} {chain Xsel1n1 Xsel1n2}
          {chain Xsel2n1 Xsel2n2} {chain Xsel3n1 Xsel3n2} tap} \
    p2 p {tap Xrelhip1 Xrelhip2 Xrelhip3 Xrelhip4 tap Xrellop1 Xrellop2 Xrellop3 Xrellop4 Xrellop5 tap
          {chain Xarmhi0p1 Xarmhi0p2} {chain Xarmhi1p1 Xarmhi1p2} {chain Xarmlo0p1 Xarmlo0p2}
          {chain Xarmlo1p1 Xarmlo1p2} tap {chain Xsel0p1 Xsel0p2} {chain Xsel1p1 Xsel1p2}
          {chain Xsel2p1 Xsel2p2} {chain Xsel3p1 Xsel3p2} tap} \
    n3 n [concat {tap Xu7bn2 Xu7bn1 Xu7on2 Xu7on1 Xu7an2 Xu7an1 tap Xmonlon Xmonhin Xmonrn Xmonln tap} [unit_row n] tap] \
    p3 p [concat {tap Xu7bp2 Xu7bp1 Xu7op2 Xu7op1 Xu7ap2 Xu7ap1 tap Xmonlop Xmonhip Xmonrp Xmonlp tap} [unit_row p] tap] \
    n4 n [decode_row n] \
    p4 p [decode_row p] \
]

# The unit and decode rows are drawn as matched pmos/nmos pairs, every pmos gate right above the
# nmos gate of the same net, so each pair shares one gate channel
set shared_gates {p3 n3 p4 n4}

# Device geometry (um)
set strip_edge 0.145
set diff_space 0.27
set tap_half 0.205
set tap_height 0.8
set track_pitch 0.64

# The first track of a channel runs right over the via landings of its row, so a terminal on it
# needs no stub
set sd_first 0.16
set gate_gap 0.37

# Gate contact centre beyond the diffusion, as the generators draw it
set pad_offset {n 0.275 p 0.32}

proc finger_pitch {l nf} {
    if {$nf == 1} { return [expr {$l + 0.29}] }
    return [expr {max($l, 0.185) + 0.295}]
}

# A chain is a series or parallel stack of single devices, each with its own gate contact, whose
# shared nodes are joined by a metal1 bar at the channel end. A node gets a via landing only if
# some other device uses it, so series stacks keep their inner nodes off the channels.
proc place_chain {members cursor} {
    global devices net_uses diff_space strip_edge local_nets pad_offset
    set first [dict get $devices [lindex $members 0]]
    foreach start [list [dict get $first d] [dict get $first s]] {
        set nodes [list $start]
        set node $start
        set ok 1
        foreach name $members {
            set device [dict get $devices $name]
            if {[dict get $device d] eq $node} {
                set node [dict get $device s]
            } elseif {[dict get $device s] eq $node} {
                set node [dict get $device d]
            } else {
                set ok 0
                break
            }
            lappend nodes $node
        }
        if {$ok} break
    }
    if {!$ok} { error "chain $members does not share its nodes" }

    set kind [dict get $first kind]
    set placed {}
    set pins {}
    set jumpers {}
    set last [expr {[llength $members] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set name [lindex $members $index]
        set device [dict get $devices $name]
        set w [dict get $device w]
        set l [dict get $device l]
        set pitch [finger_pitch $l 1]
        set x0 [expr {$cursor + $diff_space + $strip_edge}]
        set left [lindex $nodes $index]
        set right [lindex $nodes [expr {$index + 1}]]
        set left_pin [expr {$index == 0 && $left ni $local_nets}]
        set right_pin [expr {($index == $last || [dict get $net_uses $right] > 2) && $right ni $local_nets}]
        lappend placed [list device $name $x0 1 $pitch $w $l [list $left $right] [list $left_pin $right_pin] 0]
        if {$left_pin} { lappend pins [list $left sd $x0] }
        if {$right_pin} { lappend pins [list $right sd [expr {$x0 + $pitch}]] }
        if {$index > 0} { lappend jumpers [list $previous $x0] }
        set pad [expr {$w + [dict get $pad_offset $kind] - 0.125}]
        lappend pins [list [dict get $device g] g [expr {$x0 + $pitch / 2.0}] $pad]
        set previous [expr {$x0 + $pitch}]
        set cursor [expr {$previous + $strip_edge}]
    }
    return [list $kind $placed $jumpers $pins $cursor]
}

# Place every row along x and list its terminals as {net channel x landing}
set terminals [dict create]
set items [dict create]
set row_jumpers [dict create]
set row_width [dict create]
set device_x [dict create]
foreach {row kind names} $rows {
    set cursor [expr {0.6 - $diff_space}]
    set placed {}
    set jumpers {}
    set pins {}
    set wmax 0
    set gate_zone [lookup $shared_gates $row $row].g
    foreach name $names {
        if {[lindex $name 0] eq "gap"} {
            set cursor [expr {$cursor + [lindex $name 1]}]
            continue
        }
        if {$name eq "tap"} {
            set x [expr {$cursor + $diff_space + $tap_half}]
            set cursor [expr {$x + $tap_half}]
            lappend placed [list tap $x]
            lappend pins [list [expr {$kind eq "n" ? "vss" : "vdd"}] $row.sd $x]
            continue
        }
        if {[lindex $name 0] eq "chain"} {
            lassign [place_chain [lrange $name 1 end] $cursor] chain_kind chain_items chain_jumpers chain_pins cursor
            if {$chain_kind ne $kind} { error "$name is not in a ${kind}fet row" }
            lappend placed {*}$chain_items
            lappend jumpers {*}$chain_jumpers
            foreach item $chain_items {
                dict set device_x [lindex $item 1] [lindex $item 2]
                set wmax [expr {max($wmax, [lindex $item 5])}]
            }
            foreach pin $chain_pins {
                lassign $pin net zone x pad
                if {$zone eq "sd"} {
                    lappend pins [list $net $row.sd $x]
                } elseif {$net ni $local_nets} {
                    lappend pins [list $net $gate_zone $x $pad]
                }
            }
            continue
        }
        set device [dict get $devices $name]
        if {[dict get $device kind] ne $kind} { error "$name is not a ${kind}fet" }
        set nf [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : 1}]
        set l [dict get $device l]
        set w [expr {double([dict get $device w]) / $nf}]
        if {abs($w * 200 - round($w * 200)) > 1e-6} { error "$name finger width $w is off grid" }
        set pitch [finger_pitch $l $nf]
        set x0 [expr {$cursor + $diff_space + $strip_edge}]
        set cursor [expr {$x0 + $nf * $pitch + $strip_edge}]
        set first_net [dict get $device [expr {$name in $flipped ? "d" : "s"}]]
        set other_net [dict get $device [expr {$name in $flipped ? "s" : "d"}]]
        set nets {}
        set landings {}
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $other_net : $first_net}]
            lappend nets $net
            lappend landings [expr {$net ni $local_nets}]
            if {$net ni $local_nets} { lappend pins [list $net $row.sd [expr {$x0 + $k * $pitch}]] }
        }
        set gate [dict get $device g]
        set gate_local [expr {$gate in $local_nets || $name in $local_gates}]
        lappend placed [list device $name $x0 $nf $pitch $w $l $nets $landings $gate_local]
        dict set device_x $name $x0
        if {!$gate_local} {
            set pad [expr {$w + [dict get $pad_offset $kind] - 0.125}]
            lappend pins [list $gate $gate_zone [expr {$x0 + $nf * $pitch / 2.0}] $pad]
        }
        set wmax [expr {max($wmax, $w)}]
    }
    dict set items $row $placed
    dict set row_jumpers $row $jumpers
    dict set terminals $row $pins
    dict set row_width $row [expr {$cursor + 0.6}]
    dict set row_wmax $row $wmax
    dict set row_kind $row $kind
}

# Every drawn device must be in a row exactly once
set seen [dict create]
dict for {row placed} $items {
    foreach item $placed {
        if {[lindex $item 0] ne "device"} continue
        set name [lindex $item 1]
        if {[dict exists $seen $name]} { error "$name placed twice" }
        dict set seen $name 1
    }
}
dict for {name device} $devices {
    if {![dict exists $seen $name]} { error "$name not placed" }
}

# In a shared gate channel both rows reach the same tracks, so a gate stub may only meet the
# stub of the same net, at the same place
dict for {upper lower} $shared_gates {
    set lower_gates [lsearch -all -inline -glob [dict get $terminals $lower] "* $lower.g *"]
    foreach pin [lsearch -all -inline -glob [dict get $terminals $upper] "* $lower.g *"] {
        lassign $pin net zone x
        set partner 0
        foreach other $lower_gates {
            lassign $other other_net - other_x
            if {abs($other_x - $x) < 0.45} {
                if {$other_net ne $net || abs($other_x - $x) > 1e-6} { error "$upper gate $net at $x meets $other_net" }
                set partner 1
            }
        }
        if {!$partner} { error "$upper gate $net at $x has no partner in $lower" }
    }
}

# Channels from the bottom up
set zones {}
foreach {row kind names} $rows {
    if {$kind eq "n"} {
        lappend zones $row.sd $row.g
    } elseif {[dict exists $shared_gates $row]} {
        lappend zones $row.sd
    } else {
        lappend zones $row.g $row.sd
    }
}
set net_zones [dict create]
dict for {row pins} $terminals {
    foreach pin $pins {
        lassign $pin net zone x
        set index [lsearch -exact $zones $zone]
        if {[lsearch -exact [lookup $net_zones $net {}] $index] < 0} { dict lappend net_zones $net $index }
    }
}

# Metal4 columns (x in um) for every net found in two or more channels. The supplies run the
# full height of the cell, and each pick column comes down right over the unit gate it drives.
set columns {
    mon {14.40}
    mon_line {18.88}
    pick1 {59.025}
    pick1_b {62.325}
    pick2 {52.045}
    pick2_b {55.345}
    pick3 {45.745}
    pick3_b {49.045}
    pick4 {38.765}
    pick4_b {42.065}
    pick5 {32.465}
    pick5_b {35.765}
    pick6 {25.485}
    pick6_b {28.785}
    pick7 {1.905}
    pick7_b {8.945}
    vss {2.88 15.04 26.56 40.00 52.80}
    vdd {3.52 15.68 27.20 40.64 53.44}
    b0 {9.28}
    sel0_b {14.40}
    b1 {10.56}
    sel1_b {16.32}
    b2 {13.76}
    sel2_b {24.00}
    b3 {13.12}
    sel3_b {25.92}
    tail2 {20.80}
    boost_b {16.96}
    din {24.64}
    boost {17.60}
    din_b {25.28}
    tail3 {22.72}
    tail1 {28.48}
    rel_hi_b {6.08}
    rel_lo_b {12.48}
    armhi0 {9.92}
    mon_r {13.76}
    line7 {5.44}
    armhi1 {11.84}
    armlo0 {13.12}
    mon_b {11.20}
    take7_b {4.80}
    pass7_b {8.00}
    armlo1 {17.60}
    pick0_b {27.84}
    pick0 {24.64}
    en {25.28}
    s0 {23.36}
    s1 {28.48}
    s2 {29.12}
    s3 {29.76}
    mon_hb {16.96}
    r0_b {18.24}
    r1_b {17.60}
    r2_b {14.40}
}
set supply_nets {vss vdd}

# No two columns may overlap at the same place, and every net that leaves its channel needs one
set column_pitch 0.64
proc column_span {net} {
    global net_zones supply_nets zones
    if {$net in $supply_nets} { return [list 0 [expr {[llength $zones] - 1}]] }
    set indices [dict get $net_zones $net]
    return [list [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]]
}
set column_list {}
dict for {net places} $columns {
    if {![dict exists $net_zones $net]} { error "column for $net, which has no terminal" }
    foreach x $places { lappend column_list [list $net $x {*}[column_span $net]] }
}
foreach a $column_list {
    foreach b $column_list {
        lassign $a net_a x_a low_a high_a
        lassign $b net_b x_b low_b high_b
        if {$net_a eq $net_b || abs($x_a - $x_b) > $column_pitch - 1e-6} continue
        if {$low_a <= $high_b && $low_b <= $high_a} { error "columns of $net_a and $net_b overlap at $x_a" }
    }
}
dict for {net indices} $net_zones {
    if {[llength $indices] > 1 && ![dict exists $columns $net]} { error "$net has no column" }
}

# Track extents in each channel: the terminals of a net and its columns
proc nearest {value candidates} {
    set best [lindex $candidates 0]
    foreach candidate $candidates {
        if {abs($candidate - $value) < abs($best - $value)} { set best $candidate }
    }
    return $best
}
set spans [dict create]
dict for {row pins} $terminals {
    foreach pin $pins {
        lassign $pin net zone x
        set reach [list $x]
        if {$net in $supply_nets} {
            lappend reach [nearest $x [dict get $columns $net]]
        } elseif {[dict exists $columns $net]} {
            lappend reach {*}[dict get $columns $net]
        }
        if {[dict exists $spans $zone $net]} { lappend reach {*}[dict get $spans $zone $net] }
        dict set spans $zone $net [list [tcl::mathfunc::min {*}$reach] [tcl::mathfunc::max {*}$reach]]
    }
}

# Tracks of each channel, from the row outward, supplies last
set tracks {
    n1.sd {
        {boost_b din_b}
        {tail2}
        {tail3}
        {b0 boost setlox tail1}
        {b1}
        {b2}
        {b3}
        {sethix}
        {vss}
    }
    n1.g {
        {boost_b din_b}
        {din}
        {tail2}
        {tail3 tail1}
        {sel0_b boost}
        {sel1_b}
        {sel2_b}
        {sel3_b}
    }
    p1.g {
        {boost_b din}
        {rel_hi_b sel2_b}
        {rel_lo_b tail1}
        {din_b}
        {tail2 sel0_b boost}
        {sel3_b sel1_b}
    }
    p1.sd {
        {boost_b tail1}
        {din_b b2}
        {tail2}
        {tail3 head0 boost}
        {head2 head1}
        {head3 rsthix}
        {rstlox b0}
        {b1}
        {b3}
        {vdd}
    }
    n2.sd {
        {rel_hi_b rel_lo_b sel0_b}
        {sel3_b relhix1 rellox1 rellox3 armlo1}
        {armhi1 sel2_b relhix2}
        {armhi0}
        {rellox2 sel1_b}
        {armlo0}
        {vss}
    }
    n2.g {
        {line7 pass7_b tail2 s0 s1}
        {s3 take7_b tail3}
        {en mon_r armlo1}
        {pick0 s2 mon_b}
        {pick0_b armhi0}
        {armhi1}
        {armlo0}
    }
    p2.g {
        {line7 pass7_b tail2 s0 s2}
        {take7_b tail3 s1}
        {mon_r pick0 s3}
        {mon_b pick0_b}
        {armhi0 en}
        {armhi1}
        {armlo0}
        {armlo1}
    }
    p2.sd {
        {rel_hi_b rel_lo_b sel0_b sel2_b}
        {relhiy relloy armhi1 sel1_b sel3_b}
        {armhi0 armlo0 armlo1}
        {vdd}
    }
    n3.sd {
        {line7 mon_line}
        {take7_b pass7_b mon_hb}
        {mon_r}
        {mon_b}
        {u7bx u7ox u7ax}
        {vss}
    }
    n3.g {
        {take7_b pass7_b mon_hb pick6 pick6_b pick5 pick5_b pick4 pick4_b pick3 pick3_b pick2 pick2_b pick1 pick1_b}
        {mon_line}
        {pick7 pick7_b mon}
        {}
        {}
    }
    p3.sd {
        {line7 mon_line}
        {take7_b pass7_b mon_hb}
        {mon_r}
        {mon_b}
        {vdd}
    }
    n4.sd {
        {r0_b pick4}
        {pick7 pick6 pick2_b}
        {r1_b pick3_b}
        {r2_b pick5 pick1}
        {pick7_b pick5_b}
        {pick6_b pick2}
        {pick4_b}
        {pick0}
        {pick3}
        {pick0_b}
        {pick1_b}
        {vss}
    }
    n4.g {
        {r0 pick1_b}
        {r1}
        {r2}
        {r1_b}
        {r2_b}
        {pick7_b pick6_b pick2_b}
        {r0_b}
        {pick5_b}
        {pick4_b}
        {pick3_b}
        {pick0_b}
    }
    p4.sd {
        {r0_b pick4}
        {pick7 pick6 pick2_b}
        {r1_b pick3_b}
        {r2_b pick5 pick1}
        {pick7_b pick5_b}
        {pick6_b pick2}
        {pick4_b}
        {pick0}
        {pick3}
        {pick0_b}
        {pick1_b}
        {vdd}
    }
}

# Every net of a channel sits on its track with room beside its neighbours
proc track_fits {spans zone net members} {
    lassign [dict get $spans $zone $net] low high
    set high [expr {max($high, $low + 0.46)}]
    foreach other $members {
        lassign [dict get $spans $zone $other] other_low other_high
        set other_high [expr {max($other_high, $other_low + 0.46)}]
        if {$low < $other_high + 0.7 && $other_low < $high + 0.7} { return 0 }
    }
    return 1
}
set track_of [dict create]
foreach zone $zones {
    set index 0
    foreach track [dict get $tracks $zone] {
        set placed {}
        foreach net $track {
            if {![dict exists $spans $zone $net]} { error "$net has no terminal in $zone" }
            if {![track_fits $spans $zone $net $placed]} { error "$net does not fit track $index of $zone" }
            lappend placed $net
            dict set track_of $zone $net $index
        }
        incr index
    }
    dict for {net span} [dict get $spans $zone] {
        if {![dict exists $track_of $zone $net]} { error "$net has no track in $zone" }
    }
}

# The unit wiring runs at four heights in the n3 gate channel, so it needs five tracks of room
if {[llength [dict get $tracks n3.g]] < 5} { error "n3.g needs five tracks for the unit wiring" }

# Rows and channels from the bottom up, with the height of every track
set row_base [dict create]
set track_y [dict create]
set cursor 0
foreach {row kind names} $rows {
    set wmax [dict get $row_wmax $row]
    set sd_count [llength [dict get $tracks $row.sd]]
    set sd_reach [expr {$sd_first + $track_pitch * ($sd_count - 1) + 0.32}]
    if {$kind eq "n"} {
        set base [expr {$cursor + $sd_reach}]
        set gate_count [llength [dict get $tracks $row.g]]
        for {set index 0} {$index < $gate_count} {incr index} {
            dict lappend track_y $row.g [expr {$base + $wmax + $gate_gap + $track_pitch * $index}]
        }
        set cursor [expr {$base + $wmax + $gate_gap + $track_pitch * ($gate_count - 1) + 0.32}]
        set sense 1
    } elseif {[dict exists $shared_gates $row]} {
        set base [expr {[lindex [dict get $track_y [dict get $shared_gates $row].g] end] + $gate_gap + $wmax}]
        set sense -1
    } else {
        set gate_count [llength [dict get $tracks $row.g]]
        set base [expr {$cursor + $wmax + $gate_gap + $track_pitch * ($gate_count - 1) + 0.32}]
        for {set index 0} {$index < $gate_count} {incr index} {
            dict lappend track_y $row.g [expr {$base - $wmax - $gate_gap - $track_pitch * $index}]
        }
        set sense -1
    }
    for {set index 0} {$index < $sd_count} {incr index} {
        dict lappend track_y $row.sd [expr {$base - $sense * ($sd_first + $track_pitch * $index)}]
    }
    if {$kind eq "p"} { set cursor [expr {$base + $sd_reach}] }
    dict set row_base $row $base
}
set cell_height $cursor

# Drawing in the frame of one row: u runs from the source/drain channel towards the gates
proc grid {value} { return [expr {int(round($value * 200.0))}] }
proc paint_rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}
proc use_row {row} {
    global row_base row_kind current_base current_sense
    set current_base [dict get $row_base $row]
    set current_sense [expr {[dict get $row_kind $row] eq "n" ? 1 : -1}]
}
proc row_y {u} {
    global current_base current_sense
    return [expr {$current_base + $current_sense * $u}]
}
proc row_rect {layer x0 x1 u0 u1} {
    paint_rect $layer $x0 [row_y $u0] $x1 [row_y $u1]
}

# The generators draw about the origin, so each kind of device is drawn once into a cell of its
# own and placed from there. The whole cell is flattened at the end. min_allc 0 keeps every gate
# contact on the channel side, where the kit would alternate them on short multi-finger gates.
set generated [dict create]
proc generated_cell {kind w l nf} {
    global generated
    set key "$kind $w $l $nf"
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set cell bstlatch_[dict size $generated]_${kind}fet
    load $cell -quiet
    box values -100000 -100000 100000 100000
    erase *
    box values 0 0 0 0
    set contacts [expr {$kind eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set params [dict merge [sky130::sky130_fd_pr__${kind}fet_01v8_defaults] \
        [list w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 min_allc 0] $contacts]
    sky130::sky130_fd_pr__${kind}fet_01v8_draw $params
    load bstlatch_parts
    dict set generated $key $cell
    return $cell
}

# Contacted strip, with a via1 landing at the channel end when the net leaves the row. A unit
# net is contacted at the gate end only, where its wiring starts, to keep its metal short.
proc strip {x w landing {short 0}} {
    row_rect locali [expr {$x - 0.085}] [expr {$x + 0.085}] -0.02 [expr {$w + 0.02}]
    if {$short} {
        row_rect metal1 [expr {$x - 0.115}] [expr {$x + 0.115}] [expr {$w - 0.29}] $w
        row_rect viali [expr {$x - 0.085}] [expr {$x + 0.085}] [expr {$w - 0.23}] [expr {$w - 0.06}]
        return
    }
    row_rect metal1 [expr {$x - 0.115}] [expr {$x + 0.115}] 0 $w
    row_rect viali [expr {$x - 0.085}] [expr {$x + 0.085}] 0.06 [expr {$w - 0.06}]
    if {$landing} {
        row_rect metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] 0 0.32
        row_rect via1 [expr {$x - 0.13}] [expr {$x + 0.13}] 0.03 0.29
        row_rect metal2 [expr {$x - 0.13}] [expr {$x + 0.13}] 0 0.32
    }
}

# The contact heads of neighbouring fingers sit closer than the poly and li spacing, so the
# fingers of one gate get a poly and li bar across their heads
proc draw_device {kind x0 nf pitch w l nets landings gate_local} {
    global pad_offset local_nets
    set xlast [expr {$x0 + $nf * $pitch}]
    set centre [expr {($x0 + $xlast) / 2.0}]
    # with gate contacts at one end only, the kit draws the diffusion off centre by these amounts
    set y [expr {$kind eq "n" ? [row_y 0] + $w / 2.0 + 0.155 : [row_y 0] - $w / 2.0 - 0.18}]
    set cell [generated_cell $kind $w $l $nf]
    box values [grid $centre] [grid $y] [grid $centre] [grid $y]
    getcell $cell child 0 0

    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        strip $x $w [lindex $landings $k] [expr {[lindex $nets $k] in $local_nets}]
    }

    set pad [expr {$w + [dict get $pad_offset $kind]}]
    set first [expr {$x0 + $pitch / 2.0}]
    set last [expr {$xlast - $pitch / 2.0}]
    set head [expr {max(0.165, $l / 2.0)}]
    if {$nf > 1} {
        row_rect poly [expr {$first - $head}] [expr {$last + $head}] [expr {$pad - 0.165}] [expr {$pad + 0.165}]
        row_rect locali [expr {$first - $head}] [expr {$last + $head}] [expr {$pad - 0.085}] [expr {$pad + 0.085}]
    }
    if {$gate_local} return
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        row_rect viali [expr {$x - 0.085}] [expr {$x + 0.085}] [expr {$pad - 0.085}] [expr {$pad + 0.085}]
    }
    row_rect metal1 [expr {$first - 0.165}] [expr {$last + 0.165}] [expr {$pad - 0.125}] [expr {$pad + 0.195}]
    row_rect via1 [expr {$centre - 0.13}] [expr {$centre + 0.13}] [expr {$pad - 0.095}] [expr {$pad + 0.165}]
    row_rect metal2 [expr {$centre - 0.13}] [expr {$centre + 0.13}] [expr {$pad - 0.125}] [expr {$pad + 0.195}]
}

proc draw_tap {kind x} {
    global tap_half tap_height
    row_rect [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}] [expr {$x - $tap_half}] [expr {$x + $tap_half}] 0 $tap_height
    strip $x $tap_height 1
    set contact [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    row_rect $contact [expr {$x - 0.085}] [expr {$x + 0.085}] 0.12 [expr {$tap_height - 0.12}]
    row_rect viali [expr {$x - 0.085}] [expr {$x + 0.085}] 0.12 [expr {$tap_height - 0.12}]
}

# A cell of the same name found on the search path would be drawn over, so start empty
load bstlatch_parts
snap internal
box values -100000 -100000 100000 100000
erase *
erase labels
box values 0 0 0 0

# Devices, chain bars and wells
foreach {row kind names} $rows {
    use_row $row
    foreach item [dict get $items $row] {
        if {[lindex $item 0] eq "tap"} {
            draw_tap $kind [lindex $item 1]
        } else {
            lassign $item - name x0 nf pitch w l nets landings gate_local
            draw_device $kind $x0 $nf $pitch $w $l $nets $landings $gate_local
        }
    }
    foreach jumper [dict get $row_jumpers $row] {
        lassign $jumper left right
        row_rect metal1 [expr {$left - 0.115}] [expr {$right + 0.115}] 0 0.29
    }
    if {$kind eq "p"} {
        row_rect nwell 0.3 [expr {[dict get $row_width $row] - 0.3}] -0.31 [expr {[dict get $row_wmax $row] + 0.5}]
    }
}

# Stubs from every terminal to its track
foreach {row kind names} $rows {
    use_row $row
    foreach pin [dict get $terminals $row] {
        lassign $pin net zone x pad
        set y [lindex [dict get $track_y $zone] [dict get $track_of $zone $net]]
        set pad [row_y [expr {[string match *.sd $zone] ? 0.32 : $pad}]]
        paint_rect metal2 [expr {$x - 0.14}] [expr {min($pad, $y - 0.185)}] [expr {$x + 0.14}] [expr {max($pad, $y + 0.185)}]
        paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# Tracks, and the metal4 columns where a net leaves its channel
set net_tracks [dict create]
foreach zone $zones {
    dict for {net index} [dict get $track_of $zone] {
        lassign [dict get $spans $zone $net] low high
        set high [expr {max($high, $low + 0.46)}]
        set y [lindex [dict get $track_y $zone] $index]
        paint_rect metal3 [expr {$low - 0.2}] [expr {$y - 0.17}] [expr {$high + 0.2}] [expr {$y + 0.17}]
        dict lappend net_tracks $net [list $y $low $high]
    }
}
dict for {net places} $columns {
    set ys {}
    foreach track [dict get $net_tracks $net] {
        lassign $track y low high
        foreach x $places {
            if {$x >= $low - 1e-6 && $x <= $high + 1e-6} {
                paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
        lappend ys $y
    }
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    set top [expr {max($top, $bottom + 0.8)}]
    if {$net in $supply_nets} { set bottom 0; set top $cell_height }
    foreach x $places {
        paint_rect metal4 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $top
    }
}

# Release line units 1 to 6
# Each unit is six columns of pmos over nmos: the output gate (pass_b, take_b inputs), the take
# gate (pick, mon_line) and the pass gate (line of the unit before, pick_b). Local gates are li
# lines across the channel, drains rise on metal1, and the wiring between them runs at fixed
# heights above the nmos diffusion: take_b, pass_b, the line to the next unit, and the link of
# the two line drains. A net changes to li only where it must pass under a metal1 riser.
proc mcon_at {x y} {
    paint_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
proc hbar {layer x0 x1 y} {
    set half [expr {$layer eq "locali" ? 0.085 : 0.07}]
    paint_rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}
proc vbar {layer x y0 y1} {
    set half [expr {$layer eq "locali" ? 0.085 : 0.07}]
    paint_rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

set unit_w 1.0
set nmos_top [expr {[dict get $row_base n3] + $unit_w}]
set pmos_bottom [expr {[dict get $row_base p3] - $unit_w}]
set take_y [expr {$nmos_top + 0.85}]
set pass_y [expr {$nmos_top + 1.4}]
set line_y [expr {$nmos_top + 1.95}]
set link_y [expr {$nmos_top + 2.4}]
set nmos_pad [expr {$nmos_top + [dict get $pad_offset n]}]
set pmos_pad [expr {$pmos_bottom - [dict get $pad_offset p]}]
proc gate_x {name} { return [expr {[dict get $::device_x $name] + 0.22}] }
proc left_x {name} { return [dict get $::device_x $name] }
proc right_x {name} { return [expr {[dict get $::device_x $name] + 0.44}] }

foreach k {1 2 3 4 5 6} {
    foreach suffix {on1 on2 bn2 bn1 an1 an2} {
        set partner [string map {n p} $suffix]
        if {abs([gate_x Xu$k$suffix] - [gate_x Xu$k$partner]) > 1e-6} { error "unit $k columns are not aligned" }
    }
    set out_gate [gate_x Xu${k}on1]
    set take_gate [gate_x Xu${k}on2]
    set pass_gate [gate_x Xu${k}an1]

    # local gates
    foreach x [list $out_gate $take_gate $pass_gate] {
        vbar locali $x $nmos_pad $pmos_pad
    }

    # inner nodes of the nmos stacks
    use_row n3
    foreach {left right} {on1 on2 bn2 bn1 an1 an2} {
        row_rect metal1 [expr {[right_x Xu$k$left] - 0.115}] [expr {[left_x Xu$k$right] + 0.115}] [expr {$unit_w - 0.29}] $unit_w
    }

    # pmos drain pairs, joined at the gate end, each with a riser from the gap between them
    use_row p3
    foreach {left right} {op1 op2 bp2 bp1 ap1 ap2} {
        row_rect metal1 [expr {[right_x Xu$k$left] - 0.115}] [expr {[left_x Xu$k$right] + 0.115}] [expr {$unit_w - 0.29}] $unit_w
    }
    set line_gap [expr {([right_x Xu${k}op1] + [left_x Xu${k}op2]) / 2.0}]
    set take_gap [expr {([right_x Xu${k}bp2] + [left_x Xu${k}bp1]) / 2.0}]
    set pass_gap [expr {([right_x Xu${k}ap1] + [left_x Xu${k}ap2]) / 2.0}]
    set riser_top [expr {$pmos_bottom + 0.29}]

    # take_b: the nmos drain steps out into the gap before the pass stack to rise
    use_row n3
    set take_rise [expr {([right_x Xu${k}bn1] + [left_x Xu${k}an1]) / 2.0}]
    row_rect metal1 [expr {[right_x Xu${k}bn1] - 0.115}] [expr {$take_rise + 0.07}] [expr {$unit_w - 0.29}] $unit_w
    vbar metal1 $take_rise [expr {$nmos_top - 0.29}] [expr {$take_y + 0.07}]
    vbar metal1 $take_gap $riser_top [expr {$take_y - 0.07}]
    hbar metal1 $take_gate $take_rise $take_y
    mcon_at $take_gate $take_y

    # pass_b: metal1 over the pass gate, li under the take risers, metal1 again over the take gate
    set pass_drain [left_x Xu${k}an1]
    set pass_under [expr {$pass_drain - 0.12}]
    set pass_over [expr {($take_gate + [gate_x Xu${k}bn2]) / 2.0}]
    set pass_end [expr {$out_gate + 0.4}]
    vbar metal1 $pass_drain [expr {$nmos_top - 0.29}] [expr {$pass_y + 0.07}]
    vbar metal1 $pass_gap $riser_top [expr {$pass_y - 0.07}]
    hbar metal1 $pass_under $pass_gap $pass_y
    mcon_at $pass_under $pass_y
    hbar locali $pass_over $pass_under $pass_y
    mcon_at $pass_over $pass_y
    hbar metal1 $pass_end $pass_over $pass_y
    mcon_at $pass_end $pass_y
    hbar locali $out_gate $pass_end $pass_y

    # line: the nmos drain rises at its strip and links to the pmos pair, then runs on li to the
    # pass gate of the next unit
    set line_drain [left_x Xu${k}on1]
    vbar metal1 $line_drain [expr {$nmos_top - 0.29}] [expr {$link_y + 0.07}]
    vbar metal1 $line_gap $riser_top [expr {$link_y - 0.07}]
    hbar metal1 $line_drain $line_gap $link_y
    set line_under [expr {$line_drain - 0.48}]
    hbar metal1 $line_under $line_drain $line_y
    mcon_at $line_under $line_y
    # line6 crosses the mon stage to unit 7, whose pass gate fingers get an li line of their own
    if {$k < 6} {
        set next_gate [gate_x Xu[expr {$k + 1}]an1]
    } else {
        set next_gate [expr {[left_x Xu7an1] + 0.48}]
        vbar locali $next_gate $nmos_pad $pmos_pad
    }
    hbar locali $next_gate $line_under $line_y
}

# unit 1 line input to the tap
set tap_x [lindex [lindex [dict get $items n3] end] 1]
hbar locali [gate_x Xu1an1] $tap_x $line_y
mcon_at $tap_x $line_y
vbar metal1 $tap_x [expr {[dict get $row_base n3] + $tap_height - 0.1}] $line_y

# Ports on a metal4 column, or on the track of a net that stays in one channel, in the order
# of the subcircuit
set port_places {}
foreach net {din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss} {
    lassign [lindex [dict get $net_tracks $net] 0] y low
    if {[dict exists $columns $net]} {
        lappend port_places $net metal4 [lindex [dict get $columns $net] 0] $y
    } else {
        lappend port_places $net metal3 $low $y
    }
}

# One flat cell
select top cell
flatten bstlatch
load bstlatch
select clear

set index 0
foreach {net layer x y} $port_places {
    paint_rect $layer [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    label $net c $layer
    port make [incr index]
    if {$net in {vdd vss}} {
        port use [expr {$net eq "vdd" ? "power" : "ground"}]
        port class bidirectional
    } elseif {[string index $net 0] eq "b"} {
        port class output
    } else {
        port class input
    }
}

# Saving renames the cell after its path, so the GDS and LEF are written first
select top cell
gds write [file join $outdir bstlatch.gds]
lef write [file join $outdir bstlatch.lef]
save [file join $outdir bstlatch.mag]
quit -noprompt
