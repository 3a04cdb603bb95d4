# DQ pad monitor layout, run from the project root with the kit's magicrc

file mkdir build/layout
drc off
snap internal
load padmon_parts -quiet

# Geometry helpers, all in um
proc box_um {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box_um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Via1 with the wider enclosure of met1 along y and of met2 along x
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via_upper {type low high x y} {
    rect $low [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect $high [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# The generators always draw about the origin, so each device goes into its own cell
# and is placed as an instance with that origin at (x, y).
proc place_device {name draw params x y} {
    global device_count
    incr device_count
    set cell padmon_[string tolower [string range $name 1 end]]_$device_count
    load $cell -quiet
    box values 0 0 0 0
    $draw $params
    load padmon_parts
    box_um $x $y $x $y
    getcell $cell child 0 0
}

# Rows
# The guard rings of the nfets line up at the bottom into the vss rail, and those of the pfets at
# the top into the vdd rail.  Neighbouring devices share a ring side.
set ptop 17.82
set rail_y [dict create n -0.475 p [expr {$ptop + 0.475}]]
set row_started [dict create n 0 p 0]

# Draws a transistor with its ring on the rail, or lifted towards the channel, and returns the
# bottom and top of its diffusion.  Single fingers have their gate contact on the channel side.
# Two fingers of 0.15 um get alternating gate contacts from the generator.
proc place_mos {name type w l nf x {extra {}} {lift 0.0}} {
    global ptop rail_y row_started
    if {$type eq "n"} {
        set draw sky130::sky130_fd_pr__nfet_01v8_draw
        set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] [list w $w l $l nf $nf viagb 100] $extra]
        if {$nf == 1} {
            dict set params botc 0
            set low $lift
            set y [expr {$low + $w / 2.0 + 0.155}]
        } else {
            set low [expr {0.31 + $lift}]
            set y [expr {$low + $w / 2.0}]
        }
        set high [expr {$low + $w}]
    } else {
        set draw sky130::sky130_fd_pr__pfet_01v8_draw
        set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] [list w $w l $l nf $nf viagt 100] $extra]
        if {$nf == 1} {
            dict set params topc 0
            set high [expr {$ptop - $lift}]
            set y [expr {$high - $w / 2.0 - 0.18}]
        } else {
            set high [expr {$ptop - 0.355 - $lift}]
            set y [expr {$high - $w / 2.0}]
        }
        set low [expr {$high - $w}]
    }
    place_device $name $draw $params $x $y

    set ring_half [expr {$l / 2.0 + 0.455 + 0.26 * $nf}]
    set rail [dict get $rail_y $type]
    if {$lift > 0} {
        # a ring moved off the rail is tied to it across its whole width
        set ring [expr {$type eq "n" ? $rail + $lift : $rail - $lift}]
        rect metal1 [expr {$x - $ring_half}] [expr {$rail - 0.115}] [expr {$x + $ring_half}] [expr {$ring + 0.115}]
    } elseif {[dict get $row_started $type]} {
        # Where two rings share a side the corner cell carries no mcon, and the gap left between
        # the two mcon rows is under mcon.2, so the corner is filled.
        rect viali [expr {$x - $ring_half - 0.085}] [expr {$rail - 0.085}] \
            [expr {$x - $ring_half + 0.085}] [expr {$rail + 0.085}]
    }
    dict set row_started $type 1
    return [list $low $high]
}

# Strip of a source or drain down or up to its rail
proc to_rail {type x low high} {
    global rail_y
    set rail [dict get $rail_y $type]
    rect metal1 [expr {$x - 0.115}] [expr {$type eq "n" ? $rail : $low}] \
        [expr {$x + 0.115}] [expr {$type eq "n" ? $high : $rail}]
}

