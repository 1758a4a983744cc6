# Drawing helpers shared by the leaf scripts. Every coordinate is in microns.

namespace eval draw {}

# rectangle on one layer
proc draw::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via between two metals over a rectangle; metals are 1 to 7 (6 and 7 are TopMetal1 and 2)
proc draw::via {from to x1 y1 x2 y2} {
    set cuts {1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
    for {set level $from} {$level < $to} {incr level} {
        draw::rect [dict get $cuts $level] $x1 $y1 $x2 $y2
    }
}

# selected cell moved so that its box is centred on (x, y); returns the box
proc draw::centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move to [expr {$x1 + $dx}]um [expr {$y1 + $dy}]um
    select clear
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# kit device from Magic's generator, centred on (x, y)
proc draw::device {kind name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$kind $name {*}$args
    return [draw::centre $name $x $y]
}

# kit device turned by angle degrees, then centred on (x, y)
proc draw::device_turned {kind name x y angle args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    rotate $angle
    return [draw::centre $name $x $y]
}

# x of source/drain stripe i (0 to nf) of a generated MOS centred on x
proc draw::stripe {x length fingers index} {
    return [expr {$x + ($index - $fingers / 2.0) * ($length + 0.38)}]
}

# x of gate i (0 to nf - 1)
proc draw::gate {x length fingers index} {
    return [expr {$x + ($index + 0.5 - $fingers / 2.0) * ($length + 0.38)}]
}

# port label on metal, in the cell being drawn; the core's straps look pins up by cell
proc draw::pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    magic::port make
    if {[info exists ::drawing]} {
        dict set ::pins $::drawing $name [list $layer $x1 $y1 $x2 $y2]
    }
}

# leaf cell placed with its own origin at (x, y) in the cell being drawn; a turned leaf is
# rotated a quarter turn clockwise and placed with its lower left corner at (x, y)
proc draw::place {cell name x y {turned 0}} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $::drawing
    if {$turned} {
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell
        identify $name
        select cell $name
        rotate 90
        move to ${x}um ${y}um
        select clear
        dict set ::placed $cell [list 1 $x $y $x1 $y1 $x2 $y2]
        return [list $x $y [expr {$x + $y2 - $y1}] [expr {$y + $x2 - $x1}]]
    }
    box [expr {$x + $x1}]um [expr {$y + $y1}]um [expr {$x + $x1}]um [expr {$y + $y1}]um
    getcell $cell
    identify $name
    dict set ::placed $cell [list 0 $x $y $x1 $y1 $x2 $y2]
    select clear
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# a leaf's pin rectangle in the core's coordinates
proc draw::pin_at {cell name} {
    lassign [dict get $::pins $cell $name] layer px1 py1 px2 py2
    lassign [dict get $::placed $cell] turned x y x1 y1 x2 y2
    if {$turned} {
        # a clockwise quarter turn takes (px, py) to (py, -px)
        return [list $layer [expr {$py1 + $x - $y1}] [expr {$y + $x2 - $px2}] \
                    [expr {$py2 + $x - $y1}] [expr {$y + $x2 - $px1}]]
    }
    return [list $layer [expr {$px1 + $x}] [expr {$py1 + $y}] [expr {$px2 + $x}] [expr {$py2 + $y}]]
}
