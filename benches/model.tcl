#!/usr/bin/env tclsh
# Model agreement bench

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # reference at the middle of its range
    variable vref 0.9

    # Capacitances and the Miller branch are read at the middle of the UGB budget, and
    # conductances at 10 Hz, where every capacitor is open.
    variable high_hz 20e6
    variable low_hz 10

    # input step that steers the whole tail to one side
    variable steer 0.3

    # A holding source that carries more than this at DC does not sit at the operating point.
    variable hold_limit 100e-9

    # model runs, at the model's default step of 5 ps
    # The model wakes with its bias rising at TAU_WAKE (60 ns), and the loop gain follows the
    # bias, so each run starts with 20 time constants of settling.
    variable step 5e-12
    variable settle 1.2e-6
    variable periods 3
    variable dwell 150e-9
    variable drift_limit_mv 1e-4
    variable runs 0

    # The model's DC loop gain comes from its closed-loop offset at code 0 before and after
    # this reference step. 50 mV keeps the pair well inside its tail current.
    variable reference_step 0.05

    # trim codes read on the transistors, and those compared with the model
    variable codes {0 1 2 4 8 16 -16 31 -31}
    variable compared_codes {0 31 -31}

    # wake from power-down with the line at 0 V, read as the macro bench reads it: pd released
    # at 1 us, line within 0.1% of 0.8 V of its value at 2.95 us
    variable wake_vref 0.8
    variable wake_release 1e-6
    variable wake_final 2.95e-6
    variable wake_band 0.8e-3

    # parameters that the bench writes, in the model's order
    variable names {
        GM1 GO1 C1 FM FP ITAIL GM6 GO2 C2 ISINK CC RZ V1Q VOQ VDD VOUT_MIN VOUT_MAX
        VOS TRIM_RAISE TRIM_LOWER WEIGHT0 WEIGHT1 WEIGHT2 WEIGHT3 WEIGHT4
    }
}

proc bench::note {text} {
    puts stderr "model: $text"
}

# Fetch a required setting
proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Check that a file exists
proc bench::need {path} {
    if {![file isfile $path]} {
        error "missing file: $path"
    }
    return $path
}

# Write a text file
proc bench::write {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# Complex arithmetic on {re im} pairs
proc bench::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc bench::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc bench::cneg {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}

proc bench::cinv {a} {
    lassign $a re im
    set norm [expr {$re * $re + $im * $im}]
    if {$norm == 0.0} {
        error "division by a zero admittance"
    }
    return [list [expr {$re / $norm}] [expr {-$im / $norm}]]
}

proc bench::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Run one deck in ngspice and return its "name = value" lines as a dict
proc bench::spice {deck} {
    set log [file rootname $deck].log
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    write $log [list $output]

    # Match the messages ngspice gives for a failed load, analysis or measure
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such vector|Unable to open input file|could not find a valid modelname|Undefined parameter|Cannot compute substitute|Expression err|Formula\(\) error|failed!}
    foreach line [split $output \n] {
        if {[regexp $pattern $line]} {
            error "ngspice on [file tail $deck]: [string trim $line] (see $log)"
        }
        if {[string match "*Transient op finished*" $line]} {
            note "[file tail $deck] converged only through the transient operating point"
        }
    }
    if {$failed} {
        error "ngspice on [file tail $deck] exited with an error (see $log)"
    }

    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} [string trim $line] -> name value]} {
            if {[dict exists $values $name]} {
                error "ngspice on [file tail $deck] printed $name twice"
            }
            dict set values $name $value
        }
    }
    return $values
}

# Check that a reading is a finite number
proc bench::number {text what} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || !($value > -1e300 && $value < 1e300)} {
        error "$what is not a finite number: $text"
    }
    return $value
}

# Read one number that a deck must have printed
proc bench::value {values name} {
    if {![dict exists $values $name]} {
        error "no reading of $name"
    }
    return [number [dict get $values $name] "reading $name"]
}

# Read a complex reading printed as NAME_re and NAME_im
proc bench::phasor {values name} {
    return [list [value $values ${name}_re] [value $values ${name}_im]]
}

# Write the deck header shared by every transistor run
proc bench::preamble {title header netlist} {
    variable root
    return [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$root/spice/refbuf_amp.spice\"" \
        ".include \"$root/benches/fixture/code.spice\""]
}

