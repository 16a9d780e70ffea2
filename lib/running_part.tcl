# Trim codes on a running part

namespace eval running_part {
    variable bits {trim3 3 trim2 2 trim1 1 trim0 0}
    variable now_s 0.0
    variable started 0
    variable table ""
    variable start_command ""
    variable first_settle_s ""
}

# Set up a part on an open session
# The transient starts with start_command at the first capture, and the settling time counts from origin_s. A part
# started from its operating point gives first_settle_s in place of the procedure's power-up wait.
proc running_part::setup {table start_command origin_s {first_settle_s ""}} {
    variable now_s $origin_s
    variable started 0
    set running_part::table $table
    set running_part::start_command $start_command
    set running_part::first_settle_s $first_settle_s
}

# Write a code to the trim pins, before the transient or where it stopped
# The pin drivers are the board's, whose gain is the bit.
proc running_part::apply {session code} {
    variable bits
    set commands {}
    foreach {pin bit} $bits {
        append commands "alter e$pin gain=[expr {($code >> $bit) & 1}]\n"
    }
    spice::run $session $commands
}

# Run the transient on to the end of the window and fit the output over the window
proc running_part::measure {session settle window frequency} {
    variable now_s
    variable started
    variable table
    variable start_command
    variable first_settle_s
    if {!$started && $first_settle_s ne ""} {
        set settle $first_settle_s
    }
    set start [expr {$now_s + $settle}]
    set stop [expr {$start + $window}]
    set command [expr {$started ? "resume" : $start_command}]
    set lines [spice::run $session "delete all\nstop when time = $stop\n$command"]
    if {[lsearch -regexp $lines {condition met: stop}] < 0} {
        error "transient did not stop at $stop s"
    }
    set started 1
    set now_s $stop
    file delete $table
    spice::run $session "wrdata $table v(out)"
    lassign [measure::read_columns $table] all_times all_values
    set times {}
    set values {}
    foreach time $all_times value $all_values {
        if {$time >= $start - 1e-12} {
            lappend times $time
            lappend values $value
        }
    }
    return [measure::tone_amplitude $times $values $frequency]
}
