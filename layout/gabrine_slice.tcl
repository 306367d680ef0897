# magic -dnull -noconsole -rcfile sky130A.magicrc layout/gabrine_slice.tcl, run in the output folder

# device sizes (um): width of one finger, length; split devices list their fingers apart
array set size {
    pair          {6 0.5}
    dummy         {6 0.5}
    kick_clk      {2 0.5}
    kick_clkd     {1 0.5}
    kick_fn       {2 0.5}
    kick_outp     {2 0.5}
    switch        {4 0.5}
    tail          {0.5 0.5}
    tail_cut      {2 0.15}
    precharge     {4 0.35}
    drain_reset   {4 0.35}
    control       {2 0.5}
    delay_n1      {0.42 2}
    delay_p1      {0.84 0.3}
    delay_n2      {0.42 0.15}
    delay_p2      {3 0.15}
    boost_p       {3 0.15}
    boost_plvt    {0.42 0.5}
    boost_reset   {0.42 0.15}
    boost_pull    {0.7 0.15}
    tail2         {0.75 0.15}
    stage2_p      {2 0.15}
    stage2_n      {2 0.15}
    stage2_reset  {1 0.15}
    nor_p         {1 0.15}
    nor_n         {0.42 0.15}
    fn_inv_p      {2 0.15}
    fn_inv_n      {1 0.15}
    outp_inv_p    {1 0.15}
    outp_inv_n    {0.42 0.15}
    outp_buf_p    {2 0.15}
    outp_buf_n    {1 0.15}
    latch_in_p    {2 0.15}
    latch_in_n    {1 0.15}
    nand_p        {2.4 0.18}
    nand_n        {2 0.15}
}

# placement rows, bottom to top: {well gates {model size drain gate source} ...}
# gates face the channel above (up) or below (down), sources and drains the other one;
# a device with drain, gate and source on vss is a dummy, {tap} is a well or substrate tie,
# and {axis} marks the row's line of symmetry where its ends differ
set rows {
    {n down
        {tap}
        {nlvt kick_clkd clkd vin clkd}
        {nlvt kick_fn fnb vin fnb}
        {nlvt dummy vss vss vss}
        {nlvt pair xn vin tail}
        {nlvt pair xp vref tail}
        {axis}
        {nlvt pair xp vref tail}
        {nlvt pair xn vin tail}
        {nlvt dummy vss vss vss}
        {nlvt kick_outp pbuf vin pbuf}
        {nlvt kick_clk clk vin clk}
        {tap}
    }
    {n up
        {tap}
        {n delay_n1 clki clk vss}
        {n boost_pull clki tg vss}
        {nlvt switch fn fp xn}
        {n tail tailc clk vss}
        {n tail_cut tail cut tailc}
        {axis}
        {n tail_cut tail cut tailc}
        {n tail tailc clk vss}
        {nlvt switch fp fn xp}
        {n boost_reset tg clkb vss}
        {n delay_n2 clkd clki vss}
        {tap}
    }
    {p up
        {tap}
        {p delay_p1 clki clk vdd}
        {p boost_p tg vref clk}
        {p drain_reset xn clkd vdd}
        {p precharge fn clkd vdd}
        {plvt control fn fp vdd}
        {axis}
        {plvt control fp fn vdd}
        {p precharge fp clkd vdd}
        {p drain_reset xp clkd vdd}
        {plvt boost_plvt tg vref clk}
        {p delay_p2 clkd clki vdd}
        {tap}
    }
    {p down
        {tap}
        {p latch_in_p sb outp vdd}
        {p nand_p q sb vdd}
        {p nand_p q qb vdd}
        {p outp_inv_p pb outp vdd}
        {p fn_inv_p fnb fn vdd}
        {p nor_p nor_mid outp vdd}
        {p stage2_p outp outn tail2}
        {p tail2 tail2 clki vdd}
        {axis}
        {p tail2 tail2 clki vdd}
        {p stage2_p outn outp tail2}
        {p nor_p cut outn nor_mid}
        {p fn_inv_p fpb fp vdd}
        {p outp_inv_p nb outn vdd}
        {p nand_p qb q vdd}
        {p nand_p qb rb vdd}
        {p latch_in_p rb outn vdd}
        {p outp_buf_p pbuf pb vdd}
        {tap}
    }
    {n down
        {tap}
        {n latch_in_n sb outp vss}
        {n nand_n q sb stackq}
        {n nand_n stackq qb vss}
        {n outp_inv_n pb outp vss}
        {n fn_inv_n fnb fn vss}
        {n nor_n cut outp vss}
        {n stage2_reset outp fn vss}
        {n stage2_n outp outn vss}
        {axis}
        {n stage2_n outn outp vss}
        {n stage2_reset outn fp vss}
        {n nor_n cut outn vss}
        {n fn_inv_n fpb fp vss}
        {n outp_inv_n nb outn vss}
        {n nand_n stackqb q vss}
        {n nand_n qb rb stackqb}
        {n latch_in_n rb outn vss}
        {n outp_buf_n pbuf pb vss}
        {tap}
    }
}

