# tonslope core layout

# Devices: name, type, w and l as in the schematic (um), fingers, copies. A
# device of several copies is drawn as that many parallel devices of w/copies
# each, so that it can be interleaved with its pair.
set devices {
    MRST    nmos  0.3   0.13  1  1
    MCAL    nmos  0.15  40    1  1
    MCLA    nmos  0.15  40    1  1
    MCLB    pmos  0.3   2     1  1
    MPDIN   nmos  0.15  0.13  1  1
    MPDIP   pmos  0.15  0.13  1  1
    MPDIS   nmos  0.15  0.13  1  1
    MPDSH   nmos  0.15  0.13  1  1
    MPDCN   nmos  0.15  0.13  1  1
    MPDCP   pmos  0.15  0.13  1  1
    MCLIN   nmos  0.15  0.13  1  1
    MCLIP   pmos  0.15  0.13  1  1
    MCLSH   nmos  0.15  0.13  1  1
    MCLIT   nmos  0.15  0.13  1  1
    MCLSU   nmos  0.15  0.13  1  1
    MCLDN   nmos  0.15  0.13  1  1
    MI1P    pmos  0.3   0.13  1  1
    MI1N    nmos  0.15  0.13  1  1
    MI2P    pmos  0.3   0.13  1  1
    MI2N    nmos  0.15  0.13  1  1
    MI3P    pmos  0.3   0.13  1  1
    MI3N    nmos  0.15  0.13  1  1
    MTAIL   pmos  4     8     1  1
    MTAILC  pmos  4     2     1  1
    MRAMPA1 pmos  0.7   3.5   1  2
    MRAMPA2 pmos  0.7   3.5   1  2
    MRAMPB1 pmos  0.7   3.5   1  2
    MRAMPB2 pmos  0.7   3.5   1  2
    MINT    pmos  0.7   3.5   1  2
    DPAIR   pmos  0.7   3.5   1  2
    MLOAD   nmos  0.5   40    1  2
    MLOADD  nmos  0.5   40    1  2
    MLOADC  nmos  1     4     1  1
    MCB     pmos  4     16    1  1
    MCBC    pmos  4     2     1  1
    MCD2    nmos  1     4     1  1
    MCD1    nmos  0.5   40    1  1
    DLOAD   nmos  0.5   40    1  2
    MBL     pmos  4     16    1  1
    MBN     nmos  0.5   40    1  1
    MCSL    pmos  1     1     1  1
    MCSLC   pmos  1     0.5   1  1
    MCLAMP  pmos  0.3   2     1  1
    MCS     nmos  0.3   8     1  1
    MSTARVE pmos  4     2     1  1
    MINVP   pmos  1     0.5   1  1
    MINVN   nmos  0.3   4     1  1
    MOUTP   pmos  0.3   0.5   1  1
    MOUTN   nmos  0.3   0.5   1  1
    CINT    cmim  25.75 25.75 1  1
    CMID    cmim  6     6     1  1
}

