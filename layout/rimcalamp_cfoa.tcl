# Magic layout of rimcalamp_cfoa from the kit's device generators.
# make layout runs it from the project's root and writes build/layout/rimcalamp_cfoa.gds.

# name, type, total width, length, fingers drawn, drain gate source body
set devices {
    xmpb   p  20   2  4   ibias ibias vdda vdda
    xmpr   p  20   2  4   nb    ibias vdda vdda
    xmpr2  p  20   2  4   nd    ibias vdda vdda
    xmpcs  p  20   2  4   nc    ibias vdda vdda
    xmp1s  p  100  2  20  a     ibias vdda vdda
    xmp6s  p  100  2  20  c     ibias vdda vdda
    xmpcr  p  1    2  1   pc    pc    vdda vdda
    xmp3   p  100  1  4   pm    pm    vdda vdda
    xmp4   p  100  1  4   pmc   pm    vdda vdda
    xmp5   p  100  1  5   z     pc    pmc  vdda
    xmp1   p  80   1  4   vss   y     a    a
    xmp2   p  400  1  20  nm    b     x    x
    xmp6   p  80   1  4   vss   z     c    c
    xmp7   p  400  1  20  vss   d     out  out
    xmnb   n  16   4  4   nb    nb    vss  vss
    xmnd   n  16   4  4   nd    nd    vss  vss
    xmncs  n  16   4  4   pc    nd    vss  vss
    xmn1s  n  80   4  20  b     nb    vss  vss
    xmn6s  n  80   4  20  d     nd    vss  vss
    xmncr  n  0.5  2  1   nc    nc    vss  vss
    xmn3   n  50   1  4   nm    nm    vss  vss
    xmn4   n  50   1  4   nmc   nm    vss  vss
    xmn5   n  50   1  2   z     nc    nmc  vss
    xmn1   n  20   2  2   vdda  y     b    b
    xmn2   n  50   1  4   pm    a     x    x
    xmn6   n  20   1  2   vdda  z     d    d
    xmn7   n  100  1  4   vdda  c     out  out
}

# Rows from the top, each a list of segments in its own ring. A cc segment
# holds units of two fingers around their drain, sources outside, and a
# shorted dummy finger at each end; a plain one is the device as the kit
# draws it. Rows flagged dnw put each segment in its own p-well over deep
# n-well. A second row in reverse order puts each group in common centroid.
set ibias_row {xmp1s xmp6s xmp1s xmpb xmp6s xmpr xmp1s xmp6s xmpr2 xmp1s xmpcs xmp6s xmp1s xmp6s}
set sink_row {xmn1s xmn6s xmn1s xmnb xmn6s xmnd xmn1s xmn6s xmncs xmn1s xmn6s xmn1s xmn6s}
set rows [list \
    {} [list [list cc $ibias_row]] \
    {} [list [list cc [lreverse $ibias_row]]] \
    {} {{cc {xmp3 xmp4 xmp4 xmp3}} {plain xmp5} {plain xmpcr}} \
    {} {{cc {xmp2 xmp2 xmp2 xmp2 xmp2}} {cc {xmp1 xmp1}} {cc {xmp2 xmp2 xmp2 xmp2 xmp2}}} \
    {} {{cc {xmp7 xmp7 xmp7 xmp7 xmp7}} {cc {xmp6 xmp6}} {cc {xmp7 xmp7 xmp7 xmp7 xmp7}}} \
    dnw {{cc xmn2} {cc xmn1} {cc xmn2} {cc xmn7} {cc xmn6} {cc xmn7}} \
    {} {{cc {xmn3 xmn4 xmn4 xmn3}} {plain xmn5} {plain xmncr}} \
    {} [list [list cc $sink_row]] \
    {} [list [list cc [lreverse $sink_row]]] \
]

set ports {y x out z ibias vdda vss}
set rails {vdda vss}

# track and spine widths
set track 0.5
set rail_track 0.8
set track_space 0.4
set spine 0.8
set rail_spine 2.0
set spine_space 0.6
set clearance 1.0
set row_space 1.5
set segment_space 3.5
# room for the deep n-well's ring around the isolated p-wells
set dnw_margin 2.3
set dnw_segment_space 5.0

drc off
load rimcalamp_cfoa
box values 0 0 0 0

proc on_grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc width_of {net} {
    global rails track rail_track
    return [expr {$net in $rails ? $rail_track : $track}]
}

foreach {name type w l nf d g s b} $devices {
    set dev($name) [list $type $w $l $nf $d $g $s $b]
}