# nets routed as mirror images of each other about x = 0
set mirrored {fn fp xn xp outp outn fnb fpb pb nb sb rb q qb stackq stackqb}

set ports {vin vref clk clkb q vdd vss}

# grid (internal units of 5 nm)
units internal
snap internal
proc units {microns} { return [expr {int(round($microns * 200))}] }
set device_gap [units 0.55]
set tap_height [units 1.5]
set track_pitch [units 0.5]
set track_width [units 0.26]
set jumper_width [units 0.17]
set spine_pitch [units 0.8]
set spine_width [units 0.34]
set channel_margin [units 0.3]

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
    paint_centered metal3 $x $y [units 0.34] [units 0.34]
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

proc device_cell {model w l facing} {
    global device_geometry
    set full [dict get {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 plvt pfet_01v8_lvt} $model]
    set name [string map {. p} "gabrine_slice_${model}_${w}_${l}_$facing"]
    if {[info exists device_geometry($name)]} { return $name }

    load $name -silent
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${full}_defaults]
    set top [expr {$facing eq "up"}]
    foreach {key value} [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}] viasrc 0 viadrn 0] {
        dict set parameters $key $value
    }
    sky130::sky130_fd_pr__${full}_draw $parameters
    save $name

    # gate: the metal1 contact over poly; source and drain: the two diffusion contact stripes, left
    # in local interconnect alone, because full-length metal1 on them doubles their coupling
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
        if {$layer eq "viali"} {
            set gate [list [expr {($x0 + $x1) / 2}] $y0 $y1]
        } elseif {$layer in {ndiffc pdiffc}} {
            lappend stripes [list [expr {($x0 + $x1) / 2}] $y0 $y1]
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    set device_geometry($name) [list $xmin $ymin $xmax $ymax $gate [lindex $stripes 0] [lindex $stripes end]]
    return $name
}

# substrate or well tie: a contact column in its own cell
proc tap_cell {well} {
    global device_geometry tap_height
    set name "gabrine_slice_tap_$well"
    if {[info exists device_geometry($name)]} { return $name }
    load $name -silent
    if {$well eq "n"} {
        set diff psd; set contact psc
    } else {
        set diff nsd; set contact nsc
    }
    set top [expr {$tap_height - [units 0.12]}]
    paint_rect $diff -[units 0.265] 0 [units 0.265] $tap_height
    paint_rect $contact -[units 0.085] [units 0.12] [units 0.085] $top
    paint_rect locali -[units 0.085] [units 0.04] [units 0.085] [expr {$tap_height - [units 0.04]}]
    paint_rect viali -[units 0.085] [units 0.12] [units 0.085] $top
    paint_rect metal1 -[units 0.115] [units 0.05] [units 0.115] [expr {$tap_height - [units 0.05]}]
    save $name
    set stripe [list 0 [units 0.12] $top]
    set device_geometry($name) [list -[units 0.265] 0 [units 0.265] $tap_height {} $stripe $stripe]
    return $name
}

