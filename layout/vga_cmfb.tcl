# device sizes, totals as in the schematic (pair_nf must be even)
set pair_w 64
set pair_l 2
set pair_nf 8
set tail_w 40
set tail_l 1
set tail_nf 4
set mirror_w 2
set mirror_l 1
set refsrc_w 8
set refsrc_l 0.5
set refload_w 1.2
set refload_l 0.5
set sense_w 0.5
set sense_l 9.1
set bias_w 2
set bias_l 1
set bias_load_w 4
set bias_load_l 1
set sense_cap 3.6
set comp_cap 30

cellname rename (UNNAMED) vga_cmfb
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

proc stack {vias x1 y1 x2 y2} {
    foreach via $vias { rect $via $x1 $y1 $x2 $y2 }
}

# metal2 riser from a strip or gate bar to a rail, with the cut that lands on it
proc riser {x y1 y2 via} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.2}]
    cut $via $x $y2
}

proc rail {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# a transistor with its lower-left at x y; returns its centre, finger width, length and count
proc mos {name type w l nf x y {viagate 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 viagate $viagate
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}] $w $l $nf]
}

proc strip {d i} {
    lassign $d cx cy w l nf
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

proc gate {d i} {
    lassign $d cx cy w l nf
    return [expr {$cx + ($i + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

# edge of the diffusion on one side (1 top, -1 bottom), offset by dy
proc edge {d side {dy 0}} {
    lassign $d cx cy w l nf
    return [expr {$cy + $side * ($w / 2.0 + $dy)}]
}

# metal1 bar over the gate pads on one side; the pads of the other side get a short stub for M1.d
proc gates {d list side {x1 {}} {x2 {}}} {
    set xs {}
    foreach i $list {
        set x [gate $d $i]
        lappend xs $x
        set a [edge $d $side 0.12]
        set b [edge $d $side 0.9]
        rect metal1 [expr {$x - 0.08}] [expr {min($a, $b)}] [expr {$x + 0.08}] [expr {max($a, $b)}]
        set a [edge $d [expr {-$side}] 0.12]
        set b [edge $d [expr {-$side}] 0.5]
        rect metal1 [expr {$x - 0.12}] [expr {min($a, $b)}] [expr {$x + 0.12}] [expr {max($a, $b)}]
    }
    if {$x1 eq {}} { set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] }
    if {$x2 eq {}} { set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] }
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

# rhigh with the implant patch that magic leaves off; returns the centre and the head offset
proc rhigh {name w l x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rhigh $name w $w l $l bar 0 guard 0
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    implant_cell ${name}_implant ${name}_implant.gds [expr {$w / 2.0 + 0.18}] [expr {$l / 2.0 + 0.61}]
    gds readonly true
    gds read ${name}_implant.gds
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell ${name}_implant child 0 0
    set head [expr {$l / 2.0 + 0.28}]
    foreach s {1 -1} {
        set hy [expr {$cy + $s * $head}]
        rect metal2 [expr {$cx - 0.2}] [expr {$hy - 0.25}] [expr {$cx + 0.2}] [expr {$hy + 0.25}]
    }
    return [list $cx $cy $head]
}

proc implant_cell {name path hx hy} {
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
    foreach layer {7 111 14} {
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

proc mim {name size x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75
    return [box values]
}

# rows and channels
set pair_f [expr {$pair_w / $pair_nf}]
set tail_f [expr {$tail_w / $tail_nf}]
set nmos_half [expr {max($pair_f, $tail_f) / 2.0 + 0.37}]
set pmos_half [expr {max($mirror_w, $bias_load_w, $refsrc_w) / 2.0 + 0.37}]
set tap_y 0.25
set et_y 0.9
set nmos_y [expr {2.03 + $nmos_half}]
set cm_y [expr {$nmos_y + $nmos_half + 1.33}]
set d1_y [expr {$cm_y + 0.8}]
set fb_y [expr {$cm_y + 1.6}]
set ref_y [expr {$cm_y + 2.4}]
set nb_y [expr {$cm_y + 3.2}]
set pb_y [expr {$cm_y + 4.0}]
set pmos_y [expr {$pb_y + 1.23 + $pmos_half}]
set vdd_y [expr {$pmos_y + $pmos_half + 1.13}]
set sense_y [expr {$vdd_y + 1.8}]

# error pair, ABBA ABBA on one diffusion, with a dummy at each end
set pair_h [expr {$pair_f + 0.74}]
set dummy_x 1.0
dummy Md1 $pair_f $pair_l 0 [expr {$nmos_y - $pair_h / 2.0}] $tap_y
set x [expr {0.3 + $pair_l + 0.38 + $dummy_x}]
set pair [mos Me nmos $pair_f $pair_l [expr {2 * $pair_nf}] $x [expr {$nmos_y - $pair_h / 2.0}]]
set a {}
set b {}
for {set i 0} {$i < 2 * $pair_nf} {incr i} {
    if {$i % 4 == 0 || $i % 4 == 3} { lappend a $i } else { lappend b $i }
}
set last [expr {2 * $pair_nf}]
set link_x [expr {[strip $pair $last] + 0.66}]
set bar_a [gates $pair $a 1]
set bar_b [gates $pair $b -1 {} [expr {$link_x + 0.15}]]
set right [expr {[strip $pair $last] + 0.15 + $dummy_x}]
dummy Md2 $pair_f $pair_l $right [expr {$nmos_y - $pair_h / 2.0}] $tap_y

for {set i 0} {$i <= $last} {incr i} {
    set x [strip $pair $i]
    if {$i % 2} {
        riser $x $nmos_y $et_y via2
    } elseif {$i % 4 == 0} {
        riser $x $nmos_y $d1_y via2
    } else {
        riser $x $nmos_y $fb_y via2
    }
}
set cm_x [gate $pair 0]
cut via1 $cm_x $bar_a
riser $cm_x $bar_a $cm_y via2
cut via1 $link_x $bar_b
riser $link_x $bar_b $ref_y via2

# tail Me3 and its mirror diode Me9, AABBBBAA on one diffusion with the sources on the even strips
set x [expr {$right + 0.3 + $pair_l + 0.38 + 1.0}]
set tail [mos Me39 nmos $tail_f $tail_l [expr {2 * $tail_nf}] $x [expr {$nmos_y - ($tail_f + 0.74) / 2.0}]]
set tail_last [expr {2 * $tail_nf}]
set fingers {}
for {set i 0} {$i < $tail_last} {incr i} { lappend fingers $i }
set y [gates $tail $fingers 1]
set nb_x [gate $tail [expr {$tail_nf - 1}]]
cut via1 $nb_x $y
riser $nb_x $y $nb_y via2
for {set i 0} {$i <= $tail_last} {incr i} {
    set x [strip $tail $i]
    if {$i % 2 == 0} {
        riser $x $nmos_y $tap_y via1
    } elseif {$i % 8 == 1 || $i % 8 == 7} {
        riser $x $nmos_y $et_y via2
    } else {
        riser $x $nmos_y $nb_y via2
    }
}

# reference load
set x [expr {[strip $tail $tail_last] + 0.15 + 1.0}]
set load [mos Mrl nmos $refload_w $refload_l 1 $x [expr {$nmos_y - ($refload_w + 0.74) / 2.0}]]
riser [strip $load 0] $nmos_y $ref_y via2
riser [strip $load 1] $nmos_y $tap_y via1
set y [gates $load {0} 1]
cut via1 [gate $load 0] $y
riser [gate $load 0] $y $ref_y via2

# bias source
set x [expr {[strip $load 1] + 0.15 + 1.0}]
set bias [mos Me6 nmos $bias_w $bias_l 1 $x [expr {$nmos_y - ($bias_w + 0.74) / 2.0}]]
riser [strip $bias 0] $nmos_y $pb_y via2
riser [strip $bias 1] $nmos_y $tap_y via1
set y [gates $bias {0} 1]
set x [gate $bias 0]
pin metal1 vbn [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
set nmos_end [expr {[strip $bias 1] + 0.5}]

# mirror and reference source in one well
set x0 [expr {[gate $pair [expr {$pair_nf - 1}]] - 1.5}]
set mirror [mos Me45 pmos $mirror_w $mirror_l 2 $x0 [expr {$pmos_y - ($mirror_w + 0.74) / 2.0}]]
set y [gates $mirror {0 1} -1]
cut via1 [gate $mirror 0] $y
riser [gate $mirror 0] $y $d1_y via2
riser [strip $mirror 0] $pmos_y $d1_y via2
riser [strip $mirror 1] $pmos_y $vdd_y via1
riser [strip $mirror 2] $pmos_y $fb_y via2

set x [expr {[strip $mirror 2] + 4.0}]
set source [mos Mrp pmos $refsrc_w $refsrc_l 1 $x [expr {$pmos_y - ($refsrc_w + 0.74) / 2.0}]]
set y [gates $source {0} -1]
set x [gate $source 0]
pin metal1 vlp [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
riser [strip $source 0] $pmos_y $ref_y via2
riser [strip $source 1] $pmos_y $vdd_y via1

# bias diode Me7 and its copy Me8 on one shared source strip
set x [expr {[strip $source 1] + 3.0}]
set load_bias [mos Me78 pmos $bias_load_w $bias_load_l 2 $x [expr {$pmos_y - ($bias_load_w + 0.74) / 2.0}]]
set y [gates $load_bias {0 1} -1]
cut via1 [gate $load_bias 0] $y
riser [gate $load_bias 0] $y $pb_y via2
riser [strip $load_bias 0] $pmos_y $pb_y via2
riser [strip $load_bias 1] $pmos_y $vdd_y via1
riser [strip $load_bias 2] $pmos_y $nb_y via2

set well_x1 [expr {[strip $mirror 0] - 1.4}]
set well_x2 [expr {[strip $load_bias 2] + 1.4}]
rect nwell $well_x1 [expr {$pb_y + 0.1}] $well_x2 [expr {$vdd_y + 0.9}]
rect nsc [expr {$well_x1 + 0.6}] [expr {$vdd_y - 0.1}] [expr {$well_x2 - 0.6}] [expr {$vdd_y + 0.1}]
rect nsd [expr {$well_x1 + 0.53}] [expr {$vdd_y - 0.17}] [expr {$well_x2 - 0.53}] [expr {$vdd_y + 0.17}]

# compensation cap, top plate on vcmfb and bottom plate on vdd
set cc_x [expr {$nmos_end + 3.5}]
set plate [mim Cc $comp_cap $cc_x 0]
set s [expr {$cc_x - 2.8}]
rect metal6 $s [expr {$pmos_y - 1.6}] [expr {$cc_x + 2.0}] [expr {$pmos_y + 0.9}]
rect via4 $s [expr {$pmos_y - 1.6}] [expr {$s + 2.5}] [expr {$pmos_y + 0.9}]
rect via5 [expr {$s + 0.45}] [expr {$pmos_y - 1.15}] [expr {$s + 2.05}] [expr {$pmos_y + 0.45}]
rect metal4 [expr {$s + 0.8}] [expr {$fb_y - 0.2}] [expr {$s + 1.2}] [expr {$pmos_y - 1.4}]
cut via3 [expr {$s + 1.0}] $fb_y 0.3
rect metal5 $s [expr {$vdd_y - 0.6}] [expr {$cc_x + 0.6}] [expr {$vdd_y + 1.4}]
stack {via4 via3 via2 via1} $s [expr {$vdd_y - 0.6}] [expr {$s + 2.0}] [expr {$vdd_y + 1.4}]

# sense network, the same way round on both sides
foreach {side output x} {p outp 1.0 n outn 8.0} {
    lassign [rhigh Rs$side $sense_w $sense_l $x [expr {$sense_y + 1.1}]] rx ry head
    set plate [mim Cs$side $sense_cap [expr {$x + 2.0}] [expr {$sense_y + 1.1}]]
    lassign $plate px1 py1 px2 py2
    set mid [expr {($px1 + $px2) / 2.0}]
    set top [expr {$ry + $head}]
    rect metal6 [expr {$mid - 0.9}] [expr {$py2 - 2.0}] [expr {$mid + 0.9}] [expr {$top - 0.3}]
    stack {via4 via3 via2} [expr {$mid - 0.9}] [expr {$top - 2.1}] [expr {$mid + 0.9}] [expr {$top - 0.3}]
    cut via5 $mid [expr {$top - 1.2}] 0.9
    rect metal2 [expr {$mid - 0.9}] [expr {$top - 0.3}] [expr {$mid - 0.5}] [expr {$top + 0.25}]
    pin metal2 $output [expr {$rx - 0.2}] [expr {$top - 0.25}] [expr {$mid - 0.5}] [expr {$top + 0.25}]
    riser $rx [expr {$ry - $head}] $sense_y via2
    rect metal5 [expr {$mid - 1.0}] [expr {$sense_y - 0.4}] [expr {$mid + 1.0}] [expr {$py1 + 0.3}]
    stack {via4 via3} [expr {$mid - 1.0}] [expr {$sense_y - 0.4}] [expr {$mid + 1.0}] [expr {$sense_y + 0.4}]
}

# rails
set x [expr {$dummy_x / 2.0}]
rail metal3 [expr {$x - 0.2}] [expr {$cm_x + 0.2}] $cm_y
rect metal4 [expr {$x - 0.2}] [expr {$cm_y - 0.2}] [expr {$x + 0.2}] [expr {$sense_y + 0.2}]
cut via3 $x $cm_y 0.3
cut via3 $x $sense_y 0.3
rail metal3 [expr {$x - 0.2}] 14.0 $sense_y
rail metal3 [expr {[strip $pair 1] - 0.2}] [expr {[strip $tail [expr {$tail_last - 1}]] + 0.2}] $et_y
rail metal3 [expr {[strip $pair 0] - 0.2}] [expr {[strip $pair $last] + 0.2}] $d1_y
pin metal3 vcmfb [expr {[strip $pair 2] - 0.2}] [expr {$fb_y - 0.2}] [expr {$s + 1.2}] [expr {$fb_y + 0.2}]
rail metal3 [expr {[strip $source 0] - 0.2}] [expr {[gate $load 0] + 0.2}] $ref_y
rail metal3 [expr {[strip $load_bias 2] - 0.2}] [expr {[strip $tail [expr {$tail_last - 3}]] + 0.2}] $nb_y
rail metal3 [expr {[strip $load_bias 0] - 0.2}] [expr {[strip $bias 0] + 0.2}] $pb_y
pin metal1 vdd [expr {$well_x1 + 0.48}] [expr {$vdd_y - 0.2}] [expr {$s + 2.0}] [expr {$vdd_y + 0.2}]

box values 0um [expr {$tap_y - 0.15}]um ${nmos_end}um [expr {$tap_y + 0.15}]um
sg13g2::subconn_draw
pin metal1 vss 0 [expr {$tap_y - 0.2}] $nmos_end [expr {$tap_y + 0.2}]

select top cell
gds write vga_cmfb.gds
quit -noprompt