# one generated cell for each set of parameters
proc device_cell {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        set gen [expr {$type eq "p" ? "pfet" : "nfet"}]
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__${gen}_g5v0d10v5 \
            w $w l $l nf $nf topc 1 botc 0 guard 1]
        load rimcalamp_cfoa
        box values 0 0 0 0
    }
    return $cells($key)
}

# Nets of a segment's strips and gates, left to right, and the fingers it
# draws of each device.
proc segment_nets {style units} {
    global dev drawn
    set first [lindex $units 0]
    lassign $dev($first) type w l nf d g s b
    set strips {}
    set gates {}
    if {$style eq "plain"} {
        set count $nf
        for {set k 0} {$k <= $count} {incr k} { lappend strips [expr {$k % 2 ? $s : $d}] }
        for {set k 0} {$k < $count} {incr k} { lappend gates $g }
        incr drawn($first) $count
    } else {
        set count [expr {2 * [llength $units] + 2}]
        lappend strips $s $s
        lappend gates $s
        foreach unit $units {
            lassign $dev($unit) utype uw ul unf ud ug us ub
            if {$utype ne $type || $ul != $l || double($uw) / $unf != double($w) / $nf || $us ne $s || $ub ne $b} {
                error "$unit does not match $first in one segment"
            }
            lappend strips $ud $s
            lappend gates $ug $ug
            incr drawn($unit) 2
        }
        lappend strips $s
        lappend gates $s
    }
    return [list $type [expr {double($w) / $nf}] $l $count $b $strips $gates]
}

# geometry of the kit's generator, about the cell's origin
proc segment_shape {type wf l count} {
    set pitch [expr {$l + 0.29}]
    set poly_contact [expr {$type eq "p" ? 0.32 : 0.275}]
    set centre [expr {-($poly_contact + 0.035) / 2.0}]
    set ring_x [expr {$count * $pitch / 2.0 + 0.67}]
    set ring_y [expr {($wf + $poly_contact + 1.345) / 2.0}]
    set pad [expr {$centre + $wf / 2.0 + $poly_contact}]
    return [list $pitch $centre $ring_x $ring_y $pad]
}

