#!/usr/bin/env tclsh
# Crossings record writer

package require Tcl 8.6

namespace eval record {
    variable columns {Row Limit Worst Unit Where Status}
    variable vrefs {0.8 1.0}

    # Each crossings configuration's benches, operating-point bench, reference pin and figures
    variable profiles {
        mau_refbuffer_crossings {
            benches {openloop settle trim macro pd servo}
            oppoint oppoint
            oppoint_netlist "The operating point is always taken on the schematic (``--schematic``),\
                because its device probes need the schematic's device names."
            pin vref
            figures {
                vrg_v      "vrg (V)"
                mz_vov_v   "Mz overdrive (V)"
                mz_isat_ua "Mz Isat (uA)"
                rz_kohm    "Rz (kohm)"
                gm6_ms     "gm6 (mS)"
                k_ratio    "k = Rz gm6"
            }
        }
        mau_rampbuffer_crossings {
            benches {ramp_openloop ramp_track ramp_macro ramp_pd}
            oppoint ramp_oppoint
            oppoint_netlist "The operating point reads node voltages, so it runs on the same\
                netlists as the benches."
            pin vramp
            figures {
                vrg_v      "vrg (V)"
                rz_kohm    "Rz (kohm)"
                gm6_ms     "gm6 (mS)"
                k_ratio    "k = Rz gm6"
            }
        }
    }
    variable benches {}
    variable oppoint_bench {}
    variable oppoint_netlist {}
    variable pin {}
    variable figures {}
}

# Take the profile of a crossings configuration, by its file name
proc record::profile {config} {
    variable profiles
    variable benches
    variable oppoint_bench
    variable pin
    variable figures

    set name [file rootname [file tail $config]]
    if {![dict exists $profiles $name]} {
        fail "no profile for $config (known: [join [dict keys $profiles] {, }])"
    }
    dict with profiles $name {
        set record::benches $benches
        set record::oppoint_bench $oppoint
        set record::oppoint_netlist $oppoint_netlist
        set record::pin $pin
        set record::figures $figures
    }
}

# Stop with a message
proc record::fail {text} {
    puts stderr "make_record: $text"
    exit 1
}

# Report progress
proc record::note {text} {
    puts "make_record: $text"
}

# Read a whole file
proc record::slurp {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the corners that the configuration itself adds
proc record::corners {config} {
    set corners {}
    set corner {}
    set inside 0
    foreach line [split [slurp $config] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $corner
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(?:"([^"]*)"|([^\s#]+))} $line -> key quoted bare]} {
            dict set corner $key [expr {$quoted ne "" ? $quoted : $bare}]
        }
    }
    if {$inside} {
        lappend corners $corner
    }

    if {![llength $corners]} {
        fail "$config adds no corner"
    }
    foreach corner $corners {
        foreach key {name process vdd temp res cap} {
            if {![dict exists $corner $key]} {
                fail "$config: a corner has no $key: $corner"
            }
        }
    }
    return $corners
}

# Split one line of a Markdown table
proc record::cells {path line} {
    set line [string trim $line]
    if {![string match {|*|} $line]} {
        fail "$path: not a table line: $line"
    }
    set cells {}
    foreach cell [split [string range $line 1 end-1] |] {
        lappend cells [string trim $cell]
    }
    return $cells
}

# Read the rows of the table that signoff sim leaves
proc record::table {path corner} {
    variable columns

    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[string match |* [string trim $line]]} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        fail "$path holds no row"
    }

    set head [cells $path [lindex $lines 0]]
    foreach column $columns {
        if {[lsearch -exact $head $column] < 0} {
            fail "$path has no column $column: [lindex $lines 0]"
        }
    }
    if {![regexp {^\s*\|(\s*:?-+:?\s*\|)+\s*$} [lindex $lines 1]]} {
        fail "$path: no rule under the header: [lindex $lines 1]"
    }

    set rows {}
    foreach line [lrange $lines 2 end] {
        set values [cells $path $line]
        if {[llength $values] != [llength $head]} {
            fail "$path: [llength $values] cells against [llength $head] columns: $line"
        }
        set row {}
        foreach column $head value $values {
            dict set row $column $value
        }
        if {[dict get $row Row] eq "" || [dict get $row Status] eq ""} {
            fail "$path: a row without a name or a status: $line"
        }

        # A figure from another corner means the run is not this crossing's.
        set where [dict get $row Where]
        if {[dict get $row Worst] ne "" && [lindex [split $where] 0] ne $corner} {
            fail "$path: a figure at \"$where\" in the run of $corner"
        }
        lappend rows $row
    }
    return $rows
}

