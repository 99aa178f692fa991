# LEF abstract of one GDS cell, run by rusca.lef.write_lef

proc lef_fail {message} {
    puts stderr "rusca-lef error: $message"
    exit 1
}

proc port_names {} {
    set names {}
    set last [port last]
    for {set index 0} {$index <= $last} {incr index} {
        set name [port $index name -quiet]
        if {$name ne "" && [lsearch -exact $names $name] < 0} {
            lappend names $name
        }
    }
    return $names
}

proc write_abstract {} {
    global env
    set gds $env(RUSCA_LEF_GDS)
    set cell $env(RUSCA_LEF_CELL)
    set order $env(RUSCA_LEF_PORTS)

    drc off

    # Read the layout
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        lef_fail "no cell $cell after reading $gds"
    }
    load $cell

    # Labels to ports
    # The kit's cifinput already makes ports of texts over a .pin shape.
    # port makeall takes the rest, but only labels inside the box, so the
    # box is grown past the cell edge to catch labels on the boundary.
    select top cell
    box grow c 1um
    port makeall
    port renumber
    set names [port_names]
    if {[llength $names] == 0} {
        lef_fail "cell $cell has no labelled port"
    }

    # Port order
    if {[llength $order] == 0} {
        set order $names
    }
    foreach name $order {
        if {[lsearch -exact $names $name] < 0} {
            lef_fail "port $name is not a label in $cell (labels: $names)"
        }
    }
    foreach name $names {
        if {[lsearch -exact $order $name] < 0} {
            lef_fail "label $name in $cell is missing from the port order ($order)"
        }
    }
    set index 1
    foreach name $order {
        port $name index $index
        incr index
    }

    # Direction and use
    # Magic only prints a message for an unknown port or word and goes on,
    # so rusca.lef checks the table against the ports, and every pin of the
    # written LEF.
    set table $env(RUSCA_LEF_PINS)
    set other $env(RUSCA_LEF_OTHER)
    foreach name $order {
        set kind $other
        if {[dict exists $table $name]} {
            set kind [dict get $table $name]
        }
        if {[llength $kind] == 2} {
            port $name class [lindex $kind 0]
            port $name use [lindex $kind 1]
        }
    }

    # Abstract
    # We write without -hide. With -hide, Magic drops the TopMetal1 over a
    # MIM cap's Vmim, which the kit's lef section maps to no layer, and it
    # cuts holes at vias into pin shapes. The plain writer follows
    # connectivity and keeps both.
    property LEFclass BLOCK
    lef write
    foreach name $order {
        puts stdout "rusca-lef port: $name"
    }
}

if {[catch {write_abstract} message]} {
    lef_fail $message
}
quit -noprompt
