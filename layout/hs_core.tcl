# SIZES
# The input pair and the mirror diodes; other sizes follow cells/hs_core.spice.
set pair_w 8.0        ;# each of the two fingers of M1A and of M1B
set pair_l 0.5
set p0_w 5.0
set p0_l 0.35

set out build/layout
file delete -force $out
file mkdir $out
cd $out
set grid 0.005
set pitch 0.6         ;# metal 2 track pitch
set gap 0.6           ;# between guard rings in a row

# DEVICE CELLS
# Each device is one generator cell. Its terminals are the metal 1 pieces (metal 4 for the
# MIM's plates) read back from the cell's own file, merged where they touch.
proc hs_snap {v} { return [format %.3f [expr {round($v / $::grid) * $::grid}]] }
proc hs_um {args} { set r {}; foreach v $args { lappend r [hs_snap $v]um }; return $r }
proc hs_rect {layer x1 y1 x2 y2} { box {*}[hs_um $x1 $y1 $x2 $y2]; paint $layer }

proc hs_pieces {file types} {
    set rects {}; set layer ""
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch $types $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list [expr {$a*$::grid}] [expr {$b*$::grid}] [expr {$c*$::grid}] [expr {$d*$::grid}]]
        }
    }
    close $f
    set merged 1
    while {$merged} {
        set merged 0; set out {}
        foreach r $rects {
            set hit -1
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] a b c d
                lassign $r e f g h
                if {$e <= $c && $g >= $a && $f <= $d && $h >= $b} { set hit $i; break }
            }
            if {$hit < 0} { lappend out $r } else {
                lassign [lindex $out $hit] a b c d
                lassign $r e f g h
                lset out $hit [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
                set merged 1
            }
        }
        set rects $out
    }
    return $rects
}

proc hs_bounds {file} {
    set xs {}; set ys {}; set layer ""
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend xs [expr {$a*$::grid}] [expr {$c*$::grid}]
            lappend ys [expr {$b*$::grid}] [expr {$d*$::grid}]
        }
    }
    close $f
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# terminals of a cell by kind: mos gives guard gate left right, res guard bottom top,
# diode guard cathode, mim bottom top
proc hs_terminals {cell kind} {
    set m1 [hs_pieces $cell.mag {metal1 viali via1}]
    set bytop [lsort -real -index 3 $m1]
    set byx [lsort -real -index 0 $m1]
    switch $kind {
        mos {
            set guard [lindex $byx 0]
            set rest [lrange $byx 1 end]
            set gate [lindex [lsort -real -index 1 $rest] 0]
            set sd [lsearch -all -inline -not -exact $rest $gate]
            return [dict create guard $guard gate $gate left [lindex $sd 0] right [lindex $sd end]]
        }
        res {
            set guard [lindex $byx 0]
            set rest [lrange $byx 1 end]
            set rest [lsort -real -index 1 $rest]
            return [dict create guard $guard bottom [lindex $rest 0] top [lindex $rest end]]
        }
        diode {
            return [dict create guard [lindex $byx 0] cathode [lindex $byx 1]]
        }
        mim {
            set m4 [hs_pieces $cell.mag {metal4 via3 mimcapcontact}]
            set byx4 [lsort -real -index 0 $m4]
            set m3 [hs_pieces $cell.mag {metal3 via3}]
            return [dict create top [lindex $byx4 0] bottom [lindex $m3 0]]
        }
    }
}

set cells {}
proc hs_device {cell type params kind} {
    if {[dict exists $::cells $cell]} return
    load $cell -silent
    set p [dict merge [sky130::${type}_defaults] $params]
    catch {set p [sky130::${type}_check $p]}
    sky130::${type}_draw $p
    save $cell
    dict set ::cells $cell [dict create kind $kind bounds [hs_bounds $cell.mag] terms [hs_terminals $cell $kind]]
}

