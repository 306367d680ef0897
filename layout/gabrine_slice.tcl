# magic -dnull -noconsole -rcfile sky130A.magicrc layout/gabrine_slice.tcl, run in the output folder

# device sizes (um): width per finger, length
set pair_w 1.5;        set pair_l 0.5
set switch_w 4;      set switch_l 0.5
set control_w 2;     set control_l 0.5
set precharge_w 2;   set precharge_l 0.35
set reset_w 1;       set reset_l 0.35
set tail_w 2;        set tail_l 1
set tailreset_w 1;   set tailreset_l 0.35
set delayn_w 0.42;   set delayn_l 2
set delayp_w 0.84;   set delayp_l 0.3
set bufn_w 1;        set bufn_l 0.15
set bufp_w 2;        set bufp_l 0.15
set stage2_w 2;      set stage2_l 0.15
set latchinn_w 0.5;  set latchinp_w 1
set latchn_w 1;      set latchp_w 1
set logic_l 0.15

# placement rows, bottom to top: {well {model w l drain gate source} ...}
# a device with drain, gate and source on vss is a dummy, and {tap} is a well or substrate tie
set rows [subst {
    {n
        {tap}
        {nlvt $pair_w $pair_l vss vss vss}
        {nlvt $pair_w $pair_l xn vin tail}
        {nlvt $pair_w $pair_l xp vref tail}
        {nlvt $pair_w $pair_l xp vref tail}
        {nlvt $pair_w $pair_l xn vin tail}
        {nlvt $pair_w $pair_l vss vss vss}
        {tap}
    }
    {n
        {tap}
        {n $latchn_w $logic_l stackq qb vss}
        {n $latchn_w $logic_l q sb stackq}
        {n $latchinn_w $logic_l sb outp vss}
        {n $stage2_w $logic_l outp fn vss}
        {n $stage2_w $logic_l outp outn vss}
        {n $tail_w $tail_l tail clk vss}
        {nlvt $switch_w $switch_l fn fp xn}
        {nlvt $switch_w $switch_l fp fn xp}
        {n $delayn_w $delayn_l clki clk vss}
        {n $stage2_w $logic_l outn outp vss}
        {n $stage2_w $logic_l outn fp vss}
        {n $latchinn_w $logic_l rb outn vss}
        {n $latchn_w $logic_l qb rb stackqb}
        {n $latchn_w $logic_l stackqb q vss}
        {n $bufn_w $bufn_l clkd clki vss}
        {tap}
    }
    {p
        {tap}
        {p $latchp_w $logic_l q qb vdd}
        {p $latchp_w $logic_l q sb vdd}
        {p $latchinp_w $logic_l sb outp vdd}
        {p $reset_w $reset_l xn clkd vdd}
        {p $precharge_w $precharge_l fn clkd vdd}
        {plvt $control_w $control_l fn fp vdd}
        {plvt $control_w $control_l fp fn vdd}
        {p $precharge_w $precharge_l fp clkd vdd}
        {p $reset_w $reset_l xp clkd vdd}
        {p $latchinp_w $logic_l rb outn vdd}
        {p $latchp_w $logic_l qb rb vdd}
        {p $latchp_w $logic_l qb q vdd}
        {tap}
    }
    {p
        {tap}
        {p $tailreset_w $tailreset_l tail clk vdd}
        {p $delayp_w $delayp_l clki clk vdd}
        {p $stage2_w $logic_l outp outn tail2}
        {p $stage2_w $logic_l tail2 clkb vdd}
        {p $stage2_w $logic_l outn outp tail2}
        {p $bufp_w $bufp_l clkd clki vdd}
        {tap}
    }
}]

set ports {vin vref clk clkb q vdd vss}

# grid (internal units of 5 nm)
units internal
snap internal
proc units {microns} { return [expr {int(round($microns * 200))}] }
set device_gap [units 0.7]
set tap_width [units 0.6]
set tap_height [units 1.5]
set track_pitch [units 0.7]
set track_width [units 0.3]
set jumper_width [units 0.17]
set spine_pitch [units 0.9]
set spine_width [units 0.42]
set channel_margin [units 0.6]