# Read the closed-loop operating points at the trim codes
proc bench::operating_points {header netlist codes} {
    variable root
    variable vref

    set lines [preamble "refbuf_amp operating points against trim code" $header $netlist]
    lappend lines ".include \"$root/benches/fixture/supply.spice\"" "" \
        "* reference through its source impedance" \
        "Vref vrefsrc 0 $vref" \
        "Rref vrefsrc vref 5k" "" \
        "* unity gain, sensed at the line" \
        "Xamp vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 refbuf_amp" \
        "Cline vout 0 2p" "" \
        ".options reltol=1e-6 vntol=1e-9" "" \
        ".control" \
        "set numdgt=12"

    # Destroy old plots first, so that a failed op cannot leave a stale reading behind
    foreach code $codes {
        set tag [expr {$code < 0 ? "m[expr {-$code}]" : "p$code"}]
        set magnitude [expr {abs($code)}]
        lappend lines "destroy all" "alterparam sign_bit=[expr {$code < 0}]"
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            lappend lines "alterparam mag$bit=[expr {($magnitude >> $bit) & 1}]"
        }
        lappend lines "reset" "op" \
            "let offset_$tag = v(vout) - v(vrefsrc)" \
            "let vout_$tag = v(vout)" \
            "let out1_$tag = v(xamp.out1)" \
            "print offset_$tag vout_$tag out1_$tag"
    }
    lappend lines ".endc" ".end"

    write operating_points.sp $lines
    note "operating points at codes [join $codes {, }]"
    set values [spice operating_points.sp]

    set result {}
    foreach code $codes {
        set tag [expr {$code < 0 ? "m[expr {-$code}]" : "p$code"}]
        dict set result $code offset [value $values offset_$tag]
        dict set result $code vout [value $values vout_$tag]
        dict set result $code out1 [value $values out1_$tag]
    }
    return $result
}

# Read admittances and limits with out1 and vout held at the operating point
proc bench::held_runs {header netlist v1q voq vdd} {
    variable vref
    variable high_hz
    variable low_hz
    variable steer

    set lines [preamble "refbuf_amp with out1 and vout held" $header $netlist]
    lappend lines "" \
        "Vdd vdd 0 {vdd}" \
        "Vref vrefsrc 0 $vref" "" \
        "* bench current for each copy, as the supply fixture gives it" \
        ".subckt bench_bias vdd ibias" \
        "Ibias vdd ibias 10u" \
        "Rbias ibias 0 10meg" \
        "Cbias ibias 0 0.2p" \
        ".ends bench_bias" "" \
        "* A source on xNAME.out1 holds the amplifier's inner node out1, because ngspice" \
        "* names inner nodes by their instance path."

    # Each copy: name, out1 source, vout source (empty leaves vout free), vsense source
    set hold_v1 "dc $v1q"
    set hold_vo "dc $voq"
    set copies [list \
        pair   $hold_v1          $hold_vo          "dc $voq ac 1" \
        first  "$hold_v1 ac 1"   $hold_vo          $hold_vo \
        second $hold_v1          "$hold_vo ac 1"   $hold_vo \
        rise   $hold_v1          $hold_vo          "dc [expr {$voq - $steer}]" \
        fall   $hold_v1          $hold_vo          "dc [expr {$voq + $steer}]" \
        sink   "dc $vdd"         $hold_vo          $hold_vo \
        high   "dc 0"            {}                $hold_vo \
        low    "dc $vdd"         {}                $hold_vo]
    foreach {name out1 vout vsense} $copies {
        lappend lines "" \
            "Xbias_$name vdd ibias_$name bench_bias" \
            "Rref_$name vrefsrc vref_$name 5k" \
            "X$name vdd 0 ibias_$name vref_$name vsense_$name vout_$name pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 refbuf_amp" \
            "Cline_$name vout_$name 0 2p" \
            "Vout1_$name x$name.out1 0 $out1" \
            "Vsense_$name vsense_$name 0 $vsense"
        if {$vout ne {}} {
            lappend lines "Vvout_$name vout_$name 0 $vout"
        }
    }

    # Print DC currents, then each held current as real and imaginary parts at both frequencies
    set currents {pair_out1 i(vout1_pair) first_out1 i(vout1_first) first_vout i(vvout_first)
        second_out1 i(vout1_second) second_vout i(vvout_second)}
    lappend lines "" ".options reltol=1e-6 vntol=1e-9" "" ".control" "set numdgt=12" "op" \
        "let hold_first_out1 = i(vout1_first)" \
        "let hold_second_vout = i(vvout_second)" \
        "let rise_out1 = i(vout1_rise)" \
        "let fall_out1 = i(vout1_fall)" \
        "let sink_vout = i(vvout_sink)" \
        "let high_vout = v(vout_high)" \
        "let low_vout = v(vout_low)" \
        "print hold_first_out1 hold_second_vout rise_out1 fall_out1 sink_vout high_vout low_vout"
    foreach {band frequency} [list low $low_hz high $high_hz] {
        lappend lines "destroy all" "ac lin 1 $frequency $frequency"
        foreach {name vector} $currents {
            lappend lines "let ${band}_${name}_re = real($vector)" \
                "let ${band}_${name}_im = imag($vector)" \
                "print ${band}_${name}_re ${band}_${name}_im"
        }
    }
    lappend lines ".endc" ".end"

    write held.sp $lines
    note "held runs, out1 at [format %.4f $v1q] V and vout at [format %.4f $voq] V"
    return [spice held.sp]
}