# Bias, amplifier and replica
# These single-finger devices bring their gates, drains and amplifier sources out into the
# channel on met1, where they meet met2 tracks.  A source or drain pin steps out past the gate
# contact.  The track order keeps every nfet pin below any pfet pin of another net that it
# passes within 0.4 um.
set track_y [dict create c 6.70 a 7.16 b 7.62 d 8.08]
set track_nets {ibias a rep a amir b vref b tail c vb d}
set pins [dict create]
set device_count 0

# The replica fingers keep the finger width of the main devices, because the kit bins its
# models by finger width.
# name type w l centre gate left right (a side is a net in the channel, or rail)
set devices {
    Xbias  n 2   0.5  0.965 ibias rail  ibias
    Xtail  n 2   0.5  2.895 ibias rail  tail
    Xampa  n 1   0.5  4.825 rep   amir  tail
    Xampb  n 1   0.5  6.755 vref  tail  vb
    Xrepn  n 6   0.15 8.51  vref  rail  rep
    Xampc  p 1   0.5  1.145 amir  rail  amir
    Xampd  p 1   0.5  3.075 amir  rail  vb
    Xrept  p 7   0.15 4.83  vb    rail  rep
    Xrepp  p 9   0.15 6.41  vref  rep   rail
}

proc pin {net x from} {
    global pins track_y track_nets
    set y [dict get $track_y [dict get $track_nets $net]]
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
    via1 $x $y
    dict lappend pins $net $x
}

foreach {name type w l x gate left right} $devices {
    lassign [place_mos $name $type $w $l 1 $x] low high
    set strip [expr {$l / 2.0 + 0.145}]
    set step [expr {max(0.145, $l / 2.0 - 0.02) + 0.255}]
    if {$type eq "n"} {
        set pad_y [expr {$high + 0.275}]
        set pin_from [expr {$high - 0.3}]
    } else {
        set pad_y [expr {$low - 0.32}]
        set pin_from [expr {$low + 0.3}]
    }
    pin $gate $x $pad_y
    foreach side {-1 1} net [list $left $right] {
        if {$net eq "rail"} {
            to_rail $type [expr {$x + $side * $strip}] $low $high
        } else {
            pin $net [expr {$x + $side * $step}] $pin_from
        }
    }
}

# Main inverter, trim and output inverter
# The two-finger devices share their o1 drain, as in the schematic.  o1 runs on one short met2
# column from the nfet drain to the pfet drain and stays out of the channel tracks.
set main_x 10.35
set trim_x 8.25
set out_x 12.19
set source_y 1.0
set source_p_y [expr {$ptop - 1.82}]
set o1_out_y 7.55
set mon_y 7.1

# The shared o1 drains carry li alone, without the generator's met1 strip, and take one mcon
# where the via lands.  The strips added about 0.15 fF per um to o1 in extraction.
proc drain_via {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.1}] [expr {$x + 0.085}] [expr {$y + 0.1}]
    via1 $x $y
}

# The gate contact that a two-finger device does not use is widened to the met1 minimum area.
proc spare_pad {type x edge} {
    if {$type eq "p"} {
        rect metal1 [expr {$x + 0.095}] [expr {$edge + 0.205}] [expr {$x + 0.385}] [expr {$edge + 0.505}]
    } else {
        rect metal1 [expr {$x - 0.385}] [expr {$edge - 0.46}] [expr {$x - 0.095}] [expr {$edge - 0.16}]
    }
}

# main nfet: its left finger is contacted below, so a poly bar joins it to the right finger's
# contact above, and the left source crosses under the o1 column to the right one on met2
lassign [place_mos Xmainn n 6 0.15 2 $main_x {viasrc 0}] low high
set o1_low [expr {$high - 0.21}]
rect poly [expr {$main_x - 0.315}] [expr {$high + 0.11}] [expr {$main_x + 0.405}] [expr {$high + 0.44}]
to_rail n [expr {$main_x + 0.48}] $low $high
via1 [expr {$main_x - 0.48}] $source_y
via1 [expr {$main_x + 0.48}] $source_y
rect metal2 [expr {$main_x - 0.48}] [expr {$source_y - 0.13}] [expr {$main_x + 0.48}] [expr {$source_y + 0.13}]
drain_via $main_x $o1_low
spare_pad n $main_x $low
set pad_low [expr {$high + 0.275}]

