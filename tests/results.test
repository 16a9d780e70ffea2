# Results table cases

source [file join $root_folder doc results.tcl]

proc results_limits {} {
    return [list [case_file results_limits.toml]]
}

# Copy the case run to a scratch folder, with some of its files replaced
proc results_scratch_run {name replacements} {
    set folder [file join $::temp_folder $name]
    file delete -force $folder
    file copy [file join $::case_folder results_run] $folder
    foreach {path text} $replacements {
        set channel [open [file join $folder $path] wb]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc results_read {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Drop the generated lines, keep the markers
proc results_outside {text} {
    regsub -all {(do not edit -->\n).*?(<!-- end)} $text {\1\2} text
    return $text
}

case results_min_typ_max {
    set path [case_file results_values.csv]
    set values [results::read_values $path]
    foreach row {up down} {
        set summary [results::summarize $values $row tt $path]
        check_equal [dict get $summary min] 1.0 "$row min"
        check_equal [dict get $summary min_corner] ss "$row min corner"
        check_equal [dict get $summary typ] 2.0 "$row typ"
        check_equal [dict get $summary max] 3.0 "$row max"
        check_equal [dict get $summary max_corner] ff "$row max corner"
    }

    set held [results::summarize $values held "tt temp=27" $path]
    check_equal [dict get $held typ] 4.0 "held typ at 27 C"
    check_equal [dict get $held min_corner] ff_hot_low_supply "held min corner"
    check_equal [dict get $held max_corner] ss "held max corner"

    set spread [results::summarize $values spread mean $path]
    check_near [dict get $spread typ] 2.5 1e-12 "sample mean"
    check_equal [dict get $spread min] 1.0 "sample min"
    check_equal [dict get $spread max] 4.0 "sample max"
    check_equal [dict get $spread unit] mV "sample unit"
    check_error {results::summarize $values held tt $path} "*row held has no value at \"tt\"*" "no plain tt value"
}

case results_values_crlf {
    set path [temp_file results_crlf.csv "row,where,value,unit,netlist\r\nup,tt,2.0,dB,schematic\r\nup,ss,1.0,dB,schematic\r\n"]
    set summary [results::summarize [results::read_values $path] up tt $path]
    check_equal [dict get $summary min] 1.0 "min from CRLF lines"
    check_equal [dict get $summary unit] dB "unit without the carriage return"
}

case results_values_garbled {
    set path [case_file results_values_garbled.csv]
    check_error {results::read_values $path} "*results_values_garbled.csv line 3: garbled line*" "semicolon for a comma"
}

case results_values_refused {
    set header "row,where,value,unit,netlist\n"
    foreach {text pattern} {
        "up,tt,nan,dB,schematic\n" "*line 2: value \"nan\" is not a finite number*"
        "up,tt,inf,dB,schematic\n" "*line 2: value \"inf\" is not a finite number*"
        "up,tt,1e999,dB,schematic\n" "*line 2: value \"1e999\" is not a finite number*"
        "up,tt,,dB,schematic\n" "*line 2: value \"\" is not a finite number*"
        "up,tt,0x10,dB,schematic\n" "*line 2: value \"0x10\" is not a finite number*"
        "up,tt,1,dB,schematic\n\nup,ss,2,dB,schematic\n" "*line 3: garbled line*"
        "up,tt,1,dB,schematic\nup,tt,2,dB,schematic\n" "*line 3: up at tt given twice (first on line 2)*"
        "up,tt,1,dB,schematic\nup,ss,2,mV,schematic\n" "*line 3: up in \"mV\" here but in \"dB\" on line 2*"
        "up,tt temp=hot,1,dB,schematic\n" "*line 2: bad place*"
        "up,tt bypass_c=,1,dB,schematic\n" "*line 2: bad place*"
        "up,tt  iref_scale=0.9,1,dB,schematic\n" "*line 2: bad place*"
        "up,tt iref_scale=0.9 sample,1,dB,schematic\n" "*line 2: bad place*"
        "up,\"tt\",1,dB,schematic\n" "*line 2: garbled line*"
    } {
        set path [temp_file results_refused.csv $header$text]
        check_error {results::read_values $path} $pattern [string trim $text]
    }
    set path [temp_file results_header.csv "row,where,value,unit\nup,tt,1,dB\n"]
    check_error {results::read_values $path} "*line 1: expected the header*" "short header"
    check_error {results::read_values [file join $::temp_folder results_absent.csv]} "*results_absent.csv: missing values file*" "missing file"
}

case results_values_parameters {
    set header "row,where,value,unit,netlist\n"
    set path [temp_file results_parameters.csv "${header}up,ff_cold bypass_c=42.3n iref_scale=1.1,93,kHz,schematic\nup,tt temp=-5 sample 3,80,kHz,schematic\n"]
    set entries [dict get [results::read_values $path] up]
    check_equal [lmap entry $entries {dict get $entry corner}] {ff_cold tt} "corners before the parameters"
    check_equal [dict get [lindex $entries 0] where] "ff_cold bypass_c=42.3n iref_scale=1.1" "place kept whole"
}

case results_limits_reader {
    set specs [results::read_specs [results_limits]]
    check_equal [dict get $specs gain min] 23.5 "gain min"
    check_equal [dict get $specs gain max] 24.5 "gain max"
    check_equal [dict get $specs noise_stretch stretch] 1 "stretch flag"
    check_equal [dict get $specs sink_gm unit] "" "no unit"
    check_equal [dict get $specs sink_gm max] 0.5 "number before a comment"
    check_true {![dict exists $specs ss]} "corner tables ignored"
    check_equal [results::limit_text [dict get $specs gain]] "23.5 to 24.5" "range"
    check_equal [results::limit_text [dict get $specs stability]] "at most 1" "upper limit"
    check_equal [results::limit_text [dict get $specs f_high]] "at least 10" "lower limit"
}

case results_limits_refused {
    foreach {text pattern} {
        "\[\[spec\]\]\nname = \"a\"\nmax = \"1\"\n" "*line 1: spec \"a\" has a max that is not a number*"
        "\[\[spec\]\]\nname = \"a\"\nmax = 1 2\n" "*line 3: text after the value*"
        "\[\[spec\]\]\nname = \"a\"\nmax = inf\n" "*line 3: unreadable value \"inf\"*"
        "\[\[spec\]\]\nname = \"a\"\nmax = 1\ncorners = \[\n  \"tt\",\n\]\n" "*line 4: unterminated array*"
        "\[\[spec\]\]\nname = \"a\"\nmax = 1\nfigure.name = \"b\"\n" "*line 4: unreadable line*"
        "\[\[spec\]\]\nname = \"a\"\nmax = 1\nmax = 2\n" "*line 4: key \"max\" given twice*"
        "\[\[spec\]\]\nname = \"a\"\nunit = \"dB\"\n" "*line 1: spec \"a\" has neither min nor max*"
        "\[\[spec\]\]\nmax = 1\n" "*line 1: \\\[\\\[spec\\\]\\\] without a string name*"
        "\[\[spec\]\]\nname = \"a\"\nmax = 1\n\[\[spec\]\]\nname = \"a\"\nmin = 0\n" "*line 4: spec \"a\" given twice (first in * line 1)*"
    } {
        set path [temp_file results_refused.toml $text]
        check_error {results::read_specs [list $path]} "*results_refused.toml $pattern" [string map {\n " / "} $text]
    }
}

case results_project_limits {
    set paths [list [file join $::root_folder signoff preamp.limits.toml] [file join $::root_folder signoff preamp.toml]]
    set specs [results::read_specs $paths]
    foreach {row parameter condition typical source} $results::rows {
        check_true {[dict exists $specs $row]} "project spec for $row"
    }
    foreach {row parameter condition} $results::stretch_rows {
        check_true {[dict get $specs $row stretch]} "project stretch spec for $row"
    }
}

case results_tables {
    set document [file join $::temp_folder results_document.md]
    file copy -force [case_file results_markers.md] $document
    set original [results_read $document]
    results::write_documents [file join $::case_folder results_run] [list $document] [results_limits]
    set text [results_read $document]
    check_equal [results_outside $text] [results_outside $original] "text outside the markers"

    # results table
    check_true {[regexp {\nFrom `signoff run signoff/preamp.toml` of \d{4}-\d\d-\d\d \d\d:\d\d UTC \(verdict OPEN\)\n\n\| parameter \|} $text]} "run line"
    set lines [split $text \n]
    foreach expected {
        "| Input noise density | 500 kHz, 10 ohm source | 1.100 (ss) | 1.200 | 1.400 (ff) | nV/rtHz | at most 1.5 | extracted core with schematic bias, cascode bias and servo | met |"
        "| Gain after trim | 500 kHz, code chosen at 27 C, held at 0, 27 and 85 C | 23.60 (ff) | 24.00 | 24.30 (ss) | dB | 23.5 to 24.5 | extracted core with schematic bias, cascode bias and servo | met |"
        "| Gain after trim over mismatch | 20 samples at tt, 0 and 85 C, typ is their mean | 23.70 | 23.90 | 24.10 | dB | 23.5 to 24.5 | extracted core with schematic bias, cascode bias and servo | met |"
        "| Lower -3 dB edge | 47 nF tail bypass | 70.0 (ff) | 80.0 | 110.0 (ss) | kHz | at most 100 | extracted core with schematic bias, cascode bias and servo | missed |"
        "| Lower -3 dB edge, bypass low | 42.3 nF tail bypass (47 nF less 10%), codes 0, 8 and 15, typ at code 8 | 85.0 (ss) | 88.0 | 89.5 (ff_cold) | kHz | at most 90 | extracted core with schematic bias, cascode bias and servo | met |"
        "| Input noise density, iref low | 500 kHz, 18 uA into iref | 1.250 | 1.250 | 1.460 (ff) | nV/rtHz | at most 1.45 | extracted core with schematic bias, cascode bias and servo | missed |"
        "| Largest trim step over mismatch | each of 20 samples at tt, typ is their mean | 0.285 | 0.289 | 0.293 | dB | at most 0.3 | extracted core with schematic bias, cascode bias and servo | met |"
        "| Largest trim step | between adjacent codes | 0.290 | 0.290 | 0.290 | dB | at most 0.3 | extracted core with schematic bias, cascode bias and servo | met |"
        "| Model gain error | 500 kHz, same corner and code | 0.037 | 0.037 | 0.060 (ff) | dB | at most 0.5 | model against extracted core with schematic bias, cascode bias and servo | met |"
        "| Fold sink Gm over input gm | 500 kHz | 0.180 | 0.180 | 0.180 | - | at most 0.5 | extracted core with schematic bias, cascode bias and servo | met |"
        "| Trim tone gain error | 300 uV at 500 kHz, against the small-signal gain, code 8 | 0.0047 | 0.0047 | 0.0071 (ss) | dB | at most 0.02 | extracted core with schematic bias, cascode bias and servo | met |"
        "| Input noise density | 500 kHz, 10 ohm source | 1.190 | nV/rtHz | at most 1.1 | missed |"
        "| Input-referred supply rejection | 1 MHz | 62.00 | dB | at least 45 | met |"
    } {
        check_true {$expected in $lines} "line \"$expected\""
    }
    check_true {"| Recovery from a supply step | 50 mV step with a 1 ns edge, iref held, to within 1 mV | 12.4 | 12.4 | 12.6 (ff) | us | at most 20 | extracted core with schematic bias, cascode bias and servo | met |" in $lines} "recovery line"
    check_true {"| Input-referred supply rejection, every corner | 1 MHz, against 60 dB | 50.00 (ss) | 60.00 | 60.00 | dB | at least 60 | extracted core with schematic bias, cascode bias and servo | missed |" in $lines} "every-corner line"
    check_equal [llength [lsearch -all -glob $lines "| * | * | * | * | * | * | * | * | met |"]] 30 "rows met"

    # model table, tt, ss and ff first
    set corners [lmap line [lsearch -all -inline -regexp $lines {^\| [a-z_]+ \| [0-9]}] {lindex $line 1}]
    check_equal $corners {tt ff ff_cold ss_hot} "model corner order"
    check_true {"| ss_hot | 24.40 | 24.00 | 0.040 | 84.0 | 80.0 | 44.0 | 40.0 | 49.90 | 49.40 | 64.00 | 60.00 | 52.40 | 51.90 |" in $lines} "model line"
    check_true {[string match "*\nNo newline at the end." $text]} "last line kept without its newline"

    # second run
    results::write_documents [file join $::case_folder results_run] [list $document] [results_limits]
    check_equal [results_read $document] $text "same tables on a second run"
}

case results_source_from_report {
    set report {{"verdict": "PASS", "checks": {"spec": {"notes": []}}, "inputs": ["build/layout/scrim_preamp.gds", "build/layout/scrim_core.gds"]}}
    set run [results_scratch_run results_source_run [list report.json $report]]
    check_equal [results::run_source $run] "extracted macro" "macro drawn, nothing from schematics"

    set report {{"verdict": "PASS", "checks": {"spec": {"notes": ["scrim_servo: simulated from the SPICE netlist, with no layout extracted"]}}, "inputs": ["build/layout/scrim_core.gds"]}}
    set run [results_scratch_run results_source_run [list report.json $report]]
    check_equal [results::run_source $run] "extracted core with schematic servo" "one schematic cell"

    set report {{"verdict": "PASS", "checks": {"spec": {"notes": ["scrim_bias, scrim_servo: simulated from the SPICE netlist, with no layout extracted"]}}, "inputs": ["cells/scrim_core.spice"]}}
    set run [results_scratch_run results_source_run [list report.json $report]]
    check_equal [results::run_source $run] "schematic" "nothing drawn"
}

case results_source_refused {
    foreach {report pattern} {
        {{"verdict": "PASS", "inputs": []}} "*no notes of the spec check*"
        {{"verdict": "PASS", "checks": {"spec": {"notes": []}}}} "*no inputs*"
        {{"verdict" "PASS"}} "*not JSON*"
    } {
        set run [results_scratch_run results_source_run [list report.json $report]]
        check_error {results::run_source $run} $pattern $pattern
    }
}

case results_markers_refused {
    set begin "<!-- begin results: generated by doc/results.tcl from the run named below; do not edit -->"
    set path [case_file results_no_end.md]
    check_error {results::find_blocks $path [results_read $path]} "*results_no_end.md line 8: begin model inside results, which has no end marker*" "missing end marker"
    foreach {text pattern} [list \
        "$begin\nold\n" "*line 1: begin results has no end marker*" \
        "$begin\n<!-- end results -->\n$begin\n<!-- end results -->\n" "*line 3: second results block (first on line 1)*" \
        "<!-- end results -->\n" "*line 1: end results without its begin marker*" \
        "$begin\n<!-- end model -->\n" "*line 2: end model without its begin marker*" \
        "<!-- begin plots: generated by doc/results.tcl from the run named below; do not edit -->\n" "*line 1: unknown begin marker*" \
        "<!-- begin results -->\n" "*line 1: unknown begin marker*" \
        "plain text\n" "*: no marked results or model block*"] {
        set path [temp_file results_refused.md $text]
        check_error {results::find_blocks $path $text} "*results_refused.md$pattern" [string map {\n " / "} $text]
    }
}

case results_documents_unchanged_on_error {
    set good [file join $::temp_folder results_good.md]
    set bad [file join $::temp_folder results_bad.md]
    file copy -force [case_file results_markers.md] $good
    file copy -force [case_file results_no_end.md] $bad
    set original [results_read $good]
    set run [file join $::case_folder results_run]
    check_error {results::write_documents $run [list $good $bad] [results_limits]} "*results_bad.md line 8:*" "second document refused"
    check_equal [results_read $good] $original "first document after a refused marker"

    set missing [results_scratch_run results_missing_run [list spec/values.csv [results_read [case_file results_values_missing.csv]]]]
    check_error {results::write_documents $missing [list $good] [results_limits]} "*values.csv: no line for row trim_step*" "missing row"
    check_equal [results_read $good] $original "document after a missing row"
}

case results_model_logs_refused {
    set log [results_read [file join $::case_folder results_run spec model tt command.log]]
    foreach {text pattern} [list \
        "${log}gain_error_db = 0.02\n" "*command.log line 21: gain_error_db given twice (first on line 5)*" \
        [string map {"model_psrr_db = 61.0\n" ""} $log] "*command.log: no model_psrr_db line*" \
        [string map {"model_psrr_db = 61.0" "model_psrr_db = 61.0 dB"} $log] "*command.log line 12: unreadable value*" \
        [string map {"model_psrr_db = 61.0" "model_psrr_db = nan"} $log] "*command.log line 12: unreadable value*"] {
        set run [results_scratch_run results_model_run [list spec/model/ff/command.log $text]]
        check_error {results::model_block $run} "*model/ff/$pattern" "ff log"
    }
    set run [results_scratch_run results_model_run {}]
    file delete [file join $run spec model ff_cold command.log]
    check_error {results::model_block $run} "*model/ff_cold/command.log: missing model log*" "missing log"
}