set xmax 0
set y 0
set row_index 0
foreach {flags segments} $rows {
    incr row_index
    set parts {}
    set gate_nets {}
    set strip_nets {}
    foreach segment $segments {
        lassign $segment style units
        set part [segment_nets $style $units]
        lappend parts $part
        lassign $part type wf l count body strips gates
        foreach net $gates { if {$net ni $gate_nets} { lappend gate_nets $net } }
        foreach net [concat $strips [list $body]] { if {$net ni $strip_nets} { lappend strip_nets $net } }
    }
    if {$flags eq "dnw" && "vdda" ni $strip_nets} { lappend strip_nets vdda }
    set margin [expr {$flags eq "dnw" ? $dnw_margin + 0.7 + $clearance : $clearance}]
    set gap [expr {$flags eq "dnw" ? $dnw_segment_space : $segment_space}]

    # gate tracks above the row
    set y [expr {$y - $row_space}]
    foreach net $gate_nets {
        set wt [width_of $net]
        set track_y($row_index,g,$net) [expr {$y - $wt / 2.0}]
        set y [expr {$y - $wt - $track_space}]
    }
    set ring_top [expr {$y + $track_space - $margin - 0.145}]

    # segments, ring tops aligned
    set x 0
    set bottom $ring_top
    set placed {}
    foreach part $parts {
        lassign $part type wf l count body strips gates
        lassign [segment_shape $type $wf $l $count] pitch centre ring_x ring_y pad
        set x0 [expr {$x + $ring_x + 0.475}]
        set y0 [expr {$ring_top - $ring_y}]
        box values 0 0 0 0
        getcell [device_cell $type $wf $l $count] child 0 0 parent [on_grid $x0]um [on_grid $y0]um
        lappend placed [list $x0 $y0 $part]
        set x [expr {$x0 + $ring_x + 0.475 + $gap}]
        set bottom [expr {min($bottom, $y0 - $ring_y)}]
    }
    set row_right [expr {$x - $gap}]
    set xmax [expr {max($xmax, $row_right)}]

    # source, drain and body tracks below the row
    set y [expr {$bottom - 0.145 - $margin}]
    foreach net $strip_nets {
        set wt [width_of $net]
        set track_y($row_index,s,$net) [expr {$y - $wt / 2.0}]
        set y [expr {$y - $wt - $track_space}]
    }
    set y [expr {$y + $track_space}]

    # stubs on metal 1 from each strip, gate and ring to its track
    foreach item $placed {
        lassign $item x0 y0 part
        lassign $part type wf l count body strips gates
        lassign [segment_shape $type $wf $l $count] pitch centre ring_x ring_y pad
        set k 0
        foreach net $strips {
            set sx [expr {$x0 + ($k - $count / 2.0) * $pitch}]
            set ty $track_y($row_index,s,$net)
            rect m1 [expr {$sx - 0.18}] [expr {$ty - 0.25}] [expr {$sx + 0.18}] [expr {$y0 + $centre}]
            rect via1 [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
            lappend vias($row_index,s,$net) $sx
            incr k
        }
        set k 0
        foreach net $gates {
            set gx [expr {$x0 + ($k + 0.5 - $count / 2.0) * $pitch}]
            set ty $track_y($row_index,g,$net)
            rect m1 [expr {$gx - 0.18}] [expr {$y0 + $pad}] [expr {$gx + 0.18}] [expr {$ty + 0.25}]
            rect via1 [expr {$gx - 0.13}] [expr {$ty - 0.13}] [expr {$gx + 0.13}] [expr {$ty + 0.13}]
            lappend vias($row_index,g,$net) $gx
            incr k
        }
        set ty $track_y($row_index,s,$body)
        foreach side {-1 1} {
            set bx [expr {$x0 + $side * $ring_x}]
            set by [expr {$y0 - $ring_y}]
            rect mcon [expr {$bx - 0.085}] [expr {$by - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            rect m1 [expr {$bx - 0.18}] [expr {$ty - 0.25}] [expr {$bx + 0.18}] [expr {$by + 0.145}]
            rect via1 [expr {$bx - 0.13}] [expr {$ty - 0.13}] [expr {$bx + 0.13}] [expr {$ty + 0.13}]
            lappend vias($row_index,s,$body) $bx
        }
    }

    # deep n-well under the row, its n-well ring tapped to vdda along the
    # bottom, and n-well strips between the p-wells
    if {$flags eq "dnw"} {
        set left [expr {[lindex $placed 0 0] - [lindex [segment_shape {*}[lrange [lindex $placed 0 2] 0 3]] 2] - 0.145}]
        set right [expr {$row_right - 0.33}]
        set dx0 [expr {$left - $dnw_margin}]
        set dx1 [expr {$right + $dnw_margin}]
        set dy0 [expr {$bottom - 0.145 - $dnw_margin}]
        set dy1 [expr {$ring_top + 0.145 + $dnw_margin}]
        rect dnwell $dx0 $dy0 $dx1 $dy1
        rect nwell [expr {$dx0 - 0.7}] [expr {$dy0 - 0.7}] [expr {$dx1 + 0.7}] [expr {$dy0 + 1.3}]
        rect nwell [expr {$dx0 - 0.7}] [expr {$dy1 - 1.3}] [expr {$dx1 + 0.7}] [expr {$dy1 + 0.7}]
        rect nwell [expr {$dx0 - 0.7}] [expr {$dy0 - 0.7}] [expr {$dx0 + 1.3}] [expr {$dy1 + 0.7}]
        rect nwell [expr {$dx1 - 1.3}] [expr {$dy0 - 0.7}] [expr {$dx1 + 0.7}] [expr {$dy1 + 0.7}]
        foreach a [lrange $placed 0 end-1] b [lrange $placed 1 end] {
            set ra [lindex [segment_shape {*}[lrange [lindex $a 2] 0 3]] 2]
            set rb [lindex [segment_shape {*}[lrange [lindex $b 2] 0 3]] 2]
            set mid [expr {([lindex $a 0] + $ra + [lindex $b 0] - $rb) / 2.0}]
            rect nwell [expr {$mid - 0.75}] $dy0 [expr {$mid + 0.75}] $dy1
        }
        set ty [expr {$dy0 + 0.3}]
        rect mvnsd [expr {$dx0 + 0.2}] [expr {$ty - 0.145}] [expr {$dx1 - 0.2}] [expr {$ty + 0.145}]
        rect mvnsc [expr {$dx0 + 0.32}] [expr {$ty - 0.085}] [expr {$dx1 - 0.32}] [expr {$ty + 0.085}]
        rect li [expr {$dx0 + 0.24}] [expr {$ty - 0.085}] [expr {$dx1 - 0.24}] [expr {$ty + 0.085}]
        set vy $track_y($row_index,s,vdda)
        foreach bx [list [expr {$dx0 + 0.6}] [expr {$dx1 - 0.6}]] {
            rect mcon [expr {$bx - 0.085}] [expr {$ty - 0.085}] [expr {$bx + 0.085}] [expr {$ty + 0.085}]
            rect m1 [expr {$bx - 0.18}] [expr {$vy - 0.25}] [expr {$bx + 0.18}] [expr {$ty + 0.145}]
            rect via1 [expr {$bx - 0.13}] [expr {$vy - 0.13}] [expr {$bx + 0.13}] [expr {$vy + 0.13}]
            lappend vias($row_index,s,vdda) $bx
        }
    }
    set row_nets($row_index) [concat [lmap n $gate_nets {list g $n}] [lmap n $strip_nets {list s $n}]]
}

foreach name [array names dev] {
    if {$drawn($name) != [lindex $dev($name) 3]} {
        error "$name: $drawn($name) fingers drawn, [lindex $dev($name) 3] in the table"
    }
}

# a vertical spine on metal 3 for each net with more than one track
foreach index [array names row_nets] {
    foreach item $row_nets($index) { lappend tracks([lindex $item 1]) "$index,[join $item ,]" }
}
set x [expr {$xmax + 2.0}]
set order {}
foreach net [lsort [array names tracks]] { if {$net ni $ports} { lappend order $net } }
set order [concat $order $ports]
foreach net $order {
    if {[llength $tracks($net)] < 2 && $net ni $ports} { continue }
    set ws [expr {$net in $rails ? $rail_spine : $spine}]
    set spine_x($net) [list $x [expr {$x + $ws}]]
    set x [expr {$x + $ws + $spine_space}]
}
set channel_right [expr {$x - $spine_space}]

foreach net [array names tracks] {
    set ys {}
    foreach key $tracks($net) {
        set ty $track_y($key)
        set wt [width_of $net]
        set xs [lsort -real $vias($key)]
        set x0 [expr {[lindex $xs 0] - 0.3}]
        set x1 [expr {[lindex $xs end] + 0.3}]
        if {[info exists spine_x($net)]} {
            lassign $spine_x($net) sx0 sx1
            set x1 $sx1
            rect via2 [expr {$sx0 + 0.1}] [expr {$ty - $wt / 2.0 + 0.1}] [expr {$sx1 - 0.1}] [expr {$ty + $wt / 2.0 - 0.1}]
        }
        rect m2 $x0 [expr {$ty - $wt / 2.0}] $x1 [expr {$ty + $wt / 2.0}]
        lappend ys [expr {$ty - $wt / 2.0}] [expr {$ty + $wt / 2.0}]
    }
    if {[info exists spine_x($net)]} {
        set spine_y($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
}

# Cz beside the channel, bottom plate to vss on metal 3, top plate to z on metal 4
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
load rimcalamp_cfoa
box values 0 0 0 0
lassign $spine_y(z) zy0 zy1
set cx [expr {$channel_right + 2.0 + 10.93}]
set cy [expr {($zy0 + $zy1) / 2.0}]
getcell $cap child 0 0 parent [on_grid $cx]um [on_grid $cy]um
lassign $spine_x(vss) sx0 sx1
rect m3 $sx0 [expr {$cy - 4.0}] [expr {$cx - 10.9}] [expr {$cy + 4.0}]
set spine_y(vss) [list [expr {min([lindex $spine_y(vss) 0], $cy - 4.0)}] [expr {max([lindex $spine_y(vss) 1], $cy + 4.0)}]]
lassign $spine_x(z) sx0 sx1
rect m4 $sx0 [expr {$cy + 5.0}] [expr {$cx - 10.0}] [expr {$cy + 8.0}]
rect via3 [expr {$sx0 + 0.1}] [expr {$cy + 5.2}] [expr {$sx1 - 0.1}] [expr {$cy + 7.8}]
set spine_y(z) [list [expr {min($zy0, $cy + 5.0)}] [expr {max($zy1, $cy + 8.0)}]]

foreach net [array names spine_x] {
    lassign $spine_x($net) sx0 sx1
    lassign $spine_y($net) sy0 sy1
    rect m3 $sx0 $sy0 $sx1 $sy1
}

# port labels at the top of their spines
set index 0
foreach net $ports {
    lassign $spine_x($net) sx0 sx1
    set top [lindex $spine_y($net) 1]
    box values [on_grid $sx0]um [on_grid [expr {$top - 1.0}]]um [on_grid $sx1]um [on_grid $top]um
    label $net c m3
    port make [incr index]
}

select top cell
puts "rimcalamp_cfoa: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/rimcalamp_cfoa.gds
quit -noprompt
