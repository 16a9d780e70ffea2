# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set run_dir [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff preamp]}]]
set plot_dir [file normalize [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc plots]}]]
set scratch [file join $root build plots]

set corners {tt ss ff}
set trim_corners {tt ss ff ss_hot ff_cold ff_hot_low_supply ss_cold_low_passives
    ff_hot_low_supply_high_passives}
set trim_temperatures {0 27 85}
set sample_temperatures {0 85}
set sample_count 20

# Name the run
proc run_label {run_dir} {
    if {![file isdirectory [file join $run_dir spec]]} {
        error "run folder has no spec folder: $run_dir"
    }
    set report [file join $run_dir report.json]
    if {[file exists $report]} {
        set stamp [clock format [file mtime $report] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        return "signoff run signoff/preamp.toml, $stamp"
    }
    return "signoff sim, folder [file tail $run_dir]"
}

# Prefix an error with the file it came from
proc from_file {path script} {
    if {[catch {uplevel 1 $script} result]} {
        if {[string first $path $result] < 0} {
            set result "$path: $result"
        }
        error $result
    }
    return $result
}

# Read a two-column sweep over a fixed span
proc read_sweep {path low high} {
    from_file $path {
        set columns [measure::read_columns $path]
        if {[llength $columns] != 2} {
            error "expected 2 columns, found [llength $columns]"
        }
        lassign $columns frequencies values
        measure::require_sweep $frequencies [dict create values $values]
        set first [lindex $frequencies 0]
        set last [lindex $frequencies end]
        if {abs($first / $low - 1) > 1e-6 || abs($last / $high - 1) > 1e-6} {
            error "sweep runs from $first to $last Hz, expected $low to $high Hz"
        }
    }
    set rows {}
    foreach frequency $frequencies value $values {
        lappend rows [list $frequency $value]
    }
    return $rows
}

# Read the 16 code gains of a trim sweep log
proc read_code_gains {path} {
    set text [measure::read_text $path "trim sweep log"]
    set gains [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^\s*code\M} $line]} {
            continue
        }
        if {![regexp {^\s*code\s+(\S+)\s+gain\s+(\S+)\s+dB\s*$} $line -> code gain]
                || ![string is digit -strict $code] || ![measure::is_number $gain]} {
            error "$path line $line_number: garbled code line: \"$line\""
        }
        set code [scan $code %d]
        if {$code > 15} {
            error "$path line $line_number: code $code out of range"
        }
        if {[dict exists $gains $code]} {
            error "$path line $line_number: code $code given twice"
        }
        dict set gains $code $gain
    }
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $gains $code]} {
            error "$path: no gain for code $code"
        }
        lappend rows [list $code [dict get $gains $code]]
    }
    return $rows
}

# Read one "name = value" line of a log
proc log_value {text path name} {
    set found {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp "^\\s*$name\\s*=" $line]} {
            continue
        }
        if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                || ![measure::is_number $value]} {
            error "$path line $line_number: garbled $name line: \"$line\""
        }
        if {[llength $found] > 0} {
            error "$path line $line_number: $name given twice"
        }
        set found [list $value]
    }
    if {[llength $found] == 0} {
        error "$path: no $name line"
    }
    return [lindex $found 0]
}

# List the trim run folders in plotting order
proc trim_folders {trim_dir} {
    global trim_corners trim_temperatures sample_temperatures sample_count
    set folders {}
    foreach corner $trim_corners {
        foreach temperature $trim_temperatures {
            lappend folders ${corner}_temp_$temperature
        }
    }
    set corner_count [llength $folders]
    foreach temperature $sample_temperatures {
        for {set sample 1} {$sample <= $sample_count} {incr sample} {
            lappend folders tt_temp_${temperature}_sample_$sample
        }
    }

    # Refuse a folder the plot would leave out, as well as a missing one.
    if {![file isdirectory $trim_dir]} {
        error "trim folder not found: $trim_dir"
    }
    foreach path [glob -nocomplain -directory $trim_dir -types d *] {
        if {[lsearch -exact $folders [file tail $path]] < 0} {
            error "unexpected trim run folder: $path"
        }
    }
    foreach folder $folders {
        if {![file isdirectory [file join $trim_dir $folder]]} {
            error "trim run folder not found: [file join $trim_dir $folder]"
        }
    }
    return [list $corner_count $folders]
}