proc paint_rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc paint_centered {layer x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    paint_rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc via1_at {x y} {
    paint_centered metal1 $x $y [units 0.26] [units 0.32]
    paint_centered metal2 $x $y [units 0.32] [units 0.26]
    paint_centered via1 $x $y [units 0.26] [units 0.26]
}

proc via2_at {x y} {
    paint_centered metal2 $x $y [units 0.45] [units 0.28]
    paint_centered metal3 $x $y [units 0.42] [units 0.42]
    paint_centered via2 $x $y [units 0.28] [units 0.28]
}

# one cell per device size, read back from its .mag for the contact positions
array set device_geometry {}

proc read_rects {file} {
    set layer ""
    set rects {}
    set channel [open $file]
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list $layer $x0 $y0 $x1 $y1]
        }
    }
    close $channel
    return $rects
}

proc device_cell {model w l} {
    global device_geometry
    set full [dict get {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 plvt pfet_01v8_lvt} $model]
    set name [string map {. p} "gabrine_slice_${model}_${w}_${l}"]
    if {[info exists device_geometry($name)]} { return $name }

    load $name -silent
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${full}_defaults]
    foreach {key value} [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0] {
        dict set parameters $key $value
    }
    sky130::sky130_fd_pr__${full}_draw $parameters
    save $name

    # gate: the m1 contact over poly; source and drain: the two diffusion contact stripes
    set gate {}
    set stripes {}
    set xmin 1e9; set xmax -1e9; set ymin 1e9; set ymax -1e9
    set rects [read_rects $name.mag]
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        if {$layer in {checkpaint nwell}} { continue }
        set xmin [expr {min($xmin, $x0)}]; set xmax [expr {max($xmax, $x1)}]
        set ymin [expr {min($ymin, $y0)}]; set ymax [expr {max($ymax, $y1)}]
    }
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        if {$layer ne "viali"} { continue }
        set on_poly 0
        foreach other $rects {
            lassign $other olayer ox0 oy0 ox1 oy1
            if {$olayer eq "polycont" && $ox0 < $x1 && $ox1 > $x0 && $oy0 < $y1 && $oy1 > $y0} { set on_poly 1 }
        }
        if {$on_poly} {
            set gate [list [expr {($x0 + $x1) / 2}] $y1]
        } else {
            lappend stripes [list [expr {($x0 + $x1) / 2}] $y0]
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    set device_geometry($name) [list $xmin $ymin $xmax $ymax $gate [lindex $stripes 0] [lindex $stripes end]]
    return $name
}

# substrate or well tie: a contact column in its own cell
proc tap_cell {well} {
    global device_geometry tap_width tap_height
    set name "gabrine_slice_tap_$well"
    if {[info exists device_geometry($name)]} { return $name }
    load $name -silent
    set hw [expr {$tap_width / 2}]
    if {$well eq "n"} {
        set diff psd; set contact psc
    } else {
        set diff nsd; set contact nsc
    }
    paint_rect $diff -[units 0.265] 0 [units 0.265] $tap_height
    paint_rect $contact -[units 0.085] [units 0.12] [units 0.085] [expr {$tap_height - [units 0.12]}]
    paint_rect locali -[units 0.085] [units 0.04] [units 0.085] [expr {$tap_height - [units 0.04]}]
    paint_rect viali -[units 0.085] [units 0.12] [units 0.085] [expr {$tap_height - [units 0.12]}]
    paint_rect metal1 -[units 0.115] [units 0.05] [units 0.115] [expr {$tap_height - [units 0.05]}]
    save $name
    set device_geometry($name) [list -[units 0.265] 0 [units 0.265] $tap_height {} [list 0 [units 0.12]] {}]
    return $name
}

# build every cell before the top cell is opened
set placed {}
foreach row $rows {
    set well [lindex $row 0]
    set cells {}
    foreach device [lrange $row 1 end] {
        if {[lindex $device 0] eq "tap"} {
            lappend cells [list [tap_cell $well] tap]
        } else {
            lassign $device model w l drain gate source
            lappend cells [list [device_cell $model $w $l] $device]
        }
    }
    lappend placed [list $well $cells]
}

