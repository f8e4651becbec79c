#!/usr/bin/env tclsh
# Trim yield on the model

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval yield {
    variable parts 200
    variable seed 1

    # The measured spread reaches only the low bits, so a second set of parts steps across the
    # specification's trim range of 15 mV each way to exercise every bit.
    variable range_mv 15
    variable range_step_mv 1
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable channel {}

    # The tester bench runs at 20 ps. The readings are DC, so the coarser Euler
    # step changes them by far less than the meter's 10 uV.
    variable step 20e-12
}

proc yield::note {text} {
    puts stderr "trim-yield: $text"
}

# Read every sample's offset from the offset bench
proc yield::offsets {folder} {
    set logs [lsort [glob -nocomplain [file join $folder spec offset * run.log]]]
    if {[llength $logs] < 10} {
        error "only [llength $logs] offset runs in $folder"
    }
    set values {}
    foreach path $logs {
        set file [open $path]
        set text [read $file]
        close $file
        set found [regexp -all -inline -line {^offset_mv = (\S+)$} $text]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "no single offset_mv in $path"
        }
        lappend values [lindex $found 1]
    }
    return $values
}

# Take the mean and the sample standard deviation
proc yield::statistics {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Read the model's parameters from the model bench
proc yield::parameters {folder} {
    set files [glob -nocomplain [file join $folder spec model * model_params.txt]]
    if {[llength $files] != 1} {
        error "expected one model_params.txt under $folder, found [llength $files]"
    }
    set file [open [lindex $files 0]]
    set text [read $file]
    close $file

    set parameters [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Z][A-Z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "garbled parameter line: $line"
        }
        dict set parameters $name $value
    }
    foreach name {GM1 GM6 RZ CC C1 C2 VOS TRIM_RAISE TRIM_LOWER WEIGHT4} {
        if {![dict exists $parameters $name]} {
            error "model parameter $name is missing from [lindex $files 0]"
        }
    }
    return [list [lindex $files 0] $parameters]
}

# Draw normal offsets from one seeded stream, a part each
# Consecutive seeds of Tcl's generator start nearly in step, so every part takes its draw from
# one stream rather than from a seed of its own.
proc yield::draws {count mean sigma seed} {
    expr {srand($seed)}
    set offsets {}
    for {set part 0} {$part < $count} {incr part} {
        set first [expr {1.0 - rand()}]
        set second [expr {rand()}]
        set normal [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * $second)}]
        lappend offsets [expr {$mean + $sigma * $normal}]
    }
    return $offsets
}

# Build the tester bench for one part
proc yield::build {folder parameters offset_mv} {
    variable root
    variable step

    set file [open [file join $folder trim_tester_params.svh] w]
    dict for {name value} $parameters {
        if {$name in {VOS STEP}} {
            continue
        }
        puts $file "defparam amp.$name = $value;"
    }
    puts $file "defparam amp.VOS = [expr {$offset_mv / 1000.0}];"
    puts $file "defparam amp.STEP = $step;"
    close $file

    set image [file join $folder trim_tester.vvp]
    exec iverilog -g2012 -I $folder -o $image \
        [file join $root model refbuf_model.sv] [file join $root benches trim_tester.sv]
    return $image
}

# Read one code from the running tester bench
proc yield::measure {code} {
    variable channel

    puts $channel $code
    set text {}
    while {[gets $channel line] >= 0} {
        append text $line \n
        if {[string match meter* $line] || [string match error* $line]} {
            break
        }
    }
    return [trim::parse_reading $text $code]
}

# Trim one part and return its result
proc yield::trim_part {image} {
    variable channel

    set channel [open |[list vvp -n $image 2>@1] r+]
    chan configure $channel -buffering line
    set failed [catch {trim::search [namespace current]::measure} result]

    chan close $channel write
    while {[gets $channel line] >= 0} {}
    catch {close $channel}
    set channel {}

    if {$failed} {
        return [dict create failed $result]
    }
    return $result
}

# Trim every offset of a list and return a row for each part
proc yield::trim_set {work parameters offsets label} {
    set rows {}
    set part 0
    foreach offset $offsets {
        incr part
        set image [build $work $parameters $offset]
        set result [trim_part $image]
        if {[dict exists $result failed]} {
            lappend rows [list $part $offset - - 0 [dict get $result failed]]
            note [format "%s part %d: offset %.3f mV, search failed: %s" $label $part $offset \
                [dict get $result failed]]
            continue
        }
        set code [dict get $result code]
        set residual [format %.3f [dict get $result residual_mv]]
        lappend rows [list $part $offset $code $residual [dict get $result within] ""]
        note [format "%s part %d: offset %.3f mV, code %d, residual %s mV" $label $part $offset \
            $code $residual]
    }
    return $rows
}

# Count the parts within 1 mV, list the others and find the worst residual and largest code
proc yield::summary {rows} {
    set passed 0
    set failing {}
    set worst 0.0
    set largest 0
    foreach row $rows {
        lassign $row part offset code residual within message
        incr passed $within
        if {!$within} {
            lappend failing $row
        } elseif {abs($residual) > $worst} {
            set worst [expr {abs($residual)}]
        }
        if {$code ne "-" && abs($code) > $largest} {
            set largest [expr {abs($code)}]
        }
    }
    return [list $passed $failing $worst $largest]
}