set mos {topc 0 botc 1 viagl 100 nf 1}
hs_device pair    sky130_fd_pr__nfet_g5v0d10v5  [dict merge $mos "w $pair_w l $pair_l"] mos
hs_device mirror0 sky130_fd_pr__pfet_01v8_lvt   [dict merge $mos "w $p0_w l $p0_l"] mos
hs_device mirror  sky130_fd_pr__pfet_01v8_lvt   [dict merge $mos {w 10 l 0.7}] mos ;# a third of each copy
hs_device clamp   sky130_fd_pr__pfet_01v8_lvt   [dict merge $mos {w 8 l 0.35}] mos
hs_device block   sky130_fd_pr__pfet_g5v0d10v5  [dict merge $mos {w 6 l 0.5}] mos
hs_device nmirror sky130_fd_pr__nfet_01v8       [dict merge $mos {w 1.5 l 0.25}] mos
hs_device hold    sky130_fd_pr__nfet_01v8       [dict merge $mos {w 1 l 0.15}] mos
hs_device nlatch  sky130_fd_pr__nfet_01v8       [dict merge $mos {w 0.42 l 0.5}] mos
hs_device platch  sky130_fd_pr__pfet_01v8       [dict merge $mos {w 0.42 l 0.5}] mos
hs_device nstarve sky130_fd_pr__nfet_01v8       [dict merge $mos {w 0.42 l 2}] mos
hs_device pstarve sky130_fd_pr__pfet_01v8       [dict merge $mos {w 0.42 l 2}] mos
hs_device pullup  sky130_fd_pr__res_high_po_0p35 {l 15 n_guard 1 viagl 100} res ;# half of R1
hs_device clampd  sky130_fd_pr__diode_pw2nd_05v5 {w 1 l 1 viagl 100} diode
hs_device cap     sky130_fd_pr__cap_mim_m3_1    {w 2 l 2} mim