# Connections: name drain gate source, or for a capacitor top plate, -, bottom
# plate. Bulks follow from the wells.
set connections {
    CINT    int        -          vss
    CMID    pd_mid     -          vss
    MRST    vrst       rst        int
    MCAL    cal        cal_gate   ical
    MCLA    cal_gate   cal_gate   vss
    MCLB    cal_gate   vbp        vdd
    MPDIN   pd         pd_int     pd_mid
    MPDIP   pd_mid     pd_int_b   pd
    MPDIS   pd_mid     pd_int     int
    MPDSH   pd_mid     pd_int_b   vclamp
    MPDCN   pd         pd_clamp   vclamp
    MPDCP   vclamp     pd_clamp_b pd
    MCLIN   cal        cal_int    cal_mid
    MCLIP   cal_mid    cal_int_b  cal
    MCLSH   cal_sh     cal_int_b  vclamp
    MCLIT   cal_mid    pd_int     pd_mid
    MCLSU   cal_mid    pd_int_b   cal_sh
    MCLDN   cal        cal_dump   vclamp
    MI1P    pd_int_b   pd_int     vdd
    MI1N    pd_int_b   pd_int     vss
    MI2P    pd_clamp_b pd_clamp   vdd
    MI2N    pd_clamp_b pd_clamp   vss
    MI3P    cal_int_b  cal_int    vdd
    MI3N    cal_int_b  cal_int    vss
    MTAIL   tail_mid   vbp        vdd
    MTAILC  tail       vbpc       tail_mid
    MRAMPA1 ramp_mid   ramp       tail
    MRAMPA2 ramp_mid   ramp       tail
    MRAMPB1 stage1     ramp       ramp_mid
    MRAMPB2 stage1     ramp       ramp_mid
    MINT    mirror     int        tail
    DPAIR   tail       tail       tail
    MLOAD   load_drain mirror     vss
    MLOADD  mirror     mirror     vss
    MLOADC  stage1     cascode    load_drain
    MCB     cascode_mid vbp       vdd
    MCBC    cascode    vbpc       cascode_mid
    MCD2    cascode    cascode    replica
    MCD1    replica    replica    vss
    DLOAD   vss        vss        vss
    MBL     vbl        vbl        vdd
    MBN     vbl        replica    vss
    MCSL    load_mid   vbl        vdd
    MCSLC   stage2     vbpc       load_mid
    MCS     stage2     stage1     vss
    MCLAMP  vss        stage2     stage1
    MSTARVE starve     vbl        vdd
    MINVP   stage3     stage2     starve
    MINVN   stage3     stage2     vss
    MOUTP   cmp        stage3     vdd
    MOUTN   cmp        stage3     vss
}

# Rows from the bottom: name, orientation (0, or 90 to stand the long devices
# upright), tie (p for the substrate, n for an n-well), tie net, left edge and
# gap (um), then the units from left to right as DEVICE.N. Every row has a tie
# stripe along its foot, and an upright row one up each side. The mirror load
# and the input pair are common-centroid in one dimension between dummies, with
# the ramp side's eight units spread about MINT's two. The pair row sits under
# the row of switches, so that int's two tracks meet between them next to the
# capacitor.
set rows {
    long  90  p  vss   45.0   1.0  {DLOAD.1 MLOAD.1 MLOADD.1 MLOADD.2 MLOAD.2 DLOAD.2 MCD1.1 MBN.1 MCAL.1 MCLA.1}
    pmos  0   n  vdd   19.0   1.2  {MTAIL.1 MTAILC.1 MCLB.1 MCB.1 MCBC.1 MBL.1 MCSL.1 MCSLC.1 MCLAMP.1 MSTARVE.1 MINVP.1 MOUTP.1
                                    MI1P.1 MI3P.1 MI2P.1 MCLIP.1 MPDCP.1 MPDIP.1}
    pair  0   n  tail  68.8   1.2  {DPAIR.1 MRAMPA1.1 MRAMPB1.1 MRAMPA2.1 MRAMPB2.1 MINT.1 MINT.2 MRAMPB2.2
                                    MRAMPA2.2 MRAMPB1.2 MRAMPA1.2 DPAIR.2}
    nmos  0   p  vss   78.0   1.2  {MCS.1 MLOADC.1 MCD2.1 MINVN.1 MOUTN.1 MI1N.1 MI3N.1 MI2N.1
                                    MCLDN.1 MCLSH.1 MCLSU.1 MCLIN.1 MCLIT.1 MPDCN.1 MPDSH.1 MPDIN.1
                                    MPDIS.1 MRST.1}
}

# Tracks on Metal3 in each channel, nearest the row first. Terminals at the
# foot of a row reach the channel below it, the others the one above. int
# runs between vss tracks and shares no channel with a control wire.
set channels {
    long.sd  {vss ical}
    long.g   {vss load_drain mirror replica vbl cal cal_gate ical vbnc}
    pmos.sd  {vdd cal_gate tail_mid tail cascode_mid cascode vbl load_mid stage2 starve stage3 cmp
              pd_int_b pd_clamp_b cal_int_b cal cal_mid vclamp pd_mid pd vss}
    pmos.g   {vbp vbpc vbl stage2 stage3 pd_int pd_clamp cal_int pd_int_b pd_clamp_b cal_int_b}
    pair.sd  {tail stage1 mirror ramp_mid}
    pair.g   {tail ramp vss int}
    nmos.sd  {vss stage1 load_drain replica cascode stage2 stage3 cmp cal cal_mid cal_sh vclamp pd_mid pd
              pd_int_b pd_clamp_b cal_int_b vss vrst vss int}
    nmos.g   {stage1 cascode stage2 stage3 pd_int pd_clamp cal_int cal_dump pd_int_b cal_int_b vss rst}
}

