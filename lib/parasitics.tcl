# ============================================================================
# parasitics.tcl    wiring R and C of a block by schematic net
# ============================================================================

package require Tcl 8.6

# The parasitics of a block are one dict:
#   block       the block's name
#   nodes       node -> schematic net; the bench ground GND is always there
#   terminals   device -> pin -> node, with the device port for RF_IN, RF_OUT
#   resistors   {a b ohm} ...
#   capacitors  {a b farad} ...
# Values are kept as their %.6g text, as the file holds them, so a written
# and read set equals the one written.
#
# The file holds one line a fact, sorted:
#   block NAME
#   node NODE NET
#   terminal DEVICE PIN NODE
#   r NODE1 NODE2 OHM
#   c NODE1 NODE2 FARAD
namespace eval parasitics {
    variable ground GND
    variable ports  {RF_IN RF_OUT}

    # Terminal pins of each kind in the schematic's order. The rppd and
    # inductor2 carry a third terminal, the bulk, which must be GND.
    variable pins {
        cap_cmim  {plus minus}
        rppd      {a b}
        inductor2 {la lb}
    }
    variable terminal_count {cap_cmim 2 rppd 3 inductor2 3}

    # sizes each extracted device gives, netlist parameter and file key,
    # so a sizing can start from the geometry the file was extracted at
    variable size_keys {
        cap_cmim  {w w l l}
        rppd      {w w l l}
        inductor2 {w w s s d d nr_r n}
    }

    # Kit values from the kit's Magic tech file, extract section, style
    # ngspice, nominal variant (): resist and contact, taken from milliohm
    # to ohm a square and ohm a cut, and defaultareacap (aF/um^2) and
    # defaultperimeter (aF/um).
    variable sheet {
        m1 0.110   m2 0.088   m3 0.088   m4 0.088   m5 0.088   m6 0.018   m7 0.011
    }
    variable cut_ohm {
        via1 9.0   via2 9.0   via3 9.0   via4 9.0   via5 2.2   via6 1.1
    }
    variable area_cap {
        m1 35.015  m2 18.180  m3 11.994  m4 8.948   m5 7.136   m6 5.649   m7 3.233
    }
    variable perimeter_cap {
        m1 39.585  m2 34.798  m3 31.352  m4 29.083  m5 27.527  m6 37.383  m7 31.175
    }

    # Cut grid of the tech file's cifoutput section, style gdsii: border,
    # cut and spacing, um. Its wider Via1 to Via4 spacing for large arrays
    # (0.29 um) is left out, because the extraction's NGD branches agree
    # with hand sums on the closer one (14 x 14 Via1 in a 5.9 um stack).
    variable cut_grid {
        via1 {0.005 0.19 0.22}
        via2 {0.005 0.19 0.22}
        via3 {0.005 0.19 0.22}
        via4 {0.005 0.19 0.22}
        via5 {0.1   0.42 0.42}
        via6 {0.5   0.9  1.06}
    }

    # MIM leaf cell: the Metal5 bottom plate overlaps the plate by this, um
    variable bottom_over 0.6

    # grounded LB tie of an NGD spiral: rows of TopVia2 across the lead
    variable tie_rows 3

    variable layer_of {TopMetal1 m6 TopMetal2 m7}
}

# ---------------------------------------------------------------- SPICE text

# SPICE number with an optional scale suffix
proc parasitics::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    expr {$value*[dict get $scales [string tolower $suffix]]}
}

# Lines of a SPICE text as {number words}, continuations joined to the line
# they continue, comments and blank lines left out
proc parasitics::spice_lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "parasitics: line $number continues no line"
            }
            lset result end 1 [concat [lindex $result end 1] [regexp -all -inline {\S+} [string range $line 1 end]]]
            continue
        }
        lappend result [list $number [regexp -all -inline {\S+} $line]]
    }
    return $result
}

# A device line as {name terminals kind}; parameters (key=value) dropped
proc parasitics::device_words {words} {
    set plain [lmap word [lrange $words 1 end] {
        if {[string match *=* $word]} continue
        set word
    }]
    list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end]
}

# ---------------------------------------------------------------- schematic