# PLACEMENT
# Rows from the bottom; each entry: instance cell orientation {terminal net ...}.
# Side A lies left of x = 0, side B is its mirror image. Dummies have every terminal on one net.
# Each copy is three fingers of 10 um, placed P1 P2 P2 P0 P1 P1 P2 so that P1 and P2 share
# their centroid on P0.
set rows {
    {substrate {
        {DPL pair n {gate VSS left VSS right VSS guard VSS}}
        {M1A1 pair n {gate SET left SA right V2A guard VSS}}
        {M1B1 pair n {gate RST left SB right V2B guard VSS}}
        {M1B2 pair h {gate RST left SB right V2B guard VSS}}
        {M1A2 pair h {gate SET left SA right V2A guard VSS}}
        {DPR pair h {gate VSS left VSS right VSS guard VSS}}
    }}
    {pwell {
        {D1A clampd n {guard VX cathode V2A}}
        {MZA hold n {gate BLK left VX right NGA guard VX}}
        {NDA nmirror n {gate NGA left VX right NGA guard VX}}
        {NCA nmirror n {gate NGA left VX right VOB guard VX}}
        {RA nstarve n {gate HOLD left VX right VOA guard VX}}
        {NA nlatch n {gate VOB left TAIL right VOA guard VX}}
        {NT nstarve n {gate VDDH left VX right TAIL guard VX}}
        {CT cap n {top TAIL bottom VX}}
        {NB nlatch h {gate VOA left TAIL right VOB guard VX}}
        {RB nstarve h {gate VX left VX right VOB guard VX}}
        {NCB nmirror h {gate NGB left VX right VOA guard VX}}
        {NDB nmirror h {gate NGB left VX right NGB guard VX}}
        {MZB hold h {gate BLK left VX right NGB guard VX}}
        {D1B clampd h {guard VX cathode V2B}}
    }}
    {nwell {
        {QA clamp n {gate VDDH left VDDH right V2A guard VDDH}}
        {DMA mirror n {gate VDDH left VDDH right VDDH guard VDDH}}
        {P1A1 mirror n {gate V2A left VDDH right PUA guard VDDH}}
        {P2A1 mirror n {gate V2A left VDDH right CRA guard VDDH}}
        {P2A2 mirror n {gate V2A left VDDH right CRA guard VDDH}}
        {P0A mirror0 n {gate V2A left VDDH right V2A guard VDDH}}
        {P1A2 mirror n {gate V2A left VDDH right PUA guard VDDH}}
        {P1A3 mirror n {gate V2A left VDDH right PUA guard VDDH}}
        {P2A3 mirror n {gate V2A left VDDH right CRA guard VDDH}}
        {DNA mirror n {gate VDDH left VDDH right VDDH guard VDDH}}
        {PA platch n {gate VOB left HEAD right VOA guard VDDH}}
        {CH cap h {top HEAD bottom VDDH}}
        {PT pstarve n {gate VX left VDDH right HEAD guard VDDH}}
        {PB platch h {gate VOA left HEAD right VOB guard VDDH}}
        {DNB mirror h {gate VDDH left VDDH right VDDH guard VDDH}}
        {P2B3 mirror h {gate V2B left VDDH right CRB guard VDDH}}
        {P1B3 mirror h {gate V2B left VDDH right PUB guard VDDH}}
        {P1B2 mirror h {gate V2B left VDDH right PUB guard VDDH}}
        {P0B mirror0 h {gate V2B left VDDH right V2B guard VDDH}}
        {P2B2 mirror h {gate V2B left VDDH right CRB guard VDDH}}
        {P2B1 mirror h {gate V2B left VDDH right CRB guard VDDH}}
        {P1B1 mirror h {gate V2B left VDDH right PUB guard VDDH}}
        {DMB mirror h {gate VDDH left VDDH right VDDH guard VDDH}}
        {QB clamp h {gate VDDH left VDDH right V2B guard VDDH}}
    }}
    {hvwell {
        {R1A1 pullup n {guard VDDH bottom V2A top R1AM}}
        {R1A2 pullup n {guard VDDH bottom VDDH top R1AM}}
        {MCA block n {gate VX left CRA right NGA guard VDDH}}
        {MBA block n {gate BLK left PUA right VOA guard VDDH}}
        {MBB block h {gate BLK left PUB right VOB guard VDDH}}
        {MCB block h {gate VX left CRB right NGB guard VDDH}}
        {R1B2 pullup h {guard VDDH bottom VDDH top R1BM}}
        {R1B1 pullup h {guard VDDH bottom V2B top R1BM}}
    }}
}

# ROUTING PLAN
# Gates and resistor bottoms leave their device downwards, drains, sources, ring taps,
# resistor tops and MIM plates upwards, on metal 1, to metal 2 tracks in the channel
# between two rows. In the top row drains and sources go down too, to the mirrors' channel,
# so PU and CR stay in one channel and VOA, VOB and NG end there.
# Nets that reach several channels climb a metal 3 trunk (see TRACKS AND TRUNKS).
set ports {SET RST SA SB VOA VOB V2A V2B BLK HOLD VDDH VX VSS}
set nrows [llength $rows]
proc leaves_down {r kind term} {
    if {$term in {gate bottom}} { return 1 }
    return [expr {$r == $::nrows - 1 && $kind eq "mos" && $term in {left right}}]
}
for {set c 0} {$c <= $nrows} {incr c} { set below($c) {}; set above($c) {} }
set r 0
foreach row $rows {
    foreach d [lindex $row 1] {
        lassign $d inst cell orient terms
        if {$inst eq "SPACE"} continue
        set kind [dict get $cells $cell kind]
        dict for {term net} $terms {
            set down [leaves_down $r $kind $term]
            if {$down} { lappend above($r) $net } else { lappend below([expr {$r+1}]) $net }
        }
    }
    incr r
}