# Terminals that skip their own channel: device, net and the channel whose
# track they reach. The clamp stands under the pair, so its stage1 end runs
# straight up across its row to the pair's stage1 track rather than back to
# stage1's spine under the PMOS row.
set reroutes {
    MCLAMP  stage1  pair.sd
}

# Spines on Metal4 join a net's tracks across channels and carry the ports,
# at these x (um); a net may have more than one. The comparator's and the switches' spines stand between the
# long devices and the pair, the ports that reach one channel only at the west
# edge, and int and its vss shield beside the capacitor.
set spines {
    vdd 14.0  ical 14.8  vbp 15.6  vbpc 16.4  vbnc 17.2  vrst 18.0  rst 18.8  ramp 19.6
    vbl 63.2  stage1 64.0  mirror 64.8  load_drain 65.6  replica 66.4  cascode 67.2  tail 68.0
    stage2 68.8  stage3 69.6  cmp 70.4
    pd_int 75.2  pd_clamp 76.0  cal_int 76.8  cal_dump 77.6
    pd_int_b 78.4  pd_clamp_b 79.2  cal_int_b 80.0
    cal_gate 44.0  vclamp 112.0  pd 112.8  cal 113.6  cal_mid 115.2  pd_mid 116.0
    vss {142.0 81.6}  int 143.0
}

# Capacitors: name, centre (um), or "int" for east of int's spine and level
# with its tracks. Each top plate reaches the first spine of its net to the
# west through TopMetal1, and each bottom plate a spine of its net on Metal5.
set caps {
    CINT  int
    CMID  {121.8 80.0}
}

# Core port order, as in spice/tonslope_core.spice
set ports {vdd vss pd ical vbp vbpc vbnc vrst vclamp ramp rst pd_int pd_clamp cal_int cal_dump cmp}

# Track pitch and widths, and the gate contact's rise above the poly (um)
set pitch 0.8
set track 0.3
set stub 0.2
set gate_rise 0.45

# Work in build/layout
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag] { file delete $old }

load tonslope_core -silent
snap internal
box 0 0 0 0

# Paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Read a generated cell's labels, extent and top of poly and diffusion
proc read_cell {def} {
    set f [open $def.mag]
    set text [read $f]
    close $f
    set labels {}
    set llx 1e9; set lly 1e9; set urx -1e9; set ury -1e9
    set layer ""
    set top -1e9
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer in {ndiff pdiff poly} && [regexp {^rect \S+ \S+ \S+ (-?\d+)} $line -> d]} {
            set top [expr {max($top, $d / 200.0)}]
        }
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set llx [expr {min($llx, $a / 200.0)}]
            set lly [expr {min($lly, $b / 200.0)}]
            set urx [expr {max($urx, $c / 200.0)}]
            set ury [expr {max($ury, $d / 200.0)}]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list [expr {$x / 200.0}] [expr {$y / 200.0}]]
        }
    }
    return [list $labels [list $llx $lly $urx [expr {$top + $::gate_rise + 0.36}]] $top]
}

# Generate one cell for each type and size, and read it back
set cells {}
proc cell_for {type w l fingers} {
    global cells
    set key "$type $w $l $fingers"
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type TEMPLATE w $w l $l nf $fingers guard 0 topc 0 botc 0
    set def [instance list celldef TEMPLATE]
    select cell TEMPLATE
    delete
    writeall force $def
    dict set cells $key [concat $def [read_cell $def]]
    return [dict get $cells $key]
}