# Devices of a schematic subcircuit: instance -> {kind K nets {pin net ...}}
proc parasitics::devices {text} {
    variable pins
    variable terminal_count
    variable ground
    set result {}
    set subckt 0
    foreach item [spice_lines $text] {
        lassign $item number words
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                incr subckt
            }
            .ends - .end {}
            x* {
                lassign [device_words $words] name terminals kind
                if {![dict exists $pins $kind]} {
                    error "parasitics: schematic line $number: device kind $kind of $name unknown"
                }
                if {[llength $terminals] != [dict get $terminal_count $kind]} {
                    error "parasitics: schematic line $number: $name has [llength $terminals] terminals, $kind takes [dict get $terminal_count $kind]"
                }
                if {[llength $terminals] > 2 && [lindex $terminals 2] ne $ground} {
                    error "parasitics: schematic line $number: bulk of $name is [lindex $terminals 2], not $ground"
                }
                if {[dict exists $result $name]} {
                    error "parasitics: schematic line $number: $name is given twice"
                }
                set nets {}
                foreach pin [dict get $pins $kind] net [lrange $terminals 0 1] {
                    dict set nets $pin $net
                }
                dict set result $name [dict create kind $kind nets $nets]
            }
            default {
                error "parasitics: schematic line $number not understood: [join $words]"
            }
        }
    }
    if {$subckt != 1} {
        error "parasitics: schematic holds $subckt subcircuits, expected one"
    }
    if {![dict size $result]} {
        error "parasitics: schematic holds no device"
    }
    return $result
}

# every net of the devices, the ground with them, sorted
proc parasitics::nets {devices} {
    variable ground
    set nets [list $ground]
    dict for {name device} $devices {
        lappend nets {*}[dict values [dict get $device nets]]
    }
    lsort -unique $nets
}

# pins of a device of the data set, the port's included
proc parasitics::device_pins {devices name} {
    variable pins
    variable ports
    if {$name eq "port"} {
        return $ports
    }
    dict get $pins [dict get $devices $name kind]
}

# net a device pin lies on in the schematic
proc parasitics::pin_net {devices name pin} {
    if {$name eq "port"} {
        return $pin
    }
    dict get $devices $name nets $pin
}

# ---------------------------------------------------------------- extraction

# Net of an extracted node: the net it is named after, or the longest net
# it starts with followed by an underscore
proc parasitics::net_of {node nets} {
    set best ""
    foreach net $nets {
        if {($node eq $net || [string first ${net}_ $node] == 0) && [string length $net] > [string length $best]} {
            set best $net
        }
    }
    if {$best eq ""} {
        error "parasitics: extracted node $node belongs to no schematic net"
    }
    return $best
}

proc parasitics::value {text what} {
    if {[catch {number $text} value] || $value <= 0.0} {
        error "parasitics: $what has no positive value: $text"
    }
    ::format %.6g $value
}

# Parasitics from an extracted netlist and the schematic's devices
proc parasitics::from_extracted {text devices} {
    variable pins
    variable terminal_count
    variable ports
    variable ground
    variable size_keys
    set nets [nets $devices]

    # lines
    set block ""
    set subckt_ports {}
    set extracted {}
    set resistors {}
    set capacitors {}
    foreach item [spice_lines $text] {
        lassign $item number words
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$block ne ""} {
                    error "parasitics: extracted line $number: a second subcircuit"
                }
                set block [lindex $words 1]
                set subckt_ports [lrange $words 2 end]
            }
            .ends - .end {}
            x* {
                set params {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(\S+)$} $word -> key text]} {
                        dict set params [string tolower $key] $text
                    }
                }
                lappend extracted [list {*}[device_words $words] $params]
            }
            r* - c* {
                if {[llength $words] != 4} {
                    error "parasitics: extracted line $number not understood: [join $words]"
                }
                lassign $words name a b text
                set value [value $text "extracted [lindex $words 0]"]
                if {[string index $head 0] eq "r"} {
                    lappend resistors [list $name $a $b $value]
                } else {
                    lappend capacitors [list $a $b $value]
                }
            }
            default {
                error "parasitics: extracted line $number not understood: [join $words]"
            }
        }
    }
    if {$block eq ""} {
        error "parasitics: the extracted netlist holds no subcircuit"
    }
    foreach port [list {*}$ports $ground] {
        if {$port ni $subckt_ports} {
            error "parasitics: port $port missing from the extracted subcircuit $block"
        }
    }

    # nodes
    set names [list $ground {*}$ports]
    foreach device $extracted {
        lappend names {*}[lindex $device 1]
    }
    foreach element [concat $resistors $capacitors] {
        lappend names {*}[lrange $element end-2 end-1]
    }
    set nodes {}
    foreach name $names {
        if {![dict exists $nodes $name]} {
            dict set nodes $name [net_of $name $nets]
        }
    }
    if {[dict get $nodes $ground] ne $ground} {
        error "parasitics: the bench ground $ground lies on net [dict get $nodes $ground]"
    }

    foreach resistor $resistors {
        lassign $resistor name a b
        if {[dict get $nodes $a] ne [dict get $nodes $b]} {
            error "parasitics: extracted resistor $name joins net [dict get $nodes $a] to net [dict get $nodes $b]"
        }
    }

    # devices
    set terminals [dict create port [dict create]]
    foreach port $ports {
        dict set terminals port $port $port
    }
    set matched {}
    set sizes {}
    foreach device $extracted {
        lassign $device name ends kind params
        if {![dict exists $pins $kind]} {
            error "parasitics: extracted device $name is of unknown kind $kind"
        }
        set count [dict get $terminal_count $kind]
        if {[llength $ends] != $count} {
            error "parasitics: extracted device $name has [llength $ends] terminals, $kind takes $count"
        }
        set found [lmap end $ends {dict get $nodes $end}]
        if {$count > 2 && [lindex $found 2] ne $ground} {
            error "parasitics: bulk of extracted device $name lies on [lindex $found 2], not $ground"
        }

        # Spirals keep their instance names. Any other device takes the
        # first free instance of its kind on the same nets; an rppd may
        # come with its ends swapped.
        if {$kind eq "inductor2"} {
            set candidates [expr {[dict exists $devices $name] ? [list $name] : {}}]
        } else {
            set candidates [dict keys $devices]
        }
        set choices {}
        foreach instance $candidates {
            if {[dict get $devices $instance kind] ne $kind} continue
            set wanted [dict values [dict get $devices $instance nets]]
            if {[lrange $found 0 1] eq $wanted} {
                lappend choices $instance [lrange $ends 0 1]
            } elseif {$kind eq "rppd" && [lreverse [lrange $found 0 1]] eq $wanted} {
                lappend choices $instance [lreverse [lrange $ends 0 1]]
            }
        }
        if {![llength $choices]} {
            error "parasitics: extracted device $name ($kind on [join [lrange $found 0 1] { and }]) matches no schematic device"
        }
        set taken ""
        foreach {instance order} $choices {
            if {![dict exists $matched $instance]} {
                set taken $instance
                break
            }
        }
        if {$taken eq ""} {
            set instance [lindex $choices 0]
            error "parasitics: schematic device $instance is matched twice, by [dict get $matched $instance] and $name"
        }
        dict set matched $taken $name
        foreach pin [dict get $pins $kind] end $order {
            dict set terminals $taken $pin $end
        }
        foreach {key as} [dict get $size_keys $kind] {
            if {![dict exists $params $key]} {
                error "parasitics: extracted device $name gives no $key"
            }
            dict set sizes $taken $as [value [dict get $params $key] "$key of extracted $name"]
        }
    }
    dict for {instance device} $devices {
        if {![dict exists $matched $instance]} {
            error "parasitics: schematic device $instance matches no extracted device"
        }
    }

    set resistors [lmap resistor $resistors {lrange $resistor 1 end}]
    canonical [dict create block $block nodes $nodes terminals $terminals \
        resistors $resistors capacitors $capacitors sizes $sizes]
}

