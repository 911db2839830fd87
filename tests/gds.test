# ============================================================================
# gds.test    GDS date stamps and repeatable builds
# ============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout gds_stamp.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set block cps_5g8_n67
set work [file join $root build tests gds]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

proc record {type body} {
    binary format SuH4a* [expr {4 + [string length $body]}] $type $body
}

# two dates of one record, the first in the given year
proc dates {year} {
    binary format S12 [list $year 12 25 1 42 39 126 12 25 1 42 40]
}

proc write_bytes {name data} {
    global work
    set path [file join $work $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# every BGNLIB and BGNSTR date of a file, as lists of twelve integers
proc dates_of {path} {
    set data [read_bytes $path]
    set offset 0
    set result {}
    while {$offset < [string length $data]} {
        binary scan $data @${offset}SuH4 length type
        if {$type in {0102 0502}} {
            binary scan $data @[expr {$offset + 4}]S12 values
            lappend result $values
        }
        if {$type eq "0400" || $length < 4} break
        incr offset $length
    }
    return $result
}

# one library: a header, one structure with a boundary, and the end
proc small_library {stamp} {
    append data [record 0002 [binary format S 600]]
    append data [record 0102 $stamp]
    append data [record 0206 name]
    append data [record 0502 $stamp]
    append data [record 0606 cell]
    append data [record 0800 ""]
    append data [record 0D02 [binary format S 1]]
    append data [record 1003 [binary format I10 {0 0 10 0 10 10 0 10 0 0}]]
    append data [record 1100 ""]
    append data [record 0700 ""]
    append data [record 0400 ""]
}

# ---------------------------------------------------------------- stamp clearing

test gds-1.1 {both dates of BGNLIB and BGNSTR are cleared, nothing else moves} -body {
    set path [write_bytes small.gds [small_library [dates 126]]]
    set cleared [gds_stamp::clear $path]
    list $cleared [string equal [read_bytes $path] [small_library [binary format x24]]] \
        [string length [read_bytes $path]]
} -result {2 1 144}

test gds-1.2 {a second clearing changes no byte} -body {
    set path [write_bytes twice.gds [small_library [dates 126]]]
    gds_stamp::clear $path
    set once [read_bytes $path]
    gds_stamp::clear $path
    string equal $once [read_bytes $path]
} -result 1

test gds-1.3 {padding after ENDLIB is kept} -body {
    set path [write_bytes padded.gds "[small_library [dates 126]][binary format x10]"]
    gds_stamp::clear $path
    string length [read_bytes $path]
} -result 154

test gds-2.1 {a missing file fails} -body {
    gds_stamp::clear [file join $work none.gds]
} -returnCodes error -match glob -result {couldn't open*none.gds*}

test gds-2.2 {a file cut inside a record fails} -body {
    set data [small_library [dates 126]]
    gds_stamp::clear [write_bytes cut.gds [string range $data 0 end-20]]
} -returnCodes error -match glob -result {gds_stamp: *cut.gds has a record of length * at byte *}

test gds-2.3 {a file cut inside a record header fails} -body {
    set data [small_library [dates 126]]
    gds_stamp::clear [write_bytes header.gds [string range $data 0 end-2]]
} -returnCodes error -match glob -result {gds_stamp: *header.gds is cut short at byte *}

test gds-2.4 {a file without ENDLIB fails} -body {
    set data [small_library [dates 126]]
    gds_stamp::clear [write_bytes noend.gds [string range $data 0 end-4]]
} -returnCodes error -match glob -result {gds_stamp: *noend.gds has no ENDLIB record}

test gds-2.5 {a date record of the wrong length fails} -body {
    set data [record 0002 [binary format S 600]][record 0102 [string range [dates 126] 0 11]][record 0400 ""]
    gds_stamp::clear [write_bytes short.gds $data]
} -returnCodes error -match glob -result {gds_stamp: *short.gds has a date record of length 16 at byte 6}

test gds-2.6 {text that is no GDS fails} -body {
    gds_stamp::clear [write_bytes text.gds "not a stream file\n"]
} -returnCodes error -match glob -result {gds_stamp: *text.gds has a record of length * at byte 0}

test gds-2.7 {the file is left as it was when it fails} -body {
    set data [string range [small_library [dates 126]] 0 end-4]
    set path [write_bytes kept.gds $data]
    catch {gds_stamp::clear $path}
    string equal $data [read_bytes $path]
} -result 1

# ---------------------------------------------------------------- repeated builds

# The spiral generator and the tiler are each run twice in folders of
# their own, a second or more apart, so any clock time in the output
# would differ between the two.
proc spiral_twice {} {
    global python root work
    set outputs {}
    foreach run {a b} {
        set out [file join $work spiral_$run.gds]
        exec timeout --kill-after=10 300 $python [file join $root layout spiral.py] --name sp_twice \
            --w 8 --s 2.1 --d 120 --turns 3 --out $out 2>@1
        lappend outputs $out
        after 1100
    }
    return $outputs
}

proc tile_twice {} {
    global block magicrc python root work
    set outputs {}
    foreach run {a b} {
        set folder [file join $work tile_$run]
        file mkdir [file join $folder build size] [file join $folder build gds] [file join $folder build mag]
        foreach name {lib layout} {
            file link -symbolic [file join $folder $name] [file join $root $name]
        }
        # the sizing of the build, which takes longer than the tiler
        set sized [file join $root build size $block.json]
        if {![file exists $sized]} {
            error "no sizing at $sized, run make first"
        }
        file copy $sized [file join $folder build size $block.json]
        foreach {key options} {lp {--w 8 --s 2.1 --d 120 --turns 3} ln {--w 8 --s 2.1 --d 130 --turns 3 --ground-lb}} {
            exec timeout --kill-after=10 300 $python [file join $root layout spiral.py] --name ${block}_$key \
                {*}$options --out [file join $folder build gds ${block}_$key.gds] 2>@1
        }
        set status [catch {exec sh -c "cd '$folder' && timeout --kill-after=10 600 magic -dnull -noconsole \
            -rcfile '$magicrc' layout/tile.tcl < /dev/null > tile.log 2>&1"} message]
        if {$status} {
            error "tiler run $run failed: $message (see [file join $folder tile.log])"
        }
        lappend outputs [file join $folder build gds $block.gds] [file join $folder build gds ${block}_ext.gds]
        after 1100
    }
    return $outputs
}

test gds-3.1 {two spiral builds give identical bytes with cleared dates} -body {
    lassign [spiral_twice] a b
    list [string equal [read_bytes $a] [read_bytes $b]] [lsort -unique [dates_of $a]]
} -result [list 1 [list [lrepeat 12 0]]]

test gds-3.2 {two tiler builds give identical bytes with cleared dates} -body {
    lassign [tile_twice] a ext_a b ext_b
    list [string equal [read_bytes $a] [read_bytes $b]] [string equal [read_bytes $ext_a] [read_bytes $ext_b]] \
        [lsort -unique [dates_of $a]] [lsort -unique [dates_of $ext_a]] [expr {[llength [dates_of $a]] > 10}]
} -result [list 1 1 [list [lrepeat 12 0]] [list [lrepeat 12 0]] 1]

# ---------------------------------------------------------------- tiler failure

test gds-4.1 {the tiler ends with status 1 and one line when its input is missing} -body {
    set folder [file join $work tile_bare]
    file mkdir [file join $folder build gds] [file join $folder build mag]
    foreach name {lib layout} {
        file link -symbolic [file join $folder $name] [file join $root $name]
    }
    set status [catch {exec sh -c "cd '$folder' && timeout --kill-after=10 300 magic -dnull -noconsole \
        -rcfile '$magicrc' layout/tile.tcl < /dev/null 2>&1 >/dev/null"} message]
    list $status [regexp -all -line {^tile: } $message] [string match "*cps_5g8_n67.json*" $message] \
        [file exists [file join $folder build gds $block.gds]]
} -result {1 1 1 0}

cleanupTests
