# ngspice session

namespace eval spice {
    variable marker_count 0
}

# Write a deck around the corner's models and netlist, as signoff hands them over
proc spice::write_deck {path title body} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file isfile $env($name)]} {
            error "$name does not name a file; run this bench through signoff"
        }
    }
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel ".include cells/scrim_core.spice"
    puts $channel ".include cells/scrim_preamp.spice"
    puts $channel ".include benches/fixture.spice"
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# Start ngspice in pipe mode on a deck
proc spice::open_session {deck log} {
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -blocking 1
    set log_channel [open $log w]
    return [list $channel $log_channel]
}

# Send commands and return the output up to a marker
# Any ngspice error line fails the bench, because a failed analysis keeps old vectors.
proc spice::run {session commands} {
    variable marker_count
    lassign $session channel log_channel
    set marker "@@scrim_done_[incr marker_count]"
    foreach command [split $commands \n] {
        if {[string trim $command] ne ""} {
            puts $channel $command
        }
    }
    puts $channel "echo $marker"
    flush $channel
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended before $marker"
        }
        puts $log_channel $line
        if {[string match *$marker* $line] && ![string match *echo* $line]} {
            break
        }
        if {[regexp -nocase {^\s*error|error:|timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice: $line"
        }
        lappend lines $line
    }
    return $lines
}

proc spice::close_session {session} {
    lassign $session channel log_channel
    puts $channel quit
    flush $channel
    catch {close $channel}
    close $log_channel
}