# Sorted form of a data set: nodes and terminals by name, each resistor and
# capacitor with its nodes in order, the lists sorted
proc parasitics::canonical {data} {
    set nodes {}
    foreach node [lsort [dict keys [dict get $data nodes]]] {
        dict set nodes $node [dict get $data nodes $node]
    }
    set terminals {}
    foreach device [lsort [dict keys [dict get $data terminals]]] {
        foreach pin [lsort [dict keys [dict get $data terminals $device]]] {
            dict set terminals $device $pin [dict get $data terminals $device $pin]
        }
    }
    set result [dict create block [dict get $data block] nodes $nodes terminals $terminals]
    set sizes {}
    if {[dict exists $data sizes]} {
        foreach device [lsort [dict keys [dict get $data sizes]]] {
            foreach key [lsort [dict keys [dict get $data sizes $device]]] {
                dict set sizes $device $key [::format %.6g [dict get $data sizes $device $key]]
            }
        }
    }
    dict set result sizes $sizes
    foreach key {resistors capacitors} {
        dict set result $key [lsort [lmap element [dict get $data $key] {
            lassign $element a b value
            list {*}[lsort [list $a $b]] [::format %.6g $value]
        }]]
    }
    return $result
}

# ---------------------------------------------------------------- file

proc parasitics::format {data generator} {
    set name [dict get $data block]
    set body [list "block $name"]
    dict for {node net} [dict get $data nodes] {
        lappend body "node $node $net"
    }
    dict for {device by_pin} [dict get $data terminals] {
        dict for {pin node} $by_pin {
            lappend body "terminal $device $pin $node"
        }
    }
    foreach key {resistors capacitors} letter {r c} {
        foreach element [dict get $data $key] {
            lassign $element a b value
            lappend body [::format "%s %s %s %.6g" $letter {*}[lsort [list $a $b]] $value]
        }
    }
    if {[dict exists $data sizes]} {
        dict for {device by_key} [dict get $data sizes] {
            dict for {key value} $by_key {
                lappend body [::format "size %s %s %.6g" $device $key $value]
            }
        }
    }
    set head [list "# $name.parasitics    written by $generator; edit the layout, not this file" \
        "# [string repeat = 76]" ""]
    return "[join [concat $head [lsort $body]] \n]\n"
}