# Read the transistor open loop, broken as the openloop bench breaks it, on a finer sweep
proc bench::open_loop {header netlist} {
    variable root
    variable vref

    set lines [preamble "refbuf_amp open-loop gain" $header $netlist]
    lappend lines ".include \"$root/benches/fixture/supply.spice\"" "" \
        "Vref vsrc 0 $vref" \
        "Rref vsrc vref 5k" "" \
        "Xamp vdd 0 ibias vref vsense vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 refbuf_amp" \
        "Cline vout 0 2p" "" \
        "* break the loop at vsense for AC, closed for DC" \
        "Lbreak vout vsense 1g" \
        "Cinject vsense inject 1" \
        "Vinject inject 0 dc 0 ac 1" "" \
        ".control" \
        "set numdgt=12" \
        "ac dec 100 0.01 1g" \
        "let loop = -v(vout)/v(vsense)" \
        "let loop_db = db(loop)" \
        "let loop_deg = cph(loop)*180/pi" \
        "meas ac gain_db find loop_db at=0.01" \
        "meas ac ugb_hz when loop_db=0" \
        "meas ac phase_ugb find loop_deg when loop_db=0" \
        "let open_gain_db = gain_db" \
        "let open_ugb_hz = ugb_hz" \
        "let open_pm_deg = 180 + phase_ugb" \
        "print open_gain_db open_ugb_hz open_pm_deg" \
        ".endc" ".end"

    write open_loop.sp $lines
    note "transistor open loop at vref $vref V"
    return [spice open_loop.sp]
}

# Read one figure of the operating point at a trim code
proc bench::point {points code name} {
    if {![dict exists $points $code $name]} {
        error "no $name in the operating point at code $code"
    }
    return [number [dict get $points $code $name] "$name at code $code"]
}

# Fit the mirror doublet and the pair's excess pole to the pair's transadmittance at one frequency
# The model's first stage gives y = D P per unit GM1, with D = (1 + ja/2) / (1 + ja) at
# a = f/FM and P = 1 / (1 + jb) at b = f/FP. Re(D/y) = 1 is a quadratic in a, and b = Im(D/y).
proc bench::fit_pair {ratio frequency} {
    variable step

    lassign [cinv $ratio] u v
    if {$u >= 2.0} {
        error [format "the pair's transadmittance at %g Hz is %.4f of its DC value, which no doublet and pole give" \
            $frequency [cabs $ratio]]
    }
    set discriminant [expr {$v * $v - 8 * (2 - $u) * (1 - $u)}]
    if {$discriminant < 0.0} {
        error [format "no doublet and pole give the pair's transadmittance at %g Hz (%.4f at %.2f deg)" \
            $frequency [cabs $ratio] [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180 / acos(-1)}]]
    }

    # Both roots fit the reading. The larger a (the lower FM) is tried first, because it is
    # positive whenever either root is, and a root is kept only if its pole lags.
    set root [expr {sqrt($discriminant)}]
    foreach a [list [expr {($v + $root) / (2 * (2 - $u))}] [expr {($v - $root) / (2 * (2 - $u))}]] {
        set b [expr {((1 + $a * $a / 2) * $v - $a * $u / 2) / (1 + $a * $a)}]
        if {$a > 0.0 && $b > 0.0} {
            set mirror [expr {$frequency / $a}]
            set pole [expr {$frequency / $b}]

            # The model's Euler step must resolve both frequencies
            foreach {name value} [list FM $mirror FP $pole] {
                if {2 * acos(-1) * $value * $step > 0.1} {
                    error [format "%s of %.4g Hz is too fast for the model's %g s step" $name $value $step]
                }
            }
            return [list $mirror $pole]
        }
    }
    error [format "no mirror doublet with a lagging pole gives the pair's transadmittance at %g Hz" $frequency]
}