# build every cell before the top cell is opened
set placed {}
foreach row $rows {
    lassign $row well facing
    set cells {}
    foreach device [lrange $row 2 end] {
        if {[lindex $device 0] eq "axis"} {
            lappend cells axis
        } elseif {[lindex $device 0] eq "tap"} {
            lappend cells [list [tap_cell $well] tap]
        } else {
            lassign $device model class
            lassign $size($class) w l
            lappend cells [list [device_cell $model $w $l $facing] $device]
        }
    }
    lappend placed [list $well $facing $cells]
}

# rows: devices packed left to right and centred on x = 0, the stripe ends that face the
# source and drain channel on one baseline; devices right of centre are used mirrored
# (drain on the left stripe), so that mirrored nets see mirrored contacts
set row_count [llength $placed]
set terminals {}
set row_shapes {}
set row_index 0
foreach row $placed {
    lassign $row well facing cells
    set edge_index [expr {$facing eq "up" ? 1 : 2}]
    set width [expr {-$device_gap}]
    set below 0
    set above 0
    set axis ""
    foreach cell $cells {
        if {$cell eq "axis"} {
            set axis [expr {$width + $device_gap / 2}]
            continue
        }
        lassign $device_geometry([lindex $cell 0]) x0 y0 x1 y1 gate left right
        incr width [expr {$x1 - $x0 + $device_gap}]
        set edge [lindex $left $edge_index]
        set below [expr {max($below, $edge - $y0)}]
        set above [expr {max($above, $y1 - $edge)}]
    }
    if {$facing eq "up"} {
        set gate_part [expr {$row_index + 1}].lo
        set diffusion_part $row_index.hi
    } else {
        set gate_part $row_index.hi
        set diffusion_part [expr {$row_index + 1}].lo
    }
    set shift [expr {$axis eq "" ? $width / 2 : $axis}]
    set x [expr {-$shift}]
    set instances {}
    foreach cell $cells {
        if {$cell eq "axis"} { continue }
        lassign $cell name device
        lassign $device_geometry($name) x0 y0 x1 y1 gate left right
        set edge [lindex $left $edge_index]
        set origin_x [expr {$x - $x0}]
        lappend instances [list $name $origin_x [expr {-$edge}]]
        if {$device eq "tap"} {
            set net [expr {$well eq "n" ? "vss" : "vdd"}]
            lappend terminals [list $net $diffusion_part [expr {$origin_x + [lindex $left 0]}] 0 tap]
        } else {
            lassign $device model class drain gate_net source
            if {$origin_x > 0} { lassign [list $source $drain] drain source }
            set gate_y [lindex $gate [expr {$facing eq "up" ? 2 : 1}]]
            lappend terminals [list $gate_net $gate_part [expr {$origin_x + [lindex $gate 0]}] [expr {$gate_y - $edge}] gate]
            lappend terminals [list $source $diffusion_part [expr {$origin_x + [lindex $left 0]}] 0 diffusion]
            lappend terminals [list $drain $diffusion_part [expr {$origin_x + [lindex $right 0]}] 0 diffusion]
        }
        set x [expr {$x + $x1 - $x0 + $device_gap}]
    }
    lappend row_shapes [list $well [expr {-$shift}] [expr {$width - $shift}] $below $above $instances]
    incr row_index
}

# channel i lies below row i: its lower part takes terminals facing up from row i-1, its upper part those facing down from row i
foreach terminal $terminals {
    lassign $terminal net part x
    dict lappend net_parts $net $part
    dict lappend net_xs $net $x
}