# rows: devices packed left to right and centred on x = 0, source and drain stripes on one baseline
set row_count [llength $placed]
set terminals {}
set row_shapes {}
set row_index 0
foreach row $placed {
    lassign $row well cells
    set width [expr {-$device_gap}]
    set below 0
    set above 0
    foreach cell $cells {
        lassign $device_geometry([lindex $cell 0]) x0 y0 x1 y1 gate left right
        incr width [expr {$x1 - $x0 + $device_gap}]
        set base [lindex $left 1]
        set below [expr {max($below, $base - $y0)}]
        set above [expr {max($above, $y1 - $base)}]
    }
    set x [expr {-$width / 2}]
    set instances {}
    foreach cell $cells {
        lassign $cell name device
        lassign $device_geometry($name) x0 y0 x1 y1 gate left right
        set origin_x [expr {$x - $x0}]
        lappend instances [list $name $origin_x [expr {-[lindex $left 1]}]]
        if {$device eq "tap"} {
            set net [expr {$well eq "n" ? "vss" : "vdd"}]
            lappend terminals [list $net $row_index.sd [expr {$origin_x + [lindex $left 0]}] 0]
        } else {
            lassign $device model w l drain gate_net source
            lappend terminals [list $gate_net [expr {$row_index + 1}].gate \
                [expr {$origin_x + [lindex $gate 0]}] [expr {[lindex $gate 1] - [lindex $left 1]}]]
            lappend terminals [list $source $row_index.sd [expr {$origin_x + [lindex $left 0]}] 0]
            lappend terminals [list $drain $row_index.sd [expr {$origin_x + [lindex $right 0]}] 0]
        }
        set x [expr {$x + $x1 - $x0 + $device_gap}]
    }
    lappend row_shapes [list $well $width $below $above $instances]
    incr row_index
}

# channel i lies below row i: gates of row i-1 in its lower part, sources and drains of row i in its upper part
foreach terminal $terminals {
    lassign $terminal net part x
    dict lappend net_parts $net $part
    dict lappend net_xs $net $x
}

# a net that reaches two channel parts gets a metal3 spine near its middle
set spines {}
foreach net [lsort [dict keys $net_parts]] {
    set parts [lsort -unique [dict get $net_parts $net]]
    if {[llength $parts] < 2} { continue }
    set channels [lmap part $parts { lindex [split $part .] 0 }]
    set low [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    set xs [dict get $net_xs $net]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set centre [expr {round(double($centre) / $spine_pitch) * $spine_pitch}]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10 11 -11 12 -12} {
        set candidate [expr {$centre + $step * $spine_pitch}]
        set free 1
        foreach {other spine} $spines {
            lassign $spine ox olow ohigh
            if {$ox == $candidate && $olow <= $high && $ohigh >= $low} { set free 0 }
        }
        if {$free} { break }
    }
    dict set spines $net [list $candidate $low $high]
}

# tracks: each net once per channel part, packed by left edge
set gap [units 1.0]
set tracks {}
set track_counts {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach kind {gate sd} {
        set part $channel.$kind
        set spans {}
        foreach net [dict keys $net_parts] {
            if {$part ni [dict get $net_parts $net]} { continue }
            set xs {}
            foreach terminal $terminals {
                if {[lindex $terminal 0] eq $net && [lindex $terminal 1] eq $part} { lappend xs [lindex $terminal 2] }
            }
            if {[dict exists $spines $net]} { lappend xs [lindex [dict get $spines $net] 0] }
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set ends {}
        foreach span [lsort -integer -index 1 $spans] {
            lassign $span net start end
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] + $gap > $start} { incr slot }
            if {$slot == [llength $ends]} { lappend ends $end } else { lset ends $slot $end }
            dict set tracks $part,$net [list $slot $start $end]
        }
        dict set track_counts $part [llength $ends]
    }
}

