# device sizes, totals as in the schematic (pair_nf must be even)
set pair_w 8
set pair_l 4
set pair_nf 2
set mirror_w 4.5
set mirror_l 4
set tail_w 1
set tail_l 1
set comp_cap 36

cellname rename (UNNAMED) vga_ctlfb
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
set bus_nets {vbn tl da vsk cms vref vdd}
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
set tap_y 0.25
set pair_f [expr {$pair_w / $pair_nf}]
set nmos_y [expr {$tap_y + 1.6 + $pair_f / 2.0}]
set bus_y [expr {$nmos_y + $pair_f / 2.0 + 2.2}]
set bus_top [track [lindex $bus_nets end]]
set pmos_y [expr {$bus_top + 3.2 + $mirror_w / 2.0}]
set ntap_y [expr {$pmos_y + $mirror_w / 2.0 + 1.2}]

# error pair, A B B A on one diffusion between dummies; a on cms, b on vref
set d [dummy Md1 $pair_f $pair_l $x0 $nmos_y $tap_y]
set x [expr {[right $d] + 0.8}]
set pair [mos Mab nmos $pair_f $pair_l [expr {2 * $pair_nf}] $x $nmos_y]
set last [expr {2 * $pair_nf}]
foreach i {0 4} { up da [strip $pair $i] $nmos_y }
up vsk [strip $pair 2] $nmos_y
foreach i {1 3} { up tl [strip $pair $i] $nmos_y }

# a gates on a bar above, b gates on a bar below, taken out past the last strip
set top [edge $pair 1 0.9]
set bottom [edge $pair -1 0.9]
foreach i {0 1 2 3} {
    set x [gate $pair $i]
    if {$i == 0 || $i == 3} { set side 1 } else { set side -1 }
    set a [edge $pair $side 0.12]
    set b [edge $pair $side 0.9]
    rect metal1 [expr {$x - 0.08}] [expr {min($a, $b)}] [expr {$x + 0.08}] [expr {max($a, $b)}]
    set a [edge $pair [expr {-$side}] 0.12]
    set b [edge $pair [expr {-$side}] 0.5]
    rect metal1 [expr {$x - 0.12}] [expr {min($a, $b)}] [expr {$x + 0.12}] [expr {max($a, $b)}]
}
rect metal1 [expr {[gate $pair 0] - 0.25}] [expr {$top - 0.15}] [expr {[gate $pair 3] + 0.25}] [expr {$top + 0.15}]
set link_x [expr {[strip $pair $last] + 0.66}]
rect metal1 [expr {[gate $pair 1] - 0.25}] [expr {$bottom - 0.15}] [expr {$link_x + 0.15}] [expr {$bottom + 0.15}]
cut via1 [gate $pair 0] $top
up cms [gate $pair 0] $top
cut via1 $link_x $bottom
up vref $link_x $bottom
set d [dummy Md2 $pair_f $pair_l [expr {[strip $pair $last] + 1.15}] $nmos_y $tap_y]
set x [expr {[right $d] + 1.5}]

# tail
set d [mos Mt nmos $tail_w $tail_l 1 $x $nmos_y]
set bar [gates $d 1]
up tl [strip $d 0] $nmos_y
riser [strip $d 1] $nmos_y $tap_y via1
cut via1 [gate $d 0] $bar
up vbn [gate $d 0] $bar
set nmos_end [expr {[right $d] + 0.5}]

# mirror, diode and copy on one diffusion
set x [expr {$x0 + 4.0}]
set d [mos Ml pmos $mirror_w $mirror_l 2 $x $pmos_y]
set bar [gates $d -1 1]
cut via1 [strip $d 0] $bar
drain_down $d 0 $bar da
drain_down $d 2 $bar vsk
riser [strip $d 1] $pmos_y $ntap_y via1
set pmos_x1 [expr {$x - 0.5}]
set pmos_x2 [expr {[right $d] + 0.5}]

set well_y1 [expr {$pmos_y - $mirror_w / 2.0 - 0.9}]
rect nwell [expr {$pmos_x1 - 1.0}] $well_y1 [expr {$pmos_x2 + 1.0}] [expr {$ntap_y + 0.8}]
ntap [expr {$pmos_x1 - 0.4}] [expr {$pmos_x2 + 0.4}] $ntap_y
set vdd_x [expr {$pmos_x1 - 0.2}]
cut via1 $vdd_x $ntap_y 0.4
rect metal2 [expr {$vdd_x - 0.2}] [expr {$ntap_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$ntap_y + 0.2}]
down vdd $vdd_x $ntap_y
pin metal1 vdd [expr {$pmos_x2 - 1.0}] [expr {$ntap_y - 0.2}] $pmos_x2 [expr {$ntap_y + 0.2}]

# compensation cap, top plate on vsk and bottom plate on vdd
capacitor Cc $comp_cap [expr {$pmos_x2 + 2.0}] [expr {$bus_top + 2.0}] vsk vdd

# substrate taps
set vss_x [expr {$x0 - 1.0}]
box values [expr {$vss_x - 0.3}]um [expr {$tap_y - 0.15}]um ${nmos_end}um [expr {$tap_y + 0.15}]um
sg13g2::subconn_draw
rail metal1 [expr {$vss_x - 0.3}] $nmos_end $tap_y
pin metal1 vss [expr {$vss_x + 0.3}] [expr {$tap_y - 0.2}] [expr {$vss_x + 1.3}] [expr {$tap_y + 0.2}]

# bus tracks, ports at the left end
set edge_x [expr {$vss_x - 0.6}]
foreach net $bus_nets {
    set xs $taps($net)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in {vbn vsk cms vref}} {
        set x1 $edge_x
        rail metal3 $x1 $x2 [track $net]
        pin metal3 $net $x1 [expr {[track $net] - 0.2}] [expr {$x1 + 1.0}] [expr {[track $net] + 0.2}]
    } else {
        rail metal3 $x1 $x2 [track $net]
    }
}

select top cell
gds write vga_ctlfb.gds
quit -noprompt