# main pfet, mirrored
lassign [place_mos Xmainp p 9 0.15 2 $main_x {viasrc 0}] low high
rect poly [expr {$main_x - 0.405}] [expr {$low - 0.485}] [expr {$main_x + 0.315}] [expr {$low - 0.12}]
to_rail p [expr {$main_x - 0.48}] $low $high
via1 [expr {$main_x - 0.48}] $source_p_y
via1 [expr {$main_x + 0.48}] $source_p_y
rect metal2 [expr {$main_x - 0.48}] [expr {$source_p_y - 0.13}] [expr {$main_x + 0.48}] [expr {$source_p_y + 0.13}]
drain_via $main_x [expr {$low + 0.2}]
spare_pad p $main_x $high
set pad_high [expr {$low - 0.32}]

# The pad joins both gates with a short step in the channel.  It crosses the o1 column only at
# the step, to keep the coupling between the inverter's input and output small.
set pad_y [expr {($pad_low + $pad_high) / 2.0}]
rect metal1 [expr {$main_x + 0.095}] $pad_low [expr {$main_x + 0.385}] [expr {$pad_y + 0.145}]
rect metal1 [expr {$main_x - 0.385}] $pad_high [expr {$main_x - 0.095}] [expr {$pad_y - 0.145}]
rect metal1 [expr {$main_x - 0.385}] [expr {$pad_y - 0.145}] [expr {$main_x + 0.385}] [expr {$pad_y + 0.145}]

# trim pfet, gate down to the vb track
lassign [place_mos Xmaint p 7 0.15 2 $trim_x {viasrc 0}] low high
set o1_high [expr {$low + 0.235}]
rect poly [expr {$trim_x - 0.405}] [expr {$low - 0.485}] [expr {$trim_x + 0.315}] [expr {$low - 0.12}]
to_rail p [expr {$trim_x - 0.48}] $low $high
via1 [expr {$trim_x - 0.48}] $source_p_y
via1 [expr {$trim_x + 0.48}] $source_p_y
rect metal2 [expr {$trim_x - 0.48}] [expr {$source_p_y - 0.13}] [expr {$trim_x + 0.48}] [expr {$source_p_y + 0.13}]
drain_via $trim_x $o1_high
pin vb [expr {$trim_x - 0.24}] [expr {$low - 0.32}]
spare_pad p $trim_x $high

# Channel tracks, and ibias out to the left edge
foreach {net track} $track_nets {
    set xs [lsort -real [dict get $pins $net]]
    set y [dict get $track_y $track]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] \
        [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < 0.5} {
            rect metal1 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
        }
    }
}

set y [dict get $track_y a]
rect metal2 -0.3 [expr {$y - 0.13}] 1.0 [expr {$y + 0.13}]

# o1 column and its branch to the trim drain
rect metal2 [expr {$main_x - 0.13}] [expr {$o1_low - 0.13}] [expr {$main_x + 0.13}] [expr {$o1_high + 0.13}]
rect metal2 $trim_x [expr {$o1_high - 0.13}] $main_x [expr {$o1_high + 0.13}]

# output inverter: gates on one met1 line, drains on another, o1 in on met2 from the column.
# Both devices are moved off their rails to the edges of the channel, to keep these lines short.
# The mon drains carry li alone too, tapped by an mcon at the channel end.
proc mon_tap {x edge inward} {
    rect locali [expr {$x + 0.135}] $edge [expr {$x + 0.525}] [expr {$edge + 0.4 * $inward}]
    rect viali [expr {$x + 0.315}] [expr {$edge + 0.115 * $inward}] [expr {$x + 0.485}] [expr {$edge + 0.285 * $inward}]
}