# vertical stack: channel, row, channel, ... with track 0 of each part next to its row
set y 0
set row_bases {}
set track_y {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set lower [dict get $track_counts $channel.gate]
    set upper [dict get $track_counts $channel.sd]
    incr y $channel_margin
    dict for {key track} $tracks {
        lassign [split $key ,] part net
        lassign $track slot
        if {$part eq "$channel.gate"} {
            dict set track_y $key [expr {$y + $slot * $track_pitch}]
        } elseif {$part eq "$channel.sd"} {
            dict set track_y $key [expr {$y + ($lower + $upper - 1 - $slot) * $track_pitch}]
        }
    }
    set y [expr {$y + ($lower + $upper - 1) * $track_pitch + $channel_margin}]
    if {$channel < $row_count} {
        lassign [lindex $row_shapes $channel] well width below above
        lappend row_bases [expr {$y + $below}]
        set y [expr {$y + $below + $above}]
    }
}

load gabrine_slice -silent

# devices and ties
set row_index 0
foreach shape $row_shapes {
    lassign $shape well width below above instances
    set base [lindex $row_bases $row_index]
    set index 0
    foreach instance $instances {
        lassign $instance name x offset
        set origin_y [expr {$base + $offset}]
        box values $x $origin_y $x $origin_y
        getcell $name child 0 0
        identify "row${row_index}_$index"
        incr index
    }
    if {$well eq "p"} {
        paint_rect nwell [expr {-$width / 2 - [units 0.5]}] [expr {$base - $below - [units 0.5]}] \
            [expr {$width / 2 + [units 0.5]}] [expr {$base + $above + [units 0.5]}]
    }
    incr row_index
}

# jumpers in metal1 from each contact to its track
foreach terminal $terminals {
    lassign $terminal net part x offset
    lassign [split $part .] channel kind
    set track [dict get $track_y $part,$net]
    set hw [expr {$jumper_width / 2}]
    if {$kind eq "sd"} {
        set contact [expr {[lindex $row_bases $channel] + $offset}]
        paint_rect metal1 [expr {$x - $hw}] $track [expr {$x + $hw}] [expr {$contact + [units 0.1]}]
    } else {
        set contact [expr {[lindex $row_bases [expr {$channel - 1}]] + $offset}]
        paint_rect metal1 [expr {$x - $hw}] [expr {$contact - [units 0.1]}] [expr {$x + $hw}] $track
    }
    via1_at $x $track
}

# tracks in metal2, spines in metal3
set half_track [expr {$track_width / 2}]
dict for {key track} $tracks {
    lassign [split $key ,] part net
    lassign $track slot start end
    set ty [dict get $track_y $key]
    paint_rect metal2 [expr {$start - [units 0.25]}] [expr {$ty - $half_track}] [expr {$end + [units 0.25]}] [expr {$ty + $half_track}]
    if {[dict exists $spines $net]} { via2_at [lindex [dict get $spines $net] 0] $ty }
}
dict for {net spine} $spines {
    set ys {}
    dict for {key ty} $track_y {
        if {[lindex [split $key ,] 1] eq $net} { lappend ys $ty }
    }
    set hw [expr {$spine_width / 2}]
    set sx [lindex $spine 0]
    paint_rect metal3 [expr {$sx - $hw}] [expr {[tcl::mathfunc::min {*}$ys] - $hw}] [expr {$sx + $hw}] [expr {[tcl::mathfunc::max {*}$ys] + $hw}]
}

# port labels on each port's first track
set port_index 1
foreach net $ports {
    dict for {key track} $tracks {
        if {[lindex [split $key ,] 1] ne $net} { continue }
        lassign $track slot start end
        set ty [dict get $track_y $key]
        set mid [expr {($start + $end) / 2}]
        box values $mid [expr {$ty - $half_track}] [expr {$mid + [units 0.2]}] [expr {$ty + $half_track}]
        label $net c metal2
        port make $port_index
        incr port_index
        break
    }
}

select top cell
expand
set size [box size]
puts "slice size (internal units): $size"
save gabrine_slice
gds write gabrine_slice
quit -noprompt
