# ==============================================================================
# ginslice.tcl  Drawn slice and core of ginslice-frontend
# ==============================================================================
# The tables repeat the sizes of cells/ginslice_tia.sp and ginslice_adder.sp, a
# line a device: name kind w l count nets options. count is the number of
# fingers of a MOS, or of straight segments in series of an rppd. MOS nets are
# d g s, and b where a PMOS well is not on its source; rppd nets are p (top end)
# and m; cmim nets are t (top plate) and b.

# ------------------------------------------------------------------------------
# Slice, left to right from the input to the output
# ------------------------------------------------------------------------------
set slice_devices {
    XMhdr    pmos  400   0.26   80  {d vsw    g pd     s vdd}     flip
    XMpass   pmos  200   0.13   40  {d rail   g vg     s vsw    b vdd}
    XCx      cmim  9.5   9.5    1   {t in     b rail}
    XRsink   rppd  0.5   19     1   {p sink_s m vss}
    XMsink   nmos  2     1      1   {d in     g vsink  s sink_s}
    XMpd1    nmos  0.5   0.13   1   {d in     g pd     s vss}
    XM1      nmos  80    0.13   16  {d d1     g in     s vss}
    XMpd2    nmos  0.5   0.13   1   {d d1     g pd     s vss}
    XRd1     rppd  4     5.69   1   {p rail   m d1}
    XRs2     rppd  0.5   45     3   {p d2     m d1}
    XM2      nmos  42    0.13   6   {d d2     g d1     s vss}
    XMpd3    nmos  0.5   0.13   1   {d d2     g pd     s vss}
    XRd2     rppd  2     5.5    1   {p rail   m d2}
    XRs3     rppd  0.5   45     3   {p out    m d2}
    XM3      nmos  40    0.13   8   {d out    g d2     s vss}
    XRd3     rppd  2     10.5   1   {p rail   m out}
    XRf      rppd  1     19.23  1   {p fb     m in}
}
set decaps {
    XCdec1   cmim  55    55     1   {t rail   b vss}
    XCdec2   cmim  55    55     1   {t rail   b vss}
    XCdec3   cmim  55    55     1   {t rail   b vss}
    XCdec4   cmim  55    55     1   {t rail   b vss}
}
# Strap levels, port edges, the nets of the TopMetal2 bars in turn, and the
# shared lines, which take the tracks nearest vss, away from the stage nodes
set slice_straps {vss -14 vdd 13.5 rail 18}
set slice_edges  {in west fb east out east vsink east vg east pd east}
set slice_bars   {vss vdd rail}
set slice_shared {pd vg vsink}

# ------------------------------------------------------------------------------
# Adder: a unit and a share device under each slice, dummies at the row ends
# ------------------------------------------------------------------------------
set unit_devices {
    XMu%k    nmos  14    0.13   2   {d out    g s%k    s vss}
    XMs%k    pmos  40    0.25   8   {d out    g pbias  s vdd}
}
set dummy_unit {
    XMdummy%k nmos 14    0.13   2   {d vss    g vss    s vss}
}
set load_devices {
    XRl1     rppd  1     6.8    1   {p vddh   m out}
    XRl2     rppd  1     6.8    1   {p vddh   m out}
    XMhdr    pmos  64    0.13   8   {d vddh   g pd     s vdd}
    XRl3     rppd  1     6.8    1   {p vddh   m out}
    XRl4     rppd  1     6.8    1   {p vddh   m out}
}

# ------------------------------------------------------------------------------
# Rules and widths (um)
# ------------------------------------------------------------------------------
# The slice tracks take twice the core pitch, which keeps the sidewall coupling
# between stage nodes low. Wires and via arrays of nets that carry a supply,
# stage, unit or load current keep to half the kit's current limits at
# fast_hot, 125 C (2 mA/um of Metal2 to Metal5, 0.4 mA a Via1 to Via4 cut,
# 1.4 mA a TopVia1 cut); stage nets stay narrow at gate pins, which carry none.
# The stage and unit currents return through the vss straps, bars and spines,
# whose resistance degenerates all eight slices at once: bars of 4.2 um take
# two TopVia2 cuts where they cross a strap, and the vss straps of the strip
# and the slice are wider than the others. The input track is wide because its
# resistance adds to the slice's input resistance against the piece.
set grid         0.005
set device_gap   0.8
set well_gap     1.6
set track_pitch  0.8
set slice_pitch  1.6
set track_width  0.4
set strap_width  2.6
set signal_wire  0.3
set wide_nets    {vdd 2.0 vss 1.6 rail 2.0 vsw 2.0 vddh 1.2 in 3.0}
set stage_nets   {d1 1.3 d2 1.1 out 1.6}
set via_min      {1 0.3 2 0.3 3 0.3 4 0.3 5 0.62 6 1.9}
set metal_min    {1 0.42 2 0.42 3 0.42 4 0.42 5 0.42 6 1.64 7 2.0}
set slice_gap    2.0
set decap_gap    1.0
set bar_width    4.2
set bar_pitch    10.0
set strip_height 30
set stub_length  1.5
set spine_width  12.0
set center_strap 8.0
set vss_strap    5.0

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
drc off
snap internal

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------
proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format "%.3fum" [snapped $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via arrays between metal levels low and high over a width by height area at
# (x, y), which Magic fills with as many cuts as fit; metals numbered 1 to 7
proc stack {x y low high {width 0.3} {height ""}} {
    global via_min metal_min
    if {$height eq ""} {set height $width}
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level < $high} {incr level} {
        set upper [expr {$level + 1}]
        set surround [expr {$level == 5 ? 0.32 : 0.06}]
        set cut_x [expr {max($width, [dict get $via_min $level])}]
        set cut_y [expr {max($height, [dict get $via_min $level])}]
        foreach layer [list m$level m$upper] margin [list 0.06 $surround] \
            minimum [list [dict get $metal_min $level] [dict get $metal_min $upper]] {
            centred $layer $x $y [expr {max($cut_x + 2 * $margin, $minimum)}] \
                [expr {max($cut_y + 2 * $margin, $minimum)}]
        }
        centred via$level $x $y $cut_x $cut_y
    }
}

