# device sizes, totals as in the schematic (finger counts of the quads must be even)
set in_w 27
set in_l 0.28
set in_nf 6
set tail_w 104
set tail_l 0.5
set tail_nf 20
set load_w 24
set load_l 0.5
set load_nf 8
set fa_w 104
set fa_l 0.5
set fa_nf 16
set fb_w 58
set fb_l 0.15
set fb_nf 10
set trim_w 80
set trim_l 0.5
set trim_nf 16
set casc_w 96
set casc_l 0.15
set casc_nf 16
set rsil_w 0.5
set rsil_l 300
set rfa_w 2
set rfa_l 2.7
set rtrim_w 2
set rtrim_l 1
set bleed_w 4.16
set bleed_l 0.5
set bleed_nf 1
set replica_w 8
set replica_l 0.5
set mirror_w 1.2
set mirror_l 0.5
set half_w 0.6
set half_l 0.5
set sink_w 0.65
set sink_l 0.5
set triode_w 8.4
set triode_l 0.5
set triode_nf 2
set damp_c 44.7
set rbias_w 0.5
set rbias_l 40

# share of each strip under contacts; a short strip keeps the metal1 between source and drain small
set cover 30

cellname rename (UNNAMED) vga_stage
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

proc spine {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc finger {w nf} {
    return [expr {round(100.0 * $w / $nf) / 100.0}]
}

# a device centred on x with its diffusion centre at y; side 1 takes the strips out at the top and the
# gates out at the bottom, side -1 the other way round
proc part {name type w l nf x y side} {
    global cover
    set pitch [expr {$l + 0.38}]
    set margin [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set open [expr {$type eq "pmos" ? 0.31 : 0.18}]
    set width [expr {$nf * $pitch + 0.3}]
    set x1 [expr {$x - $width / 2.0}]
    set near [expr {$side > 0 ? 1 : 0}]
    # generated apart and then moved, because magic refuses a copy placed exactly on an identical one
    global parked
    set parked [expr {[info exists parked] ? $parked - 50 : -1000}]
    box values [expr {$x1 - $margin}]um ${parked}um [expr {$x1 - $margin}]um ${parked}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 viagate 0 viasrc 0 viadrn 0 \
        diffcov $cover topc [expr {1 - $near}] botc $near
    lassign [box values] bx1 by1 bx2 by2
    set shift [expr {$y - ($side > 0 ? $by2 - $open - $w / 2.0 : $by1 + $open + $w / 2.0)}]
    select cell $name
    if {$shift >= 0} { move n ${shift}um } else { move s [expr {-$shift}]um }
    set exit [expr {$y + $side * $w / 2.0}]
    set d [dict create x1 $x1 y $y w $w l $l nf $nf side $side pitch $pitch \
        drain [expr {$exit + $side * 0.5}] gate [expr {$y - $side * ($w / 2.0 + 0.37)}]]

    # drains out to a metal1 bar, sources onto a metal2 bar over the middle
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [strip $d $i]
        if {$i % 2 == 0} {
            rect metal1 [expr {$sx - 0.13}] [expr {min($y, [dict get $d drain])}] [expr {$sx + 0.13}] [expr {max($y, [dict get $d drain])}]
        } else {
            rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.2}] [expr {$sx + 0.13}] [expr {$y + 0.2}]
            cut via1 $sx $y
        }
    }
    set last [expr {$nf % 2 ? $nf - 1 : $nf}]
    rail metal1 [expr {[strip $d 0] - 0.13}] [expr {[strip $d $last] + 0.13}] [dict get $d drain]
    rail metal2 [expr {[strip $d 1] - 0.15}] [expr {[strip $d [expr {$nf % 2 ? $nf : $nf - 1}]] + 0.15}] $y

    # gate pads merged into one metal1 bar
    set pad [expr {$y - $side * ($w / 2.0 + 0.22)}]
    rect metal1 [expr {[gatex $d 0] - 0.13}] [expr {min($pad + $side * 0.08, $pad - $side * 0.38)}] \
        [expr {[gatex $d [expr {$nf - 1}]] + 0.13}] [expr {max($pad + $side * 0.08, $pad - $side * 0.38)}]
    return $d
}