# Derive the model's parameters with the model's own node equations
proc bench::derive {points held vdd} {
    variable high_hz
    variable hold_limit

    set omega [expr {2 * acos(-1) * $high_hz}]

    # operating point at code 0
    set params [dict create VDD [number $vdd "vdd"]]
    dict set params V1Q [point $points 0 out1]
    dict set params VOQ [point $points 0 vout]

    # The holds must sit at the closed loop's point, where they carry no current.
    foreach name {hold_first_out1 hold_second_vout} {
        set current [value $held $name]
        if {abs($current) > $hold_limit} {
            error [format "%s carries %.3g A at DC, so the hold is off the operating point" $name $current]
        }
    }

    # Injected currents are -i(V), because ngspice counts a source's current from + through it.
    # With vsense driven, out1's source injects i1 = -GM1 D P vsense, where D is the mirror
    # doublet (1 + s/(2 wm)) / (1 + s/wm) and P the excess pole 1 / (1 + s/wp), so
    # i(V) = GM1 D P per volt.
    set pair_low [phasor $held low_pair_out1]
    set pair_high [phasor $held high_pair_out1]

    # two-port of the held nodes: Y11 and Y21 with out1 driven, Y12 and Y22 with vout driven
    foreach band {low high} {
        set y11($band) [cneg [phasor $held ${band}_first_out1]]
        set y21($band) [cneg [phasor $held ${band}_first_vout]]
        set y12($band) [cneg [phasor $held ${band}_second_out1]]
        set y22($band) [cneg [phasor $held ${band}_second_vout]]
    }

    # Model: Y11 = GO1 + sC1 + Ym, Y12 = -Ym, Y21 = GM6 - Ym, Y22 = GO2 + sC2 + Ym,
    # with the Miller branch Ym = 1 / (RZ + 1/(s CC)).
    dict set params GM1 [lindex $pair_low 0]
    dict set params GO1 [lindex [cadd $y11(low) $y12(low)] 0]
    dict set params GM6 [lindex [csub $y21(low) $y12(low)] 0]
    dict set params GO2 [lindex [cadd $y22(low) $y12(low)] 0]
    dict set params C1 [expr {[lindex [cadd $y11(high) $y12(high)] 1] / $omega}]
    dict set params C2 [expr {[lindex [cadd $y22(high) $y12(high)] 1] / $omega}]
    set miller [cinv [cneg $y12(high)]]
    dict set params RZ [lindex $miller 0]
    if {[lindex $miller 1] >= 0.0} {
        error "the Miller branch is not capacitive at $high_hz Hz"
    }
    dict set params CC [expr {-1.0 / ($omega * [lindex $miller 1])}]

    # doublet and pole, in magnitude and phase
    set gm1 [dict get $params GM1]
    if {$gm1 <= 0.0} {
        error "the pair's DC transadmittance is $gm1 S"
    }
    set ratio [list [expr {[lindex $pair_high 0] / $gm1}] [expr {[lindex $pair_high 1] / $gm1}]]
    lassign [fit_pair $ratio $high_hz] mirror pole
    dict set params FM $mirror
    dict set params FP $pole

    # tail steered to either side, M6 off, and the swing
    set rise [expr {-[value $held rise_out1]}]
    set fall [value $held fall_out1]
    note [format "tail current %.3f uA steered to out1 and %.3f uA from it" [expr {$rise * 1e6}] [expr {$fall * 1e6}]]
    dict set params ITAIL [expr {($rise + $fall) / 2}]
    dict set params ISINK [expr {-[value $held sink_vout]}]
    dict set params VOUT_MAX [value $held high_vout]
    dict set params VOUT_MIN [value $held low_vout]

    # Output shifts are scaled to the input by the model's own closed-loop gain.
    set gain [expr {[dict get $params GM1] / [dict get $params GO1] * [dict get $params GM6] / [dict get $params GO2]}]
    set closed [expr {$gain / (1 + $gain)}]
    set zero [point $points 0 offset]
    dict set params VOS $zero
    set total 0.0
    for {set bit 0} {$bit <= 4} {incr bit} {
        set raise($bit) [expr {([point $points [expr {1 << $bit}] offset] - $zero) / $closed}]
        set total [expr {$total + $raise($bit)}]
    }

    # One unit is the mean over the 31 units of the five bits, and the negative sign
    # shares the weights of the positive one.
    set unit [expr {$total / 31}]
    dict set params TRIM_RAISE $unit
    for {set bit 0} {$bit <= 4} {incr bit} {
        dict set params WEIGHT$bit [expr {$raise($bit) / $unit}]
    }
    set lower [expr {($zero - [point $points -16 offset]) / $closed}]
    dict set params TRIM_LOWER [expr {$lower / [dict get $params WEIGHT4]}]

    # Every parameter must be finite and positive, VOS and VOUT_MIN aside, and the
    # operating point must lie inside the swing
    dict for {name value} $params {
        set value [number $value "derived $name"]
        if {$name ni {VOS VOUT_MIN} && $value <= 0.0} {
            error "derived $name is $value"
        }
    }
    dict with params {
        if {!($VOUT_MIN < $VOQ && $VOQ < $VOUT_MAX && $V1Q < $VDD)} {
            error "vout at $VOQ V lies outside $VOUT_MIN to $VOUT_MAX V, or out1 at $V1Q V above vdd"
        }
    }

    # Round every parameter once, so that the model runs and model_params.txt hold the same set
    dict for {name value} $params {
        dict set params $name [format %.9g $value]
    }
    return $params
}