# Split one CSV line, quotes allowed
proc record::csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\"" && [string index $line $index+1] eq "\""} {
                append field \"
                incr index
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    lappend fields $field
    return $fields
}

# Read the netlists named in the values that signoff sim leaves
proc record::netlists {path} {
    set lines [split [string trim [slurp $path]] \n]
    set head [csv [lindex $lines 0]]
    set column [lsearch -exact $head netlist]
    if {$column < 0} {
        fail "$path has no netlist column: [lindex $lines 0]"
    }
    set netlists {}
    foreach line [lrange $lines 1 end] {
        set fields [csv $line]
        if {[llength $fields] != [llength $head]} {
            fail "$path: [llength $fields] fields against [llength $head] columns: $line"
        }
        set netlist [lindex $fields $column]
        if {$netlist eq ""} {
            fail "$path: a value without a netlist: $line"
        }
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    return $netlists
}

# Read the operating-point figures that signoff sim printed
proc record::oppoint {path corner} {
    variable figures
    variable vrefs
    variable oppoint_bench
    variable pin

    set points {}
    foreach line [split [slurp $path] \n] {
        if {![regexp "^$oppoint_bench (\\S+) $pin=(\\S+): (.*)\$" $line -> where vref list]} {
            continue
        }
        if {$where ne $corner} {
            fail "$path: a point at $where in the run of $corner"
        }
        set point {}
        foreach item [split $list ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                dict set point $name $value
            }
        }
        dict set points $vref $point
    }

    foreach vref $vrefs {
        if {![dict exists $points $vref]} {
            fail "$path: no operating point at $pin=$vref"
        }
        foreach {name heading} $figures {
            if {![dict exists $points $vref $name]} {
                fail "$path: no $name at $pin=$vref"
            }
            if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} \
                    [dict get $points $vref $name]]} {
                fail "$path: $name at $pin=$vref is not a number: [dict get $points $vref $name]"
            }
        }
    }
    return $points
}

# Name the commit that the runs started from, as make wrote it before them
proc record::commit {runs} {
    set path [file join $runs commit.txt]
    if {![file isfile $path]} {
        fail "$path is missing; the runs were not started by make crossings"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^[0-9a-f]{7,40}( with local changes)?$} $text]} {
        fail "$path does not name a commit: $text"
    }
    return "commit $text"
}