proc strip {d i} {
    return [expr {[dict get $d x1] + 0.15 + $i * [dict get $d pitch]}]
}

proc gatex {d i} {
    return [expr {[dict get $d x1] + 0.15 + ($i + 0.5) * [dict get $d pitch]}]
}

# drain strapped to gate in metal2 over the drain strip
proc diode {d} {
    set x [strip $d 0]
    set gate_y [dict get $d gate]
    rect metal1 [expr {$x - 0.2}] [expr {$gate_y - 0.23}] [expr {[gatex $d 0] + 0.13}] [expr {$gate_y + 0.23}]
    riser $x [dict get $d drain] $gate_y via1
    cut via1 $x [dict get $d drain]
}

proc left {d} { return [expr {[dict get $d x1] - 0.2}] }
proc right {d} { return [expr {[dict get $d x1] + [dict get $d nf] * [dict get $d pitch] + 0.5}] }

# A B B A on four diffusions, one column each; a and d are the fp side
proc quad {name type w l nf y side} {
    global columns
    set row {}
    foreach tag {a b c d} x $columns {
        lappend row [part $name$tag $type $w $l $nf $x $y $side]
    }
    return $row
}

# metal3 up to a topmetal1 pad
proc tower {x y} {
    cut via3 $x $y 0.4
    rect via4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.17}] [expr {$x2 + 0.07}] [expr {$y + 0.17}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.2}] [expr {$x2 + 0.05}] [expr {$y + 0.2}]
}

proc resistor {type name w l x y layers head} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    if {$layers ne {}} {
        implant_cell ${name}_implant ${name}_implant.gds [expr {$w / 2.0 + 0.18}] [expr {([lindex $b 3] - [lindex $b 1]) / 2.0 + 0.18}] $layers
        gds readonly true
        gds read ${name}_implant.gds
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell ${name}_implant child 0 0
    }
    set head [expr {$l / 2.0 + $head}]
    set pad [expr {max($w / 2.0 - 0.05, 0.2)}]
    foreach s {1 -1} {
        set hy [expr {$cy + $s * $head}]
        rect metal2 [expr {$cx - $pad}] [expr {$hy - 0.25}] [expr {$cx + $pad}] [expr {$hy + 0.25}]
    }
    return [list $cx $cy $head]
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

# column pitch set by the widest part of any quad
set parts [list [list $fa_l [expr {$fa_nf / 2}]] [list $fb_l [expr {$fb_nf / 2}]] [list $trim_l [expr {$trim_nf / 2}]] \
    [list $casc_l [expr {$casc_nf / 2}]] [list $in_l [expr {$in_nf / 2}]] [list $load_l [expr {$load_nf / 2}]]]
set widest 0
foreach p $parts {
    lassign $p l nf
    set widest [expr {max($widest, $nf * ($l + 0.38) + 0.92)}]
}
set pitch [expr {$widest + 1.6}]
set x0 3.0
set columns {}
foreach k {0 1 2 3} { lappend columns [expr {$x0 + ($k + 0.5) * $pitch}] }
lassign $columns col_a col_b col_c col_d
set middle [expr {$x0 + 2 * $pitch}]
set row_end [expr {$x0 + 4 * $pitch}]
set vss_x [expr {$x0 - 1.0}]
# room beside the rows for the replica Mrd and its copy Mrs
set copy_pitch [expr {$replica_l + 1.28}]
set vdd_x [expr {$row_end + 0.6 + $copy_pitch}]

