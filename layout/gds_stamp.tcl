# ============================================================================
# gds_stamp.tcl    clears the date stamps of a GDS file
# ============================================================================

namespace eval gds_stamp {}

# Magic always writes the time of the run as each structure's
# modification date, so its output is rewritten with every BGNLIB and
# BGNSTR date set to zero, as KLayout writes them without timestamps.
proc gds_stamp::clear {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set offset 0
    set cleared 0
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size || [binary scan $data @${offset}SuH4 length type] != 2} {
            error "gds_stamp: $path is cut short at byte $offset"
        }
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            error "gds_stamp: $path has a record of length $length at byte $offset"
        }
        # BGNLIB and BGNSTR, two dates of six 2-byte integers
        if {$type in {0102 0502}} {
            if {$length != 28} {
                error "gds_stamp: $path has a date record of length $length at byte $offset"
            }
            set data [string replace $data [expr {$offset + 4}] [expr {$offset + 27}] \
                [binary format x24]]
            incr cleared
        }
        incr offset $length
        if {$type eq "0400"} {
            set ended 1
            break
        }
    }
    if {!$ended} {
        error "gds_stamp: $path has no ENDLIB record"
    }
    if {$cleared == 0} {
        error "gds_stamp: $path holds no BGNLIB or BGNSTR record"
    }

    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $cleared
}