# Reads a parasitics file. The block is the one the file is named after;
# nets are the floorplan's, devices those of parasitics::devices.
proc parasitics::read {path nets devices} {
    variable ground
    variable size_keys
    set sizes {}
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "parasitics: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    set name [file rootname [file tail $path]]
    set where [list $path]

    set block ""
    set nodes {}
    set node_line {}
    set terminals {}
    set terminal_line {}
    set elements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set at "parasitics: $path line $number"
        set fields [dict create block 2 node 3 terminal 4 r 4 c 4 size 4]
        set keyword [lindex $words 0]
        if {![dict exists $fields $keyword]} {
            error "$at: unknown keyword $keyword"
        }
        if {[llength $words] != [dict get $fields $keyword]} {
            error "$at: $keyword takes [expr {[dict get $fields $keyword] - 1}] fields: $line"
        }
        switch -- $keyword {
            block {
                if {$block ne ""} {
                    error "$at: a second block line"
                }
                set block [lindex $words 1]
                if {$block ne $name} {
                    error "$at: names block $block, the file is of $name"
                }
            }
            node {
                lassign $words - node net
                if {$net ni $nets} {
                    error "$at: node $node lies on net $net, which the floorplan does not have"
                }
                if {[dict exists $nodes $node]} {
                    error "$at: node $node is declared twice"
                }
                if {$node eq $ground && $net ne $ground} {
                    error "$at: the bench ground $ground lies on net $net"
                }
                dict set nodes $node $net
                dict set node_line $node $number
            }
            terminal {
                lassign $words - device pin node
                if {$device ne "port" && ![dict exists $devices $device]} {
                    error "$at: device $device unknown"
                }
                if {$pin ni [device_pins $devices $device]} {
                    error "$at: device $device has no pin $pin"
                }
                if {[dict exists $terminals $device $pin]} {
                    error "$at: terminal $device $pin is given twice"
                }
                dict set terminals $device $pin $node
                dict set terminal_line $device $pin $number
            }
            size {
                lassign $words - device key text
                if {![dict exists $devices $device]} {
                    error "$at: device $device unknown"
                }
                set kind [dict get $devices $device kind]
                if {$key ni [dict values [dict get $size_keys $kind]]} {
                    error "$at: $kind $device has no size $key"
                }
                if {[catch {number $text} value] || $value <= 0.0} {
                    error "$at: value $text is no positive number"
                }
                if {[dict exists $sizes $device $key]} {
                    error "$at: size $key of $device is given twice"
                }
                dict set sizes $device $key $value
            }
            r - c {
                lassign $words - a b text
                if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
                        || [catch {expr {double($text)}} value] || $value <= 0.0} {
                    error "$at: value $text is no positive number"
                }
                lappend elements [list $keyword $a $b [::format %.6g $text] $number]
            }
        }
    }

    # whole file
    if {$block eq ""} {
        error "parasitics: $path holds no block line"
    }
    if {![dict exists $nodes $ground]} {
        dict set nodes $ground $ground
    }
    foreach net $nets {
        if {$net ni [dict values $nodes]} {
            error "parasitics: $path holds no node of net $net"
        }
    }
    dict for {device by_pin} $terminals {
        dict for {pin node} $by_pin {
            set at "parasitics: $path line [dict get $terminal_line $device $pin]"
            if {![dict exists $nodes $node]} {
                error "$at: terminal $device $pin on node $node, which is not declared"
            }
            set net [pin_net $devices $device $pin]
            if {[dict get $nodes $node] ne $net} {
                error "$at: terminal $device $pin on node $node of net [dict get $nodes $node], the schematic puts it on $net"
            }
        }
    }
    foreach device [concat port [dict keys $devices]] {
        foreach pin [device_pins $devices $device] {
            if {![dict exists $terminals $device $pin]} {
                error "parasitics: $path holds no terminal $device $pin"
            }
        }
    }
    set resistors {}
    set capacitors {}
    foreach element $elements {
        lassign $element keyword a b value number
        set at "parasitics: $path line $number"
        foreach node [list $a $b] {
            if {![dict exists $nodes $node]} {
                error "$at: node $node is not declared"
            }
        }
        if {$keyword eq "r"} {
            if {[dict get $nodes $a] ne [dict get $nodes $b]} {
                error "$at: resistor joins net [dict get $nodes $a] to net [dict get $nodes $b]"
            }
            lappend resistors [list $a $b $value]
        } else {
            lappend capacitors [list $a $b $value]
        }
    }
    canonical [dict create block $block nodes $nodes terminals $terminals \
        resistors $resistors capacitors $capacitors sizes $sizes]
}

# ---------------------------------------------------------------- effective resistance

# nodes joined to a start node through the resistors, as a dict
proc parasitics::joined {resistors start} {
    set piece [dict create $start 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach resistor $resistors {
            lassign $resistor p q
            if {[dict exists $piece $p] != [dict exists $piece $q]} {
                dict set piece $p 1
                dict set piece $q 1
                set grown 1
            }
        }
    }
    return $piece
}