# loads
set tap_y 0.25
set f [finger $load_w $load_nf]
set y [expr {$tap_y + 3.0 + $f / 2.0}]
set load [quad Ml nmos $f $load_l [expr {$load_nf / 2}] $y 1]
set load_top [expr {$y + $f / 2.0}]
set glp_y [expr {$tap_y + 1.25}]
# gln runs under the tap row rather than beside glp, where the two load gates coupled by 7 fF
set gln_y [expr {$tap_y - 0.85}]
lassign $load la lb lc ld
rail metal2 $vss_x [right $ld] $y
rail metal1 [left $lb] [right $lc] [dict get $lb drain]
rail metal1 [left $lb] [right $lc] [dict get $lb gate]
foreach d [list $la $ld] {
    cut via1 [gatex $d 0] [dict get $d gate]
    riser [gatex $d 0] [dict get $d gate] $glp_y via2
}
cut via1 $middle [dict get $lb gate]
riser $middle [dict get $lb gate] $gln_y via2

# cascodes
set f [finger $casc_w $casc_nf]
set y [expr {$load_top + 3.2 + $f / 2.0}]
set casc [quad Mk pmos $f $casc_l [expr {$casc_nf / 2}] $y -1]
set casc_y $y
lassign $casc ka kb kc kd
set well_y1 [expr {$y - $f / 2.0 - 1.2}]
rail metal2 [left $kb] [right $kc] $y
rail metal1 [left $kb] [right $kc] [dict get $kb drain]
rail metal1 [expr {[left $ka] - 0.2}] [expr {[right $kd] + 0.2}] [dict get $ka gate]
pin metal1 vcg [left $ka] [expr {[dict get $ka gate] - 0.15}] [expr {[left $ka] + 1.0}] [expr {[dict get $ka gate] + 0.15}]

# outputs straight down to the loads
set outp_y [expr {$load_top + 1.3}]
set outn_y [expr {$load_top + 2.0}]
foreach x [list $col_a $col_d] {
    rect metal1 [expr {$x - 0.2}] [dict get $la drain] [expr {$x + 0.2}] [dict get $ka drain]
    stack {via1 via2} $x $outp_y
}
rect metal1 [expr {$middle - 0.2}] [dict get $lb drain] [expr {$middle + 0.2}] [dict get $kb drain]
stack {via1 via2} $middle $outn_y
set tap_mid [expr {$y + $f / 2.0 + 1.2}]

# load-current fold part, in a row as tall as the load replica Mrd placed beside it
set f [finger $fb_w $fb_nf]
set fb_half [expr {max($f, $replica_w) / 2.0}]
set y [expr {$tap_mid + 1.4 + $fb_half}]
set fb [quad Mfb pmos $f $fb_l [expr {$fb_nf / 2}] $y -1]
lassign $fb ba bb bc bd
rail metal2 [left $ba] $vdd_x $y
stack {via2 via3} $vdd_x $y
rail metal1 [left $bb] [right $bc] [dict get $bb drain]
rail metal1 [expr {[left $ba] - 0.2}] [expr {[right $bd] + 0.2}] [dict get $ba gate]
pin metal1 vlf [left $ba] [expr {[dict get $ba gate] - 0.15}] [expr {[left $ba] + 1.0}] [expr {[dict get $ba gate] + 0.15}]

# input-current fold part
set f [finger $fa_w $fa_nf]
set y [expr {$y + $fb_half + 2.0 + $f / 2.0}]
set fa [quad Mfa pmos $f $fa_l [expr {$fa_nf / 2}] $y -1]
set fa_y $y
lassign $fa aa ab ac ad
rail metal2 [left $ab] [right $ac] $y
rail metal1 [left $ab] [right $ac] [dict get $ab drain]
rail metal1 [expr {[left $aa] - 0.2}] [expr {[right $ad] + 0.2}] [dict get $aa gate]
pin metal1 vfa [left $aa] [expr {[dict get $aa gate] - 0.15}] [expr {[left $aa] + 1.0}] [expr {[dict get $aa gate] + 0.15}]

