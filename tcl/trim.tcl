# Offset trim search

package require Tcl 8.6
package provide trim 1.0

namespace eval trim {
    namespace export parse_reading best search

    variable window_mv 1.0
    variable magnitude_bits 5

    # A reading may move against the code by this much before the part is
    # called reversed, so a flat or slightly nonmonotonic step near code 0 is
    # not mistaken for a polarity fault.
    variable reverse_slack_mv 0.3
}

# Check an integer and a real
proc trim::IsInteger {text} {
    return [regexp {^[+-]?[0-9]+$} $text]
}

proc trim::IsReal {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# Read the meter line of one code
proc trim::parse_reading {text code} {
    if {![IsInteger $code]} {
        return -code error -errorcode {TRIM CODE} "trim code \"$code\" is not an integer"
    }
    scan $code %d wanted

    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match meter* $line]} {
            continue
        }

        # Reject any meter line that is not exactly two well-formed fields
        if {![regexp {^meter[ \t]+code=(\S+)[ \t]+vdiff=(\S+)$} $line -> lineCode volts]
                || ![IsInteger $lineCode] || ![IsReal $volts]} {
            return -code error -errorcode {TRIM GARBLED} "garbled meter line: $line"
        }

        scan $lineCode %d lineCode
        if {$lineCode == $wanted} {
            lappend found $volts
        }
    }

    switch [llength $found] {
        0 {
            return -code error -errorcode {TRIM MISSING} "no meter reading for code $wanted"
        }
        1 {
            return [expr {1000.0 * [lindex $found 0]}]
        }
        default {
            return -code error -errorcode {TRIM DUPLICATE} \
                "[llength $found] meter readings for code $wanted"
        }
    }
}

# Pick the code with the smallest reading
proc trim::best {pairs} {
    if {[llength $pairs] == 0} {
        return -code error -errorcode {TRIM EMPTY} "no readings to choose from"
    }

    set chosen {}
    foreach pair $pairs {
        lassign $pair code reading
        if {$chosen eq {}} {
            set chosen $pair
            continue
        }

        lassign $chosen bestCode bestReading
        set size [expr {abs($reading)}]
        set bestSize [expr {abs($bestReading)}]
        if {$size < $bestSize
                || ($size == $bestSize && abs($code) < abs($bestCode))
                || ($size == $bestSize && abs($code) == abs($bestCode) && $code < $bestCode)} {
            set chosen $pair
        }
    }
    return $chosen
}

# Take one reading and keep it
proc trim::Take {readcmd code readingsVar} {
    upvar 1 $readingsVar readings

    set reading [{*}$readcmd $code]
    if {![IsReal $reading]} {
        return -code error -errorcode {TRIM READING} \
            "reading at code $code is not a number: \"$reading\""
    }

    dict set readings $code $reading
    return $reading
}

# Stop when a correcting code drives the offset further out
proc trim::CheckPolarity {offset direction code reading} {
    variable reverse_slack_mv

    if {($reading - $offset) * $direction < -$reverse_slack_mv} {
        return -code error -errorcode {TRIM POLARITY} [format \
            "trim polarity reversed: code %d reads %.3f mV against %.3f mV at code 0" \
            $code $reading $offset]
    }
}

# Search the code by successive approximation
proc trim::search {readcmd} {
    variable window_mv
    variable magnitude_bits

    set readings [dict create]
    set offset [Take $readcmd 0 readings]

    # Oppose the offset at code 0, since a positive code raises vout
    set direction [expr {$offset > 0 ? -1 : 1}]

    # Keep a bit while the reading stays on the side of the offset
    set magnitude 0
    for {set bit [expr {$magnitude_bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$magnitude | (1 << $bit)}]
        set code [expr {$direction * $trial}]
        set reading [Take $readcmd $code readings]
        CheckPolarity $offset $direction $code $reading

        if {$reading * $direction < 0} {
            set magnitude $trial
        }
    }

    # Pick from every code read. The dropped trial at the lowest zero bit of
    # the final magnitude is the next code up, so both codes around the zero
    # crossing are already read and no extra reading is needed.
    set pairs {}
    dict for {code reading} $readings {
        lappend pairs [list $code $reading]
    }
    lassign [best $pairs] code residual

    return [dict create \
        offset_mv $offset \
        code $code \
        residual_mv $residual \
        within [expr {abs($residual) <= $window_mv}] \
        readings [dict size $readings]]
}
