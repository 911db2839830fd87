# ============================================================================
# make.test    make builds what sign-off reads, under time-outs
# ============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests make]
file delete -force $work
file mkdir $work

# the dry runs below must not join the flags of a make that runs the tests
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# ---------------------------------------------------------------- helpers

# build/ paths named by the sign-off configuration, alone or in a list
proc built_inputs {config} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    set paths {}
    foreach {- value} [regexp -all -inline -line {^\s*\w+\s*=\s*(.*)$} $text] {
        foreach {- path} [regexp -all -inline {"(build/[^"]+)"} $value] {
            lappend paths $path
        }
    }
    if {![llength $paths]} {
        error "$config names no build/ path"
    }
    return [lsort -unique $paths]
}

# targets that a forced dry run of `make all` would make, with the other
# targets of each grouped rule among them
proc made_by_all {makefile} {
    global root
    set text [exec make -C $root -f $makefile -n -B --debug=b all 2>@1]
    set targets {}
    foreach {- target} [regexp -all -inline -line {Must remake target '([^']+)'} $text] {
        lappend targets $target
    }
    if {"all" ni $targets} {
        error "make -n all shows no remade target all"
    }

    # A grouped rule is shown by one of its targets only, so the others
    # are taken from make's database.
    set database [exec make -C $root -f $makefile -n -p -o build/size/cps_5g8_n67.mk clean]
    foreach {- group} [regexp -all -inline -line {^#\s+Also makes: (.*)$} $database] {
        foreach target $group {
            if {$target in $targets} {
                lappend targets {*}$group
                break
            }
        }
    }
    lsort -unique $targets
}

proc missing {makefile config} {
    set made [made_by_all $makefile]
    set result {}
    foreach path [built_inputs $config] {
        if {$path ni $made} {
            lappend result $path
        }
    }
    return $result
}

# tool runs of a forced dry run that carry no time-out
proc unguarded {makefile targets} {
    global root
    set result {}
    foreach line [split [exec make -C $root -f $makefile -n -B {*}$targets] \n] {
        if {[regexp {^(mkdir|rm|touch|cp)\s} $line]} {
            continue
        }
        if {[regexp {python|tclsh|magic|klayout|ngspice|openvaf} $line]
                && ![regexp {^timeout --kill-after=\d+ \d+ } $line]} {
            lappend result $line
        }
    }
    return $result
}

# Files of lib/extract that the extracted netlist's rule does not name. The
# sizing's included makefile is held old, because make remakes an included
# makefile even under -n.
proc unlisted_sources {makefile} {
    global root
    set text [exec make -C $root -f $makefile -n -p -o build/size/cps_5g8_n67.mk clean]
    if {![regexp -line {^build/pex/cps_5g8_n67\.spice:(.*)$} $text -> needs]} {
        error "$makefile names no build/pex/cps_5g8_n67.spice"
    }
    set sources [lsort [glob -directory [file join $root lib extract] *.tcl]]
    if {![llength $sources]} {
        error "no files in lib/extract"
    }
    set result {}
    foreach path $sources {
        set name [file join lib extract [file tail $path]]
        if {$name ni $needs} {
            lappend result $name
        }
    }
    return $result
}

proc write {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set makefile [file join $root Makefile]
set config   [file join $root signoff rx_5g8.toml]

# ---------------------------------------------------------------- what sign-off reads

test make-1.1 {make all remakes every build/ file the sign-off configuration reads} -body {
    missing $makefile $config
} -result {}

test make-1.2 {the configuration names the layout, the built LEF, the extracted netlist, the built schematic and model} -body {
    built_inputs $config
} -result {build/gds/cps_5g8_n67.gds build/lef/cps_5g8_n67.lef build/osdi/cps_5g8_n67.osdi build/pex/cps_5g8_n67.spice build/size/cps_5g8_n67.spice build/size/cps_5g8_n67.va}

# The extraction left out of `all`, as the Makefile had it before.
test make-1.3 {a Makefile whose all leaves out the extraction is caught} -body {
    set text [slurp $makefile]
    set changed [regsub -line {^(all:.*) \$\(PEX\)$} $text {\1} text]
    list $changed [missing [write Makefile.no_pex $text] $config]
} -result {1 build/pex/cps_5g8_n67.spice}

test make-1.6 {a Makefile whose all leaves out the compiled model is caught} -body {
    set text [slurp $makefile]
    set changed [regsub -line {^(all:.*) \$\(OSDI\)(.*)$} $text {\1\2} text]
    list $changed [missing [write Makefile.no_osdi $text] $config]
} -result {1 build/osdi/cps_5g8_n67.osdi}

test make-1.4 {a configuration with no build/ path fails} -body {
    built_inputs [write empty.toml "\[design\]\nname = \"x\"\n"]
} -returnCodes error -match glob -result {*names no build/ path}

test make-1.5 {a missing configuration fails} -body {
    built_inputs [file join $work none.toml]
} -returnCodes error -match glob -result {*no such file*}

# ---------------------------------------------------------------- time-outs

test make-2.1 {every tool run of make all and make venv has a time-out} -body {
    unguarded $makefile {all build/venv/installed}
} -result {}

test make-2.2 {a tool run without a time-out is named} -body {
    set text [slurp $makefile]
    set changed [regsub -line {^\t\$\(TIMEOUT\) 900 (tclsh scripts/extract.tcl.*)$} $text "\t\\1" text]
    list $changed [unguarded [write Makefile.no_timeout $text] all]
} -result {1 {{tclsh scripts/extract.tcl --block cps_5g8_n67}}}

test make-2.3 {the model compile without a time-out is named} -body {
    set text [slurp $makefile]
    set changed [regsub -line {^\t\$\(TIMEOUT\) 120 (openvaf .*)$} $text "\t\\1" text]
    list $changed [unguarded [write Makefile.no_openvaf_timeout $text] all]
} -result {1 {{openvaf build/size/cps_5g8_n67.va -o build/osdi/cps_5g8_n67.osdi}}}

# ---------------------------------------------------------------- extraction sources

test make-3.1 {the extracted netlist is remade when a file of lib/extract changes} -body {
    unlisted_sources $makefile
} -result {}

test make-3.2 {a netlist rule that names only the driver is caught} -body {
    set text [slurp $makefile]
    set changed [regsub -line {^(\$\(PEX\): scripts/extract.tcl) \$\(PEX_TCL\)} $text {\1} text]
    set unlisted [unlisted_sources [write Makefile.driver_only $text]]
    list $changed [expr {[llength $unlisted] == [llength [glob -directory [file join $root lib extract] *.tcl]]}] \
        [lindex $unlisted 0]
} -result {1 1 lib/extract/capacitance.tcl}

test make-3.3 {a Makefile without the netlist rule leaves every file unlisted} -body {
    set text [slurp $makefile]
    set changed [regsub -line {^\$\(PEX\):.*$} $text {} text]
    set unlisted [unlisted_sources [write Makefile.no_rule $text]]
    list $changed [expr {[llength $unlisted] == [llength [glob -directory [file join $root lib extract] *.tcl]]}]
} -result {1 1}

test make-3.4 {a Makefile that make cannot read fails} -body {
    unlisted_sources [write Makefile.garbled "\techo before any target\n"]
} -returnCodes error -match glob -result {*recipe commences before first target*}

cleanupTests