# Collect the devices
foreach {name type w l fingers copies} $devices {
    if {$type eq "cmim"} {
        dict set mim_size $name [list $w $l]
        continue
    }
    set finger [expr {$w / $copies / $fingers}]
    if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
        error "$name: a finger of $finger um is off the 10 nm grid"
    }
    dict set device $name [list $type $finger $l $fingers]
}
foreach {name drain gate source} $connections {
    dict set net $name [list $drain $gate $source]
}

# Collect the terminals as channel, net, x and y until the tracks are placed
set stubs {}

# Tie: diffusion, contact and Metal1 over a rectangle
proc tie_area {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Tie stripe along a row, with a Via1 landing at each end
proc stripe {kind x1 x2 y} {
    tie_area $kind $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# Gate contact above the channel: a poly neck from each finger to one bar,
# contact, Metal1 and a Via1 at the bar's centre
proc gate_pad {xs top l} {
    set neck [expr {min($l, 0.36) / 2}]
    set y [expr {$top + $::gate_rise + 0.18}]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set x [expr {($x1 + $x2) / 2}]
    foreach finger $xs {
        rect poly [expr {$finger - $neck}] [expr {$top - 0.05}] [expr {$finger + $neck}] [expr {$y - 0.18}]
    }
    rect poly [expr {min($x1 - $neck, $x - 0.18)}] [expr {$y - 0.18}] [expr {max($x2 + $neck, $x + 0.18)}] [expr {$y + 0.18}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    return [list $x $y]
}

# Gate contact east of an upright device, the poly's edge at x
proc gate_east {edge y l} {
    set neck [expr {min($l, 0.36) / 2}]
    set x [expr {$edge + $::gate_rise + 0.18}]
    rect poly [expr {$edge - 0.05}] [expr {$y - $neck}] [expr {$x - 0.18}] [expr {$y + $neck}]
    rect poly [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    return [list $x $y]
}

# Place the rows bottom up
set y 0.0
set rowbox {}
foreach {row turn kind tie x0 gap units} $rows {
    set sdtracks [llength [dict get $channels $row.sd]]
    set gtracks [llength [dict get $channels $row.g]]

    # size the row from its cells, upright ones turned by (x, y) -> (y, -x)
    set below 0.5; set above 0.5
    foreach unit $units {
        lassign [dict get $device [lindex [split $unit .] 0]] type w l fingers
        lassign [cell_for $type $w $l $fingers] def labels bbox
        lassign $bbox llx lly urx ury
        if {$turn} {
            set below [expr {max($below, $urx)}]
            set above [expr {max($above, -$llx)}]
        } else {
            set below [expr {max($below, -$lly)}]
            set above [expr {max($above, $ury)}]
        }
    }
    set yrow [expr {$y + $sdtracks * $pitch + 1.6 + $below}]
    set ytie [expr {$yrow - $below - 0.7}]
    dict set rowbox $row.sd [expr {$ytie - 0.5}]
    dict set rowbox $row.g [expr {$yrow + $above + 0.6}]

    # place the cells and note their terminals
    set x $x0
    foreach unit $units {
        lassign [split $unit .] name copy
        lassign [dict get $device $name] type w l fingers
        lassign [cell_for $type $w $l $fingers] def labels bbox top
        lassign $bbox llx lly urx ury
        lassign [dict get $net $name] drain gate source
        box 0 0 0 0
        if {$turn} {
            set xo [expr {$x - $lly}]
            getcell $def 90 child 0 0 parent $xo $yrow
        } else {
            set xo [expr {$x - $llx}]
            getcell $def child 0 0 parent $xo $yrow
        }
        select cell ${def}_0
        identify $name.$copy

        # strips alternate drain and source, with Metal1 added outwards for area
        set first [expr {[dict exists $labels D] ? "D" : "D0"}]
        set second [expr {[dict exists $labels S] ? "S" : "S1"}]
        lassign [dict get $labels $first] lx ly
        set step [expr {[lindex [dict get $labels $second] 0] - $lx}]
        set fingerx {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set fx [expr {$lx + $k * $step}]
            if {$k < $fingers} { lappend fingerx [expr {$xo + $fx + $step / 2}] }
            if {$turn} {
                set sx [expr {$xo + $ly}]
                set sy [expr {$yrow - $fx}]
            } else {
                set sx [expr {$xo + $fx}]
                set sy [expr {$yrow + $ly}]
            }
            set reach [expr {$sy > $yrow ? 0.45 : -0.45}]
            rect metal1 [expr {$sx - 0.1}] [expr {min($sy, $sy + $reach)}] [expr {$sx + 0.1}] [expr {max($sy, $sy + $reach)}]
            set terminal [expr {$k % 2 ? $source : $drain}]
            set channel [expr {$sy > $yrow ? "$row.g" : "$row.sd"}]
            foreach {device_name net_name target} $reroutes {
                if {$device_name eq $name && $net_name eq $terminal} { set channel $target }
            }
            lappend stubs $channel $terminal $sx $sy
        }

        # gate contact above the device, or east of an upright one
        if {$turn} {
            if {$fingers > 1} { error "$name: an upright device has one finger" }
            lassign [gate_east [expr {$xo + $top}] $yrow $l] gx gy
            set x [expr {$xo + $ury + $gap}]
        } else {
            lassign [gate_pad $fingerx [expr {$yrow + $top}] $l] gx gy
            set x [expr {$xo + $urx + $gap}]
        }
        lappend stubs $row.g $gate $gx $gy
    }
    set right [expr {$x - $gap}]
    puts "row $row from $x0 to $right, y $yrow"
    if {$right + 2.0 > [lindex [dict get $spines vss] 0]} { error "row $row runs into the vss spine" }

    # tie stripes, and the well over the row
    set x1 [expr {$x0 - 1.5}]
    set x2 [expr {$right + 1.5}]
    stripe $kind $x1 $x2 $ytie
    lappend stubs $row.sd $tie [expr {$x1 + 0.5}] $ytie $row.sd $tie [expr {$x2 - 0.5}] $ytie
    if {$turn} {
        foreach xs [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
            tie_area $kind [expr {$xs - 0.3}] [expr {$ytie - 0.3}] [expr {$xs + 0.3}] [expr {$yrow + $above - 0.5}]
        }
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$ytie - 0.7}] [expr {$x2 + 0.4}] [expr {$yrow + $above + 0.3}]
    }
    set y [expr {$yrow + $above + 0.6 + $gtracks * $pitch + 1.0}]
}

# Place the tracks of each channel
set tracky {}
foreach {channel nets} $channels {
    set edge [dict get $rowbox $channel]
    set step [expr {[string match *.sd $channel] ? -$pitch : $pitch}]
    set k 0
    foreach n $nets {
        set ty [expr {$edge + $step * ($k + 0.5)}]
        if {![dict exists $tracky $channel $n]} { dict set tracky $channel $n $ty }
        dict lappend trackall $channel [list $n $ty]
        incr k
    }
}

# Draw a Metal2 stub from each terminal to its track, with a Via2 there
set span {}
foreach {channel n x ty0} $stubs {
    if {![dict exists $tracky $channel $n]} { error "net $n has no track in $channel" }
    set ty [dict get $tracky $channel $n]
    rect metal2 [expr {$x - $stub / 2}] [expr {min($ty0, $ty)}] [expr {$x + $stub / 2}] [expr {max($ty0, $ty)}]
    rect metal2 [expr {$x - $stub / 2}] [expr {$ty - 0.15}] [expr {$x + $stub / 2}] [expr {$ty + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    dict lappend span $channel.$n $x
}

# Draw the tracks to their last terminal or spine, and the spines on Metal4
set spiney {}
foreach {channel entries} $trackall {
    foreach entry $entries {
        lassign $entry n ty
        set xs {}
        if {[dict exists $span $channel.$n]} {
            set xs [dict get $span $channel.$n]
        } elseif {$n eq "vss"} {
            # a shield spans the channel
            foreach {key values} $span {
                if {[string match $channel.* $key]} { lappend xs {*}$values }
            }
        }
        if {[dict exists $spines $n]} {
            dict lappend spiney $n $ty
            foreach sx [dict get $spines $n] {
                lappend xs $sx
                rect via3 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
            }
        }
        if {[llength $xs] == 0} { error "track $n in $channel joins nothing" }
        if {[llength $xs] == 1} { puts "track $n in $channel reaches only its spine" }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 1.0)}]
        rect metal3 $x1 [expr {$ty - $track / 2}] $x2 [expr {$ty + $track / 2}]
    }
}
foreach {n ys} $spiney {
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 1.0)}]
    foreach sx [dict get $spines $n] {
        rect metal4 [expr {$sx - 0.15}] $y1 [expr {$sx + 0.15}] $y2
    }
}