# Resistance between two nodes of a network of {a b ohm} resistors: the
# Laplacian of the piece that holds b, with b grounded, solved by Gaussian
# elimination for a unit current into a
proc parasitics::effective {resistors a b} {
    if {$a eq $b} {
        return 0.0
    }
    set piece [joined $resistors $b]
    if {![dict exists $piece $a]} {
        error "parasitics: no resistor joins $a to $b"
    }
    set index {}
    foreach node [dict keys $piece] {
        if {$node ne $b} {
            dict set index $node [dict size $index]
        }
    }
    set n [dict size $index]
    set matrix [lrepeat $n [lrepeat [expr {$n + 1}] 0.0]]
    foreach resistor $resistors {
        lassign $resistor p q r
        if {![dict exists $piece $p] || $p eq $q} continue
        set g [expr {1.0/$r}]
        foreach {u v} [list $p $q $q $p] {
            if {$u eq $b} continue
            set i [dict get $index $u]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {$v ne $b} {
                set j [dict get $index $v]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            }
        }
    }
    lset matrix [dict get $index $a] $n 1.0

    # elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $k] == 0.0} {
            error "parasitics: no resistor joins $a to $b"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $row
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $matrix $i $k]/[lindex $matrix $k $k]}]
            if {$f == 0.0} continue
            for {set j $k} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $f*[lindex $matrix $k $j]}]
            }
        }
    }

    # back substitution
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j]*[lindex $x $j]}]
        }
        lset x $i [expr {$sum/[lindex $matrix $i $i]}]
    }
    lindex $x [dict get $index $a]
}

# ---------------------------------------------------------------- comparison

# capacitance by sorted net pair
proc parasitics::net_caps {data} {
    set nodes [dict get $data nodes]
    set result {}
    foreach capacitor [dict get $data capacitors] {
        lassign $capacitor a b c
        set pair [lsort [list [dict get $nodes $a] [dict get $nodes $b]]]
        dict set result $pair [expr {([dict exists $result $pair] ? [dict get $result $pair] : 0.0) + $c}]
    }
    return $result
}

# Labelled nodes of each net: net -> label -> node. A terminal is labelled
# device.pin and the bench ground GND.
proc parasitics::labels {data} {
    variable ground
    set nodes [dict get $data nodes]
    set result [dict create $ground [dict create $ground $ground]]
    dict for {device by_pin} [dict get $data terminals] {
        dict for {pin node} $by_pin {
            dict set result [dict get $nodes $node] $device.$pin $node
        }
    }
    return $result
}

proc parasitics::net_resistors {data net} {
    set nodes [dict get $data nodes]
    lmap resistor [dict get $data resistors] {
        if {[dict get $nodes [lindex $resistor 0]] ne $net} continue
        set resistor
    }
}

# Differences between two parasitics sets, each as one message, none where
# they agree within ctol (farad) on every net pair and rtol (ohm) between
# every two labelled nodes of a net
proc parasitics::compare {expected got {ctol 1e-15} {rtol 0.05}} {
    set messages {}
    set sets [dict create expected $expected got $got]
    if {[dict get $expected block] ne [dict get $got block]} {
        lappend messages "block: expected [dict get $expected block], got [dict get $got block]"
    }

    # capacitance
    set caps [dict create expected [net_caps $expected] got [net_caps $got]]
    set pairs [lsort -unique [concat [dict keys [dict get $caps expected]] [dict keys [dict get $caps got]]]]
    foreach pair $pairs {
        set values [lmap which {expected got} {
            expr {[dict exists $caps $which $pair] ? [dict get $caps $which $pair] : 0.0}
        }]
        lassign $values e g
        if {abs($e - $g) > $ctol} {
            lappend messages [::format "capacitance %s to %s: expected %.3f fF, got %.3f fF" \
                {*}$pair [expr {$e*1e15}] [expr {$g*1e15}]]
        }
    }

    # resistance between labelled nodes, net by net
    set labels [dict create expected [labels $expected] got [labels $got]]
    set nets [lsort -unique [concat [dict keys [dict get $labels expected]] [dict keys [dict get $labels got]]]]
    foreach net $nets {
        set by {}
        foreach which {expected got} {
            dict set by $which [expr {[dict exists $labels $which $net] ? [dict get $labels $which $net] : {}}]
        }
        set common {}
        foreach label [lsort -unique [concat [dict keys [dict get $by expected]] [dict keys [dict get $by got]]]] {
            set in_expected [dict exists $by expected $label]
            set in_got [dict exists $by got $label]
            if {$in_expected && $in_got} {
                lappend common $label
            } elseif {$in_expected} {
                lappend messages "terminal $label on $net: in expected, missing from got"
            } else {
                lappend messages "terminal $label on $net: in got, missing from expected"
            }
        }
        set resistors [dict create]
        foreach which {expected got} {
            dict set resistors $which [net_resistors [dict get $sets $which] $net]
        }
        set count [llength $common]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set one [lindex $common $i]
                set two [lindex $common $j]
                set values {}
                foreach which {expected got} {
                    set a [dict get $by $which $one]
                    set b [dict get $by $which $two]
                    if {[catch {effective [dict get $resistors $which] $a $b} r]} {
                        error "parasitics: no resistor joins $one to $two on net $net in the $which set"
                    }
                    lappend values $r
                }
                lassign $values e g
                if {abs($e - $g) > $rtol} {
                    lappend messages [::format "resistance on %s from %s to %s: expected %.4f ohm, got %.4f ohm" \
                        $net $one $two $e $g]
                }
            }
        }
    }
    return $messages
}