# Compile one model bench with the derived parameters
proc bench::compile {bench params {extra {}}} {
    variable root
    variable names

    set overrides {}
    foreach name $names {
        lappend overrides ".$name\([dict get $params $name]\)"
    }
    lappend overrides {*}$extra
    set output [exec iverilog -g2012 -Wall -DMODEL_PARAMS=[join $overrides ,] \
        -I [file join $root benches] -o $bench.vvp \
        [need [file join $root benches $bench.sv]] [need [file join $root model refbuf_model.sv]] 2>@1]
    if {$output ne {}} {
        note "iverilog on $bench: $output"
    }
}

# Run a compiled model bench and return its output lines
proc bench::simulate {bench args} {
    variable runs

    incr runs
    set output [exec vvp -n $bench.vvp {*}$args 2>@1]
    set file [open $bench.log a]
    puts $file "vvp $bench.vvp $args"
    puts $file $output
    close $file
    foreach line [split $output \n] {
        if {[string match -nocase "error*" [string trim $line]]} {
            error "$bench: [string trim $line]"
        }
    }
    return [split $output \n]
}

# Read the model's loop gain at one sine period in model steps, as {frequency log_gain phase}
proc bench::loop_gain {period} {
    variable vref
    variable settle
    variable periods

    set readings {}
    foreach line [simulate model_gain +period=$period +periods=$periods +settle=$settle +vref=$vref] {
        if {[regexp {^window (\d) frequency_hz (\S+) gain (\S+) phase_deg (\S+)$} $line -> window hz gain degrees]} {
            dict set readings $window [list $hz $gain $degrees]
        }
    }
    if {[dict size $readings] != 2} {
        error "model_gain gave no reading at period $period"
    }
    lassign [dict get $readings 1] hz first
    lassign [dict get $readings 2] hz gain degrees
    set hz [number $hz "model_gain frequency"]
    set first [number $first "model_gain gain"]
    set gain [number $gain "model_gain gain"]
    set degrees [number $degrees "model_gain phase"]
    if {$gain <= 0.0} {
        error "model_gain read a gain of $gain"
    }

    # The two halves of the window agree once the start-up has died away
    if {abs($first - $gain) > 1e-6 * $gain} {
        error [format "model_gain not settled at %.6g Hz: %.9g then %.9g" $hz $first $gain]
    }
    note [format "model loop gain %.6f at %.6f MHz, %.2f deg" $gain [expr {$hz / 1e6}] $degrees]
    return [list $hz [expr {log($gain)}] $degrees]
}

