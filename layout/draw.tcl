# bamboo-bias layout: bias_core, startup, trim_array and mirror_bank
# Run in an empty folder by `make layout`; BLOCKS names the blocks to draw (default: all four).

units microns
snap internal

# kit device, centred on x y
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set b [box values]
    move [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um \
        [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# straight wire along x or y, centred on its line
proc hwire {layer y x0 x1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# square contact centred on x y; Magic adds the metal on both sides
proc via {type x y} {
    set size [dict get {viali 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# port label on metal in the top cell
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# block sources, one proc a block
set here [file dirname [file normalize [info script]]]
foreach block {bias_core startup trim_array mirror_bank} {
    if {[file exists $here/$block.tcl]} {
        source $here/$block.tcl
    }
}

set blocks {bias_core startup trim_array mirror_bank}
if {[info exists env(BLOCKS)] && $env(BLOCKS) ne ""} {
    set blocks $env(BLOCKS)
}
foreach block $blocks {
    cellname create $block
    load $block
    draw_$block
    select top cell
    gds write $block.gds
}
quit -noprompt