# Span of a line of count Via1 to Via4 cuts at Magic's 0.22 um spacing
proc cut_span {count} {
    return [expr {$count * 0.19 + ($count - 1) * 0.22 + 0.02}]
}

# Width of a net's wires from a pin on the given layer; Metal1 pins are gates
# and ties
proc wire_width {net {layer 3}} {
    global wide_nets stage_nets signal_wire
    set net [lindex [split $net @] 0]
    if {[dict exists $wide_nets $net]} {return [dict get $wide_nets $net]}
    if {$layer != 1 && [dict exists $stage_nets $net]} {return [dict get $stage_nets $net]}
    return $signal_wire
}

proc pad_width {net {layer 3}} {
    return [expr {max([wire_width $net $layer] + 0.12, 0.42)}]
}

# Column spacing between two pins, from their pad widths
proc separation {net_a net_b {layer_a 3} {layer_b 3}} {
    return [expr {([pad_width $net_a $layer_a] + [pad_width $net_b $layer_b]) / 2.0 + 0.3}]
}

# Tracks of current-carrying nets take the width of their wires
proc track_size {net} {
    global track_width signal_wire
    set width [wire_width $net]
    return [expr {$width > $signal_wire ? $width : $track_width}]
}

# A pin on Metal3 takes vias up to 2 um wide; one on Metal1 up to 1 um, which
# keeps a well tie's pads clear of the finger strips beside it, or as given
proc add_pin {net x y layer {largest ""}} {
    global pins
    if {$largest eq ""} {set largest [expr {$layer == 3 ? 2.0 : 1.0}]}
    lappend pins [list $net [snapped $x] [snapped $y] $layer $largest]
}

proc port_label {name x y layer} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------------------
# Generated cells and their labels
# ------------------------------------------------------------------------------
proc generated {model parameters labels} {
    global cell_cache edit_cell
    set key [list $model $parameters]
    if {![info exists cell_cache($key)]} {
        set cell [magic::gencell_makecell sg13g2::$model {*}$parameters]
        load $cell
        select top cell
        set bounds [box values]
        set found {}
        foreach label $labels {
            if {![catch {findlabel $label}]} {
                lassign [box values] x y
                dict set found $label [list $x $y]
            }
        }
        set cell_cache($key) [list $cell $bounds $found]
        load $edit_cell
    }
    return $cell_cache($key)
}