# Interpolate the unity crossing between a reading above it and one below, each
# {frequency log_gain phase}, and return {frequency phase_margin}
# Log gain and phase are taken as straight in log frequency between the two.
proc bench::unity {above below} {
    lassign $above above_hz above_level above_deg
    lassign $below below_hz below_level below_deg
    if {!($above_level > 0.0 && $below_level <= 0.0)} {
        error "loop gains of [expr {exp($above_level)}] and [expr {exp($below_level)}] do not bracket 1"
    }
    set fraction [expr {$above_level / ($above_level - $below_level)}]
    set hz [expr {exp(log($above_hz) + $fraction * (log($below_hz) - log($above_hz)))}]
    set degrees [expr {$above_deg + $fraction * ($below_deg - $above_deg)}]
    return [list $hz [expr {180.0 + $degrees}]]
}

# Find where the model's loop gain crosses 1, by a bracketed search on the sine period, and
# return {frequency phase_margin} there
proc bench::model_ugb {params start_hz} {
    variable step

    compile model_gain $params

    # Bracket the crossing, starting at the transistors' UGB: a long period sees gain
    # above 1 and a short one below
    set period [expr {max(8, round(1.0 / ($start_hz * $step)))}]
    set long {}
    set short {}
    set tries 0
    while {$long eq {} || $short eq {}} {
        if {[incr tries] > 12} {
            error "no unity crossing of the model's loop gain near [expr {$start_hz / 1e6}] MHz"
        }
        set reading($period) [loop_gain $period]
        lassign $reading($period) hz($period) level($period)
        if {$level($period) > 0} {
            set long $period
            set period [expr {max(8, round($period / 1.25) - 1)}]
        } else {
            set short $period
            set period [expr {round($period * 1.25) + 1}]
        }
    }

    # Narrow it by false position on log gain against log period, halving the weight of an
    # end kept twice (Illinois), until the two ends are neighbouring periods.
    set weight(long) 1.0
    set weight(short) 1.0
    set kept {}
    while {$long - $short > 1} {
        set high [expr {$level($long) * $weight(long)}]
        set low [expr {$level($short) * $weight(short)}]
        set position [expr {log($short) + (log($long) - log($short)) * (0 - $low) / ($high - $low)}]
        set period [expr {min($long - 1, max($short + 1, round(exp($position))))}]
        set reading($period) [loop_gain $period]
        lassign $reading($period) hz($period) level($period)
        if {$level($period) > 0} {
            set long $period
            set side long
        } else {
            set short $period
            set side short
        }
        set other [expr {$side eq "long" ? "short" : "long"}]
        set weight($side) 1.0
        set weight($other) [expr {$kept eq $side ? $weight($other) / 2 : 1.0}]
        set kept $side
    }

    # Interpolate between the two neighbouring periods
    return [unity $reading($long) $reading($short)]
}

# Read the model's output offset in mV at every code from -31 to 31, and at code 0 after the
# reference step under the key step
proc bench::model_codes {params} {
    variable vref
    variable settle
    variable dwell
    variable drift_limit_mv
    variable reference_step

    compile model_trim $params
    set offsets {}
    foreach line [simulate model_trim +settle=$settle +dwell=$dwell +tolerance_mv=$drift_limit_mv \
            +vref=$vref +step=$reference_step] {
        if {[regexp {^code (-?\d+) offset_mv (\S+) drift_mv (\S+)$} $line -> code offset drift]} {
            set key $code
        } elseif {[regexp {^step_v (\S+) offset_mv (\S+) drift_mv (\S+)$} $line -> size offset drift]} {
            if {abs([number $size "model_trim reference step"] - $reference_step) > 1e-6} {
                error "model_trim stepped the reference by $size V, not $reference_step V"
            }
            set key step
        } else {
            continue
        }
        set offset [number $offset "model_trim offset at $key"]
        set drift [number $drift "model_trim drift at $key"]
        if {abs($drift) > $drift_limit_mv} {
            error "model_trim not settled at $key: $drift mV in the last quarter of the dwell"
        }
        dict set offsets $key $offset
    }
    for {set code -31} {$code <= 31} {incr code} {
        if {![dict exists $offsets $code]} {
            error "model_trim gave no reading at code $code"
        }
    }
    if {![dict exists $offsets step]} {
        error "model_trim gave no reading after the reference step"
    }
    return $offsets
}

# Take the smallest and the largest step in mV between neighbouring codes from -31 to 31
proc bench::step_range {offsets} {
    set steps {}
    for {set code -31} {$code < 31} {incr code} {
        foreach neighbour [list $code [expr {$code + 1}]] {
            if {![dict exists $offsets $neighbour]} {
                error "no model offset at code $neighbour"
            }
        }
        set low [number [dict get $offsets $code] "model offset at code $code"]
        set high [number [dict get $offsets [expr {$code + 1}]] "model offset at code [expr {$code + 1}]"]
        lappend steps [expr {$high - $low}]
    }
    return [list [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]]
}