# trim
set f [finger $trim_w $trim_nf]
set y [expr {$y + [finger $fa_w $fa_nf] / 2.0 + 2.0 + $f / 2.0}]
set trim [quad Mc pmos $f $trim_l [expr {$trim_nf / 2}] $y -1]
set trim_y $y
lassign $trim ca cb cc cd
rail metal2 [left $cb] [right $cc] $y
rail metal1 [left $cb] [right $cc] [dict get $cb drain]
rail metal1 [expr {[left $ca] - 0.2}] [expr {[right $cd] + 0.2}] [dict get $ca gate]
pin metal1 vcmfb [left $ca] [expr {[dict get $ca gate] - 0.15}] [expr {[left $ca] + 1.0}] [expr {[dict get $ca gate] + 0.15}]
set tap_top [expr {$y + $f / 2.0 + 1.2}]
set well_y2 [expr {$tap_top + 0.8}]

# well and its taps
rect nwell [expr {$x0 - 0.6}] $well_y1 [expr {$vdd_x + 0.6}] $well_y2
foreach y [list $tap_mid $tap_top] {
    ntap [expr {$x0 - 0.2}] $vdd_x $y
    stack {via1 via2 via3} $vdd_x $y
}
spine metal4 $vdd_x $tap_mid $tap_top
pin metal1 vdd [expr {$x0 - 0.25}] [expr {$tap_top - 0.2}] [expr {$x0 + 1.0}] [expr {$tap_top + 0.2}]

# input pair above the well, inn on a and d, inp on b and c
set f [finger $in_w $in_nf]
set y [expr {$well_y2 + 2.0 + $f / 2.0}]
set pair [quad Min nmos $f $in_l [expr {$in_nf / 2}] $y -1]
set pair_y $y
lassign $pair ia ib ic id
rail metal2 [left $ia] [right $id] $y
rail metal1 [left $ib] [right $ic] [dict get $ib drain]
rail metal1 [left $ib] [right $ic] [dict get $ib gate]
pin metal1 inp $middle [expr {[dict get $ib gate] - 0.15}] [expr {$middle + 1.0}] [expr {[dict get $ib gate] + 0.15}]
set inn_y [expr {[dict get $ia gate] + 0.7}]
foreach d [list $ia $id] {
    cut via1 [gatex $d 0] [dict get $d gate]
    riser [gatex $d 0] [dict get $d gate] $inn_y via2
}
pin metal3 inn [expr {[gatex $ia 0] - 0.2}] [expr {$inn_y - 0.2}] [expr {[gatex $id 0] + 0.2}] [expr {$inn_y + 0.2}]

# fold spines: fp in columns a and d, fn between b and c
set fp_join [expr {$well_y2 + 0.6}]
foreach x [list $col_a $col_d $middle] {
    spine metal4 $x $casc_y [dict get $ia drain]
    stack {via2 via3} $x $casc_y
    foreach row [list $fb $fa $trim $pair] { stack {via1 via2 via3} $x [dict get [lindex $row 0] drain] }
}
rail metal3 [expr {$col_a - 0.2}] [expr {$col_d + 0.2}] $fp_join
foreach x [list $col_a $col_d] { cut via3 $x $fp_join 0.4 }

# tail above the pair
set f [finger $tail_w $tail_nf]
set y [expr {[dict get $ia gate] + 2.2 + $f / 2.0}]
set tail [part Mt nmos $f $tail_l $tail_nf $middle $y -1]
foreach x [list $col_b $middle $col_c] {
    riser $x $pair_y [dict get $tail drain] via1
}
rail metal1 [left $tail] [right $tail] [dict get $tail drain]
set tap_high [expr {$y + $f / 2.0 + 1.2}]
rail metal2 $vss_x [right $tail] $y
pin metal1 vtn $middle [expr {[dict get $tail gate] - 0.15}] [expr {$middle + 1.0}] [expr {[dict get $tail gate] + 0.15}]

