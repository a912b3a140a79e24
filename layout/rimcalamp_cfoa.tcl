# Magic layout of rimcalamp_cfoa from the kit's device generators.
# make layout runs it from the project's root and writes build/layout/rimcalamp_cfoa.gds.

# name, type, total width, length, fingers drawn, drain gate source body
set devices {
    xmpb   p  40   4  8   ibias ibias vdda vdda
    xmpr   p  40   4  8   nr    ibias vdda vdda
    xmpr2  p  40   4  8   ndr   ibias vdda vdda
    xmpcs  p  20   4  4   nc    ibias vdda vdda
    xmnts  p  20   4  4   nt    ibias vdda vdda
    xmn1t  p  100  4  20  bs    ibias vdda vdda
    xmp1s  p  200  4  40  as    ibias vdda vdda
    xmppo  p  20   2  4   po    po    vdda vdda
    xmp6s  p  100  2  20  c     po    vdda vdda
    xmpcr  p  1.2  2  1   pc    pc    vdda vdda
    xmptr  p  0.9  1  1   pt    pt    vdda vdda
    xmp3   p  300  1  16  ps3   pg    vdda vdda
    xmp4   p  300  1  16  ps4   pg    vdda vdda
    xmp3c  p  300  1  16  pg    pc    ps3  vdda
    xmp5   p  300  1  16  z     pc    ps4  vdda
    xmp1sc p  100  1  4   a     pt    as   vdda
    xmn1tc p  50   1  2   b2    pt    bs   vdda
    xmp2   p  300  1  20  ng    a2    x    x
    xmp1d2 p  30   1  2   a2    a2    a1   a1
    xmp1   p  120  2  4   pk    y     a    a
    xmp1d1 p  120  2  4   a1    a1    a    a
    xmp1c  p  90   1  4   vss   b     pk   pk
    xmp6   p  120  1  6   vss   z     c    c
    xmp7   p  600  1  32  vss   d     out  out
    xcpb   p  40   10 2   vdda  ibias vdda vdda
    xcpo   p  40   10 2   vdda  po    vdda vdda
    xcpc   p  40   10 2   vdda  pc    vdda vdda
    xcpt   p  40   10 2   vdda  pt    vdda vdda
    xmnb   n  16   4  8   nb    nb    vss  vss
    xmn1s  n  80   4  40  bk    nb    vss  vss
    xmp1k  n  40   4  20  ak    nb    vss  vss
    xmncs  n  8    4  4   pc    nb    vss  vss
    xmpts  n  8    4  4   pt    nb    vss  vss
    xmnd   n  32   2  4   nd    nd    vss  vss
    xmn6s  n  160  2  20  d     nd    vss  vss
    xmnpo  n  32   2  4   po    nd    vss  vss
    xmnbh  n  16   4  2   nr    nr    nb   vss
    xmndh  n  32   2  2   ndr   ndr   nd   vss
    xmncr  n  0.6  2  1   nc    nc    vss  vss
    xmntr  n  0.5  1  1   nt    nt    vss  vss
    xmn3   n  100  1  8   ns3   ng    vss  vss
    xmn4   n  100  1  8   ns4   ng    vss  vss
    xmn3c  n  100  1  8   ng    nc    ns3  vss
    xmn5   n  100  1  8   z     nc    ns4  vss
    xmn1sc n  50   1  2   b     nt    bk   vss
    xmp1kc n  25   1  2   a2    nt    ak   vss
    xmn2   n  75   1  20  pg    b2    x    x
    xmn1d2 n  7.5  1  2   b2    b2    b1   b1
    xmn1   n  45   2  4   nk    y     b    b
    xmn1d1 n  45   2  4   b1    b1    b    b
    xmn1c  n  30   1  2   vdda  a     nk   nk
    xmn6   n  20   1  2   vdda  z     d    d
    xmn7   n  100  1  8   vdda  c     out  out
    xcnb   n  40   10 2   vss   nb    vss  vss
    xcnd   n  40   10 2   vss   nd    vss  vss
    xcnc   n  40   10 2   vss   nc    vss  vss
    xcnt   n  40   10 2   vss   nt    vss  vss
}

# name, width, length, top plate, bottom plate
set caps {
    xcz   12  12  z   vss
    xbpa  16  16  a   a2
    xbpb  16  16  b2  b
}