lassign [place_mos Xoutn n 3 0.15 1 $out_x {viasrc 0} 3.31] low high
to_rail n [expr {$out_x - 0.22}] $low $high
mon_tap $out_x $high -1
set gate_low [expr {$high + 0.275}]
set mon_low [expr {$high - 0.4}]
lassign [place_mos Xoutp p 6 0.15 1 $out_x {viasrc 0} 3.35] low high
to_rail p [expr {$out_x - 0.22}] $low $high
mon_tap $out_x $low 1
rect metal1 [expr {$out_x - 0.115}] $gate_low [expr {$out_x + 0.115}] [expr {$low - 0.32}]
rect metal1 [expr {$out_x + 0.285}] $mon_low [expr {$out_x + 0.515}] [expr {$low + 0.4}]
via1 $out_x $o1_out_y
rect metal2 $main_x [expr {$o1_out_y - 0.13}] $out_x [expr {$o1_out_y + 0.13}]

# mon leaves on the right, where the boost latch sits
via1 [expr {$out_x + 0.4}] $mon_y
rect metal2 [expr {$out_x + 0.4}] [expr {$mon_y - 0.13}] 13.5 [expr {$mon_y + 0.13}]

# Supply rails over the guard rings, and one well over the pfet row
set right_end [expr {$out_x + 0.79}]
rect metal1 0 -0.59 $right_end -0.36
rect metal1 0.18 [expr {$ptop + 0.36}] $right_end [expr {$ptop + 0.59}]
rect nwell -0.085 [expr {$ptop - 10.1}] [expr {$right_end + 0.265}] [expr {$ptop + 0.74}]

# MIM capacitor over the bias, amplifier and replica columns, bottom plate on met3 and top plate
# on met4. It stays clear of the main and output inverters, whose o1 and mon it would load.
set cap_w 12
set cap_l 16.7
set cap_x [expr {8.2 - $cap_w / 2.0}]
set cap_y 8.8
place_device Xcvb sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $cap_w l $cap_l]] $cap_x $cap_y

# bottom plate down to the vss rail
rect metal3 1.6 -0.8 2.2 [expr {$cap_y - $cap_l / 2.0 + 0.1}]
via_upper via2 metal2 metal3 1.9 -0.5
rect metal2 1.6 -0.8 2.7 -0.2
via1 2.45 -0.475

# top plate out past the bottom plate, then down to the vb track
set cap_left [expr {$cap_x - $cap_w / 2.0}]
set vb_x [expr {$cap_left - 2.4}]
set y [dict get $track_y d]
rect metal4 [expr {$vb_x - 0.3}] [expr {$y + 0.32}] [expr {$cap_left - 0.3}] [expr {$y + 0.92}]
rect metal3 [expr {$vb_x - 0.3}] [expr {$y - 0.3}] [expr {$vb_x + 0.3}] [expr {$y + 0.92}]
via_upper via3 metal3 metal4 $vb_x [expr {$y + 0.62}]
via_upper via2 metal2 metal3 $vb_x $y
rect metal2 $vb_x [expr {$y - 0.13}] 3.6 [expr {$y + 0.13}]

# One flat cell, so that the shared guard rings merge
select top cell
flatten padmon
load padmon

# Ports in the order of the schematic
set port_places [list \
    pad    metal1 $main_x $pad_y \
    vref   metal2 7.5  [dict get $track_y b] \
    ibias  metal2 -0.1 [dict get $track_y a] \
    mon    metal2 13.3 $mon_y \
    vdd    metal1 6.0  [dict get $rail_y p] \
    vss    metal1 6.0  [dict get $rail_y n]]
set index 1
foreach {net layer x y} $port_places {
    box_um $x $y $x $y
    label $net center $layer
    port make $index
    incr index
}

# Write out
select top cell
drc on
drc check
drc catchup
puts "padmon drc errors: [drc list count total]"
gds write build/layout/padmon.gds
lef write build/layout/padmon.lef
save build/layout/padmon
quit -noprompt
