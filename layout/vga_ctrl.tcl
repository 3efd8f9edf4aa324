# device sizes, totals as in the schematic
set pair_w 4.4
set pair_l 4
set pair_nf 2
set ref_w 4.4
set replica_w 1.1
set offset_w 0.4
set thr_w 80
set thr_l 1
set thr_nf 8
set mirror_w 80
set mirror_l 1
set mirror_nf 8
set shift_w 16
set shift_l 4
set shift_nf 2
set source_w 10
set source_l 1
set source_nf 2
set string_w 20
set string_l 2
set string_nf 2
set cbias_w 2.5
set cbias_l 1
set refmirror_w 20
set refmirror_l 1
set refmirror_nf 2
set fa_w 14.64
set fa_l 0.5
set fa_nf 2
set lp_w 18.3
set lp_l 0.5
set lf_w 5.5
set lf_l 0.15
set tn_w 5
set tn_l 0.5
set bn_w 10
set bn_l 2
set bn_nf 2
set weak_w 40
set weak_l 2
set weak_nf 4
set weak_ratio 8
set cascode_w 40
set cascode_l 1
set cascode_nf 4
set cdiode_w 2
set cdiode_l 4

# resistors and caps; every string is cut in an even number of strips so that both ends are at the bottom,
# and the strips of a string add up to its length
set rppd_w 1
set rls_l 46
set rls_pieces {23 23}
set rl_l 8
set rl_pieces {4 4}
set rh_w 1
set rh_l 2
set rlt_l 23
set rlt_pieces {12 11}
set rfa_l 11.7
set rfa_pieces {5.85 5.85}
set rhigh_w 0.5
set rs_l 110
set rs_pieces {28 27 28 27}
set rsil_w 0.5
set rsil_l 188
set rsil_pieces {18.8 18.8 18.8 18.8 18.8 18.8 18.8 18.8 18.8 18.8}
set cs_size 8
set ccm_size 30

cellname rename (UNNAMED) vga_ctrl
units microns

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc cut {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {vias x y} {
    foreach via $vias { cut $via $x $y 0.4 }
}

proc riser {x y1 y2 via} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.2}]
    cut $via $x $y2
}

proc rail {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# a transistor with its lower-left at x and its diffusion centred on y; returns centre, finger width, length, count and right end
proc mos {name type w l nf x y {viagate 0}} {
    set y1 [expr {$y - ($w + 0.74) / 2.0 - ($type eq "pmos" ? 0.31 : 0.0)}]
    box values ${x}um ${y1}um ${x}um ${y1}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 viagate $viagate
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}] $w $l $nf [lindex $b 2]]
}