# Places a cell with its own origin at (x, y)
proc place {cell bounds x y name {orientation 0}} {
    lassign $bounds x1 y1
    box values 0 0 0 0
    set instance [getcell $cell $orientation]
    select cell $instance
    move to [um [expr {$x + $x1}]] [um [expr {$y + $y1}]]
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# MOS: drain and source bars on Metal3 beyond the gate rows, gate pin at the left
# ------------------------------------------------------------------------------
# Drain vias and Metal2 keep to the half of each finger that faces the drain
# bar, source ones to the other half, so drain and source Metal2 never run
# side by side along a finger.
proc mos_plan {model w l ng nets flip} {
    set labels [expr {$ng == 1 ? {D S G} : {D0 S1 G G0}}]
    lassign [expr {$flip ? {+45 -45} : {-45 +45}}] drain_via source_via
    set parameters [list w [expr {double($w) / $ng}] l $l nf $ng viagate 0 guard 0 \
        viadrn $drain_via viasrc $source_via]
    if {$ng > 1} {lappend parameters conn_gates 1}
    lassign [generated $model $parameters $labels] cell bounds found
    if {$ng == 1} {
        set first [lindex [dict get $found D] 0]
        set pitch [expr {[lindex [dict get $found S] 0] - $first}]
        set gate_y [lindex [dict get $found G] 1]
    } else {
        set first [lindex [dict get $found D0] 0]
        set pitch [expr {[lindex [dict get $found S1] 0] - $first}]
        set gate_y [lindex [dict get $found [expr {[dict exists $found G] ? "G" : "G0"}]] 1]
    }
    if {![dict exists $nets b]} {dict set nets b [dict get $nets s]}
    set g [dict get $nets g]
    set d [dict get $nets d]
    set s [dict get $nets s]
    set gate_x [expr {$first - 0.65 - ([pad_width $g 1] - 0.42) / 2.0}]
    set drain_x [expr {max($first, $gate_x + [separation $g $d 1])}]
    set last_source [expr {$first + $pitch * (2 * (($ng - 1) / 2) + 1)}]
    set source_x [expr {max($last_source, $drain_x + [separation $d $s])}]
    set well_x $source_x
    if {[dict get $nets b] ne $s} {set well_x [expr {$source_x + [separation $s [dict get $nets b] 3 1]}]}
    set left [expr {min([lindex $bounds 0], $gate_x - [pad_width $g 1] / 2.0)}]
    set right [expr {max([lindex $bounds 2], $well_x + [pad_width [dict get $nets b] 1] / 2.0)}]
    set bar [expr {$gate_y + 0.45 + max(0.4, [wire_width $d], [wire_width $s])}]
    set reach [expr {$model eq "sg13_lv_pmos" ? $bar + 1.75 : $bar}]
    if {$model eq "sg13_lv_pmos"} {
        set left [expr {$left - 0.3}]
        set right [expr {$right + 0.3}]
    }
    return [dict create cell $cell bounds $bounds first $first pitch $pitch gate_y $gate_y \
        gate_x $gate_x drain_x $drain_x source_x $source_x well_x $well_x left $left \
        right $right ng $ng nets $nets model $model reach $reach w $w]
}

proc mos_draw {plan name x y flip} {
    global wide_nets
    dict with plan {}
    place $cell $bounds $x $y $name
    set side [expr {$flip ? -1 : 1}]
    set gate_row [expr {$y + $side * $gate_y}]

    # gate pin, and enough Metal1 on the far gate row for its area
    set gate_end [expr {$x + $first + $pitch / 2.0}]
    rect m1 [expr {$x + $gate_x - 0.21}] [expr {$gate_row - 0.105}] $gate_end [expr {$gate_row + 0.105}]
    rect m1 [expr {$gate_end - 0.3}] [expr {$y - $side * $gate_y - 0.105}] \
        [expr {$gate_end + 0.3}] [expr {$y - $side * $gate_y + 0.105}]
    add_pin [dict get $nets g] [expr {$x + $gate_x}] $gate_row 1 2.0

    # drain bar beyond the gate row, source bar beyond the opposite row
    foreach terminal {d s} parity {0 1} sign [list $side [expr {-$side}]] column [list $drain_x $source_x] {
        set net [dict get $nets $terminal]
        set inner [expr {$y + $sign * ($gate_y + 0.45)}]
        set outer [expr {$inner + $sign * max(0.4, [wire_width $net])}]
        set strips {}
        for {set k $parity} {$k <= $ng} {incr k 2} {lappend strips [expr {$x + $first + $k * $pitch}]}
        # Strips of fingers 2 um or longer widen 0.3 um out from the middle,
        # clear of the other terminal's vias, except the first, which passes
        # the gate pin. Cuts keep 0.05 um of Metal2 and Metal3 at the bar
        # edges (V2.c1, M3.c1).
        set wide [expr {double($w) / $ng >= 2.0 ? min(0.76, 2 * $pitch - 0.26) : 0.2}]
        set ends [list [expr {$x + $column - 0.1}] [expr {$x + $column + 0.1}]]
        foreach strip $strips {
            set half [expr {$strip == $x + $first ? 0.1 : $wide / 2}]
            rect m2 [expr {$strip - 0.1}] $y [expr {$strip + 0.1}] $outer
            rect m2 [expr {$strip - $half}] [expr {$y + $sign * 0.3}] [expr {$strip + $half}] $outer
            set cut [expr {max($half - 0.06, 0.1)}]
            rect via2 [expr {$strip - $cut}] [expr {$inner + $sign * 0.045}] \
                [expr {$strip + $cut}] [expr {$outer - $sign * 0.045}]
            lappend ends [expr {$strip - $half}] [expr {$strip + $half}]
        }
        rect m3 [tcl::mathfunc::min {*}$ends] $inner [tcl::mathfunc::max {*}$ends] $outer

        # the bar of a wide net takes a pin every micron up to the other
        # terminal's column; their vias and branches join in one plate
        set gap [separation [dict get $nets d] [dict get $nets s]]
        if {$terminal eq "s"} {
            set low [expr {max($x + $drain_x + $gap, [tcl::mathfunc::min {*}$strips])}]
            set high [expr {$x + $source_x}]
        } else {
            set low [expr {$x + $drain_x}]
            set high [expr {min($x + $source_x - $gap, [tcl::mathfunc::max {*}$strips])}]
        }
        set level [expr {($inner + $outer) / 2.0}]
        add_pin $net [expr {$x + $column}] $level 3
        if {![dict exists $wide_nets [lindex [split $net @] 0]]} continue
        for {set k 1} {1} {incr k} {
            set px [expr {$terminal eq "s" ? $x + $column - $k : $x + $column + $k}]
            if {$px < $low - 1e-6 || $px > $high + 1e-6} break
            add_pin $net $px $level 3
        }
    }

    # well and its tie beyond the source bar
    if {$model eq "sg13_lv_pmos"} {
        set net [dict get $nets b]
        set tie [expr {$y - $side * ($reach - 0.85)}]
        set x1 [expr {$x + $left + 0.3}]
        set x2 [expr {$x + $right - 0.3}]
        rect nwell [expr {$x1 - 0.3}] [expr {$y + $side * ([lindex $bounds 3] - 0.1)}] \
            [expr {$x2 + 0.3}] [expr {$tie - $side * 0.6}]
        rect nsd [expr {$x1 + 0.1}] [expr {$tie - 0.25}] [expr {$x2 - 0.1}] [expr {$tie + 0.25}]
        rect nsc [expr {$x1 + 0.2}] [expr {$tie - 0.15}] [expr {$x2 - 0.2}] [expr {$tie + 0.15}]
        rect m1 [expr {$x1 + 0.2}] [expr {$tie - 0.2}] [expr {$x2 - 0.2}] [expr {$tie + 0.2}]
        add_pin $net [expr {$x + $well_x}] $tie 1
    }
    return [list [expr {$y - $reach}] [expr {$y + $reach}]]
}

# ------------------------------------------------------------------------------
# rppd in straight segments joined in series on Metal2
# ------------------------------------------------------------------------------
proc res_plan {w l segments nets} {
    set labels {R1 R2 R1_0 R2_0 R1_1}
    set parameters [list w $w l [snapped [expr {double($l) / $segments}]] nx $segments bar 0 guard 0]
    lassign [generated rppd $parameters $labels] cell bounds found
    if {$segments == 1} {
        lassign [dict get $found R1] head_x head_y
        set pitch 0
    } else {
        lassign [dict get $found R1_0] head_x head_y
        set pitch [expr {[lindex [dict get $found R1_1] 0] - $head_x}]
    }
    set last_x [expr {$head_x + ($segments - 1) * $pitch}]
    set last_y [expr {$segments % 2 ? -$head_y : $head_y}]
    set top_x [expr {$head_x - [pad_width [dict get $nets p]] / 2.0 - 0.15}]
    set bottom_x [expr {$last_x + [pad_width [dict get $nets m]] / 2.0 + 0.15}]
    set left [expr {min([lindex $bounds 0], $top_x - [pad_width [dict get $nets p]] / 2.0)}]
    set right [expr {max([lindex $bounds 2], $bottom_x + [pad_width [dict get $nets m]] / 2.0)}]
    return [dict create cell $cell bounds $bounds head_x $head_x head_y $head_y pitch $pitch \
        segments $segments last_x $last_x last_y $last_y top_x $top_x bottom_x $bottom_x \
        left $left right $right nets $nets w $w]
}

proc res_draw {plan name x y flip} {
    dict with plan {}
    place $cell $bounds $x $y $name
    set half [expr {max($w / 2.0 + 0.1, 0.3)}]

    # series links, alternating bottom and top
    for {set k 0} {$k < $segments - 1} {incr k} {
        set row [expr {$y + ($k % 2 ? $head_y : -$head_y)}]
        rect m2 [expr {$x + $head_x + $k * $pitch - $half}] [expr {$row - 0.2}] \
            [expr {$x + $head_x + ($k + 1) * $pitch + $half}] [expr {$row + 0.2}]
    }

    # end pins: two rows of Via1 and Via2 beyond each head, under a Metal3
    # stub out to the pin column. The rows start 0.28 um out from the head's
    # label, clear of the generator's own Via1 row.
    set bar [expr {$w - 0.04}]
    set offset [expr {0.28 + [cut_span 2] / 2}]
    foreach terminal {p m} head [list [list $head_x $head_y] [list $last_x $last_y]] \
        column [list $top_x $bottom_x] {
        lassign $head hx hy
        set net [dict get $nets $terminal]
        set px [expr {$x + $hx}]
        set py [expr {$y + $hy + ($hy > 0 ? $offset : -$offset)}]
        stack $px $py 1 3 [expr {$bar - 0.12}] [cut_span 2]
        foreach layer {m1 m2} {
            rect $layer [expr {$px - $bar / 2}] [expr {$y + $hy}] [expr {$px + $bar / 2}] $py
        }
        set size [pad_width $net]
        rect m3 [expr {min($px - $bar / 2, $x + $column - $size / 2)}] [expr {$py - $size / 2}] \
            [expr {max($px + $bar / 2, $x + $column + $size / 2)}] [expr {$py + $size / 2}]
        add_pin $net [expr {$x + $column}] $py 3
    }
    set reach [expr {abs($head_y) + $offset + [cut_span 2] / 2 + 0.06}]
    return [list [expr {$y + min([lindex $bounds 1], -$reach)}] [expr {$y + max([lindex $bounds 3], $reach)}]]
}

# ------------------------------------------------------------------------------
# cap_cmim: both plates out on the west side, the top plate on TopMetal1
# ------------------------------------------------------------------------------
proc cap_plan {w l nets} {
    lassign [generated cap_cmim [list w $w l $l] {}] cell bounds
    set plate [lindex $bounds 2]
    set top_x [expr {$plate + 1.2 + max(1.4, [separation [dict get $nets t] [dict get $nets b]])}]
    return [dict create cell $cell bounds $bounds plate $plate nets $nets top_x $top_x \
        left [expr {-$top_x - 0.9}] right $plate w $w]
}

proc cap_draw {plan name x y flip} {
    global keepouts
    dict with plan {}
    place $cell $bounds $x $y $name
    set bottom_x [expr {$x - $plate - 1.2}]
    set bottom_y [expr {$y - 2.0}]
    rect m5 [expr {$x - $plate}] [expr {$bottom_y - 0.3}] [expr {$bottom_x - 0.21}] [expr {$bottom_y + 0.3}]
    stack $bottom_x $bottom_y 4 5
    add_pin [dict get $nets b] $bottom_x $bottom_y 4
    set top_x [expr {$x - $top_x}]
    set top_y [expr {$y + 2.0}]
    rect m6 [expr {$x - $w / 2.0 + 1.5}] [expr {$top_y - 0.9}] [expr {$top_x - 0.9}] [expr {$top_y + 0.9}]
    stack $top_x $top_y 4 6
    add_pin [dict get $nets t] $top_x $top_y 4
    lappend keepouts [list [expr {$x - $plate - 0.5}] [expr {$y - $plate - 0.5}] \
        [expr {$x + $plate + 0.5}] [expr {$y + $plate + 0.5}]]
    return [list [expr {$y - $plate}] [expr {$y + $plate}]]
}

# ------------------------------------------------------------------------------
# Rows of devices centred on y, packed left to right from x
# ------------------------------------------------------------------------------
proc device_plan {line} {
    lassign $line name kind w l count nets
    set flip [expr {"flip" in [lrange $line 6 end]}]
    switch $kind {
        nmos - pmos {return [list mos_draw [mos_plan sg13_lv_$kind $w $l $count $nets $flip]]}
        rppd        {return [list res_draw [res_plan $w $l $count $nets]]}
        cmim        {return [list cap_draw [cap_plan $w $l $nets]]}
    }
}

# Returns the right end and the lowest and highest points of the row
proc row {devices x y} {
    global device_gap well_gap
    set low $y
    set high $y
    set previous ""
    foreach line [split [string trim $devices] \n] {
        lassign $line name kind
        set options [lrange $line 6 end]
        lassign [device_plan $line] draw plan
        if {"pmos" in [list $kind $previous]} {set x [expr {$x - $device_gap + $well_gap}]}
        set center [expr {$x - [dict get $plan left]}]
        lassign [$draw $plan $name $center $y [expr {"flip" in $options}]] bottom top
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
        set x [expr {$center + [dict get $plan right] + $device_gap}]
        set previous $kind
    }
    return [list [expr {$x - $device_gap}] $low $high]
}

# Substrate tie along a row, with a pin at each end
proc row_tie {x1 x2 y} {
    rect psd [expr {$x1 - 1.8}] [expr {$y - 0.3}] [expr {$x2 + 1.8}] [expr {$y + 0.3}]
    rect psc [expr {$x1 - 1.7}] [expr {$y - 0.15}] [expr {$x2 + 1.7}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 1.7}] [expr {$y - 0.2}] [expr {$x2 + 1.7}] [expr {$y + 0.2}]
    add_pin vss [expr {$x1 - 1.2}] $y 1
    add_pin vss [expr {$x2 + 1.2}] $y 1
}