# Rows from the top of each column, each a list of segments in their own
# rings. A cc segment holds units of two fingers around their drain, sources
# outside, and a shorted dummy finger at each end; a plain one is the device
# as the kit draws it. In a dnw row each segment has its own p-well over deep
# n-well. Rows in reverse order below put a group in common centroid, and
# centre rows are centred in their column. Flush rows of the left column end
# at the channel, which keeps their tracks short. Each current-source group
# of one gate line, length and well takes a pair of rows, and each pair of a
# chain (xmn1d2 with xmn2, xmp1d2 with xmp2) sits in wells of common centroid.
set ibias_row {xmp1s xmn1t xmp1s xmpb xmp1s xmpr xmn1t xmp1s xmpr2 xmpcs xmp1s xmn1t \
    xmp1s xmnts xmpr2 xmp1s xmpr xmn1t xmp1s xmpb xmp1s xmn1t xmp1s}
set po_row {xmp6s xmp6s xmppo xmp6s xmp6s xmp6s}
set nb_row {xmn1s xmp1k xmn1s xmnb xmn1s xmp1k xmn1s xmncs xmn1s xmp1k \
    xmn1s xmpts xmn1s xmp1k xmn1s xmnb xmn1s xmp1k xmn1s}
set nd_row {xmn6s xmn6s xmnd xmn6s xmnpo xmn6s xmn6s}
set xpair {xmp2 xmp2 xmp2 xmp2 xmp2}
set npair {xmn2 xmn2 xmn2 xmn2 xmn2}
set opair {xmp7 xmp7 xmp7 xmp7 xmp7 xmp7 xmp7 xmp7}
set pmirror {xmp3 xmp4 xmp4 xmp3}
set nmirror {xmn3 xmn4 xmn4 xmn3}
set rows [list \
    left flush [list [list cc $xpair] {cc xmp1d2} [list cc $xpair] {cc {xmp1 xmp1d1 xmp1d1 xmp1}} {cc {xmp1c xmp1c}}] \
    left flush [list [list cc [concat $pmirror $pmirror $pmirror $pmirror]]] \
    left flush {{plain xmp3c} {plain xmp5}} \
    left flush [list [list cc $opair] {cc {xmp6 xmp6 xmp6}} [list cc $opair]] \
    left flush [list [list cc $po_row] {plain xmpcr} {plain xmptr} [list cc [lreverse $po_row]] {plain xmp1sc} {plain xmn1tc}] \
    left {} [list [list cc $ibias_row]] \
    left {} [list [list cc [lreverse $ibias_row]]] \
    left flush {{plain xcpb} {plain xcpo} {plain xcpc} {plain xcpt}} \
    right dnw [list [list cc $npair] {cc xmn1d2} [list cc $npair] {cc {xmn1 xmn1d1 xmn1d1 xmn1}} {cc xmn1c}] \
    right dnw {{cc {xmn7 xmn7}} {cc xmn6} {cc {xmn7 xmn7}}} \
    right {} [list [list cc [concat $nmirror $nmirror]] {plain xmn3c} {plain xmn5} {mim xcz}] \
    right {} {{plain xmn1sc} {plain xmp1kc} {mim xbpa}} \
    right {} {{plain xmnbh} {plain xmndh} {plain xmncr} {plain xmntr} {mim xbpb}} \
    right centre [list [list cc $nd_row]] \
    right centre [list [list cc [lreverse $nd_row]]] \
    right centre [list [list cc $nb_row]] \
    right centre [list [list cc [lreverse $nb_row]]] \
    right {} {{plain xcnb} {plain xcnd} {plain xcnc} {plain xcnt}} \
]

set ports {y x out z ibias vdda vss}
set rails {vdda vss}
# the last spines in the channel, vss next to the right column
set last_spines {ibias y x z out vdda vss}

set track 0.5
set rail_track 0.8
set track_space 0.4
set spine 0.8
set rail_spine 2.0
set spine_space 0.6
set clearance 1.0
set row_space 1.5
set segment_space 3.5
set channel_margin 2.0
# room for the deep n-well's ring around the isolated p-wells
set dnw_margin 2.3
set dnw_segment_space 3.5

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

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

foreach {name type w l nf d g s b} $devices {
    set dev($name) [list $type $w $l $nf $d $g $s $b]
    set drawn($name) 0
}
foreach {name w l top bottom} $caps {
    set cap($name) [list $w $l $top $bottom]
}

# one generated cell for each set of parameters
proc generated {device args} {
    global cells
    if {![info exists cells($device,$args)]} {
        set cells($device,$args) [magic::gencell_makecell sky130::$device {*}$args]
        load rimcalamp_cfoa
        box values 0 0 0 0
    }
    return $cells($device,$args)
}

# A segment's type, finger width and length, fingers, body, and the nets of
# its strips and gates from left to right.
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