proc strip {d i} {
    lassign $d cx cy w l nf
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

proc gate {d i} {
    lassign $d cx cy w l nf
    return [expr {$cx + ($i + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

proc edge {d side {dy 0}} {
    lassign $d cx cy w l nf
    return [expr {$cy + $side * ($w / 2.0 + $dy)}]
}

proc right {d} { return [lindex $d 5] }

# metal1 bar over the gate pads on one side, reaching over the end strips where a diode needs them;
# the pads of the other side get a short stub for M1.d
proc gates {d side {over 0}} {
    lassign $d cx cy w l nf
    for {set i 0} {$i < $nf} {incr i} {
        set x [gate $d $i]
        set a [edge $d $side 0.12]
        set b [edge $d $side 0.9]
        rect metal1 [expr {$x - 0.08}] [expr {min($a, $b)}] [expr {$x + 0.08}] [expr {max($a, $b)}]
        set a [edge $d [expr {-$side}] 0.12]
        set b [edge $d [expr {-$side}] 0.5]
        rect metal1 [expr {$x - 0.12}] [expr {min($a, $b)}] [expr {$x + 0.12}] [expr {max($a, $b)}]
    }
    if {$over} {
        set x1 [expr {[strip $d 0] - 0.25}]
        set x2 [expr {[strip $d $nf] + 0.25}]
    } else {
        set x1 [expr {[gate $d 0] - 0.25}]
        set x2 [expr {[gate $d [expr {$nf - 1}]] + 0.25}]
    }
    set a [edge $d $side 0.75]
    set b [edge $d $side 1.05]
    rect metal1 $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
    return [edge $d $side 0.9]
}

# dummy: every terminal on metal2, tied to the substrate rail below
proc dummy {name w l x y rail} {
    set d [mos $name nmos $w $l 1 $x $y 100]
    set x1 [expr {[strip $d 0] - 0.1}]
    set x2 [expr {[strip $d 1] + 0.1}]
    rect metal2 $x1 [expr {$rail - 0.2}] $x2 [edge $d 1 0.37]
    cut via1 [gate $d 0] $rail
    return $d
}

# the bus: one metal3 track for each net, drawn at the end over the span of its taps
set bus_nets {vss th vcr gp gn na nb vrp vtn vfa nbn vlp vlf cms vsk vbp sfa dva dvc dvq dvs vdd}
proc track {net} {
    global bus_y bus_nets
    return [expr {$bus_y + 0.8 * [lsearch -exact $bus_nets $net]}]
}

# from below the bus: metal2 up to the track
proc up {net x y} {
    global taps
    riser $x $y [track $net] via2
    lappend taps($net) $x
}

# from above the bus: a metal2 point dropped to the track in metal4
proc down {net x y} {
    global taps
    set t [track $net]
    stack {via2 via3} $x $y
    rect metal4 [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $t 0.4
    lappend taps($net) $x
}

# strip of a device above the bus taken down past its gate bar, then to the track
proc drain_down {d i bar net} {
    set x [strip $d $i]
    set y [expr {$bar - 0.8}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [lindex $d 1]
    down $net $x $y
}

proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.17}] [expr {$x2 + 0.07}] [expr {$y + 0.17}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.2}] [expr {$x2 + 0.05}] [expr {$y + 0.2}]
}

proc implant_cell {name path hx hy layers} {
    set x [expr {round($hx * 1000)}]
    set y [expr {round($hy * 1000)}]
    set out [open $path w]
    fconfigure $out -translation binary
    set stamp [binary format S12 {1 1 1 0 0 0 1 1 1 0 0 0}]
    puts -nonewline $out [binary format SSS 6 2 600]
    puts -nonewline $out [binary format SS 28 258]$stamp
    puts -nonewline $out [binary format SSa4 8 518 LIB\0]
    puts -nonewline $out [binary format SSH16H16 20 773 3e4189374bc6a7ef 3944b82fa09b5a51]
    puts -nonewline $out [binary format SS 28 1282]$stamp
    set padded [expr {[string length $name] % 2 ? "$name\0" : $name}]
    puts -nonewline $out [binary format SSa* [expr {4 + [string length $padded]}] 1542 $padded]
    foreach layer $layers {
        puts -nonewline $out [binary format SS 4 2048]
        puts -nonewline $out [binary format SSS 6 3330 $layer]
        puts -nonewline $out [binary format SSS 6 3586 0]
        puts -nonewline $out [binary format SSI10 44 4099 [list -$x -$y $x -$y $x $y -$x $y -$x -$y]]
        puts -nonewline $out [binary format SS 4 4352]
    }
    puts -nonewline $out [binary format SS 4 1792]
    puts -nonewline $out [binary format SS 4 1024]
    close $out
}

# one resistor strip with its lower-left at x y and the implant patch that magic leaves off (rsil needs none);
# returns the centre and the offset of the heads
proc resistor {type name w l x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    if {$type eq "rhigh"} {
        implant_cell ${name}_implant ${name}_implant.gds [expr {$w / 2.0 + 0.18}] [expr {$l / 2.0 + 0.61}] {7 111 14}
    } elseif {$type eq "rppd"} {
        implant_cell ${name}_implant ${name}_implant.gds [expr {$w / 2.0 + 0.18}] [expr {([lindex $b 3] - [lindex $b 1]) / 2.0 + 0.18}] {111}
    }
    if {$type ne "rsil"} {
        gds readonly true
        gds read ${name}_implant.gds
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell ${name}_implant child 0 0
    }
    set head [expr {$l / 2.0 + ($type eq "rsil" ? 0.2 : 0.28)}]
    set pad [expr {max($w / 2.0 - 0.05, 0.2)}]
    foreach s {1 -1} {
        set hy [expr {$cy + $s * $head}]
        rect metal2 [expr {$cx - $pad}] [expr {$hy - 0.25}] [expr {$cx + $pad}] [expr {$hy + 0.25}]
    }
    return [list $cx [expr {$cy - $head}] [expr {$cy + $head}]]
}

# strips in series, joined top and bottom in turn; returns the bottom heads of every strip
proc string_of {type name w l pieces pitch} {
    global res_x res_y
    if {abs([tcl::mathop::+ {*}$pieces] - $l) > 0.001} { error "strips of $name do not add up to $l" }
    set heads {}
    set i 0
    foreach piece $pieces {
        lappend heads [resistor $type $name$i $w $piece $res_x $res_y]
        set res_x [expr {$res_x + $pitch}]
        incr i
    }
    for {set i 0} {$i < [llength $pieces] - 1} {incr i} {
        lassign [lindex $heads $i] xa bottom_a top_a
        lassign [lindex $heads [expr {$i + 1}]] xb bottom_b top_b
        if {$i % 2} {
            set ya $bottom_a
            set yb $bottom_b
            set y [expr {min($ya, $yb)}]
        } else {
            set ya $top_a
            set yb $top_b
            set y [expr {max($ya, $yb)}]
        }
        rect metal2 [expr {$xa - 0.2}] [expr {$y - 0.25}] [expr {$xb + 0.2}] [expr {$y + 0.25}]
        rect metal2 [expr {$xa - 0.2}] [expr {min($y, $ya) - 0.25}] [expr {$xa + 0.2}] [expr {max($y, $ya) + 0.25}]
        rect metal2 [expr {$xb - 0.2}] [expr {min($y, $yb) - 0.25}] [expr {$xb + 0.2}] [expr {max($y, $yb) + 0.25}]
    }
    return $heads
}

# cap_cmim beside its two taps on the left: bottom plate out on metal5, top plate out on topmetal1,
# each stepped down to metal4 and dropped to the bus
proc capacitor {name size x y top bottom} {
    set cx [expr {$x + 5.0}]
    box values ${cx}um ${y}um ${cx}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75
    lassign [box values] x1 y1 x2 y2
    set yb [expr {$y1 + 0.8}]
    rect metal5 [expr {$cx - 5.0}] $yb [expr {$cx + 0.6}] [expr {$yb + 1.6}]
    rect via4 [expr {$cx - 5.0}] $yb [expr {$cx - 3.4}] [expr {$yb + 1.6}]
    down_plate $bottom [expr {$cx - 4.2}] [expr {$yb + 0.8}]
    set yt [expr {$yb + 2.4}]
    set s [expr {$cx - 2.8}]
    rect metal6 $s $yt [expr {$cx + 2.0}] [expr {$yt + 2.5}]
    rect via4 $s $yt [expr {$s + 2.5}] [expr {$yt + 2.5}]
    rect via5 [expr {$s + 0.45}] [expr {$yt + 0.45}] [expr {$s + 2.05}] [expr {$yt + 2.05}]
    down_plate $top [expr {$s + 1.25}] [expr {$yt + 1.25}]
    return $x2
}

proc down_plate {net x y} {
    global taps
    set t [track $net]
    rect metal4 [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] $y
    cut via3 $x $t 0.4
    lappend taps($net) $x
}

# rows
set x0 3.0
set tap0_y 0.25
set thr_y [expr {$tap0_y + 1.6 + $thr_w / $thr_nf / 2.0}]
set tap1_y [expr {$thr_y + $thr_w / $thr_nf / 2.0 + 2.0}]
set nmos_y [expr {$tap1_y + 1.6 + $tn_w / 2.0}]
set bus_y [expr {$nmos_y + $tn_w / 2.0 + 2.2}]
set bus_top [track [lindex $bus_nets end]]
set pmos_y [expr {$bus_top + 3.2 + $mirror_w / $mirror_nf / 2.0}]
set pmos_bottom [expr {$pmos_y - $mirror_w / $mirror_nf / 2.0}]
set ntap_y [expr {$pmos_bottom + max($mirror_w / $mirror_nf, $lp_w) + 1.2}]

# control pair, reference and offset devices on one axis: A B R Oa V Ob R B A between dummies
set unit [expr {$pair_w / $pair_nf}]
set order [list A B R Oa V Ob R B A]
set widths [dict create A $unit B $unit R [expr {$ref_w / $pair_nf}] Oa $offset_w V $replica_w Ob $offset_w]
set names [dict create A M15 B M16 R M15r Oa M15o V M15v Ob M16o]
set drains [dict create A na B nb R vrp Oa na V vrp Ob nb]
set gate_nets [dict create A gp B gn R vcr Oa vcr V vcr Ob vcr]
set x $x0
set d [dummy Mdl $unit $pair_l $x $nmos_y $tap1_y]
set x [expr {[right $d] + 0.8}]
set count [dict create]
foreach tag $order {
    dict incr count $tag
    set d [mos [dict get $names $tag]_[dict get $count $tag] nmos [dict get $widths $tag] $pair_l 1 $x $nmos_y]
    if {[dict get $widths $tag] < 0.5} {
        # a strip this short is under the metal1 minimum area (M1.d), so its pad is drawn as on a 0.44 um device
        foreach i {0 1} {
            rect metal1 [expr {[strip $d $i] - 0.15}] [expr {$nmos_y - 0.15}] [expr {[strip $d $i] + 0.15}] [expr {$nmos_y + 0.15}]
        }
    }
    set bar [gates $d 1]
    up [dict get $drains $tag] [strip $d 0] $nmos_y
    riser [strip $d 1] $nmos_y $tap1_y via1
    cut via1 [gate $d 0] $bar
    up [dict get $gate_nets $tag] [gate $d 0] $bar
    set x [expr {[right $d] + 0.8}]
}
set d [dummy Mdr $unit $pair_l $x $nmos_y $tap1_y]
set x [expr {[right $d] + 2.0}]

# vtn diode beside the vfa sink, one diffusion
set d [mos Mtn nmos $tn_w $tn_l 2 $x $nmos_y]
set bar [gates $d 1 1]
cut via1 [strip $d 0] $bar
up vtn [strip $d 0] $nmos_y
riser [strip $d 1] $nmos_y $tap1_y via1
up vfa [strip $d 2] $nmos_y
set x [expr {[right $d] + 1.5}]

# load-current diode and its two copies, A B B C C A
set d [mos Mbn nmos [expr {$bn_w / $bn_nf}] $bn_l [expr {3 * $bn_nf}] $x $nmos_y]
set bar [gates $d 1 1]
foreach i {0 6} {
    cut via1 [strip $d $i] $bar
    up nbn [strip $d $i] $nmos_y
}
up vlp [strip $d 2] $nmos_y
up vlf [strip $d 4] $nmos_y
foreach i {1 3 5} { riser [strip $d $i] $nmos_y $tap1_y via1 }
set x [expr {[right $d] + 1.5}]

# cascode bias diode
set d [mos Mcd nmos $cdiode_w $cdiode_l 1 $x $nmos_y]
set bar [gates $d 1 1]
cut via1 [strip $d 0] $bar
up dvc [strip $d 0] $nmos_y
riser [strip $d 1] $nmos_y $tap1_y via1
set nmos_end [expr {[right $d] + 0.5}]

# threshold replica, every drain on its gate bar
set d [mos Mth nmos [expr {$thr_w / $thr_nf}] $thr_l $thr_nf $x0 $thr_y]
set bar [gates $d 1 1]
for {set i 0} {$i <= $thr_nf} {incr i} {
    if {$i % 2} {
        riser [strip $d $i] $thr_y $tap0_y via1
    } else {
        riser [strip $d $i] $thr_y $bar via1
    }
}
set th_x [expr {max($nmos_end, [right $d]) + 0.8}]
rect metal1 [strip $d $thr_nf] [expr {$bar - 0.15}] [expr {$th_x + 0.2}] [expr {$bar + 0.15}]
cut via1 $th_x $bar
up th $th_x $bar
set thr_end [expr {$th_x + 0.5}]

# string reference right of the threshold replica, the cascode and then the weak-inversion pair as B A B B A B;
# b's sources go down to a metal3 rail, its drains and the cascode's sources up to one over the gate bars
set dvs_y [expr {$tap0_y + 0.8}]
set dvb_y [expr {$thr_y + $thr_w / $thr_nf / 2.0 + 1.4}]
set x [expr {$thr_end + 1.5}]
set d [mos Mbc nmos [expr {$cascode_w / $cascode_nf}] $cascode_l $cascode_nf $x $thr_y]
set bar [gates $d 1]
foreach i {0 2 4} { up dvq [strip $d $i] $thr_y }
foreach i {1 3} { riser [strip $d $i] $thr_y $dvb_y via2 }
set gx [gate $d 1]
cut via1 $gx $bar
up dvc $gx $bar
set dvb_x1 [expr {[strip $d 1] - 0.2}]
set x [expr {[right $d] + 1.5}]

set unit [expr {$weak_w / $weak_nf}]
set weak_nfs [dict create A [expr {$weak_nf / 2}] B [expr {$weak_nf * $weak_ratio / 4}]]
set count [dict create]
set pair_x1 {}
foreach tag {B A B B A B} {
    dict incr count $tag
    set nf [dict get $weak_nfs $tag]
    set d [mos [dict get {A Ma B Mb} $tag]_[dict get $count $tag] nmos $unit $weak_l $nf $x $thr_y]
    set bar [gates $d 1 1]
    if {$pair_x1 eq {}} { set pair_x1 [expr {[strip $d 0] - 0.25}] }
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [strip $d $i]
        if {$tag eq "A" && $i % 2} {
            riser $sx $thr_y $tap0_y via1
        } elseif {$tag eq "A"} {
            riser $sx $thr_y $bar via1
        } elseif {$i % 2} {
            riser $sx $thr_y $dvs_y via2
        } else {
            riser $sx $thr_y $dvb_y via2
        }
    }
    if {$tag eq "A" && [dict get $count A] == 1} { up dva [strip $d 0] $bar }
    set x [expr {[right $d] + 0.8}]
}
set sx [strip $d [expr {$nf - 1}]]
up dvs $sx $thr_y
set pair_x2 [expr {[strip $d $nf] + 0.25}]
rect metal1 $pair_x1 [edge $d 1 0.75] $pair_x2 [edge $d 1 1.05]
rail metal3 [expr {$pair_x1 + 0.05}] [expr {$sx + 0.2}] $dvs_y
rail metal3 $dvb_x1 [expr {$pair_x2 - 0.05}] $dvb_y
set block_end [expr {[right $d] + 0.5}]

# pmos row above the bus, gate bars facing it
set x [expr {$x0 + 2.0}]
set d [mos Mi1 pmos [expr {$source_w / $source_nf}] $source_l $source_nf $x $pmos_y]
set bar [gates $d -1]
foreach i {0 2} { drain_down $d $i $bar dva }
riser [strip $d 1] $pmos_y $ntap_y via1
set gx [gate $d 0]
cut via1 $gx $bar
rect metal2 [expr {$gx - 0.1}] [expr {$bar - 1.0}] [expr {$gx + 0.1}] [expr {$bar + 0.2}]
down vbp $gx [expr {$bar - 0.8}]
set pmos_x1 [expr {$x - 0.5}]
set x [expr {[right $d] + 1.0}]

set d [mos Mi2 pmos $cbias_w $cbias_l 1 $x $pmos_y]
set bar [gates $d -1]
drain_down $d 0 $bar dvc
riser [strip $d 1] $pmos_y $ntap_y via1
set gx [gate $d 0]
cut via1 $gx $bar
rect metal2 [expr {$gx - 0.1}] [expr {$bar - 1.0}] [expr {$gx + 0.1}] [expr {$bar + 0.2}]
down vbp $gx [expr {$bar - 0.8}]
set x [expr {[right $d] + 1.0}]

# string-current mirror, the diode mq outside and mx inside: A B B A
set d [mos Mq pmos [expr {$string_w / $string_nf}] $string_l [expr {2 * $string_nf}] $x $pmos_y]
set bar [gates $d -1 1]
foreach i {0 4} {
    cut via1 [strip $d $i] $bar
    drain_down $d $i $bar dvq
}
drain_down $d 2 $bar vcr
foreach i {1 3} { riser [strip $d $i] $pmos_y $ntap_y via1 }
set x [expr {[right $d] + 1.0}]

set d [mos Mpr pmos [expr {$refmirror_w / $refmirror_nf}] $refmirror_l $refmirror_nf $x $pmos_y]
set bar [gates $d -1 1]
foreach i {0 2} {
    cut via1 [strip $d $i] $bar
    drain_down $d $i $bar vrp
}
riser [strip $d 1] $pmos_y $ntap_y via1
set x [expr {[right $d] + 1.0}]

# input-current and load-current mirrors, each diode interdigitated with its copy: A BB AA .. BB A
foreach {name diode copy} {Mpa na vtn Mpb nb nbn} {
    set d [mos $name pmos [expr {$mirror_w / $mirror_nf}] $mirror_l [expr {2 * $mirror_nf}] $x $pmos_y]
    set bar [gates $d -1 1]
    for {set i 0} {$i <= 2 * $mirror_nf} {incr i} {
        if {$i % 2} {
            riser [strip $d $i] $pmos_y $ntap_y via1
        } elseif {$i % 4 == 0} {
            cut via1 [strip $d $i] $bar
            drain_down $d $i $bar $diode
        } else {
            drain_down $d $i $bar $copy
        }
    }
    set x [expr {[right $d] + 1.0}]
}

# level-shift sources, A B B A
set d [mos Ms pmos [expr {$shift_w / $shift_nf}] $shift_l [expr {2 * $shift_nf}] $x $pmos_y]
set bar [gates $d -1]
foreach i {0 4} { drain_down $d $i $bar gp }
drain_down $d 2 $bar gn
foreach i {1 3} { riser [strip $d $i] $pmos_y $ntap_y via1 }
set gx [gate $d 1]
cut via1 $gx $bar
rect metal2 [expr {$gx - 0.1}] [expr {$bar - 1.0}] [expr {$gx + 0.1}] [expr {$bar + 0.2}]
down vsk $gx [expr {$bar - 0.8}]
set x [expr {[right $d] + 1.0}]

# vfa diode on its degeneration, the vlp diode and the short vlf diode
set d [mos Mfa pmos [expr {$fa_w / $fa_nf}] $fa_l $fa_nf $x $pmos_y]
set bar [gates $d -1 1]
foreach i {0 2} {
    cut via1 [strip $d $i] $bar
    drain_down $d $i $bar vfa
}
drain_down $d 1 $bar sfa
set x [expr {[right $d] + 1.0}]

set lp_y [expr {$pmos_bottom + $lp_w / 2.0}]
set d [mos Mlp pmos $lp_w $lp_l 1 $x $lp_y]
set bar [gates $d -1 1]
cut via1 [strip $d 0] $bar
drain_down $d 0 $bar vlp
riser [strip $d 1] $lp_y $ntap_y via1
set x [expr {[right $d] + 1.0}]

set lf_y [expr {$pmos_bottom + $lf_w / 2.0}]
set d [mos Mlf pmos $lf_w $lf_l 1 $x $lf_y]
set bar [gates $d -1 1]
cut via1 [strip $d 0] $bar
drain_down $d 0 $bar vlf
riser [strip $d 1] $lf_y $ntap_y via1
set pmos_x2 [expr {[right $d] + 0.5}]

# well and its tap row, with vdd dropped to the bus on the left
set well_y1 [expr {$pmos_bottom - 0.9}]
rect nwell [expr {$pmos_x1 - 1.0}] $well_y1 [expr {$pmos_x2 + 1.0}] [expr {$ntap_y + 0.8}]
ntap [expr {$pmos_x1 - 0.4}] [expr {$pmos_x2 + 0.4}] $ntap_y
set vdd_x [expr {$pmos_x1 - 0.2}]
cut via1 $vdd_x $ntap_y 0.4
rect metal2 [expr {$vdd_x - 0.2}] [expr {$ntap_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$ntap_y + 0.2}]
down vdd $vdd_x $ntap_y
pin metal1 vdd [expr {$pmos_x2 - 1.0}] [expr {$ntap_y - 0.2}] $pmos_x2 [expr {$ntap_y + 0.2}]

# resistors right of the well: sense strings, level shifts, reference string, vfa degeneration
set res_x [expr {$pmos_x2 + 3.0}]
set res_y [expr {$bus_top + 2.0}]
set sense_p [string_of rhigh Rsp $rhigh_w $rs_l $rs_pieces 1.6]
set sense_n [string_of rhigh Rsn $rhigh_w $rs_l $rs_pieces 1.6]
set res_x [expr {$res_x + 2.0}]
set shift_p [string_of rppd Rlsp $rppd_w $rls_l $rls_pieces 2.0]
set shift_n [string_of rppd Rlsn $rppd_w $rls_l $rls_pieces 2.0]
set ref_t [string_of rppd Rlt $rppd_w $rlt_l $rlt_pieces 2.0]
set ref_l [string_of rppd Rl $rppd_w $rl_l $rl_pieces 2.0]
set ref_h [lindex [string_of rhigh Rh $rh_w $rh_l [list $rh_l] 2.0] 0]
set deg [string_of rppd Rfa $rppd_w $rfa_l $rfa_pieces 2.0]
set res_x [expr {$res_x + 0.4}]
set ref_s [string_of rsil Rs $rsil_w $rsil_l $rsil_pieces 1.6]
set res_end $res_x

foreach {heads first last} [list $sense_p gp cms $sense_n gn cms $deg vdd sfa $ref_t vcr {} $ref_s dvs vss] {
    foreach net [list $first $last] h [list [lindex $heads 0] [lindex $heads end]] {
        if {$net ne {}} { down $net [lindex $h 0] [lindex $h 1] }
    }
}
foreach {heads port net} [list $shift_p vctlp gp $shift_n vctln gn] {
    lassign [lindex $heads 0] hx hy
    pin metal2 $port [expr {$hx - 0.4}] [expr {$hy - 0.25}] [expr {$hx + 0.4}] [expr {$hy + 0.25}]
    lassign [lindex $heads end] hx hy
    down $net $hx $hy
}
lassign [lindex $ref_t end] xa hy
set xb [lindex [lindex $ref_l 0] 0]
pin metal2 vctlcm [expr {$xa - 0.2}] [expr {$hy - 0.25}] [expr {$xb + 0.2}] [expr {$hy + 0.25}]

# rl to the short rhigh at the bottom, its top head to th
lassign [lindex $ref_l end] xa ya
lassign $ref_h xb yb top
rect metal2 [expr {$xa - 0.2}] [expr {$ya - 0.25}] [expr {$xb + 0.2}] [expr {$ya + 0.25}]
rect metal2 [expr {$xb - 0.2}] [expr {min($ya, $yb) - 0.25}] [expr {$xb + 0.2}] [expr {max($ya, $yb) + 0.25}]
down th $xb $top

# caps right of the resistors
set x [expr {$res_end + 1.0}]
set y [expr {$bus_top + 2.0}]
set x [capacitor Csp $cs_size $x $y gp cms]
set x [capacitor Csn $cs_size [expr {$x + 1.0}] $y gn cms]
set x [capacitor Ccm $ccm_size [expr {$x + 1.0}] $y vcr vss]
set cell_end [expr {$x + 0.5}]

# substrate taps, joined on the left and to the bus
set vss_x [expr {$x0 - 1.0}]
foreach y [list $tap0_y $tap1_y] stop [list $block_end $block_end] {
    box values [expr {$vss_x - 0.3}]um [expr {$y - 0.15}]um ${stop}um [expr {$y + 0.15}]um
    sg13g2::subconn_draw
    rail metal1 [expr {$vss_x - 0.3}] $stop $y
    cut via1 $vss_x $y
}
riser $vss_x $tap0_y $tap1_y via1
up vss $vss_x $tap1_y
pin metal1 vss [expr {$vss_x + 0.3}] [expr {$tap0_y - 0.2}] [expr {$vss_x + 1.3}] [expr {$tap0_y + 0.2}]

# bus tracks, ports at the left end
set edge_x [expr {$vss_x - 0.6}]
foreach net $bus_nets {
    set xs $taps($net)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in {vcr cms vsk vbp vtn vfa vlp vrp vlf}} {
        set x1 $edge_x
        rail metal3 $x1 $x2 [track $net]
        pin metal3 $net $x1 [expr {[track $net] - 0.2}] [expr {$x1 + 1.0}] [expr {[track $net] + 0.2}]
    } else {
        rail metal3 $x1 $x2 [track $net]
    }
}

select top cell
gds write vga_ctrl.gds
quit -noprompt
