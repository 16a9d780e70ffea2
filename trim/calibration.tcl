# Calibration record on the model

set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root lib model.tcl]
source [file join $root trim procedure.tcl]

namespace eval calibration {
    variable codes_per_sweep 16
    variable nominal_weights {8 4 2 1}
}

# Gains of the 16 codes from a trim sweep log
proc calibration::sweep_gains {path} {
    variable codes_per_sweep
    set text [measure::read_text $path "trim sweep log"]
    set gains [lrepeat $codes_per_sweep {}]
    foreach {line code gain} [regexp -all -inline -line {^code\s+(\d+)\s+gain\s+(\S+) dB$} $text] {
        if {$code >= $codes_per_sweep || [lindex $gains $code] ne ""} {
            error "$path: code $code out of range or given twice"
        }
        measure::require_number $gain "$path code $code gain"
        lset gains $code $gain
    }
    if {[lsearch -exact $gains {}] >= 0} {
        error "$path: code [lsearch -exact $gains {}] missing"
    }
    return $gains
}

# Weights of the four trim groups, in units, from the 16 gains of a sweep
# k = (52 + sum of the output groups) / (52 + sum of the fed-back groups) is fitted to the gain change
# from code 8 by Gauss-Newton steps on ln k, starting from the nominal 8, 4, 2 and 1.
proc calibration::group_weights {gains} {
    variable nominal_weights
    measure::require_numbers $gains "sweep gains"
    if {[llength $gains] != 16} {
        error "a sweep needs 16 gains, not [llength $gains]"
    }
    set weights $nominal_weights
    for {set iteration 0} {$iteration < 8} {incr iteration} {
        set rows {}
        lassign [log_k_and_slopes $weights 8] reference reference_slopes
        for {set code 0} {$code < 16} {incr code} {
            if {$code == 8} {
                continue
            }
            lassign [log_k_and_slopes $weights $code] value slopes
            set measured [expr {([lindex $gains $code] - [lindex $gains 8]) * log(10.0) / 20.0}]
            set row [lmap slope $slopes reference_slope $reference_slopes {expr {$slope - $reference_slope}}]
            lappend row [expr {$measured - ($value - $reference)}]
            lappend rows $row
        }
        set change [least_squares $rows 4]
        set weights [lmap weight $weights delta $change {expr {$weight + $delta}}]
    }
    measure::require_numbers $weights "group weights"
    return $weights
}

# ln k of a code and its slopes against the four weights (groups 3 to 0)
proc calibration::log_k_and_slopes {weights code} {
    set output 52.0
    set feedback 52.0
    foreach weight $weights bit {3 2 1 0} {
        if {($code >> $bit) & 1} {
            set output [expr {$output + $weight}]
        } else {
            set feedback [expr {$feedback + $weight}]
        }
    }
    set slopes [lmap bit {3 2 1 0} {expr {(($code >> $bit) & 1) ? 1.0 / $output : -1.0 / $feedback}}]
    return [list [expr {log($output / $feedback)}] $slopes]
}