# Keep a cell from being read as markup
proc record::escape {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    if {[regexp {^([-+*]|[0-9]+[.)]|#\.)(\s|$)} $text]} {
        set text "\\$text"
    }
    return $text
}

# Write a list table
proc record::list_table {title widths head rows} {
    set lines [list [string trimright ".. list-table:: [escape $title]"] \
        "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $head] {
        set mark "* -"
        foreach cell $row {
            lappend lines [string trimright "   $mark [escape $cell]"]
            set mark "  -"
        }
    }
    lappend lines ""
    return $lines
}

# Fill a paragraph to 100 columns
proc record::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line ""
    return $lines
}

# Underline a heading
proc record::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# Read which blocks a run took from their schematics, from signoff's closing line
proc record::schematic_cells {log} {
    set file [open $log]
    set text [read $file]
    close $file
    if {[regexp -line {^Not a sign-off\. Schematic of (.*); runs in } $text -> list]} {
        if {[string match "* more" $list]} {
            fail "$log: signoff shortened its list of schematic blocks"
        }
        return [split [string map {", " ,} $list] ,]
    }
    if {[regexp -line {^Not a sign-off\. (Configured|Extracted) netlists; runs in } $text]} {
        return {}
    }
    fail "$log: no line naming the netlists that signoff simulated"
}

# Join items as words
proc record::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Gather every run, then write the record
proc record::write {config runs record} {
    variable benches
    variable figures
    variable vrefs
    variable oppoint_bench
    variable oppoint_netlist
    variable pin

    set corners [corners $config]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }

    # Read every table before a line is written
    set order {}
    set results {}
    set netlists {}
    set schematics {}
    set unmeasured 0
    foreach bench $benches {
        foreach name $names {
            set folder [file join $runs $name $bench]
            if {![file isfile $folder.log]} {
                fail "$folder.log is missing, so the run did not finish"
            }
            set rows [table [file join $folder spec table.md] $name]
            foreach cell [schematic_cells $folder.log] {
                if {![dict exists $schematics $cell] || $bench ni [dict get $schematics $cell]} {
                    dict lappend schematics $cell $bench
                }
            }
            foreach netlist [netlists [file join $folder spec values.csv]] {
                if {![dict exists $netlists $netlist] || $bench ni [dict get $netlists $netlist]} {
                    dict lappend netlists $netlist $bench
                }
            }
            foreach row $rows {
                set title [dict get $row Row]
                if {[dict exists $results $bench $title $name]} {
                    fail "$folder: row \"$title\" is listed twice"
                }
                if {![dict exists $order $bench] || $title ni [dict get $order $bench]} {
                    dict lappend order $bench $title
                }
                dict set results $bench $title $name $row
                if {[dict get $row Worst] eq ""} {
                    incr unmeasured
                }
            }
        }
        foreach title [dict get $order $bench] {
            foreach name $names {
                if {![dict exists $results $bench $title $name]} {
                    fail "row \"$title\" of $bench is missing at $name"
                }
            }
        }
        note "read $bench at [llength $names] crossings, [llength [dict get $order $bench]] rows"
    }
    set points {}
    foreach name $names {
        dict set points $name [oppoint [file join $runs $name $oppoint_bench.log] $name]
    }
    note "read the operating point at [llength $names] crossings"
    set source [commit $runs]

    # Title and provenance
    set lines [heading "Crossings record" =]
    lappend lines {*}[paragraph "This record is generated. ``make crossings`` runs the benches\
        with ``signoff sim`` and then crossings/make_record.tcl, which writes this file from the\
        tables that signoff leaves. It was made from $source. Edit the script or rerun the target,\
        never this file."]
    set sources {}
    dict for {netlist list} $netlists {
        lappend sources "``$netlist`` for [words $list]"
    }
    set cells {}
    dict for {cell list} $schematics {
        if {![string match sky130_fd_sc_* $cell]} {
            lappend cells $cell
        }
    }
    lappend lines {*}[paragraph "Each bench figure comes from the netlist that signoff's tables\
        name, which is [words $sources]. signoff names a table ``schematic`` while any block of\
        its bench is still simulated from its schematic. In these runs that was\
        [expr {[llength $cells] ? "[words $cells] (and the kit's standard cells)" : "only the kit's standard cells that drive the code pins"}],\
        as each run's log says. Every other block was simulated from its extracted layout.\
        $oppoint_netlist"]

    # Crossings
    lappend lines {*}[heading Crossings -]
    lappend lines {*}[paragraph "The sign-off configuration judges every row at its own corners.\
        The crossings below are the other combinations of the specification's ranges (1.62 to\
        1.98 V, -20 to 85 C, every process corner, passives against transistors). Each was run\
        once, outside CI, from $config, which includes the sign-off configuration and adds the\
        crossing corners. The benches are the shortest of each block ([words $benches])."]
    set table {}
    set skewed 0
    foreach corner $corners {
        dict with corner {
            set passives [expr {$res eq $cap ? $res : "res $res, cap $cap"}]
            lappend table [list $name $process $vdd $temp $passives]
            if {$process in {sf fs}} {
                set skewed 1
            }
        }
    }
    lappend lines {*}[list_table "" "20 15 15 15 20" \
        {Crossing Process "Supply (V)" "Temperature (C)" "R and C"} $table]
    if {$skewed} {
        lappend lines {*}[paragraph "Typical R and C is not among the specification's choices,\
            so the sf and fs crossings take high R and C at 1.62 V, as the slow sign-off corners\
            do. In the kit's models, sf makes the nfet_01v8_lvt faster than tt and the\
            pfet_01v8_lvt slower, and fs does the reverse, so sf sets a fast pair against a slow\
            mirror and M6."]
    }

    # Rows that signoff did not print as met
    lappend lines {*}[heading "Rows not met" -]
    lappend lines {*}[paragraph "signoff judged every row against the same limits as at the\
        sign-off corners. A row that the specification holds at tt only, such as the typical copy\
        error, is judged at each crossing all the same, because ``--corner`` takes the place of\
        each row's own corners. The table lists every row whose status, as signoff printed it, is\
        not met."]
    set table {}
    foreach bench $benches {
        foreach title [dict get $order $bench] {
            foreach name $names {
                set row [dict get $results $bench $title $name]
                if {![string match met* [dict get $row Status]]} {
                    lappend table [list $name $title [dict get $row Worst] [dict get $row Unit] \
                        [dict get $row Where] [dict get $row Limit] [dict get $row Status]]
                }
            }
        }
    }
    if {[llength $table]} {
        lappend lines {*}[list_table "" "14 30 10 6 14 14 12" \
            {Crossing Row Worst Unit Where Limit Status} $table]
    } else {
        lappend lines {*}[paragraph "signoff printed every row as met at every crossing."]
    }

    # Every row at every crossing
    foreach bench $benches {
        lappend lines {*}[heading "Bench $bench" -]
        foreach title [dict get $order $bench] {
            set table {}
            foreach name $names {
                set row [dict get $results $bench $title $name]
                lappend table [list $name [dict get $row Worst] [dict get $row Unit] \
                    [dict get $row Where] [dict get $row Limit] [dict get $row Status]]
            }
            lappend lines {*}[list_table $title "18 12 8 20 20 22" \
                {Crossing Worst Unit Where Limit Status} $table]
        }
    }

    # Operating point of the replica
    lappend lines {*}[heading "Replica operating point" -]
    set listed {}
    foreach {figure heading} $figures {
        lappend listed [regsub { \(.*\)$} $heading {}]
    }
    lappend lines {*}[paragraph "The operating-point bench ($oppoint_bench) gives [words $listed],\
        at both ends of the input range ($pin)."]
    set head [list Crossing "$pin (V)"]
    foreach {figure heading} $figures {
        lappend head $heading
    }
    set table {}
    foreach name $names {
        foreach vref $vrefs {
            set cells [list $name $vref]
            foreach {figure heading} $figures {
                lappend cells [dict get $points $name $vref $figure]
            }
            lappend table $cells
        }
    }
    lappend lines {*}[list_table "" "18 8 10 12 10 10 10 10" $head $table]

    # Replace the record whole
    set channel [open $record.part w]
    puts -nonewline $channel [join [lrange $lines 0 end-1] \n]
    puts $channel ""
    close $channel
    file rename -force $record.part $record
    note "wrote $record from $source"

    if {$unmeasured} {
        fail "rows with no figure: $unmeasured, listed by their status in $record"
    }
}

switch -- [lindex $argv 0] {
    runs {
        if {[llength $argv] != 2} {
            record::fail "usage: make_record.tcl runs CONFIG"
        }
        record::profile [lindex $argv 1]
        foreach corner [record::corners [lindex $argv 1]] {
            foreach bench [concat $record::benches $record::oppoint_bench] {
                puts "[dict get $corner name]/$bench"
            }
        }
    }
    record {
        if {[llength $argv] != 4} {
            record::fail "usage: make_record.tcl record CONFIG RUNS RECORD"
        }
        record::profile [lindex $argv 1]
        record::write {*}[lrange $argv 1 end]
    }
    default {
        record::fail "usage: make_record.tcl runs|record ..."
    }
}