# The pair's tracks in name order: V2A and V2B see the same quiet neighbours.
# Elsewhere, side A tracks, then shared ones, then side B, so VOA runs apart from VOB.
proc side_order {c h nets} {
    if {$c == 0 || ($c == 1 && $h eq "lo")} { return [lsort -unique $nets] }
    set a {}; set m {}; set b {}
    foreach n [lsort -unique $nets] {
        if {[regexp {A$} $n]} { lappend a $n } elseif {[regexp {B$} $n]} { lappend b $n } else { lappend m $n }
    }
    return [concat $a $m $b]
}
proc track_order {c} {
    set lo {}; set hi {}
    foreach n [side_order $c lo $::below($c)] { lappend lo $n:lo }
    foreach n [side_order $c hi $::above($c)] { lappend hi $n:hi }
    return [concat $lo $hi]
}

# ROW HEIGHTS
set y 0.0
set margin 0.7
for {set c 0} {$c <= $nrows} {incr c} {
    set order($c) [track_order $c]
    set ybase $y
    set yt [expr {$ybase + $margin}]
    foreach n $order($c) {
        # the deep n-well's edge crosses channel 1 between the pair's tracks and the floating ones
        if {$c == 1 && ![info exists dnbottom] && [string match *:hi $n]} {
            set dnbottom [expr {$yt - $pitch + $margin + 0.6}]
            set yt [expr {$dnbottom + 0.6}]
        }
        set ytrack($c,$n) $yt
        set yt [expr {$yt + $pitch}]
    }
    set y [expr {$yt - $pitch + $margin}]
    # the top channel keeps the high-voltage n-well 2 um from the deep n-well's ring
    if {$c == $nrows} { set y [expr {max($y, $ybase + 5.0)}] }
    # and channel 1 keeps the p-well row 3.4 um inside the deep n-well's edge
    if {$c == 1} { set y [expr {max($y, $dnbottom + 3.4)}] }
    set chan($c) [list $ybase $y]
    if {$c == $nrows} break
    set row [lindex $rows $c]
    set h 0; set wsum 0
    foreach d [lindex $row 1] {
        if {[lindex $d 0] eq "SPACE"} { set wsum [expr {$wsum + [lindex $d 1]}]; continue }
        lassign [dict get $cells [lindex $d 1] bounds] bx1 by1 bx2 by2
        set h [expr {max($h, $by2 - $by1)}]
        set wsum [expr {$wsum + $bx2 - $bx1 + $gap}]
    }
    set rowy($c) [list $y [expr {$y + $h}]]
    set x [expr {-($wsum - $gap) / 2.0}]
    set rowx($c) [list $x [expr {-$x}]]
    foreach d [lindex $row 1] {
        lassign $d inst cell orient terms
        if {$inst eq "SPACE"} { set x [expr {$x + $cell}]; continue }
        lassign [dict get $cells $cell bounds] bx1 by1 bx2 by2
        set yo [expr {$y - $by1}]
        if {$orient eq "h"} { set xo [expr {$x + $bx2}] } else { set xo [expr {$x - $bx1}] }
        set place($inst) [list $cell $orient $xo $yo $terms $c]
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }
    set y [expr {$y + $h}]
}
set ytop $y