# Place each capacitor, joining its top plate through TopMetal1 to a pad over
# its top net's spine to the west, and its bottom plate on Metal5 to the
# nearest spine of its bottom net. A bottom spine to the west is met at its
# foot, clear of the top plate's pad.
proc mim {name cx cy} {
    global mim_size net spines spiney
    lassign [dict get $mim_size $name] w l
    lassign [dict get $net $name] top - bottom
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim TEMPLATE w $w l $l
    set def [instance list celldef TEMPLATE]
    select cell TEMPLATE
    delete
    writeall force $def
    lassign [lindex [read_cell $def] 1] llx lly urx
    getcell $def child 0 0 parent $cx $cy
    select cell ${def}_0
    identify $name
    set x1 [expr {$cx + $llx}]
    set x2 [expr {$cx + $urx}]
    set y1 [expr {$cy + $lly}]

    # top plate
    set tx [lindex [dict get $spines $top] 0]
    rect via4 [expr {$tx - 0.1}] [expr {$cy - 0.1}] [expr {$tx + 0.1}] [expr {$cy + 0.1}]
    rect metal4 [expr {$tx - 0.15}] [expr {$cy - 0.15}] [expr {$tx + 0.15}] [expr {$cy + 0.15}]
    rect metal5 [expr {$tx - 1.0}] [expr {$cy - 1.0}] [expr {$tx + 1.0}] [expr {$cy + 1.0}]
    rect via5 [expr {$tx - 0.31}] [expr {$cy - 0.31}] [expr {$tx + 0.31}] [expr {$cy + 0.31}]
    rect metal6 [expr {$tx - 1.0}] [expr {$cy - 1.0}] [expr {$x1 + 2.0}] [expr {$cy + 1.0}]

    # bottom plate
    set bx ""
    foreach sx [dict get $spines $bottom] {
        if {$bx eq "" || abs($sx - $cx) < abs($bx - $cx)} { set bx $sx }
    }
    set by [expr {$bx > $x2 ? $cy : [tcl::mathfunc::min {*}[dict get $spiney $bottom]]}]
    rect via4 [expr {$bx - 0.1}] [expr {$by - 0.1}] [expr {$bx + 0.1}] [expr {$by + 0.1}]
    if {$bx > $x2} {
        rect metal5 [expr {$x2 - 1.0}] [expr {$by - 0.3}] [expr {$bx + 0.3}] [expr {$by + 0.3}]
    } else {
        rect metal5 [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$x1 + 1.0}] [expr {$by + 0.3}]
        rect metal5 [expr {$x1 - 0.1}] [expr {$by - 0.3}] [expr {$x1 + 1.0}] [expr {$y1 + 0.5}]
    }
}
foreach {name place} $caps {
    if {$place eq "int"} {
        set ys [dict get $spiney int]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        lassign [dict get $mim_size $name] w l
        set place [list [expr {[dict get $spines int] + 2.2 + $w / 2 + 0.6}] $y]
    }
    mim $name {*}$place
}

# Label the ports in the core's order on their spines, and int for the benches' probes
proc mark {name index} {
    global spines spiney
    set x [lindex [dict get $spines $name] 0]
    set ys [dict get $spiney $name]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
    box $x $y $x $y
    label $name c metal4
    if {$index > 0} { port make $index }
}
set index 0
foreach name $ports { mark $name [incr index] }
mark int 0

save tonslope_core
gds write tonslope_core.gds
puts "tonslope_core written to $out"
quit -noprompt