# ---------------------------------------------------------------- prediction

proc parasitics::centre {box} {
    lassign $box x0 y0 x1 y1
    list [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}]
}

# distance from a point to a box, zero inside it
proc parasitics::distance {box point} {
    lassign $box x0 y0 x1 y1
    lassign $point x y
    set dx [expr {max(0.0, max($x0 - $x, $x - $x1))}]
    set dy [expr {max(0.0, max($y0 - $y, $y - $y1))}]
    expr {hypot($dx, $dy)}
}

# width of a box across the way from one point to another
proc parasitics::across {box from to} {
    lassign $box x0 y0 x1 y1
    lassign $from fx fy
    lassign $to tx ty
    expr {abs($tx - $fx) >= abs($ty - $fy) ? $y1 - $y0 : $x1 - $x0}
}

# box of a net's shape on a layer that holds a point
proc parasitics::shape_at {shapes layer net point} {
    foreach shape $shapes {
        lassign $shape shape_layer shape_net box
        if {$shape_layer eq $layer && $shape_net eq $net && [distance $box $point] < 1e-6} {
            return $box
        }
    }
    error "parasitics: the floorplan has no $layer of $net at [join $point {, }]"
}

# cuts a via box holds on the cut grid, one row and column at least
proc parasitics::cuts {layer side} {
    variable cut_grid
    lassign [dict get $cut_grid $layer] border size space
    expr {max(1, int(floor(($side - 2*$border + $space)/($size + $space) + 1e-9)))}
}

proc parasitics::via_r {layer box} {
    variable cut_ohm
    lassign $box x0 y0 x1 y1
    expr {[dict get $cut_ohm $layer]/([cuts $layer [expr {$x1 - $x0}]]*[cuts $layer [expr {$y1 - $y0}]])}
}

# via stack of a net through a point
proc parasitics::stack_r {shapes net layers point} {
    set r 0.0
    foreach layer $layers {
        set r [expr {$r + [via_r $layer [shape_at $shapes $layer $net $point]]}]
    }
    return $r
}

proc parasitics::wire_r {layer length width} {
    variable sheet
    expr {[dict get $sheet $layer]*$length/$width}
}

# one centreline of the floorplan's currents
proc parasitics::segment_r {segment} {
    variable layer_of
    lassign $segment x0 y0 x1 y1 width layer
    wire_r [dict get $layer_of $layer] [expr {hypot($x1 - $x0, $y1 - $y0)}] $width
}

# capacitance to the substrate of a box on a metal layer, farad
proc parasitics::box_c {layer box} {
    variable area_cap
    variable perimeter_cap
    lassign $box x0 y0 x1 y1
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    expr {1e-18*([dict get $area_cap $layer]*$w*$h + [dict get $perimeter_cap $layer]*2.0*($w + $h))}
}

# Adds a terminal node NET_DEVICE_PIN to a predicted set, joined to the
# hub of its net, which is named after the net.
proc parasitics::attach {made_name net device pin r} {
    upvar 1 $made_name made
    if {$r <= 0.0} {
        error "parasitics: the predicted wire to $device $pin is of no resistance"
    }
    set node ${net}_${device}_$pin
    dict set made nodes $node $net
    dict set made terminals $device $pin $node
    dict lappend made resistors [list $net $node $r]
}

# boxes that overlap or share an edge
proc parasitics::touches {one two} {
    lassign $one a0 b0 a1 b1
    lassign $two c0 d0 c1 d1
    expr {$a0 <= $c1 + 1e-6 && $c0 <= $a1 + 1e-6 && $b0 <= $d1 + 1e-6 && $d0 <= $b1 + 1e-6}
}