# outputs and load gates to the rsil strings, ten strips each with both ends at the bottom
set strings 10
# Magic extracts each rsil strip 0.4 um shorter than the l it is generated with, so each is drawn 0.4 um longer
set piece [expr {$rsil_l / $strings}]
set x [expr {$vdd_x + 1.6}]
set head_y [expr {$tap_y + 2.2}]
foreach side {p n} out [list $outp_y $outn_y] gnd [list $glp_y $gln_y] from [list $col_a $middle] {
    set heads {}
    for {set i 0} {$i < $strings} {incr i} {
        lappend heads [resistor rsil Rl$side$i $rsil_w $piece $x [expr {$head_y - 0.2}] {} 0.2]
        set x [expr {$x + 1.6}]
    }
    for {set i 0} {$i < $strings - 1} {incr i} {
        lassign [lindex $heads $i] xa cy head
        set xb [lindex [lindex $heads [expr {$i + 1}]] 0]
        set hy [expr {$cy + ($i % 2 ? -1 : 1) * $head}]
        rect metal2 [expr {$xa - 0.2}] [expr {$hy - 0.25}] [expr {$xb + 0.2}] [expr {$hy + 0.25}]
    }
    lassign [lindex $heads 0] xa cy head
    set hy [expr {$cy - $head}]
    set drop [expr {$xa - 0.8}]
    set drops($side) $drop
    rail metal3 $from [expr {$drop + 0.2}] $out
    spine metal4 $drop $out $hy
    cut via3 $drop $out 0.4
    cut via3 $drop $hy 0.4
    rail metal3 [expr {$drop - 0.2}] [expr {$xa + 0.2}] $hy
    cut via2 $xa $hy
    lassign [lindex $heads end] xb cy head
    set strand_end($side) $xb
    riser $xb [expr {$cy - $head}] $gnd via2
    rail metal3 [expr {$from eq $col_a ? [gatex $la 0] - 0.2 : $middle - 0.2}] [expr {$xb + 0.2}] $gnd
    set x [expr {$x + 0.8}]
}
set rsil_end $x
pin metal3 outp [expr {$col_a - 0.2}] [expr {$outp_y - 0.2}] [expr {$col_a + 0.8}] [expr {$outp_y + 0.2}]
pin metal3 outn [expr {$middle - 0.2}] [expr {$outn_y - 0.2}] [expr {$middle + 0.8}] [expr {$outn_y + 0.2}]

# bleeds in the tail row, each drain straight down in metal5 onto its output's drop
set tail_y [dict get $tail y]
set bleed_end [right $tail]
foreach side {p n} out [list $outp_y $outn_y] {
    set drop $drops($side)
    set bleed_x [expr {$drop + ($bleed_nf * ($bleed_l + 0.38) + 0.3) / 2.0 - 0.15}]
    set bleed [part Mb$side nmos $bleed_w $bleed_l $bleed_nf $bleed_x $tail_y -1]
    stack {via1 via2 via3 via4} $drop [dict get $bleed drain]
    spine metal5 $drop [dict get $bleed drain] $out
    cut via4 $drop $out 0.4
    set bleed_end [right $bleed]
}
rect metal1 [expr {[gatex $tail [expr {$tail_nf - 1}]] - 0.13}] [expr {[dict get $bleed gate] - 0.23}] \
    [expr {[gatex $bleed 0] + 0.13}] [expr {[dict get $tail gate] + 0.23}]
rail metal2 [right $tail] $bleed_end $tail_y

