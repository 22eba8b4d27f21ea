# Drawing helpers shared by the layout scripts, in um

proc um {x} { return "[format %.3f [expr {round($x * 200.0) / 200.0}]]um" }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a via stack from metal $from to metal $to, centred on x y
proc stack {x y from to} {
    for {set m $from} {$m <= $to} {incr m} {
        square metal$m $x $y 0.5
        if {$m < $to} { square via$m $x $y 0.32 }
    }
}

# mv substrate or well tap: a strip of diffusion with contacts, local interconnect and metal1
proc tap {kind x0 x1 y} {
    if {$kind eq "p"} { set diff mvpsd; set cont mvpsc } else { set diff mvnsd; set cont mvnsc }
    rect $diff $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect $cont [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.1}] [expr {$y - 0.2}] [expr {$x1 - 0.1}] [expr {$y + 0.2}]
    rect viali [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.3}] [expr {$x1 - 0.1}] [expr {$y + 0.3}]
}
