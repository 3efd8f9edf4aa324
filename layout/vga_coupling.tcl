set cap_w 36.5
set cap_l 36.5
set res_w 0.5
set res_l 14.5

set gap 2.0
set stack 3.0

cellname rename (UNNAMED) vga_coupling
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

# gds cell with the implants that magic leaves off an rhigh (nSD, EXTBlock, pSD)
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

# mim plates and their rhigh, one leg
# the bottom plate (metal5) is the driven side, so its load falls on the previous stage
proc leg {side x0 input output} {
    global cap_w cap_l res_w res_l stack
    box values ${x0}um 0um ${x0}um 0um
    magic::gencell sg13g2::cap_cmim C$side w $cap_w l $cap_l wmax 75 lmax 75
    set top [lindex [box values] 3]
    set right [lindex [box values] 2]

    pin metal5 $input [expr {$x0 + 16.85}] -2.0 [expr {$x0 + 20.85}] 0.6

    # top plate out through a stack down to metal2
    set sx [expr {$x0 + 1.0}]
    set sy [expr {$top + 1.0}]
    rect metal6 $sx 30.0 [expr {$sx + $stack}] [expr {$sy + $stack}]
    foreach via {via5 via4 via3 via2} {
        rect $via $sx $sy [expr {$sx + $stack}] [expr {$sy + $stack}]
    }

    # rhigh laid along x beside the stack, head R1 to the top plate
    set ry [expr {$sy + $stack / 2.0 - $res_w / 2.0}]
    set rx [expr {$sx + $stack + 1.0}]
    box values ${rx}um ${ry}um ${rx}um ${ry}um
    magic::gencell sg13g2::rhigh R$side w $res_w l $res_l bar 0 guard 0
    rotate 90
    set bounds [box values]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    set half [expr {[lindex $bounds 2] - $cx}]

    implant_cell rhigh_implant_$side rhigh_implant_$side.gds [expr {$half + 0.18}] [expr {$res_w / 2.0 + 0.18}]
    gds readonly true
    gds read rhigh_implant_$side.gds
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell rhigh_implant_$side child 0 0

    set h1 [expr {[lindex $bounds 0]}]
    set h2 [expr {[lindex $bounds 2]}]
    rect metal2 $h1 [expr {$cy - 0.2}] [expr {$h1 + 0.5}] [expr {$cy + 0.2}]
    rect metal2 [expr {$h2 - 0.5}] [expr {$cy - 0.2}] $h2 [expr {$cy + 0.2}]
    pin metal2 $output [expr {$sx + $stack}] [expr {$cy - 0.2}] [expr {$h1 + 0.5}] [expr {$cy + 0.2}]

    # head R2 up to the vcmi rail
    rect metal2 [expr {$h2 - 0.5}] [expr {$cy - 0.2}] $h2 [expr {$sy + $stack + 2.5}]
    return [list $right [expr {$sy + $stack}]]
}

set placed [leg p 0.0 inp outp]
set x1 [expr {[lindex $placed 0] + $gap}]
set placed [leg n $x1 inn outn]
set right [lindex $placed 0]
set ry [lindex $placed 1]

# vcmi rail and substrate tap
pin metal2 vcmi 0.0 [expr {$ry + 2.0}] $right [expr {$ry + 3.0}]
box values 0um [expr {$ry + 4.0}]um ${right}um [expr {$ry + 4.3}]um
sg13g2::subconn_draw
pin metal1 vss 0.0 [expr {$ry + 3.95}] $right [expr {$ry + 4.35}]

select top cell
gds write vga_coupling.gds
quit -noprompt