# a net that reaches two channel parts gets a metal3 spine near its middle, a mirrored net the mirror image
proc spine_free {spines x low high} {
    foreach {other spine} $spines {
        lassign $spine ox olow ohigh
        if {abs($ox - $x) < $::spine_pitch && $olow <= $high && $ohigh >= $low} { return 0 }
    }
    return 1
}

array set partner {}
foreach {a b} $mirrored { set partner($a) $b; set partner($b) $a }

# the spine goes where it lengthens the net's tracks least
proc spine_cost {net x} {
    set cost 0
    foreach {part xs} [dict get $::part_xs $net] {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        incr cost [expr {max(0, $low - $x) + max(0, $x - $high)}]
    }
    return $cost
}

set part_xs {}
foreach terminal $terminals {
    lassign $terminal net part x
    set xs [expr {[dict exists $part_xs $net $part] ? [dict get $part_xs $net $part] : {}}]
    dict set part_xs $net $part [concat $xs $x]
}

set spines {}
foreach net [lsort [dict keys $net_parts]] {
    if {[dict exists $spines $net]} { continue }
    set parts [lsort -unique [dict get $net_parts $net]]
    if {[llength $parts] < 2} { continue }
    set channels [lmap part $parts { lindex [split $part .] 0 }]
    set low [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    set xs [dict get $net_xs $net]
    set first [expr {int(floor(double([tcl::mathfunc::min {*}$xs]) / $spine_pitch)) - 2}]
    set last [expr {int(ceil(double([tcl::mathfunc::max {*}$xs]) / $spine_pitch)) + 2}]
    set candidates {}
    for {set step $first} {$step <= $last} {incr step} {
        set x [expr {$step * $spine_pitch}]
        lappend candidates [list $x [spine_cost $net $x]]
    }
    set mate [expr {[info exists partner($net)] ? $partner($net) : ""}]
    set candidate ""
    foreach entry [lsort -integer -index 1 $candidates] {
        set x [lindex $entry 0]
        if {![spine_free $spines $x $low $high]} { continue }
        if {$mate ne "" && ($x == 0 || ![spine_free $spines [expr {-$x}] $low $high])} { continue }
        set candidate $x
        break
    }
    dict set spines $net [list $candidate $low $high]
    if {$mate ne ""} { dict set spines $mate [list [expr {-$candidate}] $low $high] }
}

# tracks: each net once per channel part, packed by left edge, a mirrored pair on one track where it fits
set gap [units 0.65]

proc slot_free {occupied slot start end} {
    foreach interval [lindex $occupied $slot] {
        lassign $interval a b
        if {$start < $b + $::gap && $end + $::gap > $a} { return 0 }
    }
    return 1
}

set tracks {}
set track_counts {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach kind {lo hi} {
        set part $channel.$kind
        set spans {}
        foreach net [dict keys $net_parts] {
            if {$part ni [dict get $net_parts $net]} { continue }
            set xs {}
            foreach terminal $terminals {
                if {[lindex $terminal 0] eq $net && [lindex $terminal 1] eq $part} { lappend xs [lindex $terminal 2] }
            }
            if {[dict exists $spines $net]} { lappend xs [lindex [dict get $spines $net] 0] }
            dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set occupied {}
        set order [lsort -command {apply {{a b} {
            upvar spans spans
            expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}
        }}} [dict keys $spans]]
        foreach net $order {
            if {[dict exists $tracks $part,$net]} { continue }
            set group [list $net]
            if {[info exists partner($net)] && [dict exists $spans $partner($net)]} { lappend group $partner($net) }
            for {set slot 0} {1} {incr slot} {
                while {[llength $occupied] <= $slot + 1} { lappend occupied {} }
                set fits 1
                set trial $occupied
                set slots {}
                foreach member $group {
                    lassign [dict get $spans $member] start end
                    set at $slot
                    if {![slot_free $trial $at $start $end] && [llength $group] == 2} { incr at }
                    if {![slot_free $trial $at $start $end]} { set fits 0; break }
                    lset trial $at [concat [lindex $trial $at] [list [list $start $end]]]
                    lappend slots $at
                }
                if {$fits} { break }
            }
            set occupied $trial
            foreach member $group at $slots {
                lassign [dict get $spans $member] start end
                dict set tracks $part,$member [list $at $start $end]
            }
        }
        set count 0
        foreach intervals $occupied { if {[llength $intervals]} { incr count } }
        dict set track_counts $part $count
    }
}

# vertical stack: channel, row, channel, ... with track 0 of each part next to its row
set y 0
set row_bases {}
set track_y {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set lower [dict get $track_counts $channel.lo]
    set upper [dict get $track_counts $channel.hi]
    incr y $channel_margin
    dict for {key track} $tracks {
        lassign [split $key ,] part net
        lassign $track slot
        if {$part eq "$channel.lo"} {
            dict set track_y $key [expr {$y + $slot * $track_pitch}]
        } elseif {$part eq "$channel.hi"} {
            dict set track_y $key [expr {$y + ($lower + $upper - 1 - $slot) * $track_pitch}]
        }
    }
    set y [expr {$y + ($lower + $upper - 1) * $track_pitch + $channel_margin}]
    if {$channel < $row_count} {
        lassign [lindex $row_shapes $channel] well left right below above
        lappend row_bases [expr {$y + $below}]
        set y [expr {$y + $below + $above}]
    }
}

load gabrine_slice -silent

# devices and ties
set row_index 0
foreach shape $row_shapes {
    lassign $shape well left right below above instances
    set base [lindex $row_bases $row_index]
    foreach instance $instances {
        lassign $instance name x offset
        set origin_y [expr {$base + $offset}]
        box values $x $origin_y $x $origin_y
        getcell $name child 0 0
    }
    if {$well eq "p"} {
        paint_rect nwell [expr {$left - [units 0.5]}] [expr {$base - $below - [units 0.5]}] \
            [expr {$right + [units 0.5]}] [expr {$base + $above + [units 0.5]}]
    }
    incr row_index
}

# jumpers in metal1 from each contact to its track, through a via at the end of each diffusion stripe
set reach [units 0.1]
set cut [units 0.17]
set hw [expr {$jumper_width / 2}]
foreach terminal $terminals {
    lassign $terminal net part x offset kind
    lassign [split $part .] channel side
    set track [dict get $track_y $part,$net]
    if {$side eq "hi"} {
        set contact [expr {[lindex $row_bases $channel] + $offset}]
        paint_rect metal1 [expr {$x - $hw}] $track [expr {$x + $hw}] [expr {$contact + $reach}]
        set inner [expr {$contact + $cut}]
    } else {
        set contact [expr {[lindex $row_bases [expr {$channel - 1}]] + $offset}]
        paint_rect metal1 [expr {$x - $hw}] [expr {$contact - $reach}] [expr {$x + $hw}] $track
        set inner [expr {$contact - $cut}]
    }
    if {$kind eq "diffusion"} {
        paint_rect viali [expr {$x - $cut / 2}] [expr {min($contact, $inner)}] [expr {$x + $cut / 2}] [expr {max($contact, $inner)}]
        paint_rect metal1 [expr {$x - [units 0.115]}] [expr {min($contact, $inner) - [units 0.06]}] \
            [expr {$x + [units 0.115]}] [expr {max($contact, $inner) + [units 0.06]}]
    }
    via1_at $x $track
}

# tracks in metal2, spines in metal3
set half_track [expr {$track_width / 2}]
dict for {key track} $tracks {
    lassign [split $key ,] part net
    lassign $track slot start end
    set ty [dict get $track_y $key]
    paint_rect metal2 [expr {$start - [units 0.23]}] [expr {$ty - $half_track}] [expr {$end + [units 0.23]}] [expr {$ty + $half_track}]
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
save gabrine_slice
gds write gabrine_slice
quit -noprompt