# Write rows as a whitespace table
proc write_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Quote a gnuplot string literally
proc quoted {text} {
    return "'[string map {' ''} $text]'"
}

# Start a gnuplot script with the common settings
proc preamble {name title} {
    global run_label scratch
    return [join [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced" \
        "set output [quoted [file join $scratch $name $name.png]]" \
        "set title [quoted $title].\"\\n\".[quoted $run_label]" \
        "set grid" \
        "set key box opaque Left reverse" \
        "set style line 1 linecolor rgb '#000000' linewidth 2 pointtype 7 pointsize 0.8" \
        "set style line 2 linecolor rgb '#1f5fbf' linewidth 2 pointtype 5 pointsize 0.8" \
        "set style line 3 linecolor rgb '#d07000' linewidth 2 pointtype 9 pointsize 0.9" \
        "set style line 9 linecolor rgb '#c00000' linewidth 3" \
    ] \n]
}

# Set a log frequency axis
proc frequency_axis {low high} {
    return [join [list \
        "set logscale x" \
        "set xrange \[$low:$high\]" \
        "set format x '%.0s%c'" \
        "set xlabel 'Frequency (Hz)'" \
    ] \n]
}

# Plot terms of a limit: a short line through the limit point, and the point itself
proc limit_terms {folder title} {
    set table [quoted [file join $folder limit.dat]]
    return "$table using 1:2 with lines linestyle 9 title '$title',\
        $table every ::1::1 using 1:2 with points linestyle 9 pointtype 7 pointsize 1.2 notitle"
}

# Plot one data file per corner
proc corner_curves {name style} {
    global corners scratch
    set curves {}
    set index 1
    foreach corner $corners {
        lappend curves "[quoted [file join $scratch $name $corner.dat]] using 1:2 with $style linestyle $index title [quoted $corner]"
        incr index
    }
    return $curves
}

# Run gnuplot, then move the picture into the plot folder
proc draw {name commands} {
    global scratch plot_dir
    set script [file join $scratch $name $name.gp]
    set channel [open $script w]
    puts $channel $commands
    close $channel
    if {[catch {exec gnuplot $script 2>@1} output] || $output ne ""} {
        error "gnuplot failed on $script:\n$output"
    }
    set picture [file join $plot_dir $name.png]
    file copy -force [file join $scratch $name $name.png] $picture
    puts "wrote $picture"
}