# Substrate tie under a strap, joined to it between the pin columns
proc strap_tie {x_lo x_hi y} {
    global pins
    rect psd [expr {$x_lo + 0.2}] [expr {$y - 0.3}] [expr {$x_hi - 0.2}] [expr {$y + 0.3}]
    rect psc [expr {$x_lo + 0.3}] [expr {$y - 0.15}] [expr {$x_hi - 0.3}] [expr {$y + 0.15}]
    rect m1 [expr {$x_lo + 0.3}] [expr {$y - 0.2}] [expr {$x_hi - 0.3}] [expr {$y + 0.2}]
    set columns {}
    foreach pin $pins {lappend columns [lindex $pin 1]}
    for {set x [expr {$x_lo + 1.5}]} {$x < $x_hi - 1.5} {set x [expr {$x + 4.0}]} {
        set clear 1
        foreach column $columns {if {abs($column - $x) < 2.0} {set clear 0}}
        if {$clear} {stack $x $y 1 6 0.62}
    }
}

# ------------------------------------------------------------------------------
# Routing: Metal4 branches from each pin to a Metal5 track or a supply strap
# ------------------------------------------------------------------------------
# Every pin owns its column, so branches of different nets never meet; tracks
# share a row only where their spans leave a gap. A net name with @ is a
# separate track of the net before the @.
proc route {straps strap_layer edges fixed x_lo x_hi y_lo y_hi pitch} {
    global pins strap_width keepouts branches
    set by_net {}
    foreach pin $pins {dict lappend by_net [lindex $pin 0] $pin}
    set branches {}
    set obstacles {}

    # straps, each pin to the nearest strap of its net
    set pads {}
    foreach strap $straps {
        lassign $strap net y size
        if {$size eq ""} {set size $strap_width}
        rect m$strap_layer $x_lo [expr {$y - $size / 2}] $x_hi [expr {$y + $size / 2}]
    }
    foreach net [lsort -unique [lmap strap $straps {lindex $strap 0}]] {
        if {![dict exists $by_net $net]} continue
        set levels [lmap strap $straps {expr {[lindex $strap 0] eq $net ? [lindex $strap 1] : [continue]}}]
        foreach pin [dict get $by_net $net] {
            lassign $pin - x py layer largest
            set y [lindex [lsort -real -command [list nearer $py] $levels] 0]
            set width [wire_width $net $layer]
            branch $net $x $py $layer $y $width $largest

            # vias onto a TopMetal1 strap across all of it, and from a bar
            # twice as long as the branch is wide; two TopVia2 cuts across a
            # TopMetal2 strap wide enough
            set across [lindex [lsearch -inline -exact -index 1 $straps $y] 2]
            if {$across eq ""} {set across $strap_width}
            set size [expr {min($width, $strap_width - 0.7)}]
            set length $size
            if {$strap_layer == 6} {
                if {$layer == 3} {set length [expr {2 * $size}]}
                set size [expr {$across - 0.7}]
            }
            stack $x $y 4 $strap_layer $length $size
            set top [expr {($size + 0.64) / 2}]
            if {$strap_layer == 7 && $across >= 4.1} {
                stack $x $y 6 7 1.9 3.9
                set top [expr {max($top, 2.01)}]
            }
            dict lappend pads $y [list $x [expr {($length + 0.64) / 2}] $top]
            set half [expr {max($size, 0.62) / 2 + 0.06}]
            set side [expr {max($length, 0.62) / 2 + 0.06}]
            set area [list [expr {$x - $side}] [expr {$y - $half}] [expr {$x + $side}] [expr {$y + $half}]]
            lappend obstacles $area
            lappend branches [concat [list $net] $area [list $net]]
        }
        dict unset by_net $net
    }

    # TopMetal1 under TopMetal2 straps, so that neighbouring pads merge
    if {$strap_layer == 7} {
        dict for {y list} $pads {
            set list [lsort -real -index 0 $list]
            lassign [lindex $list 0] x side half
            set start [expr {$x - $side}]
            set end [expr {$x + $side}]
            foreach pad [concat [lrange $list 1 end] [list {1e9 0 0}]] {
                lassign $pad x side next
                if {$x - $side - $end > 4.0} {
                    rect m6 $start [expr {$y - $half}] $end [expr {$y + $half}]
                    set start [expr {$x - $side}]
                    set half $next
                }
                set end [expr {max($end, $x + $side)}]
                set half [expr {max($half, $next)}]
            }
        }
    }

    # track rows; a track keeps clear of the Metal5 pads under the straps and
    # of the pads of tracks on other rows
    set rows {}
    for {set y $y_lo} {$y <= $y_hi} {set y [expr {$y + $pitch}]} {lappend rows [snapped $y]}

    # longest spans first, each on the free row nearest its pins
    set spans {}
    dict for {net list} $by_net {
        set xs [lmap pin $list {lindex $pin 1}]
        set ys [lmap pin $list {lindex $pin 2}]
        if {[dict exists $edges $net]} {
            lappend xs [expr {[dict get $edges $net] eq "west" ? $x_lo : $x_hi}]
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set mean [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]
        lappend spans [list $net $low $high $mean [expr {$high - $low}]]
    }
    set used {}
    set tracks {}
    set spans [lsort -real -decreasing -index 4 $spans]
    set spans [concat [lmap span $spans {expr {[dict exists $fixed [lindex $span 0]] ? $span : [continue]}}] \
        [lmap span $spans {expr {[dict exists $fixed [lindex $span 0]] ? [continue] : $span}}]]
    foreach span $spans {
        lassign $span net low high mean
        set reach [expr {[pad_width $net] / 2}]
        set margin [expr {$reach + 0.3}]
        set candidates [lsort -real -command [list nearer $mean] $rows]
        if {[dict exists $fixed $net]} {set candidates [list [snapped [dict get $fixed $net]]]}
        set chosen ""
        foreach y $candidates {
            set free 1
            foreach taken $used {
                lassign $taken row a b other
                if {abs($y - $row) < $reach + $other + 0.3 && $low < $b + 1.0 && $high > $a - 1.0} {set free 0}
            }
            foreach area $keepouts {
                lassign $area a1 b1 a2 b2
                if {$y > $b1 - $margin && $y < $b2 + $margin && $low < $a2 && $high > $a1} {set free 0}
            }
            foreach area $obstacles {
                lassign $area a1 b1 a2 b2
                if {$y > $b1 - $margin && $y < $b2 + $margin && $low - 0.5 < $a2 && $high + 0.5 > $a1} {set free 0}
            }
            if {$free} {set chosen $y; break}
        }
        if {$chosen eq ""} {error "no track row for $net"}
        lappend used [list $chosen $low $high $reach]
        set half [expr {[track_size $net] / 2}]
        rect m5 [expr {$low - $reach}] [expr {$chosen - $half}] [expr {$high + $reach}] [expr {$chosen + $half}]
        foreach pin [dict get $by_net $net] {
            lassign $pin - x py layer largest
            set width [wire_width $net $layer]
            branch $net $x $py $layer $chosen $width $largest
            stack $x $chosen 4 5 $width
        }
        dict set tracks $net $chosen
    }
    check_branches
    return $tracks
}

proc nearer {target a b} {
    set da [expr {abs($a - $target)}]
    set db [expr {abs($b - $target)}]
    return [expr {$da < $db ? -1 : ($da > $db ? 1 : 0)}]
}

# Metal4 from a pin at (x, y) on its own layer to the row at to_y, with vias
# as wide as the net up to the pin's largest. A wide branch is as wide as its
# pads, so that two pads close together leave no notch between them.
proc branch {net x y layer to_y width largest} {
    global branches signal_wire
    set size [expr {min($width, $largest)}]
    if {$layer != 4} {stack $x $y $layer 4 $size}
    set half [expr {max($width + 0.12, 0.42) / 2.0}]
    set metal [expr {$width > $signal_wire ? 2 * $half : $width}]
    set y1 [expr {min($y, $to_y) - $half}]
    set y2 [expr {max($y, $to_y) + $half}]
    rect m4 [expr {$x - $metal / 2.0}] $y1 [expr {$x + $metal / 2.0}] $y2
    lappend branches [list [lindex [split $net @] 0] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $net]
}

# Two branches of different nets must keep the Metal4 spacing
proc check_branches {} {
    global branches
    set count [llength $branches]
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $branches $i] net a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $branches $j] other c1 d1 c2 d2
            if {$net ne $other && $a1 < $c2 + 0.24 && $c1 < $a2 + 0.24 && $b1 < $d2 + 0.24 && $d1 < $b2 + 0.24} {
                lappend found "$net and $other near ([format %.2f $a1], [format %.2f [expr {max($b1, $d1)}]])"
            }
        }
    }
    if {[llength $found]} {error "Metal4 branches meet: [join $found {; }]"}
}