# Take the DC loop gain in dB from the closed-loop offsets in mV before and after a reference
# step in V
# In unity gain the offset falls by step / (1 + A) when the reference rises by step.
proc bench::dc_gain_db {before after step} {
    set before [number $before "offset before the reference step"]
    set after [number $after "offset after the reference step"]
    set step [number $step "reference step"]
    set fall [expr {($before - $after) / 1e3 / $step}]
    if {!($fall > 0.0 && $fall < 1.0)} {
        error [format "the offset moved by %.6g of the reference step, which no loop gain above 0 gives" $fall]
    }
    return [expr {20 * log10(1.0 / $fall - 1.0)}]
}

# Take the worst difference in mV between the model's offsets (mV) and the transistors'
# operating points (V) at the given codes
proc bench::offset_error {offsets points codes} {
    set worst 0.0
    foreach code $codes {
        if {![dict exists $offsets $code]} {
            error "no model offset at code $code"
        }
        set model [number [dict get $offsets $code] "model offset at code $code"]
        set transistor [expr {[point $points $code offset] * 1e3}]
        set worst [expr {max($worst, abs($model - $transistor))}]
    }
    return $worst
}

# Read the transistors' wake from power-down, with the line starting at 0 V
proc bench::transistor_wake {header netlist} {
    variable root
    variable wake_vref
    variable wake_release
    variable wake_final
    variable wake_band

    # code.spice holds pd low through its own inverter, so this deck drives the amplifier's pd
    # from a second one on a net of its own
    set lines [preamble "refbuf_amp wake from power-down" $header $netlist]
    lappend lines ".include \"$root/benches/fixture/supply.spice\"" "" \
        "Vref vrefsrc 0 $wake_vref" \
        "Rref vrefsrc vref 5k" \
        "Vwake wake_n 0 pwl(0 0 $wake_release 0 [expr {$wake_release + 1e-9}] \{vdd\})" \
        "Xwake wake_n 0 0 vdd vdd pd_wake sky130_fd_sc_hd__inv_1" "" \
        "Xamp vdd 0 ibias vref vout vout pd_wake trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 refbuf_amp" \
        "Cline vout 0 2p" \
        ".ic v(vout)=0" "" \
        ".options reltol=1e-5 vntol=1e-8 abstol=1e-13" "" \
        ".control" \
        "save v(vout)" \
        "tran 1n [expr {$wake_final + 50e-9}] 0 2n" \
        "meas tran wake_settled find v(vout) at=$wake_final" \
        "let wake_error = abs(v(vout) - wake_settled)" \
        "meas tran wake_last when wake_error=$wake_band cross=last from=$wake_release to=$wake_final" \
        "let transistor_wake_ns = (wake_last - $wake_release)*1e9" \
        "print transistor_wake_ns" \
        ".endc" ".end"

    write wake.sp $lines
    note "transistor wake from power-down at vref $wake_vref V"
    return [value [spice wake.sp] transistor_wake_ns]
}

# Read the model's wake with one bias time constant
proc bench::model_wake {params tau} {
    variable wake_vref
    variable wake_release
    variable wake_final
    variable wake_band

    # A 20 ps step is enough for the large-signal start-up, and keeps the bisection short.
    compile model_wake $params [list ".TAU_WAKE($tau)" ".VSTART(0.0)" ".STEP(20e-12)"]
    foreach line [simulate model_wake +release=$wake_release +final=$wake_final \
            +band=$wake_band +vref=$wake_vref] {
        if {[regexp {^wake_ns (\S+) final_v (\S+)$} $line -> wake final]} {
            if {abs([number $final "model_wake final line"] - $wake_vref) > 0.01} {
                error "model_wake: line ends at $final V, not near $wake_vref V"
            }
            return [number $wake "model_wake wake"]
        }
    }
    error "model_wake gave no reading"
}

