# CI profile cases

source [file join $root_folder doc ci_profile.tcl]

# 2026-01-01 00:00 UTC
set ci_start 1767225600

proc ci_write {path text {mtime ""}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {$mtime ne ""} {
        file mtime $path $mtime
    }
    return $path
}

# Leave a tool run's command line and log, the log written the given seconds later
proc ci_tool {folder log seconds} {
    set path [file join $folder $log]
    ci_write $path.cmd "tool\n" $::ci_start
    ci_write $path "done\n" [expr {$::ci_start + $seconds}]
}

# Start an empty signoff folder with one configuration's time file and report
proc ci_signoff {name configuration {times "1500.0 1700.0 100.0\n"} {verdict OPEN}} {
    set folder [file join $::temp_folder $name]
    file delete -force $folder
    ci_write [file join $folder $configuration report.json] "{\"name\": \"$configuration\", \"verdict\": \"$verdict\"}\n" $::ci_start
    ci_write [file join $folder $configuration.time] $times [expr {$::ci_start + 1500}]
    return $folder
}

# Fill a run folder with testbenches, cells and one fault
proc ci_sample_run {run} {
    ci_tool $run spec/trim/tt/command.log 600
    ci_tool $run spec/trim/ss/command.log 300
    ci_tool $run spec/tone/tt/run.log 60
    ci_tool $run spec/tone/tt/post.log 0
    ci_tool $run cells/scrim_core/extract.log 90
    ci_tool $run cells/scrim_core/netgen.log 30
    ci_tool $run faults/stuck/patch.log 0
    ci_tool $run faults/stuck/run.log 5000
    ci_tool $run faults/stuck/run/spec/live/tt/command.log 240
    ci_tool $run faults/stuck/run/cells/scrim_core/extract.log 60
}