# ------------------------------------------------------------------------------
# Rail decoupling: a row of cap_cmim beyond the rail strap
# ------------------------------------------------------------------------------
# Top plates join the rail strap on TopMetal1 over their whole width; bottom
# plates join a Metal5 bus beyond the row, under a vss strap of its own. The
# row ends at x_end. Returns its west end and the level of that strap.
proc decap_row {devices x_end rail_y} {
    global strap_width decap_gap
    set lines [split [string trim $devices] \n]
    lassign [device_plan [lindex $lines 0]] - plan
    set half [dict get $plan plate]
    set plate [expr {$half - 0.8}]
    set pitch [expr {2 * $half + $decap_gap}]
    set x_start [expr {$x_end - [llength $lines] * $pitch}]
    set y [expr {$rail_y + $strap_width / 2 + 1.5 + $half}]

    set x [expr {$x_start + $pitch / 2}]
    foreach line $lines {
        lassign [device_plan $line] - plan
        place [dict get $plan cell] [dict get $plan bounds] $x $y [lindex $line 0]
        rect m6 [expr {$x - $plate}] $rail_y [expr {$x + $plate}] [expr {$y - $plate + 1.0}]
        set x [expr {$x + $pitch}]
    }

    set strap_y [expr {$y + $half + 1.0 + $strap_width / 2}]
    set x1 [expr {$x_start + $decap_gap / 2}]
    set x2 [expr {$x_end - $decap_gap / 2}]
    rect m5 $x1 [expr {$y + $half - 0.3}] $x2 [expr {$strap_y + $strap_width / 2}]
    rect via5 [expr {$x1 + 0.5}] [expr {$strap_y - $strap_width / 2 + 0.45}] \
        [expr {$x2 - 0.5}] [expr {$strap_y + $strap_width / 2 - 0.45}]
    return [list $x_start $strap_y]
}