# Solve the normal equations of rows {x1 .. xn y} by Gaussian elimination
proc calibration::least_squares {rows count} {
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j <= $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set pivot 0} {$pivot < $count} {incr pivot} {
        set value [lindex $matrix $pivot $pivot]
        if {abs($value) < 1e-12} {
            error "least squares: singular system"
        }
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $i $pivot] / $value}]
            for {set j $pivot} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $pivot $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $count} {incr i} {
        lappend solution [expr {[lindex $matrix $i $count] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Mean and standard deviation
proc calibration::spread {values} {
    measure::require_numbers $values "values"
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Part-to-part terms from the mismatch run of the trim sweep
# The nominal run is the reference, so each sample gives a gain offset at code 8 and four relative weight errors.
proc calibration::mismatch_terms {nominal_log sample_logs} {
    set nominal [sweep_gains $nominal_log]
    set nominal_fit [group_weights $nominal]
    set offsets {}
    set errors {{} {} {} {}}
    foreach path $sample_logs {
        set gains [sweep_gains $path]
        lappend offsets [expr {[lindex $gains 8] - [lindex $nominal 8]}]
        foreach weight [group_weights $gains] reference $nominal_fit index {0 1 2 3} {
            lset errors $index [concat [lindex $errors $index] [expr {$weight / $reference - 1.0}]]
        }
    }
    set terms [dict create offset [spread $offsets]]
    foreach index {0 1 2 3} bit {3 2 1 0} {
        dict set terms weight$bit [spread [lindex $errors $index]]
    }
    return $terms
}

# Output noise density at 500 kHz from the noise bench log, in V/rtHz
proc calibration::output_noise {path} {
    set text [measure::read_text $path "noise bench log"]
    if {![regexp -line {^en_500k = (\S+)$} $text -> input] || ![regexp -line {^noise gain at 500 kHz: (\S+)$} $text -> gain]} {
        error "$path: no en_500k or noise gain line"
    }
    measure::require_number $input "input noise"
    measure::require_number $gain "noise gain"
    return [expr {$input * 1e-9 * $gain}]
}

# Seeded normal draw
proc calibration::normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
}

# Parameters of one virtual part at one temperature
proc calibration::part_parameters {base part} {
    variable nominal_weights
    dict set base gain_factor [expr {pow(10.0, [dict get $part offset_db] / 20.0)}]
    foreach bit {3 2 1 0} nominal $nominal_weights {
        dict set base weight$bit [expr {$nominal * (1.0 + [dict get $part error$bit])}]
    }
    return $base
}

# Measure command of the procedure on one parameter file, with a new noise seed for every capture
proc calibration::tone_command {program path noise supply} {
    return [list apply {{program path noise supply settle window frequency} {
        incr ::calibration_draw
        return [model::tone $program $path $::calibration_code in $frequency $procedure::tone_v \
            $settle $window $supply $noise $::calibration_draw]
    }} $program $path $noise $supply]
}

# Trim one part at 27 C and hold its code at the other temperatures
proc calibration::run_part {program folder index part bases temperatures noise supply} {
    set files {}
    foreach temperature $temperatures {
        set path [file join $folder part_${temperature}.txt]
        model::write_parameters $path [part_parameters [dict get $bases $temperature] $part]
        dict set files $temperature $path
    }
    set ::calibration_code 8
    set ::calibration_draw [expr {$index * 100}]
    set apply {apply {{code} {set ::calibration_code $code}}}
    set measure [tone_command $program [dict get $files 27] $noise $supply]
    set record [dict create index $index offset_db [dict get $part offset_db]]
    if {[catch {procedure::trim $apply $measure {apply {{line} {}}}} result]} {
        dict set record status "refused: $result"
        return $record
    }
    set code [dict get $result code]
    dict set record status trimmed
    dict set record code $code
    dict set record codes [dict get $result codes]
    dict set record tester_us [expr {[dict get $result tester_s] * 1e6}]
    dict set record before_db [lindex [dict get $result gains] [lsearch -exact [dict get $result codes] 8]]
    foreach temperature $temperatures {
        set measure [tone_command $program [dict get $files $temperature] $noise $supply]
        set ::calibration_code $code
        set amplitude [{*}$measure $procedure::settle_s [procedure::window_s] $procedure::tone_hz]
        dict set record after_$temperature [measure::gain_db $amplitude $procedure::tone_v]
    }
    return $record
}

# Folder of one run of a bench at a temperature, as signoff sim names it
proc calibration::run_folder {folder bench temperature} {
    set found {}
    foreach name [list tt_temp_$temperature tt_temp_$temperature.0] {
        if {[file isdirectory [file join $folder spec $bench $name]]} {
            lappend found [file join $folder spec $bench $name]
        }
    }
    if {[llength $found] != 1} {
        error "no single run of $bench at tt, $temperature C under $folder"
    }
    return [lindex $found 0]
}

# Share of values inside a band
proc calibration::inside {values low high} {
    set count 0
    foreach value $values {
        if {$value >= $low && $value <= $high} {
            incr count
        }
    }
    return $count
}

# Summary line of a list of gains
proc calibration::summary {values} {
    lassign [spread $values] mean sigma
    return [format "%.3f | %.3f | %.3f | %.3f" $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Trim every part and write the record
proc calibration::main {runs count record_path table_path} {
    set temperatures {27 0 85}

    # model parameters at the three temperatures
    set bases {}
    foreach temperature $temperatures {
        dict set bases $temperature [model::read_parameters \
            [file join [run_folder [file join $runs model] model $temperature] model_parameters.txt]]
    }
    set supply [dict get $bases 27 vdd_level]

    # part-to-part spread and noise
    set sweeps [file join $runs mismatch spec trimsweep]
    set sample_logs [lsort -dictionary [glob -nocomplain [file join $sweeps tt_sample_* command.log]]]
    if {[llength $sample_logs] < 10} {
        error "the mismatch run under $sweeps has [llength $sample_logs] samples, at least 10 needed"
    }
    set terms [mismatch_terms [file join $sweeps tt command.log] $sample_logs]
    set noise [output_noise [file join $runs noise spec noise tt run.log]]
    lassign [dict get $terms offset] offset_mean offset_sigma
    puts [format "mismatch run: %d samples, code 8 offset %.3f dB, sigma %.3f dB" \
        [llength $sample_logs] $offset_mean $offset_sigma]
    foreach bit {3 2 1 0} {
        puts [format "  group %d weight sigma %.2f%%" $bit [expr {100.0 * [lindex [dict get $terms weight$bit] 1]}]]
    }
    puts [format "output noise density at 500 kHz: %.3g V/rtHz" $noise]

    # virtual parts
    set folder [file dirname $table_path]
    file mkdir $folder
    set program [model::build $folder]
    expr {srand(1)}
    set records {}
    for {set index 1} {$index <= $count} {incr index} {
        set part [dict create offset_db [expr {$offset_mean + $offset_sigma * [normal]}]]
        foreach bit {3 2 1 0} {
            dict set part error$bit [expr {[lindex [dict get $terms weight$bit] 1] * [normal]}]
        }
        lappend records [run_part $program $folder $index $part $bases $temperatures $noise $supply]
        if {$index % 100 == 0} {
            puts "  $index parts trimmed"
            flush stdout
        }
    }

    # part table
    set channel [open $table_path w]
    puts $channel "part,offset_db,status,code,codes,tester_us,before_db,after_27_db,after_0_db,after_85_db"
    foreach record $records {
        if {[dict get $record status] eq "trimmed"} {
            puts $channel [format "%d,%.4f,trimmed,%d,%s,%.1f,%.4f,%.4f,%.4f,%.4f" [dict get $record index] \
                [dict get $record offset_db] [dict get $record code] [join [dict get $record codes] " "] \
                [dict get $record tester_us] [dict get $record before_db] [dict get $record after_27] \
                [dict get $record after_0] [dict get $record after_85]]
        } else {
            puts $channel [format "%d,%.4f,\"%s\",,,,,,," [dict get $record index] [dict get $record offset_db] \
                [string map {\" '} [dict get $record status]]]
        }
    }
    close $channel

    # summary
    set trimmed {}
    set refused {}
    foreach record $records {
        if {[dict get $record status] eq "trimmed"} {
            lappend trimmed $record
        } else {
            lappend refused $record
        }
    }
    if {[llength $trimmed] < 2} {
        error "fewer than two parts were trimmed"
    }
    set before [lmap record $trimmed {dict get $record before_db}]
    set tester [lmap record $trimmed {dict get $record tester_us}]
    set all_inside 0
    foreach record $trimmed {
        set good 1
        foreach temperature $temperatures {
            set gain [dict get $record after_$temperature]
            if {$gain < 23.5 || $gain > 24.5} {
                set good 0
            }
        }
        incr all_inside $good
    }
    set codes {}
    foreach record $trimmed {
        dict incr codes [dict get $record code]
    }

    set channel [open $record_path w]
    puts $channel "<!-- generated by make calibration (trim/calibration.tcl); do not edit -->"
    puts $channel "# Calibration record"
    puts $channel ""
    puts $channel [format "This record was made by \`make calibration\` on %s UTC. It trims %d virtual parts on the real-number model with the production procedure at 27 C, then holds each code at 0 C and 85 C." \
        [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1] $count]
    puts $channel ""
    puts $channel "## Inputs"
    puts $channel ""
    puts $channel "| input | source | value |"
    puts $channel "|---|---|---|"
    puts $channel "| model parameters at 0, 27 and 85 C | \`signoff sim signoff/preamp.toml model --corner tt --at temp=0,27,85\`, block benches on the extracted leaf blocks | gm_in [format %.2f [expr {[dict get $bases 27 gm_in] * 1e3}]] mS, g_out [format %.3f [expr {[dict get $bases 27 g_out] * 1e3}]] mS at 27 C |"
    puts $channel [format "| code 8 gain offset, part to part | \`signoff sim signoff/preamp.toml trimsweep --corner tt --samples 20\` on the extracted core, %d samples | mean %.3f dB, sigma %.3f dB |" \
        [llength $sample_logs] $offset_mean $offset_sigma]
    puts $channel [format "| trim group weight error | the same run, fitted from the 16 codes of each sample | sigma %s %% (groups 3 to 0) |" \
        [join [lmap bit {3 2 1 0} {format %.2f [expr {100.0 * [lindex [dict get $terms weight$bit] 1]}]}] ", "]]
    puts $channel [format "| output noise at 500 kHz, added to the tone with a seed for each measurement | \`signoff sim signoff/preamp.toml noise --corner tt\`, extracted core | %.1f nV/rtHz |" [expr {$noise * 1e9}]]
    puts $channel ""
    puts $channel "Each part draws its gain offset and its four group weight errors from normal distributions with these sigmas, with a fixed seed. The offset and the weight errors are taken as independent of temperature, and the temperature behaviour is that of the model's parameters at tt."
    puts $channel ""
    puts $channel "## Results"
    puts $channel ""
    puts $channel "| gain at 500 kHz (dB) | mean | sigma | min | max |"
    puts $channel "|---|---|---|---|---|"
    puts $channel "| before trim, code 8, 27 C | [summary $before] |"
    foreach temperature $temperatures {
        puts $channel "| after trim, held at $temperature C | [summary [lmap record $trimmed {dict get $record after_$temperature}]] |"
    }
    puts $channel ""
    puts $channel "| figure | value |"
    puts $channel "|---|---|"
    puts $channel [format "| parts trimmed | %d of %d |" [llength $trimmed] $count]
    foreach temperature $temperatures {
        set inside [inside [lmap record $trimmed {dict get $record after_$temperature}] 23.5 24.5]
        puts $channel [format "| within 24 +/- 0.5 dB at %d C | %d (%.1f%%) |" $temperature $inside [expr {100.0 * $inside / $count}]]
    }
    puts $channel [format "| within 24 +/- 0.5 dB at 0, 27 and 85 C | %d (%.1f%%) |" $all_inside [expr {100.0 * $all_inside / $count}]]
    puts $channel [format "| codes tried per part | %.2f on average, %d at most |" \
        [expr {[tcl::mathop::+ {*}[lmap record $trimmed {llength [dict get $record codes]}]] / double([llength $trimmed])}] \
        [tcl::mathfunc::max {*}[lmap record $trimmed {llength [dict get $record codes]}]]]
    puts $channel [format "| tester time per part | %.0f us on average, %.0f us at most |" \
        [lindex [spread $tester] 0] [tcl::mathfunc::max {*}$tester]]
    puts $channel "| chosen codes | [join [lmap code [lsort -integer [dict keys $codes]] {format "%d: %d" $code [dict get $codes $code]}] ", "] |"
    puts $channel ""
    if {[llength $refused] == 0} {
        puts $channel "No part was refused by the procedure."
    } else {
        puts $channel "Parts refused by the procedure:"
        puts $channel ""
        foreach record $refused {
            puts $channel [format "- part %d (offset %.3f dB): %s" [dict get $record index] [dict get $record offset_db] [dict get $record status]]
        }
    }
    set outside [expr {$count - $all_inside}]
    puts $channel ""
    puts $channel [format "%d parts end outside 24 +/- 0.5 dB at one of the three temperatures or were refused. The part table is written to \`%s\` and is not kept in the repository." $outside $table_path]
    close $channel
    puts "record written to $record_path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv runs count record_path table_path
    calibration::main $runs $count $record_path $table_path
}