# Prepare a plot's scratch folder
proc scratch_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc main {} {
    global run_dir plot_dir run_label corners trim_corners trim_temperatures
    global sample_temperatures sample_count
    set run_label [run_label $run_dir]
    set spec [file join $run_dir spec]
    puts "plots of $run_dir ($run_label)"

    # Read every input before drawing
    foreach corner $corners {
        set gain($corner) [read_sweep [file join $spec ac $corner ac_gain.txt] 1e3 1e9]
        set noise($corner) [read_sweep [file join $spec noise $corner noise_sweep.txt] 1e3 1e8]
        set psrr($corner) [read_sweep [file join $spec psrr $corner psrr_sweep.txt] 1e3 1e9]
        set codes($corner) [read_code_gains [file join $spec trimsweep $corner command.log]]
    }

    # Number the trim runs
    # Index corner_count + 1 is skipped so the divider between the groups falls on an empty slot.
    set trim_dir [file join $spec trim]
    lassign [trim_folders $trim_dir] corner_count folders
    set trim_rows {}
    set index 0
    foreach folder $folders {
        incr index
        if {$index == $corner_count + 1} {
            incr index
        }
        set path [file join $trim_dir $folder command.log]
        set text [measure::read_text $path "trim log"]
        lappend trim_rows [list $index [log_value $text $path untrimmed_db] \
            [log_value $text $path gain_db] $folder]
    }

    file mkdir $plot_dir

    # Draw gain against frequency
    set folder [scratch_folder gain_frequency]
    foreach corner $corners {
        write_table [file join $folder $corner.dat] $gain($corner)
    }
    draw gain_frequency [join [list \
        [preamble gain_frequency "Gain against frequency"] \
        [frequency_axis 1e3 1e9] \
        "set ylabel 'Gain (dB)'" \
        "set key bottom center" \
        "plot [join [corner_curves gain_frequency lines] {, }]" \
    ] \n]

    # Draw noise density against frequency
    set folder [scratch_folder noise_density]
    set floor 1.5
    foreach corner $corners {
        write_table [file join $folder $corner.dat] $noise($corner)
        foreach row $noise($corner) {
            set floor [expr {min($floor, [lindex $row 1])}]
        }
    }
    if {$floor <= 0} {
        error "noise density at or below zero, cannot draw on a log axis"
    }
    write_table [file join $folder limit.dat] {{300e3 1.5} {500e3 1.5} {800e3 1.5}}
    draw noise_density [join [list \
        [preamble noise_density "Input-referred noise density"] \
        [frequency_axis 1e3 1e8] \
        "set logscale y" \
        "set yrange \[[expr {0.5 * $floor}]:*\]" \
        "set mytics 10" \
        "set format y '%g'" \
        "set ylabel 'Noise density (nV/rtHz)'" \
        "set key top right" \
        "plot [join [corner_curves noise_density lines] {, }],\
            [limit_terms $folder {limit, at most 1.5 nV/rtHz at 500 kHz}]" \
    ] \n]

    # Draw supply rejection against frequency
    set folder [scratch_folder psrr_frequency]
    foreach corner $corners {
        write_table [file join $folder $corner.dat] $psrr($corner)
    }
    write_table [file join $folder limit.dat] {{500e3 34} {1e6 34} {2e6 34}}
    draw psrr_frequency [join [list \
        [preamble psrr_frequency "Input-referred supply rejection"] \
        [frequency_axis 1e3 1e9] \
        "set ylabel 'Supply rejection (dB)'" \
        "set key bottom center" \
        "plot [join [corner_curves psrr_frequency lines] {, }],\
            [limit_terms $folder {limit, at least 34 dB at 1 MHz}]" \
    ] \n]

    # Draw gain against trim code
    set folder [scratch_folder gain_code]
    foreach corner $corners {
        write_table [file join $folder $corner.dat] $codes($corner)
    }
    draw gain_code [join [list \
        [preamble gain_code "Gain at 500 kHz against trim code"] \
        "set xrange \[-0.5:15.5\]" \
        "set xtics 1" \
        "set xlabel 'Trim code'" \
        "set ylabel 'Gain at 500 kHz (dB)'" \
        "set key top left" \
        "plot [join [corner_curves gain_code linespoints] {, }]" \
    ] \n]

    # Draw gain before and after trim
    set folder [scratch_folder gain_trim]
    write_table [file join $folder trim.dat] [lmap row $trim_rows {lrange $row 0 2}]
    write_table [file join $folder runs.txt] [lmap row $trim_rows {list [lindex $row 0] [lindex $row 3]}]
    set last [lindex $trim_rows end 0]
    set divider [expr {$corner_count + 1}]
    set data [quoted [file join $folder trim.dat]]
    draw gain_trim [join [list \
        [preamble gain_trim "Gain at 500 kHz before and after trim"] \
        "set xrange \[0:[expr {$last + 1}]\]" \
        "set yrange \[*:*\] noextend" \
        "set offsets 0, 0, 0.7, 0.3" \
        "set xtics 0, 4" \
        "set xlabel [quoted "Run ([llength $trim_corners] corners at [join $trim_temperatures {, }] C,\
            then $sample_count tt mismatch samples at [join $sample_temperatures { and }] C)"]" \
        "set ylabel 'Gain at 500 kHz (dB)'" \
        "set arrow from $divider, graph 0 to $divider, graph 1 nohead dashtype 3 linecolor rgb '#808080'" \
        "set label 'corners' at [expr {($corner_count + 1) / 2.0}], graph 0.06 center" \
        "set label 'mismatch samples' at [expr {($divider + $last) / 2.0}], graph 0.06 center" \
        "set key top left maxrows 3" \
        "plot $data using 1:2 with points linestyle 3 pointtype 6 title 'before trim (code 8, 27 C)',\
            $data using 1:3 with points linestyle 2 pointtype 7 title 'after trim (chosen code, run temperature)',\
            23.5 with lines linestyle 9 linewidth 1.5 dashtype 2 title 'window after trim, 23.5 to 24.5 dB',\
            24.5 with lines linestyle 9 linewidth 1.5 dashtype 2 notitle" \
    ] \n]
}

if {[catch main message]} {
    puts stderr "plots: $message"
    exit 1
}