# Joins the pins of a net between neighbouring devices with one Metal3 bar at
# their common level, in place of a narrow track
proc bridge {net} {
    global pins
    set own [lmap pin $pins {expr {[lindex $pin 0] eq $net ? $pin : [continue]}}]
    set pins [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [continue] : $pin}}]
    set xs [lmap pin $own {lindex $pin 1}]
    set ys [lsort -unique -real [lmap pin $own {lindex $pin 2}]]
    if {[llength $ys] != 1} {error "pins of $net are not level: $ys"}
    set half [expr {[wire_width $net] / 2.0}]
    rect m3 [tcl::mathfunc::min {*}$xs] [expr {$ys - $half}] \
        [tcl::mathfunc::max {*}$xs] [expr {$ys + $half}]
}

# ------------------------------------------------------------------------------
# Slice cell
# ------------------------------------------------------------------------------
# The decap row ends with the device row at the output end. TopMetal2 bars
# cross the slice at a regular pitch and join the straps of their nets; the
# core continues them as its supply and rail straps.
proc draw_slice {} {
    global slice_devices decaps slice_straps slice_edges slice_bars pins edit_cell
    global strap_width keepouts slice_ports slice_bounds bar_list bar_width bar_pitch
    global slice_pitch slice_shared vss_strap
    set edit_cell ginslice_tia
    cellname create $edit_cell
    load $edit_cell
    set pins {}
    set keepouts {}

    # devices, then the decap row beside them
    set x_hi [snapped [expr {[lindex [row $slice_devices 1.0 0] 0] + 0.2}]]
    bridge vsw
    lassign [decap_row $decaps $x_hi [dict get $slice_straps rail]] x_lo far_y
    set x_lo [snapped [expr {min(0.0, $x_lo)}]]

    # tracks between the straps
    set levels [dict values $slice_straps]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    set y_lo [expr {$low + $strap_width / 2 + 1.0}]
    set y_hi [expr {$high - $strap_width / 2 - 1.0}]

    # the vss strap widens away from the tracks
    set vss_y [expr {[dict get $slice_straps vss] - ($vss_strap - $strap_width) / 2}]
    set straps [lmap {net y} $slice_straps {
        expr {$net eq "vss" ? [list vss $vss_y $vss_strap] : [list $net $y]}
    }]

    # shared lines on the lowest rows, the other tracks above them
    set fixed {}
    foreach net $slice_shared {
        dict set fixed $net $y_lo
        set y_lo [expr {$y_lo + $slice_pitch}]
    }
    set tracks [route $straps 6 $slice_edges $fixed $x_lo $x_hi $y_lo $y_hi $slice_pitch]
    strap_tie $x_lo $x_hi $vss_y
    rect m6 $x_lo [expr {$far_y - $strap_width / 2}] $x_hi [expr {$far_y + $strap_width / 2}]

    # bars, each with TopVia2 onto the straps of its net
    lappend straps [list vss $far_y]
    set bottom [expr {$vss_y - $vss_strap / 2}]
    set top [expr {$far_y + $strap_width / 2}]
    set bar_list {}
    for {set u [expr {$x_hi - 8.0}]} {$u > $x_lo + 4.0} {set u [expr {$u - $bar_pitch}]} {
        set net [lindex $slice_bars [expr {[llength $bar_list] % [llength $slice_bars]}]]
        rect m7 [expr {$u - $bar_width / 2}] $bottom [expr {$u + $bar_width / 2}] $top
        foreach strap $straps {
            lassign $strap strap_net y size
            if {$size eq ""} {set size $strap_width}
            if {$strap_net eq $net} {stack $u $y 6 7 [expr {$bar_width - 0.12}] [expr {$size - 0.12}]}
        }
        lappend bar_list [list $net $u]
    }

    # ports at the cell edges
    set slice_ports {}
    dict for {port edge} $slice_edges {
        set x [expr {$edge eq "west" ? $x_lo + 0.2 : $x_hi - 0.2}]
        port_label $port $x [dict get $tracks $port] m5
        dict set slice_ports $port [list $x [dict get $tracks $port]]
    }
    foreach port {vdd vss rail} {
        port_label $port [expr {$x_hi - 1.5}] [dict get $slice_straps $port] m6
    }
    select top cell
    set slice_bounds [box values]
}

