# Measurement tests

set test_folder [file dirname [file normalize [info script]]]
set root_folder [file dirname $test_folder]
set case_folder [file join $test_folder cases]

# listed misses
# A listed case that fails prints "miss" and leaves the exit code alone.
set expected_misses {}

source [file join $root_folder lib measure.tcl]
source [file join $root_folder lib trim.tcl]

set cases {}
set check_count 0

proc case {name body} {
    global cases
    foreach {known ignored} $cases {
        if {$known eq $name} {
            error "case defined twice: $name"
        }
    }
    lappend cases $name $body
}

proc check_passed {} {
    incr ::check_count
}

proc check_true {condition what} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$what: condition failed: $condition"
    }
    check_passed
}

proc check_equal {actual expected what} {
    if {$actual ne $expected} {
        error "$what: got \"$actual\", expected \"$expected\""
    }
    check_passed
}

proc check_near {actual expected tolerance what} {
    if {![measure::is_number $actual] || abs($actual - $expected) > $tolerance} {
        error "$what: got $actual, expected $expected within $tolerance"
    }
    check_passed
}

proc check_relative {actual expected fraction what} {
    set tolerance [expr {abs($expected) * $fraction}]
    if {![measure::is_number $actual] || abs($actual - $expected) > $tolerance} {
        error "$what: got $actual, expected $expected within [format %g [expr {$fraction * 100}]]%"
    }
    check_passed
}

# Expect an error
proc check_error {script pattern what} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what: no error raised, returned \"$message\""
    }
    if {![string match -nocase $pattern $message]} {
        error "$what: error \"$message\" does not match \"$pattern\""
    }
    check_passed
}

proc case_file {name} {
    set path [file join $::case_folder $name]
    if {![file isfile $path]} {
        error "case data file missing: $path"
    }
    return $path
}

set temp_base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set temp_folder [file join $temp_base scrim-preamp-tests-[pid]]
file mkdir $temp_folder

# Write a scratch file
proc temp_file {name text} {
    set path [file join $::temp_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set passed 0
set failed 0
set unexpected 0

foreach test_file [lsort [glob -nocomplain -directory $test_folder *.test]] {
    if {[catch {source $test_file} message]} {
        incr failed
        incr unexpected
        puts "FAIL [file tail $test_file]: $message"
    }
}

foreach {name body} $cases {
    set checks_before $check_count
    set status [catch {apply [list {} $body ::]} message]
    if {$status == 0 && $check_count == $checks_before} {
        set status 1
        set message "no check ran"
    }
    if {$status == 0} {
        incr passed
        puts "pass $name"
    } elseif {$name in $expected_misses} {
        incr failed
        puts "miss $name (listed)"
    } else {
        incr failed
        incr unexpected
        puts "FAIL $name: $message"
    }
    flush stdout
}

file delete -force $temp_folder
puts "$passed passed, $failed failed"
if {$passed + $failed == 0 || $unexpected > 0} {
    exit 1
}
exit 0