# degeneration resistors beside the well, sources below and vdd above
set x [expr {$x + 1.0}]
foreach {name w l source y} [list Rfap $rfa_w $rfa_l sap $fa_y Rfan $rfa_w $rfa_l san $fa_y \
        Rcp $rtrim_w $rtrim_l scp $trim_y Rcn $rtrim_w $rtrim_l scn $trim_y] {
    set offset [expr {$source eq "sap" || $source eq "scp" ? 0.7 : -0.7}]
    set bottom [expr {$y + 1.4}]
    lassign [resistor rppd $name $w $l $x [expr {$bottom - 0.28}] {111} 0.28] cx cy head
    riser $cx [expr {$cy - $head}] [expr {$y + $offset}] via2
    set top [expr {$source in {scp scn} ? $tap_top : $cy + $head}]
    riser $cx [expr {$cy + $head}] $top via2
    rail metal3 $vdd_x [expr {$cx + 0.3}] $top
    cut via3 $vdd_x $top 0.3
    set end($source) [expr {$cx + 0.2}]
    set x [expr {$x + $w + 1.2}]
}
spine metal4 $vdd_x $tap_mid [expr {$trim_y + 1.4 + $rtrim_l + 0.6}]

# sources of the input and trim parts out to their resistors
foreach row [list $fa $trim] sources {{sap san} {scp scn}} {
    lassign $row a b c d
    lassign $sources sp sn
    set y [dict get $a y]
    rail metal3 [expr {[strip $a 1] - 0.2}] $end($sp) [expr {$y + 0.7}]
    rail metal3 [expr {$middle - 0.2}] $end($sn) [expr {$y - 0.7}]
    foreach p [list $a $d] { riser [strip $p 1] $y [expr {$y + 0.7}] via2 }
    riser $middle $y [expr {$y - 0.7}] via2
}

# load replica Mrd and its copy Mrs beside the fold part that they copy, the sink mirror's diode Mq beside the loads
set vd_x [expr {[right $ld] + 1.2}]
set vq_x [expr {$vd_x + $copy_pitch}]
set replica [part Mrd pmos $replica_w $replica_l 1 [expr {$vd_x + ($replica_l + 0.38) / 2.0}] [dict get $bd y] -1]
set copy [part Mrs pmos $replica_w $replica_l 1 [expr {$vq_x + ($replica_l + 0.38) / 2.0}] [dict get $bd y] -1]
set gx [gatex $replica 0]
set vlp_y [dict get $replica gate]
rail metal1 [expr {$gx - 0.13}] [expr {[gatex $copy 0] + 0.13}] $vlp_y
stack {via1 via2} $gx $vlp_y
rail metal3 [left $ba] [expr {$gx + 0.2}] $vlp_y
pin metal3 vlp [left $ba] [expr {$vlp_y - 0.2}] [expr {[left $ba] + 1.0}] [expr {$vlp_y + 0.2}]
set mirror [part Mq nmos $mirror_w $mirror_l 1 [expr {$vq_x + ($mirror_l + 0.38) / 2.0}] [dict get $ld y] 1]
diode $mirror
riser [strip $mirror 1] [dict get $mirror y] $tap_y via1
foreach d [list $replica $copy] { cut via1 [strip $d 0] [dict get $d drain] }

# damping caps below the stage, C2p C1p and C1n C2n either side of a gap
set gap 15.0
set cap_space 4.0
set cap_top [expr {$tap_y - 4.25}]
set cap_size [expr {$damp_c + 1.2}]
set cap_bottom [expr {$cap_top - $cap_size}]
foreach side {p n} s {-1 1} {
    foreach name [list C1$side C2$side] k {0 1} {
        set x [expr {$middle + $s * ($gap / 2.0 + $k * ($cap_size + $cap_space)) - ($s < 0 ? $cap_size : 0)}]
        box values ${x}um ${cap_bottom}um ${x}um ${cap_bottom}um
        magic::gencell sg13g2::cap_cmim $name w $damp_c l $damp_c wmax 75 lmax 75
        set cap($name) [expr {$x + $cap_size / 2.0}]
    }
}

# replica halves and sinks in a row over the gap, with vd and vq along it
set sense_y [expr {$tap_y - 2.3}]
set vd_y [expr {$tap_y - 2.35}]