# ------------------------------------------------------------------------------
# Core cell
# ------------------------------------------------------------------------------
# Slices of the upper bank have their input at the top; the lower bank is their
# mirror image, shifted by half a pitch so that the units share one row.
proc slice_at {x y orientation local} {
    global slice_bounds
    lassign $slice_bounds x1 y1 x2 y2
    lassign $local u v
    set core_x [expr {$x + $v - $y1}]
    set core_y [expr {$orientation eq "90" ? $y + $x2 - $u : $y + $u - $x1}]
    return [list $core_x $core_y]
}

proc draw_core {} {
    global pins edit_cell keepouts slice_bounds slice_ports slice_gap bar_list bar_width
    global strip_height stub_length unit_devices dummy_unit load_devices
    global strap_width track_width track_pitch branches device_gap well_gap spine_width center_strap
    set edit_cell ginslice_core
    cellname create $edit_cell
    load $edit_cell
    set pins {}
    set keepouts {}

    lassign $slice_bounds x1 y1 x2 y2
    set width [expr {$y2 - $y1}]
    set length [expr {$x2 - $x1}]
    set pitch [expr {$width + $slice_gap}]
    set shift [snapped [expr {$pitch / 2}]]
    set west -4.0
    set strip_low $length
    set strip_high [expr {$length + $strip_height}]
    set center [expr {($strip_low + $strip_high) / 2}]
    set bank_end [expr {$shift + 4 * $pitch - $slice_gap}]

    # slices and the stubs of their inner ports
    for {set k 1} {$k <= 8} {incr k} {
        set upper [expr {$k <= 4}]
        set orientation [expr {$upper ? "90" : "90v"}]
        set x [expr {($upper ? 0 : $shift) + (($k - 1) % 4) * $pitch}]
        set y [expr {$upper ? $strip_high : 0}]
        set bank [expr {$upper ? "upper" : "lower"}]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell ginslice_tia $orientation
        identify Xs$k
        select clear
        set margin [expr {$stub_length + 0.5}]
        lappend keepouts [list $x [expr {$y - $margin}] [expr {$x + $width}] [expr {$y + $length + $margin}]]
        set step [expr {$upper ? -$stub_length : $stub_length}]
        foreach port {out fb vsink vg pd} net [list s$k s$k vsink@$bank vg@$bank pd@$bank] {
            lassign [slice_at $x $y $orientation [dict get $slice_ports $port]] px py
            set half [expr {$track_width / 2}]
            rect m5 [expr {$px - $half}] $py [expr {$px + $half}] [expr {$py + $step}]
            add_pin $net $px [expr {$py + $step}] 5
        }
        lassign [slice_at $x $y $orientation [dict get $slice_ports in]] px py
        port_label in$k $px [expr {$py + ($upper ? -0.25 : 0.25)}] m5
    }

    # unit and share device under each slice clear of its port columns,
    # dummies at both ends, then the load
    set columns [lmap {port at} $slice_ports {expr {[lindex $at 1] - $y1}}]
    set offset [expr {[tcl::mathfunc::max {*}$columns] + 1.5}]
    set units_low $center
    set units_high $center
    for {set k 1} {$k <= 4} {incr k} {
        foreach index [list $k [expr {$k + 4}]] start [list 0 $shift] flip {"" flip} {
            set lines [string map [list %k $index] [string trim $unit_devices]]
            set lines [join [lmap line [split $lines \n] {concat $line $flip}] \n]
            lassign [row $lines [expr {$start + ($k - 1) * $pitch + $offset}] $center] end low high
            set units_low [expr {min($units_low, $low)}]
            set units_high [expr {max($units_high, $high)}]
        }
    }
    lassign [device_plan [string map {%k 1} $dummy_unit]] - plan
    set start [expr {$offset - [dict get $plan right] + [dict get $plan left] - $device_gap}]
    row [string map {%k 1} $dummy_unit] $start $center
    lassign [row [string map {%k 2} $dummy_unit] [expr {$end + $well_gap}] $center] end
    lassign [row $load_devices [expr {$end + $device_gap}] $center] end low high
    set units_low [expr {min($units_low, $low)}]
    set units_high [expr {max($units_high, $high)}]
    row_tie $start $end [expr {$units_low - 1.0}]
    set east [expr {max($bank_end, $end) + 4.0}]

    # routing over the strip
    set straps [list [list vss $center $center_strap] [list vdd [expr {$units_high + 2.5}]] \
        [list vdd [expr {$units_low - 2.5}]]]
    set edges {out east pbias east vsink@upper west vsink@lower west vg@upper west
        vg@lower west pd@upper west pd@lower west pd west}

    # equal slice-to-unit wires: the tracks of the lower bank mirror the upper
    set ys [lmap pin $pins {expr {[lindex $pin 0] eq "s1" ? [lindex $pin 2] : [continue]}}]
    set above [snapped [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
    set fixed {}
    for {set k 1} {$k <= 4} {incr k} {
        dict set fixed s$k $above
        dict set fixed s[expr {$k + 4}] [expr {2 * $center - $above}]
    }
    set tracks [route $straps 7 $edges $fixed $west $east \
        [expr {$strip_low + 1.0}] [expr {$strip_high - 1.0}] $track_pitch]

    # tracks of one net joined at the west edge
    set column [expr {$west + 0.7}]
    foreach net {vsink vg pd} {
        set ys {}
        dict for {part y} $tracks {
            if {$part eq $net || [string match $net@* $part]} {lappend ys $y}
        }
        foreach y $ys {stack $column $y 4 5}
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect m4 [expr {$column - 0.15}] $low [expr {$column + 0.15}] $high
        lappend branches [list $net [expr {$column - 0.21}] [expr {$low - 0.21}] \
            [expr {$column + 0.21}] [expr {$high + 0.21}] $net]
        set column [expr {$column + 1.2}]
    }
    check_branches
    foreach port {vsink vg pd} track {vsink@upper vg@upper pd@upper} {
        port_label $port [expr {$west + 0.2}] [dict get $tracks $track] m5
    }
    foreach port {out pbias} {
        port_label $port [expr {$east - 0.2}] [dict get $tracks $port] m5
    }

    # straps: the strip's, and over the banks the slice bars continued
    set straps [lmap strap $straps {expr {[llength $strap] > 2 ? $strap : [concat $strap $strap_width]}}]
    foreach y [list $strip_high 0] orientation {90 90v} {
        foreach bar $bar_list {
            lassign $bar net u
            lappend straps [list $net [lindex [slice_at 0 $y $orientation [list $u 0]] 1] $bar_width]
        }
    }

    # spines joining the straps of each net: rail and vdd west, vss east
    set spines [dict create \
        rail [expr {$west - 3.7 - 1.5 * $spine_width}] \
        vdd  [expr {$west - 1.7 - $spine_width / 2}] \
        vss  [expr {$east + 1.7 + $spine_width / 2}]]
    set x_min [expr {[dict get $spines rail] - $spine_width / 2}]
    set x_max [expr {[dict get $spines vss] + $spine_width / 2}]
    foreach strap $straps {
        lassign $strap net y size
        rect m7 $x_min [expr {$y - $size / 2}] $x_max [expr {$y + $size / 2}]
        stack [dict get $spines $net] $y 6 7 $spine_width $size
    }
    set levels [lmap strap $straps {lindex $strap 1}]
    set low [expr {[tcl::mathfunc::min {*}$levels] - 1.5}]
    set high [expr {[tcl::mathfunc::max {*}$levels] + 1.5}]
    dict for {net x} $spines {
        rect m6 [expr {$x - $spine_width / 2}] $low [expr {$x + $spine_width / 2}] $high
        port_label $net $x [expr {($low + $high) / 2}] m6
    }
}

# ------------------------------------------------------------------------------
# GDS with EXTBlock over every rppd, which Magic leaves out
# ------------------------------------------------------------------------------
# Magic writes the core alone: a second gds write in one session drops the pSD
# of cells that the first one wrote. The slice file is the core's slice cell.
proc write_gds {top cells} {
    global build env
    load $top
    select top cell
    set path [file join $build $top.gds]
    gds write $path
    set fix {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, resistor = layout.layer(5, 0), layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(resistor))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)) & bodies.sized(2000)
    cell.shapes(block).insert((heads + bodies).merged().sized(180).sized(160).sized(-160))
layout.write(sys.argv[1])
for name in sys.argv[2:]:
    part = db.Layout()
    part.dbu = layout.dbu
    part.create_cell(name).copy_tree(layout.cell(name))
    part.write(sys.argv[1].replace(layout.top_cell().name, name))
}
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $python -c $fix $path {*}$cells
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
if {[catch {
    draw_slice
    draw_core
    write_gds ginslice_core ginslice_tia
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