proc ci_read {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

case ci_profile_known_run {
    set folder [ci_signoff ci_known preamp]
    ci_sample_run [file join $folder preamp]
    set profile [ci_profile::configuration $folder preamp]

    # rows, container left out
    set expected [list {trim 2 900} {{fault stuck (live)} 3 300} {{cells (extraction, LVS and DRC)} 2 120} {tone 2 60}]
    check_equal [dict get $profile rows] $expected "rows by run time"
    check_equal [dict get $profile seconds] 1380 "summed run time without the fault's run.log"
    check_near [dict get $profile wall] 1500.0 1e-9 "wall seconds"
    check_near [dict get $profile cpu] 1800.0 1e-9 "user plus system seconds"

    # printed section
    set lines [ci_profile::section [list $profile]]
    foreach expected {
        "From `signoff run signoff/preamp.toml` of 2026-01-01 00:00 UTC (verdict OPEN), which took 25.0 min of wall time and 30.0 min of CPU time."
        "| trim | 2 | 15.0 | 65.2 % |"
        "| fault stuck (live) | 3 | 5.0 | 21.7 % |"
        "| cells (extraction, LVS and DRC) | 2 | 2.0 | 8.7 % |"
        "| tone | 2 | 1.0 | 4.3 % |"
        "The tool runs listed for preamp account for 23.0 of its 30.0 CPU minutes (76.7 %)."
    } {
        check_true {$expected in $lines} "line \"$expected\""
    }
    check_true {![string match "*together*" $lines]} "no sum over one configuration"
}

case ci_profile_two_configurations {
    set folder [ci_signoff ci_two preamp]
    ci_sample_run [file join $folder preamp]
    ci_write [file join $folder core report.json] "{\"verdict\": \"PASS\"}\n" $::ci_start
    ci_write [file join $folder core.time] "100 55.5 4.5\n" [expr {$::ci_start + 100}]
    ci_tool [file join $folder core] spec/rg/scrim_input/command.log 30

    set profiles [ci_profile::profiles $folder]
    check_equal [lmap profile $profiles {dict get $profile name}] {core preamp} "configurations by name"
    set lines [ci_profile::section $profiles]
    check_true {"| rg | 1 | 0.5 | 100.0 % |" in $lines} "core row"
    check_true {"The tool runs listed for core account for 0.5 of its 1.0 CPU minutes (50.0 %)." in $lines} "core account"
    check_true {"The signoff runs took 31.0 CPU minutes together." in $lines} "sum over configurations"
}

case ci_profile_sorting {
    foreach {first second order} {100 200 {beta alpha} 200 100 {alpha beta}} {
        set run [file join $::temp_folder ci_sorting]
        file delete -force $run
        ci_tool $run spec/alpha/tt/run.log $first
        ci_tool $run spec/beta/tt/run.log $second
        set rows [ci_profile::sort_rows [ci_profile::scan_run $run]]
        check_equal [lmap row $rows {lindex $row 0}] $order "alpha $first s, beta $second s"
    }
    check_equal [ci_profile::sort_rows {{b 1 5} {a 1 5} {c 1 9}}] {{c 1 9} {a 1 5} {b 1 5}} "ties by label"
}

case ci_profile_container_not_counted {
    set run [file join $::temp_folder ci_container]
    file delete -force $run
    ci_tool $run faults/slow/run.log 3600
    ci_tool $run faults/slow/run/spec/psrr/tt/run.log 120
    ci_tool $run faults/slow/run/spec/ac/tt/run.log 30
    check_equal [ci_profile::scan_run $run] {{{fault slow (ac, psrr)} 2 150}} "fault row from its nested runs"

    # refuse a container without its nested run
    file delete -force [file join $run faults slow run]
    check_error {ci_profile::scan_run $run} "*slow: run.log without its run folder" "container alone"
}

case ci_profile_time_file_refused {
    foreach {text pattern} {
        "1.0 2.0\n" "*expected exactly three numbers*found \"1.0 2.0\""
        "1 2 3 4\n" "*expected exactly three numbers*"
        "\n" "*expected exactly three numbers*found \"\""
        "1 -2 3\n" "*\"-2\" is not a non-negative number"
        "1 x 3\n" "*\"x\" is not a non-negative number"
        "1 nan 3\n" "*\"nan\" is not a non-negative number"
        "1 1e3 3\n" "*\"1e3\" is not a non-negative number"
        "Command exited with non-zero status 1\n0.00 0.00 0.00\n" "*did not finish (Command exited with non-zero status 1)"
    } {
        set path [ci_write [file join $::temp_folder ci_refused.time] $text]
        check_error {ci_profile::read_time $path} "*ci_refused.time: $pattern" [string map {\n " / "} $text]
    }
    check_equal [ci_profile::read_time [ci_write [file join $::temp_folder ci_good.time] "12.5 .5 0\n"]] \
        {wall 12.5 cpu 0.5} "plain decimals"
}

case ci_profile_missing_inputs {
    set folder [ci_signoff ci_missing preamp]
    ci_sample_run [file join $folder preamp]

    file delete [file join $folder preamp.time]
    check_error {ci_profile::profiles $folder} "*preamp.time: missing time file" "time file"

    set folder [ci_signoff ci_missing preamp]
    ci_sample_run [file join $folder preamp]
    file delete [file join $folder preamp report.json]
    check_error {ci_profile::profiles $folder} "*report.json: missing report" "report"

    set folder [ci_signoff ci_missing preamp]
    ci_write [file join $folder core.time] "1 1 1\n"
    check_error {ci_profile::profiles $folder} "*core*report.json: missing report" "time file without a run folder"

    set folder [ci_signoff ci_missing preamp]
    ci_sample_run [file join $folder preamp]
    file mtime [file join $folder preamp.time] [expr {$::ci_start - 60}]
    check_error {ci_profile::profiles $folder} "*preamp.time: older than *report.json, so it belongs to an earlier run" "stale time file"

    set empty [file join $::temp_folder ci_empty]
    file delete -force $empty
    file mkdir $empty
    check_error {ci_profile::profiles $empty} "*ci_empty: no signoff run*" "empty signoff folder"
    check_error {ci_profile::profiles [file join $::temp_folder ci_absent]} "*ci_absent: missing signoff folder" "no signoff folder"
}

case ci_profile_logs_refused {
    set folder [ci_signoff ci_logs preamp]
    set run [file join $folder preamp]
    check_error {ci_profile::configuration $folder preamp} "*preamp: run folder without tool runs" "no runs"

    ci_sample_run $run
    file delete [file join $run spec tone tt post.log]
    check_error {ci_profile::configuration $folder preamp} "*post.log.cmd: command line without its log post.log" "command line alone"

    ci_sample_run $run
    file delete [file join $run faults stuck run spec live tt command.log]
    check_error {ci_profile::configuration $folder preamp} "*live/tt/command.log.cmd: command line without its log*" "nested command line alone"

    ci_sample_run $run
    file mtime [file join $run cells scrim_core netgen.log] [expr {$::ci_start - 5}]
    check_error {ci_profile::configuration $folder preamp} "*netgen.log: log is 5 s older than its command line" "log older"

    ci_sample_run $run
    ci_tool $run netlists/core.log 10
    check_error {ci_profile::configuration $folder preamp} "*core.log.cmd: tool run outside spec, cells, drc and faults" "stray log"

    file delete -force [file join $run netlists]
    file mkdir [file join $run spec empty]
    check_error {ci_profile::configuration $folder preamp} "*spec/empty: testbench folder without tool runs" "empty testbench"

    file delete -force [file join $run spec empty]
    file delete -force [file join $run faults stuck run]
    file mkdir [file join $run faults stuck run]
    check_error {ci_profile::configuration $folder preamp} "*stuck/run: run folder without tool runs" "empty nested run"

    set folder [ci_signoff ci_zero preamp]
    ci_tool [file join $folder preamp] spec/tone/tt/run.log 0
    check_error {ci_profile::configuration $folder preamp} "*tool runs sum to 0 s*" "zero run time"
}

case ci_profile_document {
    set begin $ci_profile::begin_marker
    set end $ci_profile::end_marker
    set original "# Title\n\nText above.\n\n$begin\nold line\n$end\n\nText below.\n"
    set path [ci_write [file join $::temp_folder ci_readme.md] $original]
    ci_profile::write_document $path {"new line" ""}
    check_equal [ci_read $path] "# Title\n\nText above.\n\n$begin\nnew line\n\n$end\n\nText below.\n" "block replaced"
    ci_profile::write_document $path {"new line" ""}
    check_equal [ci_read $path] "# Title\n\nText above.\n\n$begin\nnew line\n\n$end\n\nText below.\n" "same block on a second run"

    set path [ci_write [file join $::temp_folder ci_readme.md] "$begin\n$end\n"]
    ci_profile::write_document $path {"first" "second"}
    check_equal [ci_read $path] "$begin\nfirst\nsecond\n$end\n" "empty block filled"
}

case ci_profile_markers_refused {
    set begin $ci_profile::begin_marker
    set end $ci_profile::end_marker
    foreach {text pattern} [list \
        "plain text\n" "*found 0 begin and 0 end markers" \
        "$begin\nold\n" "*found 1 begin and 0 end markers" \
        "old\n$end\n" "*found 0 begin and 1 end markers" \
        "$begin\n$end\n$begin\n$end\n" "*found 2 begin and 2 end markers" \
        "$end\n$begin\n" "*line 1: end ci profile marker above its begin marker" \
        "<!-- begin ci profile -->\n$end\n" "*line 1: unknown ci profile marker*" \
        "$begin\n<!-- end ci profile-->\n" "*line 2: unknown ci profile marker*"] {
        set path [ci_write [file join $::temp_folder ci_markers.md] $text]
        check_error {ci_profile::write_document $path {"new"}} "*ci_markers.md: $pattern" [string map {\n " / "} $text]
        check_equal [ci_read $path] $text "document left alone"
    }
    check_error {ci_profile::write_document [file join $::temp_folder ci_no_readme.md] {"new"}} "*ci_no_readme.md: missing document" "no document"
}

case ci_profile_command_line {
    set script [file join $::root_folder doc ci_profile.tcl]
    set folder [ci_signoff ci_command preamp]
    ci_sample_run [file join $folder preamp]
    set output [exec [info nameofexecutable] $script $folder 2> /dev/null]
    check_true {[string match "From `signoff run signoff/preamp.toml`*| trim | 2 | 15.0 | 65.2 % |*" $output]} "section on stdout"

    file delete [file join $folder preamp.time]
    set status [catch {exec [info nameofexecutable] $script $folder} message options]
    check_equal [lindex [dict get $options -errorcode] 0] CHILDSTATUS "non-zero exit"
    check_true {[string match "*ci_profile.tcl: *preamp.time: missing time file*" $message]} "error message"
}

case ci_profile_layout_checks {
    # the DRC runs of a drawn block count with its extraction and LVS
    set folder [ci_signoff ci_checks core]
    set run [file join $folder core]
    ci_tool $run spec/rg/tt/command.log 20
    ci_tool $run cells/scrim_input/extract.log 10
    ci_tool $run drc/main.log 30
    ci_tool $run drc/magic_drc.log 15
    set profile [ci_profile::configuration $folder core]
    check_equal [dict get $profile rows] {{{cells (extraction, LVS and DRC)} 3 55} {rg 1 20}} "DRC with the cells"
    file delete [file join $run drc main.log] [file join $run drc main.log.cmd] [file join $run drc magic_drc.log] [file join $run drc magic_drc.log.cmd]
    check_error {ci_profile::configuration $folder core} "*drc: drc folder without tool runs" "empty drc folder"
}