# Write a table of failing parts
proc yield::failures {failing} {
    if {[llength $failing] == 0} {
        return [list "No part failed." ""]
    }
    set lines [list "==== ========== ===== =========== ==========================================" \
        "Part Offset, mV Code  Residual mV Reason" \
        "==== ========== ===== =========== =========================================="]
    foreach row $failing {
        lassign $row part offset code residual within message
        if {$message eq ""} {
            set message "residual outside 1 mV"
        }
        lappend lines [format "%-4d %-10.3f %-5s %-11s %s" $part $offset $code $residual $message]
    }
    lappend lines "==== ========== ===== =========== ==========================================" ""
    return $lines
}

# Write the record and the table of parts
proc yield::record {path table run rows sweep mean sigma samples} {
    variable parts
    variable seed
    variable range_mv
    variable range_step_mv

    lassign [summary $rows] passed failing worst largest
    lassign [summary $sweep] swept sweep_failing sweep_worst sweep_largest

    set file [open $table w]
    puts $file "part,offset_mv,code,residual_mv,within"
    foreach row $rows {
        lassign $row part offset code residual within
        puts $file [format "%d,%.4f,%s,%s,%d" $part $offset $code $residual $within]
    }
    close $file

    set share [expr {double($passed) / $parts}]
    set lines [list \
        "Trim yield on the model" \
        "=======================" \
        "" \
        ".. Generated by tcl/trim_yield.tcl (make trim-yield). Do not edit." \
        "" \
        "The production trim search (tcl/trim.tcl) was run on the real-number model of refbuf_amp" \
        "for $parts parts. Part N takes the Nth input offset of one stream of Tcl's generator, seeded" \
        "with $seed, from a normal distribution with the mean and standard deviation of the offset" \
        "bench's $samples mismatch samples at ss_cold (1.62 V, -20 C, extracted first stage and" \
        "compensation). The model's other parameters come from the model bench at ss_cold, so the" \
        "trim weights are those of that corner without mismatch. Each reading is the model's" \
        "vout - vref in unity gain at vref 0.9 V after 500 ns, printed to 10 uV as a tester's meter." \
        "" \
        "=============================== ==================" \
        "Item                            Value" \
        "=============================== ==================" \
        [format "%-31s %s" "Run" $run] \
        [format "%-31s %.3f mV" "Offset mean" $mean] \
        [format "%-31s %.3f mV" "Offset sigma" $sigma] \
        [format "%-31s %d of %d" "Parts within 1 mV" $passed $parts] \
        [format "%-31s %.3f" "Yield (share within 1 mV)" $share] \
        [format "%-31s %.3f mV" "Worst residual of those within" $worst] \
        [format "%-31s %d" "Largest code chosen" $largest] \
        "=============================== ==================" \
        "" \
        "Failing parts" \
        "-------------" \
        ""]
    lappend lines {*}[failures $failing]
    lappend lines "Every part's offset, code and residual are in trim_yield.csv beside this record." "" \
        "Range check" \
        "-----------" \
        "" \
        "The measured spread reaches only the lower bits of the DAC, so the same search was also" \
        "run on [llength $sweep] parts with offsets from -$range_mv to $range_mv mV in steps of $range_step_mv mV, the" \
        "specification's trim range, with the same model parameters. This set is not part of the" \
        "yield." \
        "" \
        "=============================== ==================" \
        "Item                            Value" \
        "=============================== ==================" \
        [format "%-31s %d of %d" "Parts within 1 mV" $swept [llength $sweep]] \
        [format "%-31s %.3f mV" "Worst residual of those within" $sweep_worst] \
        [format "%-31s %d" "Largest code chosen" $sweep_largest] \
        "=============================== ==================" \
        "" \
        "Failing parts of the range check" \
        "--------------------------------" \
        ""
    lappend lines {*}[failures $sweep_failing]

    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return [list $passed $share $swept]
}

proc yield::main {folder path table} {
    variable parts
    variable root
    variable seed
    variable range_mv
    variable range_step_mv

    # Name the run by the tree it starts from
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " with local changes"
    }
    set run "make trim-yield at $commit"

    set offsets [offsets [file join $folder offset]]
    lassign [statistics $offsets] mean sigma
    note [format "offset mean %.3f mV, sigma %.3f mV from %d samples" $mean $sigma [llength $offsets]]

    lassign [parameters [file join $folder model]] source parameters
    note "model parameters from $source"

    set work [file join $folder parts]
    file mkdir $work

    set rows [trim_set $work $parameters [draws $parts $mean $sigma $seed] yield]

    set sweep_offsets {}
    for {set offset [expr {-$range_mv}]} {$offset <= $range_mv} {set offset [expr {$offset + $range_step_mv}]} {
        lappend sweep_offsets $offset
    }
    set sweep [trim_set $work $parameters $sweep_offsets range]

    lassign [record $path $table $run $rows $sweep $mean $sigma [llength $offsets]] passed share swept
    note "$passed of $parts parts within 1 mV (yield $share), $swept of [llength $sweep] in the range check, written to $path"
}

# Run only when called as a script, so that the tests can source it
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: trim_yield.tcl RUN_FOLDER RECORD.rst TABLE.csv"
        exit 2
    }
    if {[catch {yield::main {*}$argv} message]} {
        puts stderr "trim-yield failed: $message"
        exit 1
    }
}