# triode pair in the gap, A B B A with one finger each
set damp_y [expr {$cap_top - 5.1}]
set rail_y(ap) [expr {$cap_top - 1.8}]
set rail_y(an) [expr {$cap_top - 1.0}]
set rail_y(bp) [expr {$damp_y - 3.2}]
set rail_y(bn) [expr {$damp_y - 4.0}]
set triode {}
foreach tag {a b c d} dx {-3 -1 1 3} side {p n n p} {
    set d [part Mt$tag nmos [finger $triode_w $triode_nf] $triode_l 1 [expr {$middle + $dx}] $damp_y 1]
    cut via1 [strip $d 0] [dict get $d drain]
    riser [strip $d 0] [dict get $d drain] $rail_y(a$side) via2
    riser [strip $d 1] $damp_y $rail_y(b$side) via2
    lappend ends(a$side) [strip $d 0]
    lappend ends(b$side) [strip $d 1]
    lappend triode $d
}
lassign $triode ta tb tc td
rect metal1 [expr {[gatex $ta 0] - 0.13}] [expr {[dict get $ta gate] - 0.23}] [expr {[gatex $td 0] + 0.13}] [expr {[dict get $ta gate] + 0.23}]
riser $middle $vd_y [dict get $ta gate] via1
cut via2 $middle $vd_y

set plate_y [expr {$cap_top + 0.6}]
foreach side {p n} s {-1 1} {
    set edge [expr {$middle + $s * $gap / 2.0}]

    # ap and an onto the bottom plates of C1p and C1n
    set x [expr {$edge - $s * 1.0}]
    stack {via3 via4} $x $rail_y(a$side)
    rect metal5 [expr {min($edge + $s * 0.5, $x - $s * 0.4)}] [expr {$rail_y(a$side) - 0.3}] \
        [expr {max($edge + $s * 0.5, $x - $s * 0.4)}] [expr {$rail_y(a$side) + 0.3}]
    lappend ends(a$side) $x

    # bias resistors from the tap row to the same plates
    set x [expr {$middle + $s * 6.0}]
    lassign [resistor rhigh Rb$side $rbias_w $rbias_l [expr {$x - $rbias_w / 2.0}] [expr {$cap_top - 1.2 - $rbias_l - 0.86}] {7 111 14} 0.28] cx cy head
    set bias_x($side) $cx
    riser $cx [expr {$cy + $head}] $tap_y via1
    set hy [expr {$cy - $head}]
    stack {via2 via3 via4} $cx $hy
    rect metal5 [expr {min($edge + $s * 0.5, $cx - $s * 0.4)}] [expr {$hy - 0.3}] \
        [expr {max($edge + $s * 0.5, $cx - $s * 0.4)}] [expr {$hy + 0.3}]

    # bp and bn from the plates of C2p and C2n in metal4
    set x [expr {$middle + $s * 4.6}]
    set far [expr {$cap(C2$side) - $s * ($cap_size / 2.0 - 4.5)}]
    rect metal5 [expr {$far - 0.5}] [expr {$cap_top - 0.5}] [expr {$far + 0.5}] [expr {$plate_y + 0.5}]
    cut via4 $far $plate_y 0.4
    rect metal4 [expr {min($x, $far) - 0.2}] [expr {$plate_y - 0.2}] [expr {max($x, $far) + 0.2}] [expr {$plate_y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$rail_y(b$side) - 0.2}] [expr {$x + 0.2}] [expr {$plate_y + 0.2}]
    cut via3 $x $rail_y(b$side) 0.4
    lappend ends(b$side) $x
}