# MIM plates of the floorplan as {top bottom} -> {plate box bottom box}.
# The bottom plate's net is that of the Metal5 it meets.
proc parasitics::plates {shapes} {
    variable bottom_over
    set plates {}
    foreach shape $shapes {
        lassign $shape layer net box
        if {$layer ne "cmim"} continue
        lassign $box side x0 y0
        set bottom [list [expr {$x0 - $bottom_over}] [expr {$y0 - $bottom_over}] \
            [expr {$x0 + $side + $bottom_over}] [expr {$y0 + $side + $bottom_over}]]
        set below {}
        foreach other $shapes {
            lassign $other other_layer other_net other_box
            if {$other_layer eq "m5" && [touches $bottom $other_box]} {
                lappend below $other_net
            }
        }
        set below [lsort -unique $below]
        if {[llength $below] != 1} {
            error "parasitics: the MIM plate of $net at $x0, $y0 meets Metal5 of [llength $below] nets"
        }
        dict set plates [list $net [lindex $below 0]] \
            [dict create plate [list $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]] bottom $bottom]
    }
    return $plates
}

# Parasitics of the block as the floorplan places it, before any
# extraction.
#   placed: the result of floorplan::place
#   spirals: xlp, xln1, xln2 -> dict with Cox, farad
# Each net has a hub named after it (for GND the bench ground) and each
# device terminal a node NET_DEVICE_PIN, joined to the hub by the sheet and
# via resistance of the wire between them. The approximations:
#   - the RF hub is the port label on the down leg. Each plate is reached
#     along the leg and through its TopVia2 array, and each pi-cell lead
#     by its run to the IND boundary.
#   - the NGD capacitor net's hub is its down stack. The bottom plate is
#     reached along the Metal5 pad, the rppd's near head through Via1 to
#     Via4 and the Metal1 strip.
#   - the NGD resistor net's hub is the top of its up stack. The far head
#     lies past the whole stack and the Metal1 strip, the spiral's LA past
#     the TopMetal2 run to the IND boundary.
#   - GND's hub stands for both GND pins, as the integrator's plane ties
#     them. Each pi-cell plate's bottom is reached through its tower's
#     TopVia1 and the Metal5 pad, each NGD spiral's LB along its lead, the
#     TopVia2 tie, the bar and the spine.
#   - a wire is its length over its width and a via array all its cuts in
#     parallel, with no spreading; the rppd heads are in the kit's model.
#   - every net but GND carries the area and perimeter capacitance of its
#     metal shapes to the substrate on its hub, each shape taken whole
#     (no shielding, overlaps counted twice). A MIM plate adds its Metal5
#     bottom plate to the bottom net, and its top plate, which lies over
#     the bottom plate, nothing. No capacitance between nets is predicted.
#   - each spiral terminal carries Cox/2 to the bench ground, also where
#     the terminal is on GND.
#   - the floorplan draws one plate and one rppd a branch, named _1.
proc parasitics::predict {placed spirals {block cps_5g8_n67}} {
    variable ground
    variable cut_ohm
    variable tie_rows
    variable layer_of
    variable area_cap
    set shapes [dict get $placed shapes]
    set currents [dict get $placed currents]
    set sides {1 RF_IN 2 RF_OUT}

    # nets and spirals
    set nets [list $ground]
    dict for {index port} $sides {
        lappend nets $port ngd${index}_c ngd${index}_r
    }
    set drawn [lsort -unique [lmap shape $shapes {lindex $shape 1}]]
    foreach net $nets {
        if {$net ni $drawn} {
            error "parasitics: the floorplan has no net $net"
        }
    }
    set placed_names [lmap instance [dict get $placed instances] {lindex $instance 0}]
    foreach name {xlp xln1 xln2} count {2 6 6} {
        if {$name ni $placed_names || ![dict exists $currents $name]} {
            error "parasitics: the floorplan has no spiral $name"
        }
        if {[llength [dict get $currents $name]] != $count} {
            error "parasitics: the floorplan gives $name [llength [dict get $currents $name]] runs, not $count"
        }
        if {![dict exists $spirals $name Cox]} {
            error "parasitics: no Cox of spiral $name"
        }
    }

    # plates, heads and labels
    set plates [plates $shapes]
    set heads {}
    foreach head [dict get $placed heads] {
        dict set heads [lindex $head 0] [lrange $head 1 2]
    }
    set label_at {}
    foreach label [dict get $placed labels] {
        lassign $label text layer x y
        dict lappend label_at $text [list $x $y]
    }

    set made [dict create nodes {} terminals {} resistors {}]
    foreach net $nets {
        dict set made nodes $net $net
    }
    dict for {index port} $sides {
        set cnet ngd${index}_c
        set rnet ngd${index}_r
        foreach key [list [list $port $ground] [list $port $cnet]] {
            if {![dict exists $plates $key]} {
                error "parasitics: the floorplan has no MIM plate from $port to [lindex $key 1]"
            }
        }
        foreach net [list $port $cnet] {
            if {![dict exists $label_at $net]} {
                error "parasitics: the floorplan has no label of $net"
            }
        }
        foreach net [list $cnet $rnet] {
            if {![dict exists $heads $net]} {
                error "parasitics: the floorplan has no rppd head of $net"
            }
        }
        set cp [dict get $plates [list $port $ground]]
        set cn [dict get $plates [list $port $cnet]]
        set branch [dict get $currents xln$index]

        # RF node: along the down leg to each plate's TopVia2 array
        lassign [lindex [dict get $label_at $port] 0] hx hy
        lassign [lindex $branch 0] - - - - leg_width leg_layer
        foreach plate [list $cp $cn] device [list xcp${index}_1 xcn${index}_1] {
            set via ""
            foreach shape $shapes {
                lassign $shape layer net box
                if {$layer eq "via6" && $net eq $port && [distance [dict get $plate plate] [centre $box]] == 0.0} {
                    set via $box
                }
            }
            if {$via eq ""} {
                error "parasitics: the floorplan has no TopVia2 from $port onto the plate of $device"
            }
            lassign [centre $via] vx vy
            set r [expr {[wire_r [dict get $layer_of $leg_layer] [expr {hypot($vx - $hx, $vy - $hy)}] $leg_width] \
                + [via_r via6 $via]}]
            attach made $port $device plus $r
        }
        set lead [lindex [dict get $currents xlp] [expr {$index - 1}]]
        attach made $port xlp [expr {$index == 1 ? "la" : "lb"}] [segment_r $lead]

        # NGD capacitor net, hub at the down stack
        set stack [lindex [dict get $label_at $cnet] 0]
        set pad [shape_at $shapes m5 $cnet $stack]
        set bottom [dict get $cn bottom]
        attach made $cnet xcn${index}_1 minus \
            [wire_r m5 [distance $bottom $stack] [across $pad $stack [centre $bottom]]]
        set down [shape_at $shapes via1 $cnet $stack]
        set head [dict get $heads $cnet]
        set strip [shape_at $shapes m1 $cnet $head]
        attach made $cnet xrn${index}_1 a [expr {[stack_r $shapes $cnet {via1 via2 via3 via4} $stack] \
            + [wire_r m1 [distance $down $head] [across $strip $stack $head]]}]

        # NGD resistor net, hub at the top of the up stack
        set up ""
        foreach shape $shapes {
            lassign $shape layer net box
            if {$layer eq "via6" && $net eq $rnet} {
                set up $box
            }
        }
        if {$up eq ""} {
            error "parasitics: the floorplan has no TopVia2 stack of $rnet"
        }
        set head [dict get $heads $rnet]
        set strip [shape_at $shapes m1 $rnet $head]
        attach made $rnet xrn${index}_1 b [expr {[stack_r $shapes $rnet {via1 via2 via3 via4 via5 via6} [centre $up]] \
            + [wire_r m1 [distance $up $head] [across $strip [centre $up] $head]]}]
        attach made $rnet xln$index la [segment_r [lindex $branch 2]]

        # ground: this side's pin to the plate's bottom, and the LB return
        set pin ""
        foreach point [dict get $label_at $ground] {
            if {$pin eq "" || [distance [dict get $cp bottom] $point] < [distance [dict get $cp bottom] $pin]} {
                set pin $point
            }
        }
        set pad [shape_at $shapes m5 $ground $pin]
        set bottom [dict get $cp bottom]
        attach made $ground xcp${index}_1 minus [expr {[stack_r $shapes $ground via5 $pin] \
            + [wire_r m5 [distance $bottom $pin] [across $pad $pin [centre $bottom]]]}]
        set lb_lead [lindex $branch 3]
        set tie [expr {[dict get $cut_ohm via6]/($tie_rows*[cuts via6 [lindex $lb_lead 4]])}]
        attach made $ground xln$index lb [expr {[segment_r $lb_lead] + $tie \
            + [segment_r [lindex $branch 4]] + [segment_r [lindex $branch 5]]}]
    }
    dict set made terminals port [dict create RF_IN RF_IN RF_OUT RF_OUT]

    # metal capacitance on each hub
    set totals {}
    foreach shape $shapes {
        lassign $shape layer net box
        if {$net eq $ground || ![dict exists $area_cap $layer]} continue
        dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + [box_c $layer $box]}]
    }
    dict for {key plate} $plates {
        set net [lindex $key 1]
        if {$net eq $ground} continue
        dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) \
            + [box_c m5 [dict get $plate bottom]]}]
    }
    set capacitors {}
    dict for {net c} $totals {
        lappend capacitors [list $net $ground $c]
    }

    # spiral oxide capacitance, half at each terminal
    foreach name {xlp xln1 xln2} {
        foreach pin {la lb} {
            set node [dict get $made terminals $name $pin]
            lappend capacitors [list $node $ground [expr {[dict get $spirals $name Cox]/2.0}]]
        }
    }

    canonical [dict create block $block nodes [dict get $made nodes] terminals [dict get $made terminals] \
        resistors [dict get $made resistors] capacitors $capacitors]
}
