# Calibration record on the model

set calibration_root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $calibration_root lib model.tcl]
source [file join $calibration_root lib units.tcl]
source [file join $calibration_root trim procedure.tcl]
source [file join $calibration_root doc results.tcl]
package require math::linearalgebra
package require math::statistics

namespace eval calibration {
    variable root $::calibration_root
    variable script [file join $::calibration_root trim calibration.tcl]
    variable temperatures {27 0 85}
    variable workers 3
    variable seed 1
    variable trim_command procedure::trim

    # digitizer of the trim procedure document, and the tester's noise budget
    variable digitizer_rate_hz 100e6
    variable digitizer_bandwidth_hz 100e6
    variable digitizer_noise_v 60e-6
    variable source_noise 0.2e-9

    # two-sided 95% intervals
    variable z95 1.959963985

    # state of the part being trimmed
    variable code_applied 8
    variable capture_seed 1
}

# Unit counts of the load cell
proc calibration::unit_counts {} {
    variable root
    return [units::counts [file join $root cells scrim_load.spice]]
}

# Gains of the 16 codes from a trim sweep log
proc calibration::sweep_gains {path} {
    set text [measure::read_text $path "trim sweep log"]
    set gains [lrepeat 16 {}]
    foreach {line code gain} [regexp -all -inline -line {^code\s+(\d+)\s+gain\s+(\S+) dB$} $text] {
        if {$code >= 16 || [lindex $gains $code] ne ""} {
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

# ln k of a code and its slopes against the four group weights (groups 3 to 0)
# k is the ratio of enabled output units to enabled fed-back units.
proc calibration::log_k_and_slopes {counts weights code} {
    set output [expr {double([dict get $counts output])}]
    set feedback [expr {double([dict get $counts feedback])}]
    foreach weight $weights bit $units::groups {
        if {($code >> $bit) & 1} {
            set output [expr {$output + $weight}]
        } else {
            set feedback [expr {$feedback + $weight}]
        }
    }
    set slopes [lmap bit $units::groups {expr {(($code >> $bit) & 1) ? 1.0 / $output : -1.0 / $feedback}}]
    return [list [expr {log($output / $feedback)}] $slopes]
}

# Weights of the four trim groups, in units, from the 16 gains of a sweep
# ln k is fitted to the gain change from code 8 by Gauss-Newton steps, starting from the drawn counts.
proc calibration::group_weights {counts gains} {
    measure::require_numbers $gains "sweep gains"
    if {[llength $gains] != 16} {
        error "a sweep needs 16 gains, not [llength $gains]"
    }
    set weights [dict get $counts weights]
    for {set iteration 0} {$iteration < 8} {incr iteration} {
        set rows {}
        lassign [log_k_and_slopes $counts $weights 8] reference reference_slopes
        for {set code 0} {$code < 16} {incr code} {
            if {$code == 8} {
                continue
            }
            lassign [log_k_and_slopes $counts $weights $code] value slopes
            set measured [expr {([lindex $gains $code] - [lindex $gains 8]) * log(10.0) / 20.0}]
            set row [lmap slope $slopes reference_slope $reference_slopes {expr {$slope - $reference_slope}}]
            lappend row [expr {$measured - ($value - $reference)}]
            lappend rows $row
        }
        set change [least_squares $rows]
        set weights [lmap weight $weights delta $change {expr {$weight + $delta}}]
    }
    measure::require_numbers $weights "group weights"
    return $weights
}

# Least-squares fit of rows {x1 .. xn y}
# leastSquaresSVD divides by every singular value above zero, so a dependent column would come back as a huge
# coefficient. The singular values are checked first to raise it as an error.
proc calibration::least_squares {rows} {
    set matrix [lmap row $rows {lrange $row 0 end-1}]
    set target [lmap row $rows {lindex $row end}]
    set singular [lindex [math::linearalgebra::determineSVD $matrix] 1]
    if {[tcl::mathfunc::min {*}$singular] <= 1e-12 * [tcl::mathfunc::max {*}$singular]} {
        error "least-squares system is singular"
    }
    return [math::linearalgebra::leastSquaresSVD $matrix $target]
}

# Part-to-part terms of one sample against the nominal sweep at the same temperature
# offset_db is the code 8 gain change. gain_db is the part of it that the fitted group weights leave unexplained,
# because the model applies the weight errors itself. error3 to error0 are the relative group weight errors.
proc calibration::sample_terms {counts nominal_gains sample_gains} {
    set nominal_weights [group_weights $counts $nominal_gains]
    set sample_weights [group_weights $counts $sample_gains]
    set offset [expr {[lindex $sample_gains 8] - [lindex $nominal_gains 8]}]
    set weights_db [expr {20.0 / log(10.0) * ([lindex [log_k_and_slopes $counts $sample_weights 8] 0]
        - [lindex [log_k_and_slopes $counts $nominal_weights 8] 0])}]
    set terms [dict create offset_db $offset gain_db [expr {$offset - $weights_db}]]
    foreach bit $units::groups sample $sample_weights nominal $nominal_weights {
        dict set terms error$bit [expr {$sample / $nominal - 1.0}]
    }
    return $terms
}

# Names of the drawn terms, in the order of a sample vector
proc calibration::term_names {} {
    return [concat gain_db [lmap bit $units::groups {string cat error $bit}]]
}

# Mismatch samples of the trim sweep at every temperature
# Returns the sample numbers, each sample's vector of terms (temperatures in order, then term_names) and the code 8 offsets.
proc calibration::read_mismatch {counts folder temperatures} {
    set numbers {}
    foreach temperature $temperatures {
        set found {}
        foreach path [glob -nocomplain -directory $folder -type d tt_temp_${temperature}*_sample_*] {
            if {![regexp "^tt_temp_${temperature}(\\.0)?_sample_(\\d+)\$" [file tail $path] -> - number]} {
                continue
            }
            lappend found $number
        }
        set found [lsort -integer $found]
        if {$numbers eq ""} {
            set numbers $found
        } elseif {$found ne $numbers} {
            error "$folder: the mismatch samples at $temperature C ($found) differ from those at [lindex $temperatures 0] C ($numbers)"
        }
    }
    if {[llength $numbers] < 10} {
        error "$folder: [llength $numbers] mismatch samples, at least 10 needed"
    }
    set vectors [lrepeat [llength $numbers] {}]
    set offsets {}
    foreach temperature $temperatures {
        set nominal [sweep_gains [file join [run_folder $folder tt $temperature] command.log]]
        set values {}
        foreach number $numbers index [lsearch -all $numbers *] {
            set terms [sample_terms $counts $nominal \
                [sweep_gains [file join [run_folder $folder tt $temperature $number] command.log]]]
            lappend values [dict get $terms offset_db]
            lset vectors $index [concat [lindex $vectors $index] [lmap name [term_names] {dict get $terms $name}]]
        }
        dict set offsets $temperature $values
    }
    return [dict create numbers $numbers vectors $vectors offsets $offsets]
}

# Spread of one term over the samples, by temperature
proc calibration::term_values {mismatch temperatures temperature name} {
    set column [expr {[lsearch -exact $temperatures $temperature] * [llength [term_names]]
        + [lsearch -exact [term_names] $name]}]
    return [lmap vector [dict get $mismatch vectors] {lindex $vector $column}]
}

# One draw with the samples' means and covariance
# Each sample's deviation from the mean gets an independent normal weight, so every term keeps its spread and its
# correlation with the others, over temperature too, without a decomposition of the covariance.
# random-normal takes its deviates from rand(), so the srand in calibration::main fixes every part.
proc calibration::draw {vectors} {
    set count [llength $vectors]
    if {$count < 2} {
        error "a draw needs at least two samples"
    }
    set width [llength [lindex $vectors 0]]
    foreach vector $vectors {
        if {[llength $vector] != $width} {
            error "samples of unequal length: [llength $vector] and $width"
        }
        measure::require_numbers $vector "sample"
    }
    set means {}
    for {set column 0} {$column < $width} {incr column} {
        lappend means [expr {[tcl::mathop::+ {*}[lmap vector $vectors {lindex $vector $column}]] / double($count)}]
    }
    set result $means
    set scale [expr {1.0 / sqrt($count - 1.0)}]
    foreach vector $vectors weight [math::statistics::random-normal 0.0 $scale $count] {
        set result [lmap value $result sample $vector mean $means {expr {$value + $weight * ($sample - $mean)}}]
    }
    return $result
}

# Terms of one part by temperature, from a drawn vector
proc calibration::part_terms {vector temperatures} {
    set names [term_names]
    if {[llength $vector] != [llength $temperatures] * [llength $names]} {
        error "a part needs [expr {[llength $temperatures] * [llength $names]}] terms, not [llength $vector]"
    }
    set terms {}
    foreach temperature $temperatures {
        foreach name $names {
            set vector [lassign $vector value]
            dict set terms $temperature $name $value
        }
    }
    return $terms
}

# Model parameters of one part at one temperature
# Every parameter of the model run passes through, and only the gain factor and the group weights change.
proc calibration::part_parameters {counts base terms} {
    dict set base gain_factor [expr {[dict get $base gain_factor] * pow(10.0, [dict get $terms gain_db] / 20.0)}]
    foreach bit $units::groups count [dict get $counts weights] {
        dict set base weight$bit [expr {$count * (1.0 + [dict get $terms error$bit])}]
    }
    return $base
}

# Mean and standard deviation
proc calibration::spread {values} {
    measure::require_numbers $values "values"
    if {[llength $values] < 2} {
        error "a spread needs at least two values"
    }
    return [list [math::statistics::mean $values] [math::statistics::stdev $values]]
}

# Quantile of the chi-square distribution at a normal deviate, by the Wilson-Hilferty cube
proc calibration::chi_square_quantile {freedom deviate} {
    if {![string is integer -strict $freedom] || $freedom < 1} {
        error "degrees of freedom must be a positive whole number: \"$freedom\""
    }
    set ratio [expr {2.0 / (9.0 * $freedom)}]
    return [expr {$freedom * (1.0 - $ratio + $deviate * sqrt($ratio)) ** 3}]
}

# 95% interval of a standard deviation taken from count values
proc calibration::sigma_interval {sigma count} {
    variable z95
    measure::require_number $sigma "sigma"
    if {![string is integer -strict $count] || $count < 2} {
        error "a sigma interval needs at least two values, not \"$count\""
    }
    set freedom [expr {$count - 1}]
    return [list [expr {$sigma * sqrt($freedom / [chi_square_quantile $freedom $z95])}] \
        [expr {$sigma * sqrt($freedom / [chi_square_quantile $freedom [expr {-$z95}]])}]]
}

# 95% Wilson interval of a yield
proc calibration::yield_interval {passed count} {
    variable z95
    if {![string is integer -strict $count] || $count < 1
            || ![string is integer -strict $passed] || $passed < 0 || $passed > $count} {
        error "a yield needs 0 to $count passed parts of a positive count, not \"$passed\" of \"$count\""
    }
    set share [expr {double($passed) / $count}]
    set square [expr {$z95 * $z95 / $count}]
    set centre [expr {($share + $square / 2.0) / (1.0 + $square)}]
    set half [expr {$z95 * sqrt($share * (1.0 - $share) / $count + $square / (4.0 * $count)) / (1.0 + $square)}]
    return [list [expr {max(0.0, $centre - $half)}] [expr {min(1.0, $centre + $half)}]]
}

# Lowest or highest of named values, the first one on a tie
proc calibration::extreme {pairs which} {
    if {$which ni {lowest highest}} {
        error "extreme must be lowest or highest, not \"$which\""
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "extreme needs name and value pairs"
    }
    set best {}
    foreach {name value} $pairs {
        measure::require_number $value "value of $name"
        if {$best eq "" || ($which eq "lowest" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

# Amplitude sigma of one capture, in volts
# The fit of a sine and a cosine over count samples has a variance of 2/count times the samples' noise power near
# the tone. Output noise through one pole, sampled at rate, has the power (1 - r^2) / (1 - 2 r cos(theta) + r^2)
# there, with r = exp(-2 pi pole / rate) and theta the tone's phase step. Without a pole it is white to Nyquist.
proc calibration::capture_sigma {density pole rate frequency window tester} {
    measure::require_numbers [list $density $pole $rate $frequency $window $tester] "capture noise settings"
    if {$rate <= 0 || $frequency <= 0 || $window <= 0 || $density < 0 || $pole < 0 || $tester < 0} {
        error "capture noise needs a positive rate, frequency and window, and no negative noise or pole"
    }
    set count [expr {round($window * $rate)}]
    if {$pole > 0} {
        set power [expr {$density ** 2 * acos(-1.0) / 2.0 * $pole}]
        set decay [expr {exp(-2.0 * acos(-1.0) * $pole / $rate)}]
        set theta [expr {2.0 * acos(-1.0) * $frequency / $rate}]
        set power [expr {$power * (1.0 - $decay ** 2) / (1.0 - 2.0 * $decay * cos($theta) + $decay ** 2)}]
    } else {
        set power [expr {$density ** 2 * $rate / 2.0}]
    }
    return [expr {sqrt(2.0 / $count * ($power + $tester ** 2))}]
}

# Gain sigma in dB of an amplitude sigma, small against the amplitude
proc calibration::sigma_db {sigma amplitude} {
    return [expr {20.0 / log(10.0) * $sigma / $amplitude}]
}

# Noise bench figures at 500 kHz: input density and noise gain
proc calibration::noise_figures {path} {
    set text [measure::read_text $path "noise bench log"]
    if {![regexp -line {^en_500k = (\S+)$} $text -> input] || ![regexp -line {^noise gain at 500 kHz: (\S+)$} $text -> gain]} {
        error "$path: no en_500k or noise gain line"
    }
    measure::require_number $input "input noise"
    measure::require_number $gain "noise gain"
    if {$input <= 0 || $gain <= 0} {
        error "$path: noise density and gain must be positive"
    }
    return [dict create input [expr {$input * 1e-9}] gain $gain output [expr {$input * 1e-9 * $gain}]]
}

# One printed figure of a model bench log
proc calibration::log_figure {path name} {
    set text [measure::read_text $path "model bench log"]
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "$path: no single $name line"
    }
    measure::require_number [lindex $found 1] "$path $name"
    return [lindex $found 1]
}

# Folder of one run, as signoff sim names it
proc calibration::run_folder {folder corner temperature {sample ""}} {
    set found {}
    foreach name [list ${corner}_temp_$temperature ${corner}_temp_$temperature.0] {
        if {$sample ne ""} {
            append name _sample_$sample
        }
        if {[file isdirectory [file join $folder $name]]} {
            lappend found [file join $folder $name]
        }
    }
    if {[llength $found] != 1} {
        error "no single run of $corner at $temperature C[expr {$sample eq "" ? "" : ", sample $sample"}] under $folder"
    }
    return [lindex $found 0]
}

# Cells of a run by the netlist they came from
proc calibration::netlist_sources {folder} {
    set text [measure::read_text [file join $folder cells.spice] "cell netlist"]
    set sources [dict create extracted {} schematic {}]
    foreach {line cell extracted} [regexp -all -inline -line {^\* (scrim_\w+)(, extracted by Magic)?$} $text] {
        dict lappend sources [expr {$extracted ne "" ? "extracted" : "schematic"}] $cell
    }
    if {[dict get $sources extracted] eq "" && [dict get $sources schematic] eq ""} {
        error "$folder/cells.spice names no cell"
    }
    return $sources
}

# Corners of the signoff files, in order
proc calibration::read_corners {paths} {
    set corners {}
    foreach path $paths {
        set inside 0
        set line_number 0
        foreach line [split [measure::read_text $path "signoff file"] \n] {
            incr line_number
            if {[regexp {^\s*(#.*)?$} $line]} {
                continue
            }
            if {[regexp {^\s*\[} $line]} {
                if {$inside} {
                    lappend corners [check_corner $corner $path]
                }
                set inside [regexp {^\s*\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]
                set corner {}
                continue
            }
            if {!$inside} {
                continue
            }
            if {![regexp {^\s*(\w+)\s*=\s*("([^"]*)"|([-+0-9.eE]+))\s*(#.*)?$} $line -> key - text number]} {
                error "$path line $line_number: unreadable corner line: \"$line\""
            }
            if {$key ni {name process vdd temp res cap} || [dict exists $corner $key]} {
                error "$path line $line_number: unknown or repeated corner key $key"
            }
            dict set corner $key [expr {$number ne "" ? $number : $text}]
        }
        if {$inside} {
            lappend corners [check_corner $corner $path]
        }
    }
    if {[llength $corners] == 0} {
        error "no \[\[corner\]\] in [join $paths {, }]"
    }
    return $corners
}

proc calibration::check_corner {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    measure::require_numbers [list [dict get $corner vdd] [dict get $corner temp]] "$path corner [dict get $corner name]"
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typical
        }
    }
    return $corner
}

# Corners that differ only in temperature, as one run named after the first
proc calibration::corner_runs {corners} {
    set runs {}
    foreach corner $corners {
        set key [list [dict get $corner process] [expr {double([dict get $corner vdd])}] [dict get $corner res] [dict get $corner cap]]
        set run [expr {[dict exists $runs $key] ? [dict get $runs $key] : $corner}]
        dict lappend run covers [dict get $corner name]
        dict set runs $key $run
    }
    return [dict values $runs]
}

# Trim command of the procedure on the model
proc calibration::apply_code {code} {
    variable code_applied
    set code_applied $code
}

# Capture the model's output at the applied code
# The model starts from its operating point with the tone at time zero, so a capture settles for at least the
# model's own tone settling even where the procedure waits only for a code change.
proc calibration::capture {program path supply noise settle window frequency} {
    variable code_applied
    variable capture_seed
    variable digitizer_rate_hz
    incr capture_seed
    set settle [expr {max($settle, [model::settle_time $frequency])}]
    set samples [expr {round($digitizer_rate_hz / $frequency)}]
    if {abs($samples * $frequency - $digitizer_rate_hz) > 1e-6 * $digitizer_rate_hz} {
        error "the digitizer rate is not a whole number of samples a cycle at $frequency Hz"
    }
    return [model::tone $program $path $code_applied in $frequency $procedure::tone_v $settle $window $supply \
        [dict get $noise density] $capture_seed [dict get $noise pole] [dict get $noise tester] $samples]
}

# Gain of the applied code on the model alone, at the model's own step and without noise
proc calibration::model_gain {program path supply} {
    variable code_applied
    set amplitude [model::tone $program $path $code_applied in $procedure::tone_hz $procedure::tone_v \
        [model::settle_time $procedure::tone_hz] [procedure::window_s] $supply]
    return [measure::gain_db $amplitude $procedure::tone_v]
}

# Trim one part at 27 C, then hold its code at every temperature
proc calibration::run_part {program folder part run temperatures} {
    variable trim_command
    variable capture_seed
    set counts [dict get $run counts]
    set supply [dict get $run supply]
    set files {}
    foreach temperature $temperatures {
        set path [file join $folder part_$temperature.txt]
        model::write_parameters $path [part_parameters $counts [dict get $run bases $temperature] \
            [dict get $part terms $temperature]]
        dict set files $temperature $path
    }
    set trim_file [dict get $files $procedure::temperature]

    # procedure with tester noise
    set capture_seed [dict get $part seed]
    set result [{*}$trim_command calibration::apply_code \
        [list calibration::capture $program $trim_file $supply [dict get $run noise]] {apply {{line} {}}}]
    set record [dict create run [dict get $run name] index [dict get $part index] status [dict get $result status] \
        reason [dict get $result reason] code [dict get $result code] codes [dict get $result codes] \
        tester_us [expr {[dict get $result tester_s] * 1e6}]]
    set first [lsearch -exact [dict get $result codes] 8]
    if {$first < 0} {
        error "the procedure did not measure code 8 on part [dict get $part index]"
    }

    # the model's own gains, before and after trim
    apply_code 8
    dict set record before_db [model_gain $program $trim_file $supply]
    dict set record reading_db [expr {[lindex [dict get $result gains] $first] - [dict get $record before_db]}]
    foreach temperature $temperatures {
        if {[dict get $result status] eq "trimmed"} {
            apply_code [dict get $result code]
            dict set record after_$temperature [model_gain $program [dict get $files $temperature] $supply]
        } else {
            dict set record after_$temperature ""
        }
    }
    return $record
}

# Worker: trim the parts of a job file and write one record a line
proc calibration::worker {job_path result_path} {
    set channel [open $job_path r]
    set job [read $channel]
    close $channel
    set folder [dict get $job folder]
    file mkdir $folder
    set output [open $result_path w]
    set done 0
    set total [llength [dict get $job parts]]
    foreach part [dict get $job parts] {
        set run [dict get $job runs [dict get $part run]]
        puts $output [list {*}[run_part [dict get $job program] $folder $part $run [dict get $job temperatures]]]
        flush $output
        incr done
        if {$done % 50 == 0 || $done == $total} {
            puts "  [file tail $folder]: $done of $total parts"
            flush stdout
        }
    }
    close $output
}

# Run the workers and relay their lines, failing when any fails
proc calibration::run_workers {commands} {
    variable pending 0
    variable failures {}
    foreach command $commands {
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0 -buffering line
        fileevent $channel readable [list calibration::relay $channel]
        incr pending
    }
    while {$pending > 0} {
        vwait ::calibration::pending
    }
    if {[llength $failures] > 0} {
        error "calibration worker failed: [join $failures {; }]"
    }
}

proc calibration::relay {channel} {
    variable pending
    variable failures
    if {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        return
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend failures $message
        }
        incr pending -1
    }
}

# Count of values inside a band
proc calibration::inside {values low high} {
    set count 0
    foreach value $values {
        if {$value >= $low && $value <= $high} {
            incr count
        }
    }
    return $count
}

# Figures of one corner run
proc calibration::run_summary {records temperatures low high} {
    set trimmed [lmap record $records {expr {[dict get $record status] eq "trimmed" ? $record : [continue]}}]
    set count [llength $records]
    set passed 0
    foreach record $trimmed {
        set good 1
        foreach temperature $temperatures {
            set gain [dict get $record after_$temperature]
            if {$gain < $low || $gain > $high} {
                set good 0
            }
        }
        incr passed $good
    }
    set summary [dict create count $count trimmed [llength $trimmed] passed $passed \
        yield [expr {double($passed) / $count}] yield_interval [yield_interval $passed $count] \
        before [spread [lmap record $records {dict get $record before_db}]] \
        reading [spread [lmap record $records {dict get $record reading_db}]] \
        codes [lmap record $records {llength [dict get $record codes]}] \
        tester [lmap record $records {dict get $record tester_us}] \
        refused [lmap record $records {expr {[dict get $record status] eq "trimmed" ? [continue] : $record}}]]
    set chosen {}
    foreach record $trimmed {
        dict incr chosen [dict get $record code]
    }
    dict set summary chosen $chosen
    foreach temperature $temperatures {
        set gains [lmap record $trimmed {dict get $record after_$temperature}]
        if {[llength $gains] < 2} {
            error "fewer than two parts were trimmed"
        }
        lassign [spread $gains] mean sigma
        dict set summary passed_at $temperature [inside $gains $low $high]
        dict set summary after $temperature [dict create mean $mean sigma $sigma \
            interval [sigma_interval $sigma [llength $gains]] \
            min [tcl::mathfunc::min {*}$gains] max [tcl::mathfunc::max {*}$gains]]
    }
    return $summary
}

# Netlists of a run as words
proc calibration::netlist_text {sources} {
    set words {}
    if {[dict get $sources extracted] ne ""} {
        lappend words "extracted layout of [join [dict get $sources extracted] {, }]"
    }
    if {[dict get $sources schematic] ne ""} {
        lappend words "schematic of [join [dict get $sources schematic] {, }]"
    }
    return [join $words "; "]
}

# Trim every part and write the record
proc calibration::main {runs_folder count worst_count record_path table_path} {
    variable root
    variable script
    variable temperatures
    variable workers
    variable seed
    variable digitizer_noise_v
    variable source_noise
    if {![string is integer -strict $count] || $count < 10} {
        error "parts per corner must be a whole number of at least 10, not \"$count\""
    }
    if {![string is integer -strict $worst_count] || $worst_count < $count} {
        error "parts at the worst corner must be a whole number of at least $count, not \"$worst_count\""
    }
    if {[lindex $temperatures 0] != $procedure::temperature} {
        error "the trim temperature $procedure::temperature C must come first in $temperatures"
    }

    # corners, limits and unit counts
    set corners [read_corners [list [file join $root signoff preamp.limits.toml] [file join $root signoff preamp.toml]]]
    set runs [corner_runs $corners]
    set specs [results::read_specs [list [file join $root signoff preamp.limits.toml]]]
    set low [dict get $specs gain min]
    set high [dict get $specs gain max]
    set counts [unit_counts]
    puts "corners: [join [lmap run $runs {string cat [dict get $run name] " ([join [dict get $run covers] {, }])"}] {; }]"
    puts "unit counts: [dict get $counts feedback] fed-back, [dict get $counts output] output, groups [dict get $counts weights]"

    # mismatch
    set sweeps [file join $runs_folder mismatch spec trimsweep]
    set mismatch [read_mismatch $counts $sweeps $temperatures]
    set mismatch_sources [netlist_sources [run_folder $sweeps tt $procedure::temperature]]
    puts "mismatch run: [llength [dict get $mismatch numbers]] samples at [join $temperatures {, }] C"

    # model parameters, noise and upper edge of each run
    set run_data {}
    foreach run $runs {
        set name [dict get $run name]
        set model_folder [file join $runs_folder model_$name spec model]
        set bases {}
        set errors {}
        foreach temperature $temperatures {
            set folder [run_folder $model_folder $name $temperature]
            dict set bases $temperature [model::read_parameters [file join $folder model_parameters.txt]]
            lappend errors [log_figure [file join $folder command.log] gain_error_db]
        }
        set folder [run_folder $model_folder $name $procedure::temperature]
        set pole [expr {[log_figure [file join $folder command.log] transistor_f_high_mhz] * 1e6}]
        set noise_folder [run_folder [file join $runs_folder noise_$name spec noise] $name $procedure::temperature]
        set figures [noise_figures [file join $noise_folder command.log]]
        set density [expr {hypot([dict get $figures output], $source_noise * [dict get $figures gain])}]
        dict set run_data $name [dict merge $run [dict create counts $counts bases $bases \
            supply [dict get $bases $procedure::temperature vdd_level] model_errors $errors \
            noise [dict create density $density pole $pole tester $digitizer_noise_v] figures $figures \
            model_sources [netlist_sources $folder] noise_sources [netlist_sources $noise_folder]]]
        puts [format "%s: output noise %.1f nV/rtHz at 500 kHz, upper edge %.1f MHz, supply %.2f V" $name \
            [expr {$density * 1e9}] [expr {$pole / 1e6}] [dict get $run_data $name supply]]
    }

    # parts, drawn in a fixed order so that the workers do not change them
    expr {srand($seed)}
    set parts_folder [file dirname $table_path]
    file mkdir $parts_folder
    set program [model::build $parts_folder]
    set run_names [dict keys $run_data]
    set parts {}
    foreach name $run_names {
        lappend parts {*}[draw_parts $name [lsearch -exact $run_names $name] 1 $count $mismatch]
    }
    puts "trimming $count parts at each of [dict size $run_data] corners in $workers workers"
    flush stdout
    set started [clock seconds]
    set records [trim_parts $program $parts_folder $run_data $parts]

    # more parts at the corner with the most refusals, the noisiest reading on a tie
    set worst [worst_run $run_names $records $run_data]
    if {$worst_count > $count} {
        puts "trimming [expr {$worst_count - $count}] more parts at $worst"
        flush stdout
        set extra [draw_parts $worst [lsearch -exact $run_names $worst] [expr {$count + 1}] $worst_count $mismatch]
        lappend records {*}[trim_parts $program $parts_folder $run_data $extra]
    }
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    set records [concat {*}[lmap name $run_names {
        lsort -command calibration::index_order [lmap record $records {
            expr {[dict get $record run] eq $name ? $record : [continue]}}]
    }]]

    # part table
    set channel [open $table_path w]
    puts $channel "corner,part,status,code,codes,tester_us,before_db,reading_error_db,[join [lmap temperature $temperatures {string cat after_ $temperature _db}] ,],reason"
    foreach record $records {
        set afters [lmap temperature $temperatures {
            set value [dict get $record after_$temperature]
            expr {$value eq "" ? "" : [format %.4f $value]}
        }]
        puts $channel [format "%s,%d,%s,%s,%s,%.1f,%.4f,%.4f,%s,\"%s\"" [dict get $record run] [dict get $record index] \
            [dict get $record status] [dict get $record code] [join [dict get $record codes] " "] \
            [dict get $record tester_us] [dict get $record before_db] [dict get $record reading_db] \
            [join $afters ,] [string map {\" '} [dict get $record reason]]]
    }
    close $channel

    # figures
    set summaries {}
    foreach name $run_names {
        dict set summaries $name [run_summary [lmap record $records {
            expr {[dict get $record run] eq $name ? $record : [continue]}}] $temperatures $low $high]
    }
    write_record $record_path $table_path $runs_folder $count $worst $run_data $summaries $mismatch $mismatch_sources \
        $counts $low $high $minutes
    puts "record written to $record_path"
}

# Parts from index first to last of one run, with their seeds and drawn terms
proc calibration::draw_parts {name run_index first last mismatch} {
    variable temperatures
    set parts {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend parts [dict create run $name index $index seed [expr {($run_index + 1) * 10000000 + $index * 100}] \
            terms [part_terms [draw [dict get $mismatch vectors]] $temperatures]]
    }
    return $parts
}

# Trim parts in the workers and return their records
proc calibration::trim_parts {program parts_folder run_data parts} {
    variable workers
    variable script
    variable temperatures
    set commands {}
    set result_paths {}
    for {set worker 0} {$worker < $workers} {incr worker} {
        set share [lmap part $parts {expr {[dict get $part index] % $workers == $worker ? $part : [continue]}}]
        set job_path [file join $parts_folder job_$worker.tcl]
        set result_path [file join $parts_folder result_$worker.txt]
        set channel [open $job_path w]
        puts $channel [dict create program $program folder [file join $parts_folder worker_$worker] \
            temperatures $temperatures runs $run_data parts $share]
        close $channel
        lappend commands [list [info nameofexecutable] $script worker $job_path $result_path]
        lappend result_paths $result_path
    }
    run_workers $commands
    set records {}
    foreach path $result_paths {
        set channel [open $path r]
        foreach line [split [string trim [read $channel]] \n] {
            if {$line ne ""} {
                lappend records $line
            }
        }
        close $channel
    }
    if {[llength $records] != [llength $parts]} {
        error "the workers returned [llength $records] of [llength $parts] parts"
    }
    return $records
}

# Run with the most refused parts, the one with the noisiest capture on a tie
proc calibration::worst_run {run_names records run_data} {
    variable digitizer_rate_hz
    set best ""
    foreach name $run_names {
        set refused 0
        foreach record $records {
            if {[dict get $record run] eq $name && [dict get $record status] ne "trimmed"} {
                incr refused
            }
        }
        set noise [dict get $run_data $name noise]
        set sigma [capture_sigma [dict get $noise density] [dict get $noise pole] $digitizer_rate_hz \
            $procedure::tone_hz [procedure::window_s] [dict get $noise tester]]
        if {$best eq "" || $refused > [lindex $best 1] || ($refused == [lindex $best 1] && $sigma > [lindex $best 2])} {
            set best [list $name $refused $sigma]
        }
    }
    if {$best eq ""} {
        error "no corner run to choose from"
    }
    return [lindex $best 0]
}

# 95% Wilson interval of a refusal rate
proc calibration::refusal_interval {refused count} {
    lassign [yield_interval [expr {$count - $refused}] $count] lower upper
    return [list [expr {1.0 - $upper}] [expr {1.0 - $lower}]]
}

proc calibration::index_order {first second} {
    return [expr {[dict get $first index] - [dict get $second index]}]
}

# Items as words, the last two joined by "and"
proc calibration::and_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Write the calibration record
proc calibration::write_record {path table_path runs_folder count worst run_data summaries mismatch mismatch_sources
        counts low high minutes} {
    variable temperatures
    variable digitizer_rate_hz
    variable digitizer_bandwidth_hz
    variable digitizer_noise_v
    variable source_noise
    variable workers
    variable seed
    set run_names [dict keys $run_data]
    set samples [llength [dict get $mismatch numbers]]
    set window [procedure::window_s]
    set capture_count [expr {round($window * $digitizer_rate_hz) + 1}]
    set held [and_list [lsort -integer $temperatures]]
    set first_run [dict get $run_data [lindex $run_names 0]]
    set lines {}

    lappend lines "<!-- generated by make calibration (trim/calibration.tcl); do not edit -->"
    lappend lines "# Calibration record"
    lappend lines ""
    lappend lines [format "This record was made by \`make calibration\` on %s UTC. It trims %d virtual parts at each of %d corner runs on the real-number model with the production procedure at %d C, then holds each code at %s C and compares the gain with the %s to %s dB of the gain row. The run with the most refused parts, or the noisiest capture where they tie, gets more parts, %d in all, so that its refusal rate has a tight bound (%s here). The part terms are drawn with the fixed seed %d, and the parts took %.1f minutes in %d parallel workers." \
        [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1] $count [llength $run_names] \
        $procedure::temperature $held $low $high [dict get $summaries $worst count] $worst $seed $minutes $workers]
    lappend lines ""

    # corners
    lappend lines "## Corners"
    lappend lines ""
    lappend lines "The code is chosen at $procedure::temperature C at a corner's process, supply and passives and held at $held C, so corners that differ only in temperature give the same parts. Each such set is one run here, named after its first corner, and its figures hold for every corner it covers."
    lappend lines ""
    lappend lines "| run | process | vdd (V) | resistors | capacitors | corners covered |"
    lappend lines "|---|---|---|---|---|---|"
    foreach name $run_names {
        set run [dict get $run_data $name]
        lappend lines [format "| %s | %s | %s | %s | %s | %s |" $name [dict get $run process] [dict get $run vdd] \
            [dict get $run res] [dict get $run cap] [join [dict get $run covers] ", "]]
    }
    lappend lines ""

    # inputs
    lappend lines "## Inputs"
    lappend lines ""
    lappend lines "| input | run | netlists |"
    lappend lines "|---|---|---|"
    lappend lines [format "| model parameters at %s C | \`signoff sim signoff/preamp.toml model --corner RUN --samples 0 --at temp=%s\` for each run, in \`%s/model_RUN\` | %s |" \
        $held [join [lsort -integer $temperatures] ,] $runs_folder [netlist_text [dict get $first_run model_sources]]]
    lappend lines [format "| part-to-part terms | \`signoff sim signoff/preamp.toml trimsweep --corner tt --samples %d --at temp=%s\`, in \`%s/mismatch\` | %s |" \
        $samples [join [lsort -integer $temperatures] ,] $runs_folder [netlist_text $mismatch_sources]]
    lappend lines [format "| output noise at 500 kHz | \`signoff sim signoff/preamp.toml noise --corner RUN --samples 0 --at temp=%d\` for each run, in \`%s/noise_RUN\` | %s |" \
        $procedure::temperature $runs_folder [netlist_text [dict get $first_run noise_sources]]]
    lappend lines [format "| unit counts | the load cell's schematic | %d fixed fed-back and %d fixed output units, groups of %s |" \
        [dict get $counts feedback] [dict get $counts output] [join [dict get $counts weights] ", "]]
    lappend lines ""
    lappend lines "Each part takes the model parameters of its run at each temperature whole, and changes only the gain factor and the four group weights. The model's gain at code 8 differs from that of the transistors in the same runs by [format %.3f [tcl::mathfunc::min {*}[concat {*}[lmap name $run_names {dict get $run_data $name model_errors}]]]] to [format %.3f [tcl::mathfunc::max {*}[concat {*}[lmap name $run_names {dict get $run_data $name model_errors}]]]] dB (gain_error_db of the model runs)."
    lappend lines ""

    # mismatch
    lappend lines "## Part-to-part terms"
    lappend lines ""
    lappend lines "Each mismatch sample's sweep of the 16 codes is compared with the nominal sweep at the same temperature. The four group weights are fitted to the gain steps, and the code 8 offset that the weights leave unexplained becomes the gain factor. A part's terms at all three temperatures are drawn together as the samples' mean plus the sum of their deviations from it, each with an independent normal weight over the square root of [expr {$samples - 1}]. The draws so keep the spread of every term and its correlation with the others and over temperature. The samples exist at tt only, and the same terms are applied at every run. The intervals below are the 95% intervals of each sigma from $samples samples."
    lappend lines ""
    lappend lines "| sigma over $samples samples | [join [lmap temperature $temperatures {string cat $temperature " C"}] { | }] |"
    lappend lines "|---|[join [lrepeat [llength $temperatures] ---] |]|"
    set row "| code 8 gain offset (dB) |"
    foreach temperature $temperatures {
        set sigma [lindex [spread [dict get $mismatch offsets $temperature]] 1]
        lassign [sigma_interval $sigma $samples] lower upper
        append row [format " %.3f (%.3f to %.3f) |" $sigma $lower $upper]
    }
    lappend lines $row
    foreach name [term_names] label [concat [list "gain factor (dB)"] [lmap bit $units::groups {string cat "group $bit weight (%)"}]] {
        set row "| $label |"
        set scale [expr {$name eq "gain_db" ? 1.0 : 100.0}]
        foreach temperature $temperatures {
            set sigma [expr {$scale * [lindex [spread [term_values $mismatch $temperatures $temperature $name]] 1]}]
            lassign [sigma_interval $sigma $samples] lower upper
            append row [format " %.3f (%.3f to %.3f) |" $sigma $lower $upper]
        }
        lappend lines $row
    }
    lappend lines ""

    # digitizer and noise
    lappend lines "## Digitizer and noise"
    lappend lines ""
    lappend lines [format "Every capture is sampled as the trim procedure document's Digitizer section sets it: %.0f MS/s, %d samples a cycle, %d samples over the %.0f us window. The digitizer's bandwidth of at least %.0f MHz has no anti-alias filter, so the output noise is shaped only by the macro's upper edge, taken as one pole at the transistors' f_high of the run's model bench at %d C, and aliases from there into the capture. Its density at 500 kHz is that of the noise bench, with the tone source's budget of %.1f nV/rtHz at \`in\` added through the noise gain. The digitizer's own noise is added as %.0f uV rms a sample, white. Each capture draws its noise with its own seed." \
        [expr {$digitizer_rate_hz / 1e6}] [expr {round($digitizer_rate_hz / $procedure::tone_hz)}] $capture_count \
        [expr {$window * 1e6}] [expr {$digitizer_bandwidth_hz / 1e6}] $procedure::temperature \
        [expr {$source_noise * 1e9}] [expr {$digitizer_noise_v * 1e6}]]
    lappend lines ""
    lappend lines "The predicted sigma of one reading follows from the noise power near 500 kHz and the fit over the window. The simulated one is the spread of the procedure's code 8 reading against the model's noise-free gain of the same part. The last column predicts the sigma for the same noise captured without a filter at 4 samples a cycle."
    lappend lines ""
    lappend lines "| run | noise at out (nV/rtHz) | pole (MHz) | part alone (dB) | tester alone (dB) | predicted reading sigma (dB) | simulated reading sigma (dB) | reading mean (dB) | predicted at 4 samples a cycle (dB) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach name $run_names {
        set noise [dict get $run_data $name noise]
        set summary [dict get $summaries $name]
        set amplitude [expr {$procedure::tone_v * pow(10.0, [lindex [dict get $summary before] 0] / 20.0)}]
        set preamp [capture_sigma [dict get $noise density] [dict get $noise pole] $digitizer_rate_hz $procedure::tone_hz $window 0]
        set tester [capture_sigma 0 0 $digitizer_rate_hz $procedure::tone_hz $window [dict get $noise tester]]
        set total [capture_sigma [dict get $noise density] [dict get $noise pole] $digitizer_rate_hz $procedure::tone_hz $window [dict get $noise tester]]
        set slow [capture_sigma [dict get $noise density] [dict get $noise pole] [expr {4.0 * $procedure::tone_hz}] $procedure::tone_hz $window [dict get $noise tester]]
        lassign [dict get $summary reading] reading_mean reading_sigma
        lappend lines [format "| %s | %.1f | %.1f | %.4f | %.4f | %.4f | %.4f | %+.4f | %.3f |" $name \
            [expr {[dict get $noise density] * 1e9}] [expr {[dict get $noise pole] / 1e6}] \
            [sigma_db $preamp $amplitude] [sigma_db $tester $amplitude] [sigma_db $total $amplitude] \
            $reading_sigma $reading_mean [sigma_db $slow $amplitude]]
    }
    lappend lines ""
    lappend lines [format "The model has no power-up and no code-change transient. Every capture starts from the model's operating point with the tone at time zero, and settles for at least %.0f us, the model's settling time for a 500 kHz tone, even where the procedure waits only %.0f us after a code change. The first capture of a part settles for the procedure's power-up wait of %.0f us. The settling runs at the model's step of %d points a cycle and the window at the digitizer's rate. The gains before and after trim are the model's own, without noise, at %d points a cycle." \
        [expr {[model::settle_time $procedure::tone_hz] * 1e6}] [expr {$procedure::code_settle_s * 1e6}] \
        [expr {$procedure::powerup_s * 1e6}] $model::samples_per_cycle $model::samples_per_cycle]
    lappend lines ""

    # yield
    lappend lines "## Yield"
    lappend lines ""
    lappend lines "A part passes when the procedure trims it and its gain lies within $low to $high dB at each of $held C. A corner's figures are those of its run. The interval is the 95% Wilson interval from the part count."
    lappend lines ""
    lappend lines "| corner | run | parts | refused | [join [lmap temperature $temperatures {string cat "inside at " $temperature " C"}] { | }] | passed | yield | 95% interval |"
    lappend lines "|---|---|---|---|[join [lrepeat [llength $temperatures] ---] |]|---|---|---|"
    set yields {}
    foreach name $run_names {
        set summary [dict get $summaries $name]
        lassign [dict get $summary yield_interval] lower upper
        foreach corner [dict get $run_data $name covers] {
            lappend lines [format "| %s | %s | %d | %d | %s | %d | %.2f%% | %.2f%% to %.2f%% |" $corner $name \
                [dict get $summary count] [llength [dict get $summary refused]] \
                [join [lmap temperature $temperatures {dict get $summary passed_at $temperature}] " | "] \
                [dict get $summary passed] [expr {100.0 * [dict get $summary yield]}] \
                [expr {100.0 * $lower}] [expr {100.0 * $upper}]]
        }
        lappend yields $name [dict get $summary yield]
    }
    lappend lines ""

    # refusals
    lappend lines "## Refused parts"
    lappend lines ""
    lappend lines "Every virtual part carries mismatch alone and no defect, and every one can reach 24 dB within the trim's span, so each part that the procedure refuses is a good part lost. The interval is the 95% Wilson interval from the part count."
    lappend lines ""
    lappend lines "| corner | run | parts | refused | rate | 95% interval |"
    lappend lines "|---|---|---|---|---|---|"
    set rates {}
    set bounds {}
    foreach name $run_names {
        set summary [dict get $summaries $name]
        set refused [llength [dict get $summary refused]]
        set parts [dict get $summary count]
        lassign [refusal_interval $refused $parts] lower upper
        foreach corner [dict get $run_data $name covers] {
            lappend lines [format "| %s | %s | %d | %d | %.2f%% | %.2f%% to %.2f%% |" $corner $name $parts $refused \
                [expr {100.0 * $refused / $parts}] [expr {100.0 * $lower}] [expr {100.0 * $upper}]]
        }
        lappend rates $name [expr {double($refused) / $parts}]
        lappend bounds $name $upper
    }
    lappend lines ""
    lassign [extreme $rates highest] rate_name rate_value
    lassign [extreme $bounds highest] bound_name bound_value
    lappend lines [format "The highest refusal rate is %.2f%% (%s), and the highest upper bound %.2f%% (%s)." \
        [expr {100.0 * $rate_value}] $rate_name [expr {100.0 * $bound_value}] $bound_name]
    lappend lines ""

    # gain
    lappend lines "## Gain"
    lappend lines ""
    lappend lines "Gains are at 500 kHz on the model, over the trimmed parts. The sigma's interval is its 95% interval from the part count."
    lappend lines ""
    lappend lines "| run | gain (dB) | mean | sigma | sigma 95% interval | min | max |"
    lappend lines "|---|---|---|---|---|---|---|"
    set lows {}
    set highs {}
    foreach name $run_names {
        set summary [dict get $summaries $name]
        lassign [dict get $summary before] mean sigma
        lassign [sigma_interval $sigma [dict get $summary count]] lower upper
        lappend lines [format "| %s | before trim, code 8, %d C | %.3f | %.3f | %.3f to %.3f | | |" $name \
            $procedure::temperature $mean $sigma $lower $upper]
        foreach temperature $temperatures {
            set after [dict get $summary after $temperature]
            lassign [dict get $after interval] lower upper
            lappend lines [format "| %s | after trim, held at %d C | %.3f | %.3f | %.3f to %.3f | %.3f | %.3f |" $name \
                $temperature [dict get $after mean] [dict get $after sigma] $lower $upper \
                [dict get $after min] [dict get $after max]]
            lappend lows "$name at $temperature C" [dict get $after min]
            lappend highs "$name at $temperature C" [dict get $after max]
        }
    }
    lappend lines ""
    lassign [extreme $yields lowest] worst_name worst_yield
    lassign [extreme $lows lowest] low_name low_value
    lassign [extreme $highs highest] high_name high_value
    lappend lines [format "The lowest yield is %.2f%% (%s). Over every run and temperature the trimmed gain lies between %.3f dB (%s) and %.3f dB (%s)." \
        [expr {100.0 * $worst_yield}] $worst_name $low_value $low_name $high_value $high_name]
    lappend lines ""

    # test
    lappend lines "## Test time and codes"
    lappend lines ""
    lappend lines "Test time is the procedure's analog time, the power-up wait included, over every part."
    lappend lines ""
    lappend lines "| run | codes measured, mean | most | test time, mean (us) | most (us) | chosen codes |"
    lappend lines "|---|---|---|---|---|---|"
    foreach name $run_names {
        set summary [dict get $summaries $name]
        set chosen [dict get $summary chosen]
        lappend lines [format "| %s | %.2f | %d | %.0f | %.0f | %s |" $name \
            [lindex [spread [dict get $summary codes]] 0] [tcl::mathfunc::max {*}[dict get $summary codes]] \
            [lindex [spread [dict get $summary tester]] 0] [tcl::mathfunc::max {*}[dict get $summary tester]] \
            [join [lmap code [lsort -integer [dict keys $chosen]] {format "%d: %d" $code [dict get $chosen $code]}] ", "]]
    }
    lappend lines ""
    set refused [concat {*}[lmap name $run_names {dict get $summaries $name refused}]]
    if {[llength $refused] == 0} {
        lappend lines "The procedure refused no part."
    } else {
        set reasons {}
        foreach record $refused {
            regsub -all {[-+]?[0-9]+\.[0-9]+} [dict get $record reason] X reason
            regsub -all {code [0-9]+} $reason {code N} reason
            dict incr reasons $reason
        }
        lappend lines "The procedure refused [llength $refused] parts. Their reasons, with numbers replaced by X and N, were:"
        lappend lines ""
        lappend lines "| reason | parts |"
        lappend lines "|---|---|"
        dict for {reason number} $reasons {
            lappend lines "| $reason | $number |"
        }
    }
    lappend lines ""

    # left out
    lappend lines "## Not covered"
    lappend lines ""
    lappend lines "- Mismatch at ss, ff and the crossings, which has no samples. The terms of tt are applied there."
    lappend lines "- The uncertainty of the mismatch sigmas from $samples samples. The yield is for the sigmas as measured."
    lappend lines "- Power-up and code-change transients, which the model does not have."
    lappend lines "- The digitizer's own bandwidth and any noise shape beyond one pole at f_high, and noise below 500 kHz other than white."
    lappend lines "- The model's gain error against the transistors, which is the same for every part of a run."
    lappend lines ""
    lappend lines "The part table is written to \`$table_path\` and is not kept in the repository."

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "worker"} {
        lassign $argv - job_path result_path
        calibration::worker $job_path $result_path
    } else {
        lassign $argv runs_folder count worst_count workers record_path table_path
        if {![string is integer -strict $workers] || $workers < 1} {
            error "workers must be a positive whole number, not \"$workers\""
        }
        set calibration::workers $workers
        calibration::main $runs_folder $count $worst_count $record_path $table_path
    }
}