# Geometry of the kit's generator about the cell's origin: finger pitch,
# device centre, ring centre lines, gate contact.
proc segment_shape {type wf l count} {
    set pitch [expr {$l + 0.29}]
    set poly_contact [expr {$type eq "p" ? 0.32 : 0.275}]
    set centre [expr {-($poly_contact + 0.035) / 2.0}]
    set ring_x [expr {$count * $pitch / 2.0 + 0.67}]
    set ring_y [expr {($wf + $poly_contact + 1.345) / 2.0}]
    set pad [expr {$centre + $wf / 2.0 + $poly_contact}]
    return [list $pitch $centre $ring_x $ring_y $pad]
}

proc row_width {flags parts} {
    global segment_space dnw_segment_space dnw_margin cap
    set gap [expr {$flags eq "dnw" ? $dnw_segment_space : $segment_space}]
    set width [expr {$flags eq "dnw" ? 2 * ($dnw_margin + 0.37) - $gap : -$gap}]
    foreach part $parts {
        if {[lindex $part 0] eq "mim"} {
            set width [expr {$width + [lindex $cap([lindex $part 1]) 0] + 1.86 + $gap}]
        } else {
            set ring_x [lindex [segment_shape {*}[lrange $part 0 3]] 2]
            set width [expr {$width + 2 * ($ring_x + 0.475) + $gap}]
        }
    }
    return $width
}

# nets of every row, then which nets get a spine
set index 0
foreach {column flags segments} $rows {
    incr index
    set gate_nets {}
    set strip_nets {}
    set parts {}
    foreach segment $segments {
        lassign $segment style units
        if {$style eq "mim"} { lappend parts [list mim $units]; continue }
        set part [segment_nets $style $units]
        lappend parts $part
        lassign $part type wf l count body strips gates
        foreach net $gates { if {$net ni $gate_nets} { lappend gate_nets $net } }
        foreach net [concat $strips [list $body]] { if {$net ni $strip_nets} { lappend strip_nets $net } }
    }
    if {$flags eq "dnw" && "vdda" ni $strip_nets} { lappend strip_nets vdda }
    set row($index) [list $column $flags $parts $gate_nets $strip_nets]
    set row_width($index) [row_width $flags $parts]
    if {![info exists column_width($column)]} { set column_width($column) 0 }
    set column_width($column) [expr {max($column_width($column), $row_width($index))}]
    foreach net $gate_nets { lappend tracks($net) "$index,g,$net" }
    foreach net $strip_nets { lappend tracks($net) "$index,s,$net" }
}
foreach name [array names dev] {
    if {$drawn($name) != [lindex $dev($name) 3]} {
        error "$name: $drawn($name) fingers drawn, [lindex $dev($name) 3] in the table"
    }
}
set spines {}
foreach net [lsort [array names tracks]] {
    if {$net ni $last_spines && [llength $tracks($net)] > 1} { lappend spines $net }
}
set spines [concat $spines $last_spines]