# sinks with their sources on the rhigh vss risers, halves either side of the middle riser
set half_dx [expr {$middle - [strip $ta 0] + 1.03 - ($half_l + 0.68) / 2.0}]
foreach side {p n} s {-1 1} {
    set x [expr {$bias_x($side) - 1.03 + ($sink_l + 0.68) / 2.0}]
    set sink [part Ms$side nmos $sink_w $sink_l 1 $x $sense_y -1]
    set gate_y [dict get $sink gate]
    rect metal1 [expr {[gatex $sink 0] - 0.13}] [expr {$gate_y - 0.23}] [expr {$bias_x($side) + 0.73}] [expr {$gate_y + 0.23}]
    stack {via1 via2} [expr {$bias_x($side) + 0.6}] $gate_y
    cut via1 [strip $sink 0] [dict get $sink drain]
    riser [strip $sink 0] [dict get $sink drain] $rail_y(a$side) via2
    lappend ends(a$side) [strip $sink 0]
    lappend gates [expr {$bias_x($side) + 0.6}]

    set half [part Md$side nmos $half_w $half_l 1 [expr {$middle + $s * $half_dx}] $sense_y -1]
    diode $half
    cut via2 [strip $half 0] $vd_y
    riser [strip $half 1] $sense_y $rail_y(a$side) via2
    lappend ends(a$side) [strip $half 1]
    lappend straps [strip $half 0]
}
set vq_y $gate_y

# vd and vq down from the replica column
rect metal2 [expr {$vd_x - 0.1}] [expr {$vd_y - 0.2}] [expr {$vd_x + 0.1}] [expr {[dict get $replica drain] + 0.2}]
cut via2 $vd_x $vd_y
rail metal3 [expr {[lindex $straps 0] - 0.2}] [expr {$vd_x + 0.2}] $vd_y
rect metal2 [expr {$vq_x - 0.1}] [expr {$vq_y - 0.2}] [expr {$vq_x + 0.1}] [expr {[dict get $copy drain] + 0.2}]
cut via2 $vq_x $vq_y
rail metal3 [expr {[lindex $gates 0] - 0.2}] [expr {$vq_x + 0.2}] $vq_y

foreach net {ap an bp bn} {
    rail metal3 [expr {[tcl::mathfunc::min {*}$ends($net)] - 0.2}] [expr {[tcl::mathfunc::max {*}$ends($net)] + 0.2}] $rail_y($net)
}

# top plates up in topmetal1
set tab_y [expr {$cap_top - 2.0}]
foreach x [list $col_a $col_d] y [list $outp_y $outn_y] {
    tower $x $y
    rect metal6 [expr {$x - 1.0}] $tab_y [expr {$x + 1.0}] $y
}
set x [expr {$cap(C2n) - $cap_size / 2.0 + 1.8}]
rail metal3 $strand_end(n) [expr {$x + 0.2}] $gln_y
tower $x $gln_y
rect metal6 [expr {$x - 1.0}] $tab_y [expr {$x + 1.0}] $gln_y
set x [expr {$vss_x + 1.5}]
set far [expr {$cap(C2p) + $cap_size / 2.0 - 1.8}]
rail metal3 [expr {$x - 0.2}] [gatex $la 0] $glp_y
tower $x $glp_y
rect metal6 [expr {$far - 1.0}] [expr {$glp_y - 1.0}] [expr {$x + 1.0}] [expr {$glp_y + 1.0}]
rect metal6 [expr {$far - 1.0}] $tab_y [expr {$far + 1.0}] $glp_y

# substrate taps top and bottom, joined on the left
foreach y [list $tap_y $tap_high] stop [list $rsil_end [expr {$bleed_end + 0.5}]] {
    box values [expr {$vss_x - 0.3}]um [expr {$y - 0.15}]um ${stop}um [expr {$y + 0.15}]um
    sg13g2::subconn_draw
    rail metal1 [expr {$vss_x - 0.3}] $stop $y
    cut via1 $vss_x $y
}
spine metal2 $vss_x $tap_y $tap_high
pin metal1 vss [expr {$vss_x + 0.3}] [expr {$tap_y - 0.2}] [expr {$vss_x + 1.3}] [expr {$tap_y + 0.2}]

select top cell
gds write vga_stage.gds
quit -noprompt