# TOP CELL
load hs_core -silent
box 0 0 0 0
proc hs_transform {piece xo yo orient} {
    lassign $piece a b c d
    if {$orient eq "h"} { return [list [expr {$xo - $c}] [expr {$yo + $b}] [expr {$xo - $a}] [expr {$yo + $d}]] }
    return [list [expr {$xo + $a}] [expr {$yo + $b}] [expr {$xo + $c}] [expr {$yo + $d}]]
}
proc hs_square {layer x y half} { hs_rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

set stubs {}
set capboxes {}
foreach inst [lsort [array names place]] {
    lassign $place($inst) cell orient xo yo terms r
    box {*}[hs_um $xo $yo $xo $yo]
    if {$orient eq "h"} { getcell $cell h child 0 0 } else { getcell $cell child 0 0 }
    identify $inst
    set kind [dict get $cells $cell kind]
    dict for {term net} $terms {
        lassign [hs_transform [dict get $cells $cell terms $term] $xo $yo $orient] a b c d
        set xc [expr {($a + $c) / 2.0}]
        if {$kind eq "mim"} {
            set net $net:lo; set ch [expr {$r+1}]; set yt $ytrack($ch,$net)
            if {$term eq "top"} {
                lassign [dict get $cells $cell bounds] bx1 by1 bx2 by2
                lassign [hs_transform [list $bx1 $by1 $bx2 $by2] $xo $yo $orient] ca cb cc cd
                lappend capboxes [list $ca $cb $cc [expr {max($cd, $yt + 0.4)}]]
                hs_rect metal4 [expr {$xc-0.2}] [expr {$d-0.2}] [expr {$xc+0.2}] [expr {$yt+0.2}]
                hs_square via3 $xc $yt 0.2
                hs_rect metal3 [expr {$xc-0.2}] [expr {$yt-0.35}] [expr {$xc+0.2}] [expr {$yt+0.35}]
            } else {
                hs_rect metal3 [expr {$xc-0.2}] [expr {$d-0.2}] [expr {$xc+0.2}] [expr {$yt+0.2}]
            }
            hs_square via2 $xc $yt 0.2
            lappend xs($ch,$net) $xc
            continue
        }
        set w [expr {min(0.23, $c - $a)}]
        if {$term in {left right} && [leaves_down $r $kind $term]} {
            # a drain going down keeps 0.14 um from the gate contact: the outer edge of its strip
            set w 0.14
            set gate [hs_transform [dict get $cells $cell terms gate] $xo $yo $orient]
            set gx [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
            set xc [expr {$xc > $gx ? $c - 0.07 : $a + 0.07}]
        }
        if {[leaves_down $r $kind $term]} {
            set net $net:hi; set ch $r; set yt $ytrack($ch,$net)
            set s [list [expr {$xc-$w/2}] [expr {$yt-0.16}] [expr {$xc+$w/2}] [expr {$b+0.1}]]
        } else {
            set net $net:lo; set ch [expr {$r+1}]; set yt $ytrack($ch,$net)
            set s [list [expr {$xc-$w/2}] [expr {$d-0.1}] [expr {$xc+$w/2}] [expr {$yt+0.16}]]
        }
        hs_rect metal1 {*}$s
        hs_square via1 $xc $yt 0.16
        lappend stubs [list $ch $net {*}$s $inst]
        lappend xs($ch,$net) $xc
    }
}

# m1 stubs of different nets too close in one channel
foreach s1 $stubs {
    foreach s2 $stubs {
        lassign $s1 c1 n1 a1 b1 a2 b2 i1
        lassign $s2 c2 n2 e1 f1 e2 f2 i2
        if {$c1 == $c2 && $n1 ne $n2 && $a1 < $e2 + 0.19 && $e1 < $a2 + 0.19 && $b1 < $f2 + 0.19 && $f1 < $b2 + 0.19} {
            puts stderr "CLASH channel $c1: $n1 ($i1) and $n2 ($i2) near x [hs_snap $a1]"
        }
    }
}

# WELLS
set fx1 1e9; set fx2 -1e9
for {set r 1} {$r < $nrows} {incr r} {
    lassign $rowx($r) a b
    set fx1 [expr {min($fx1, $a)}]; set fx2 [expr {max($fx2, $b)}]
}
set dnx1 [expr {$fx1 - 3.0}]
set dnx2 [expr {$fx2 + 3.0}]
set dntop [expr {$ytop - 1.0}]
set r 0
foreach row $rows {
    lassign $rowy($r) y1 y2
    lassign $rowx($r) x1 x2
    switch [lindex $row 0] {
        nwell - hvwell { hs_rect nwell [expr {$x1-0.4}] [expr {$y1-0.4}] [expr {$x2+0.4}] [expr {$y2+0.4}] }
        pwell { hs_rect pwell [expr {$x1-0.2}] [expr {$y1-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}] }
    }
    incr r
}
# deep n-well at VDDH with its ring
box {*}[hs_um $dnx1 $dnbottom $dnx2 $dntop]
sky130::deep_nwell_draw
# substrate guard ring round the pair
lassign $rowy(0) py1 py2
lassign $rowx(0) px1 px2
set ring [list [expr {$px1-0.6}] [expr {$py1-0.6}] [expr {$px2+0.6}] [expr {$py2+0.6}]]
box {*}[hs_um {*}$ring]
sky130::mvsubconn_guard_draw
foreach s $stubs {
    lassign $s ch net a b c d inst
    if {$net ne "VSS:lo" && $net ne "VSS:hi"} continue
    foreach yr [list [lindex $ring 1] [lindex $ring 3]] {
        if {$b < $yr && $d > $yr} { hs_rect viali $a [expr {$yr-0.085}] $c [expr {$yr+0.085}] }
    }
}

# TRACKS AND TRUNKS
# A net on two or more tracks climbs a metal 3 trunk at the column nearest the median x of
# its pins that is free over the trunk's height, so its metal 2 tracks run only from the
# pins to the trunk. Side B trunks take the mirrored columns of side A's; shared nets take
# the axis or a mirrored pair. The MIM caps' metal 3 plates and stubs are taken.
set trunkpitch 0.9
for {set c 0} {$c <= $nrows} {incr c} {
    foreach key $order($c) {
        set n [lindex [split $key :] 0]
        dict incr count $n
        lappend trunky($n) $ytrack($c,$key)
        foreach x $xs($c,$key) { lappend pinx($n) $x }
    }
}
set taken {}
foreach box $capboxes {
    lassign $box a b c d
    # capm.11: 1.34 um from a MIM to unrelated metal 3
    lappend taken [list [expr {$a - 1.4}] [expr {$c + 1.4}] [expr {$b - 1.4}] [expr {$d + 1.4}]]
}
proc column_free {x y1 y2} {
    foreach t $::taken {
        lassign $t a c b d
        if {$x + 0.2 > $a && $x - 0.2 < $c && $y1 - 0.6 < $d && $y2 + 0.6 > $b} { return 0 }
    }
    return 1
}
# trunks keep 1.4 um apart, so that neighbours couple little
proc column_take {x y1 y2} { lappend ::taken [list [expr {$x - 1.4}] [expr {$x + 1.4}] [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]] }
proc yrange {n} { list [tcl::mathfunc::min {*}$::trunky($n)] [tcl::mathfunc::max {*}$::trunky($n)] }
proc median {values} {
    set v [lsort -real $values]; set m [llength $v]
    return [expr {($m % 2) ? [lindex $v [expr {$m / 2}]] : ([lindex $v [expr {$m / 2 - 1}]] + [lindex $v [expr {$m / 2}]]) / 2.0}]
}
# the fast nets choose first; the supplies go outside the rows, clear of them
set first {VOA BLK V2A TAIL HEAD NGA PUA CRA HOLD}
set supplies {VDDH VX VSS}
set edge [expr {int(ceil(($dnx2 + 1.0) / $trunkpitch))}]
set multi {}
dict for {n cnt} $count { if {$cnt >= 2} { lappend multi $n } }
set queue {}
foreach n [concat $first [lsort $multi]] {
    if {[lsearch $multi $n] >= 0 && [lsearch $queue $n] < 0} { lappend queue $n }
}
foreach n $queue {
    if {[info exists trunkx($n)]} continue
    set partner ""
    if {[regexp {^(.*)A$} $n -> base] && [lsearch $multi ${base}B] >= 0} { set partner ${base}B }
    if {[regexp {^(.*)B$} $n -> base] && [lsearch $multi ${base}A] >= 0} { set partner ${base}A }
    lassign [yrange $n] y1 y2
    set k0 [expr {round([median $pinx($n)] / $trunkpitch)}]
    if {$partner ne ""} {
        lassign [yrange $partner] q1 q2
        for {set i 0} {$i < 200} {incr i} {
            set k [expr {$k0 + (($i % 2) ? ($i + 1) / 2 : -$i / 2)}]
            set x [expr {$k * $trunkpitch}]
            if {$k != 0 && [column_free $x $y1 $y2] && [column_free [expr {-$x}] $q1 $q2]} break
        }
        set trunkx($n) [list $x]; set trunkx($partner) [list [expr {-$x}]]
        column_take $x $y1 $y2; column_take [expr {-$x}] $q1 $q2
        continue
    }
    set k0 [expr {abs($k0)}]
    if {$n in $supplies} { set k0 $edge }
    for {set k $k0} {$k < $k0 + 200} {incr k} {
        set x [expr {$k * $trunkpitch}]
        if {$k == 0 && [column_free 0 $y1 $y2]} { set trunkx($n) [list 0.0]; break }
        if {$k > 0 && [column_free $x $y1 $y2] && [column_free [expr {-$x}] $y1 $y2]} { set trunkx($n) [list [expr {-$x}] $x]; break }
    }
    foreach x $trunkx($n) { column_take $x $y1 $y2 }
}
for {set c 0} {$c <= $nrows} {incr c} {
    foreach key $order($c) {
        set n [lindex [split $key :] 0]
        set yt $ytrack($c,$key)
        set x $xs($c,$key)
        if {[info exists trunkx($n)]} { set x [concat $x $trunkx($n)] }
        # VDDH tracks reach the deep n-well ring and tie it
        set tie [expr {$n eq "VDDH" && $yt > $dnbottom && $yt < $dntop}]
        if {$tie} { lappend x [expr {$dnx1-0.03}] [expr {$dnx2+0.03}] }
        set x1 [tcl::mathfunc::min {*}$x]; set x2 [tcl::mathfunc::max {*}$x]
        hs_rect metal2 [expr {$x1-0.2}] [expr {$yt-0.16}] [expr {$x2+0.2}] [expr {$yt+0.16}]
        if {[info exists trunkx($n)]} { foreach t $trunkx($n) { hs_square via2 $t $yt 0.2 } }
        if {$tie} {
            foreach xe [list [expr {$dnx1-0.03}] [expr {$dnx2+0.03}]] {
                hs_rect viali [expr {$xe-0.085}] [expr {$yt-0.2}] [expr {$xe+0.085}] [expr {$yt+0.2}]
                hs_rect metal1 [expr {$xe-0.16}] [expr {$yt-0.25}] [expr {$xe+0.16}] [expr {$yt+0.25}]
                hs_square via1 $xe $yt 0.16
            }
        }
    }
}
foreach n [lsort [array names trunkx]] {
    lassign [yrange $n] y1 y2
    foreach t $trunkx($n) { hs_rect metal3 [expr {$t-0.2}] [expr {$y1-0.2}] [expr {$t+0.2}] [expr {$y2+0.2}] }
    puts "trunk $n: x [join [lmap t $trunkx($n) {hs_snap $t}] {, }], y [hs_snap $y1] to [hs_snap $y2]"
}

# PORTS
set i 0
foreach n $ports {
    incr i
    set key ""
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach h {lo hi} { if {$key eq "" && [info exists ytrack($c,$n:$h)]} { set key $n:$h } }
        if {$key ne ""} break
    }
    set x [tcl::mathfunc::min {*}$xs($c,$key)]
    box {*}[hs_um [expr {$x-0.1}] [expr {$ytrack($c,$key)-0.1}] [expr {$x+0.1}] [expr {$ytrack($c,$key)+0.1}]]
    label $n c metal2
    port make $i
}
save hs_core
writeall force
puts "hs_core: [llength [array names place]] devices, [hs_snap [expr {$dnx2 - $dnx1}]] um wide, [hs_snap $ytop] um high"
foreach r [lsort -integer [array names rowy]] { puts "row $r: y [hs_snap [lindex $rowy($r) 0]] to [hs_snap [lindex $rowy($r) 1]], x [hs_snap [lindex $rowx($r) 0]] to [hs_snap [lindex $rowx($r) 1]]" }
puts "deep n-well: [hs_snap [expr {$dnx2 - $dnx1}]] x [hs_snap [expr {$dntop - $dnbottom}]] um"
quit -noprompt