# Find the bias time constant at which the model wakes as the transistors do
# The model's wake grows with TAU_WAKE, so bisect on its logarithm between 1 ns and 1 us.
proc bench::fit_wake {params target_ns} {
    set low 1e-9
    set high 1e-6
    if {[model_wake $params $low] > $target_ns} {
        note "the model wakes slower than the transistors even at TAU_WAKE = $low s"
        return $low
    }
    if {[model_wake $params $high] < $target_ns} {
        error "the model wakes faster than the transistors even at TAU_WAKE = $high s"
    }
    for {set round 0} {$round < 10} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        if {[model_wake $params $middle] < $target_ns} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [format %.4g [expr {sqrt($low * $high)}]]
}

proc bench::main {} {
    variable root
    variable names
    variable runs
    variable codes
    variable compared_codes
    variable reference_step

    set header [need [file normalize [setting SIGNOFF_HEADER]]]
    set netlist [need [file normalize [setting SIGNOFF_NETLIST]]]
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    foreach path {spice/refbuf_amp.spice benches/fixture/supply.spice benches/fixture/code.spice} {
        need [file join $root $path]
    }

    cd $folder
    note "corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {unnamed}}] at vdd $vdd V in [pwd]"
    write .spiceinit {"set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"}

    # transistor runs
    set points [operating_points $header $netlist $codes]
    set held [held_runs $header $netlist [point $points 0 out1] [point $points 0 vout] $vdd]
    set open [open_loop $header $netlist]
    set transistor_wake [transistor_wake $header $netlist]
    set transistor_hz [value $open open_ugb_hz]
    set transistor_pm [value $open open_pm_deg]
    set transistor_gain [value $open open_gain_db]
    note [format "transistor open loop: %.3f dB, UGB %.4f MHz, %.2f deg" $transistor_gain \
        [expr {$transistor_hz / 1e6}] $transistor_pm]

    # parameters, printed and written for other scripts
    set params [derive $points $held $vdd]
    set lines {}
    foreach name $names {
        set text "$name = [dict get $params $name]"
        lappend lines $text
        puts "param_$text"
    }

    # The bias time constant is fitted to the wake. The other runs keep the default, which
    # lets them start up in their settling time.
    set tau [fit_wake $params $transistor_wake]
    set model_wake [model_wake $params $tau]
    lappend lines "TAU_WAKE = $tau"
    puts "param_TAU_WAKE = $tau"
    write model_params.txt $lines
    note "wrote [file join [pwd] model_params.txt]"
    note "STEP keeps the model's default"

    # model runs
    lassign [model_ugb $params $transistor_hz] model_hz model_pm
    set offsets [model_codes $params]
    lassign [step_range $offsets] min_step max_step
    set model_gain [dc_gain_db [dict get $offsets 0] [dict get $offsets step] $reference_step]
    note "$runs model runs"

    # agreement with the transistors
    puts [format "ugb_error_pct = %.4f" [expr {abs($model_hz - $transistor_hz) / $transistor_hz * 100}]]
    puts [format "ugb_mhz = %.4f" [expr {$model_hz / 1e6}]]
    puts [format "transistor_ugb_mhz = %.4f" [expr {$transistor_hz / 1e6}]]
    puts [format "pm_error_deg = %.3f" [expr {abs($model_pm - $transistor_pm)}]]
    puts [format "pm_deg = %.3f" $model_pm]
    puts [format "transistor_pm_deg = %.3f" $transistor_pm]
    puts [format "gain_error_db = %.4f" [expr {abs($model_gain - $transistor_gain)}]]
    puts [format "gain_db = %.4f" $model_gain]
    puts [format "transistor_gain_db = %.4f" $transistor_gain]
    puts [format "offset_error_mv = %.5f" [offset_error $offsets $points $compared_codes]]
    foreach code $compared_codes {
        set tag [expr {$code < 0 ? "m[expr {-$code}]" : "p$code"}]
        puts [format "offset_%s_mv = %.5f" $tag [dict get $offsets $code]]
        puts [format "transistor_offset_%s_mv = %.5f" $tag [expr {[point $points $code offset] * 1e3}]]
    }

    # trim steps and wake
    puts [format "trim_step_mv = %.5f" [expr {([dict get $offsets 31] - [dict get $offsets -31]) / 62}]]
    puts [format "min_step_mv = %.5f" $min_step]
    puts [format "max_step_mv = %.5f" $max_step]
    puts [format "wake_ns = %.1f" $model_wake]
    puts [format "transistor_wake_ns = %.1f" $transistor_wake]
}

# Run only when called as a script, so that the tests can source it
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {bench::main} message]} {
        puts stderr "model failed: $message"
        exit 1
    }
}
