# drawing steps shared by the cells' scripts

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {gen x y args} {
    set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    return $cell
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