# Draw a row from its top left corner: gate tracks above, segments with
# their ring tops aligned, source, drain and body tracks below, and stubs on
# metal 1 from every strip, gate and ring to its track. Returns its bottom
# and right edges.
proc draw_row {index x y} {
    global row track_y vias track_space row_space clearance segment_space
    global dnw_margin dnw_segment_space cap cap_at column_width row_width
    lassign $row($index) column flags parts gate_nets strip_nets
    set margin [expr {$flags eq "dnw" ? $dnw_margin + 0.7 + $clearance : $clearance}]
    set gap [expr {$flags eq "dnw" ? $dnw_segment_space : $segment_space}]
    if {$flags eq "dnw"} { set x [expr {$x + $dnw_margin + 0.37}] }
    if {$flags eq "centre"} { set x [expr {$x + ($column_width($column) - $row_width($index)) / 2.0}] }
    if {$flags eq "flush"} { set x [expr {$x + $column_width($column) - $row_width($index)}] }

    set y [expr {$y - $row_space}]
    foreach net $gate_nets {
        set wt [width_of $net]
        set track_y($index,g,$net) [expr {$y - $wt / 2.0}]
        set y [expr {$y - $wt - $track_space}]
    }
    set ring_top [expr {$y + $track_space - $margin - 0.145}]

    set left $x
    set bottom $ring_top
    set placed {}
    foreach part $parts {
        if {[lindex $part 0] eq "mim"} { lappend placed $part; continue }
        lassign $part type wf l count body strips gates
        lassign [segment_shape $type $wf $l $count] pitch centre ring_x ring_y pad
        set x0 [expr {$x + $ring_x + 0.475}]
        set y0 [expr {$ring_top - $ring_y}]
        set gen [expr {$type eq "p" ? "pfet" : "nfet"}]
        place [generated sky130_fd_pr__${gen}_g5v0d10v5 w $wf l $l nf $count topc 1 botc 0 guard 1] $x0 $y0
        lappend placed [list $x0 $y0 $part]
        set x [expr {$x0 + $ring_x + 0.475 + $gap}]
        set bottom [expr {min($bottom, $y0 - $ring_y)}]
    }
    set y [expr {$bottom - 0.145 - $margin}]
    foreach net $strip_nets {
        set wt [width_of $net]
        set track_y($index,s,$net) [expr {$y - $wt / 2.0}]
        set y [expr {$y - $wt - $track_space}]
    }
    set y [expr {$y + $track_space}]

    foreach item $placed {
        if {[lindex $item 0] eq "mim"} {
            set name [lindex $item 1]
            lassign $cap($name) w l
            set cx [expr {$x + $w / 2.0 + 0.93}]
            set cy [expr {($ring_top + $bottom) / 2.0}]
            place [generated sky130_fd_pr__cap_mim_m3_1 w $w l $l] $cx $cy
            set cap_at($name) [list $cx $cy]
            set x [expr {$cx + $w / 2.0 + 0.93 + $gap}]
            continue
        }
        lassign $item x0 y0 part
        lassign $part type wf l count body strips gates
        lassign [segment_shape $type $wf $l $count] pitch centre ring_x ring_y pad
        set k 0
        foreach net $strips {
            set sx [expr {$x0 + ($k - $count / 2.0) * $pitch}]
            set ty $track_y($index,s,$net)
            rect m1 [expr {$sx - 0.18}] [expr {$ty - 0.25}] [expr {$sx + 0.18}] [expr {$y0 + $centre}]
            rect via1 [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
            lappend vias($index,s,$net) $sx
            incr k
        }
        set k 0
        foreach net $gates {
            set gx [expr {$x0 + ($k + 0.5 - $count / 2.0) * $pitch}]
            set ty $track_y($index,g,$net)
            rect m1 [expr {$gx - 0.18}] [expr {$y0 + $pad}] [expr {$gx + 0.18}] [expr {$ty + 0.25}]
            rect via1 [expr {$gx - 0.13}] [expr {$ty - 0.13}] [expr {$gx + 0.13}] [expr {$ty + 0.13}]
            lappend vias($index,g,$net) $gx
            incr k
        }
        set ty $track_y($index,s,$body)
        foreach side {-1 1} {
            set bx [expr {$x0 + $side * $ring_x}]
            set by [expr {$y0 - $ring_y}]
            rect mcon [expr {$bx - 0.085}] [expr {$by - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            rect m1 [expr {$bx - 0.18}] [expr {$ty - 0.25}] [expr {$bx + 0.18}] [expr {$by + 0.145}]
            rect via1 [expr {$bx - 0.13}] [expr {$ty - 0.13}] [expr {$bx + 0.13}] [expr {$ty + 0.13}]
            lappend vias($index,s,$body) $bx
        }
    }
    set right [expr {$x - $gap}]

    # Deep n-well under the row with its n-well ring, tapped to vdda along
    # the bottom, and n-well strips between the p-wells.
    if {$flags eq "dnw"} {
        set dx0 [expr {$left + 0.33 - $dnw_margin}]
        set dx1 [expr {$right - 0.33 + $dnw_margin}]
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
        set vy $track_y($index,s,vdda)
        foreach bx [list [expr {$dx0 + 0.6}] [expr {$dx1 - 0.6}]] {
            rect mcon [expr {$bx - 0.085}] [expr {$ty - 0.085}] [expr {$bx + 0.085}] [expr {$ty + 0.085}]
            rect m1 [expr {$bx - 0.18}] [expr {$vy - 0.25}] [expr {$bx + 0.18}] [expr {$ty + 0.145}]
            rect via1 [expr {$bx - 0.13}] [expr {$vy - 0.13}] [expr {$bx + 0.13}] [expr {$vy + 0.13}]
            lappend vias($index,s,vdda) $bx
        }
        set right [expr {$dx1 + 0.7}]
    }
    return [list $y $right]
}

# left column, channel, right column
set width 0
set y 0
foreach index [lsort -integer [array names row]] {
    if {[lindex $row($index) 0] ne "left"} { continue }
    lassign [draw_row $index 0 $y] y right
    set width [expr {max($width, $right)}]
}
set x [expr {$width + $channel_margin}]
foreach net $spines {
    set ws [expr {$net in $rails ? $rail_spine : $spine}]
    set spine_x($net) [list $x [expr {$x + $ws}]]
    set x [expr {$x + $ws + $spine_space}]
}
set right_start [expr {$x - $spine_space + $channel_margin}]
set y 0
foreach index [lsort -integer [array names row]] {
    if {[lindex $row($index) 0] ne "right"} { continue }
    lassign [draw_row $index $right_start $y] y right
}

# Tracks on metal 2, each joined to its net's spine on metal 3. Those of the
# right column cross the channel on metal 4, clear of the left column's.
set landing [expr {$right_start - 0.8}]
foreach net [array names tracks] {
    foreach key $tracks($net) {
        set ty $track_y($key)
        set wt [width_of $net]
        set y0 [expr {$ty - $wt / 2.0}]
        set y1 [expr {$ty + $wt / 2.0}]
        set xs [lsort -real $vias($key)]
        set x0 [expr {[lindex $xs 0] - 0.3}]
        set x1 [expr {[lindex $xs end] + 0.3}]
        if {[info exists spine_x($net)]} {
            lassign $spine_x($net) sx0 sx1
            lappend spine_y($net) $y0 $y1
            if {[lindex $row([lindex [split $key ,] 0]) 0] eq "right"} {
                set x0 [expr {$landing - 0.3}]
                rect via2 [expr {$landing - 0.2}] [expr {$y0 + 0.1}] [expr {$landing + 0.2}] [expr {$y1 - 0.1}]
                rect m3 [expr {$landing - 0.3}] $y0 [expr {$landing + 0.3}] $y1
                rect via3 [expr {$landing - 0.16}] [expr {$y0 + 0.09}] [expr {$landing + 0.16}] [expr {$y1 - 0.09}]
                rect m4 $sx0 [expr {$y0 - 0.05}] [expr {$landing + 0.3}] [expr {$y1 + 0.05}]
                rect via3 [expr {$sx0 + 0.1}] [expr {$y0 + 0.09}] [expr {$sx1 - 0.1}] [expr {$y1 - 0.09}]
            } else {
                set x1 [expr {max($x1, $sx1)}]
                rect via2 [expr {$sx0 + 0.1}] [expr {$y0 + 0.1}] [expr {$sx1 - 0.1}] [expr {$y1 - 0.1}]
            }
        }
        rect m2 $x0 $y0 $x1 $y1
    }
}

# Each cap's plates to their spines on metal 4, the bottom plate through a
# via from its own metal 3, so that neither crosses another spine on metal 3.
foreach name [array names cap_at] {
    lassign $cap($name) w l top bottom
    lassign $cap_at($name) cx cy
    set edge [expr {$cx - $w / 2.0}]
    lassign $spine_x($bottom) sx0 sx1
    rect m3 [expr {$edge - 3.0}] [expr {$cy - 3.0}] [expr {$edge - 0.9}] [expr {$cy - 1.0}]
    rect via3 [expr {$edge - 2.9}] [expr {$cy - 2.9}] [expr {$edge - 1.9}] [expr {$cy - 1.1}]
    rect m4 $sx0 [expr {$cy - 3.0}] [expr {$edge - 1.8}] [expr {$cy - 1.0}]
    rect via3 [expr {$sx0 + 0.1}] [expr {$cy - 2.9}] [expr {$sx1 - 0.1}] [expr {$cy - 1.1}]
    lappend spine_y($bottom) [expr {$cy - 3.0}] [expr {$cy - 1.0}]
    lassign $spine_x($top) sx0 sx1
    rect m4 $sx0 [expr {$cy + 1.0}] $edge [expr {$cy + 3.0}]
    rect via3 [expr {$sx0 + 0.1}] [expr {$cy + 1.1}] [expr {$sx1 - 0.1}] [expr {$cy + 2.9}]
    lappend spine_y($top) [expr {$cy + 1.0}] [expr {$cy + 3.0}]
}

# Port spines reach 1.5 um past their last track, so that the label sits on
# the spine alone.
foreach net $ports {
    lappend spine_y($net) [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 1.5}]
}

foreach net $spines {
    lassign $spine_x($net) sx0 sx1
    rect m3 $sx0 [tcl::mathfunc::min {*}$spine_y($net)] $sx1 [tcl::mathfunc::max {*}$spine_y($net)]
}

# port labels at the top of their spines
set index 0
foreach net $ports {
    lassign $spine_x($net) sx0 sx1
    set top [tcl::mathfunc::max {*}$spine_y($net)]
    box values [on_grid $sx0]um [on_grid [expr {$top - 1.0}]]um [on_grid $sx1]um [on_grid $top]um
    label $net c m3
    port make [incr index]
}

file mkdir build/layout
gds write build/layout/rimcalamp_cfoa.gds
quit -noprompt
