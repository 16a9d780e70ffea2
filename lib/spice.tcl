# ngspice session

namespace eval spice {
    variable marker_count 0

    # Transient step of the 500 kHz tone, 20 points a cycle
    # At tt a tone gain reads 0.0014 dB higher than with a 20 ns step, the same at every code, in a quarter of the time.
    variable tone_step 100n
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
    foreach line [parameter_overrides benches/board.spice] {
        puts $channel $line
        puts "board parameter from the run: [string range $line 7 end]"
    }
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

# Evaluate named expressions in the current plot and return them as a dict
# Each expression must give one real number, so a complex value is asked for by real() and imag().
proc spice::values {session expressions} {
    set commands {}
    foreach {name expression} $expressions {
        append commands "let $name = $expression\nprint $name\n"
    }
    set lines [run $session $commands]
    set result {}
    foreach {name expression} $expressions {
        set found [lsearch -inline -regexp $lines "^$name\\s*="]
        if {![regexp "^$name\\s*=\\s*(\\S+)\\s*$" $found -> value] || ![measure::is_number $value]} {
            error "ngspice gave no number for $name ($expression): \"$found\""
        }
        dict set result $name $value
    }
    return $result
}

# Read a SPICE number with its scale suffix
proc spice::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "not a SPICE number: \"$text\""
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# The .param defaults of a board file, a dict of each name in lower case and its value as written
proc spice::board_parameters {path} {
    set text [measure::read_text $path "board file"]
    set defaults [dict create]
    foreach {-> names} [regexp -all -inline -line {^\.param\s+(.*)$} $text] {
        foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|\S+)} $names] {
            dict set defaults [string tolower $name] $value
        }
    }
    return $defaults
}

# The value that the bench run sets for a parameter, or nothing
# signoff passes a row's parameter to a command bench as SIGNOFF_<NAME>.
proc spice::run_parameter {name value_name} {
    global env
    upvar 1 $value_name value
    set variable SIGNOFF_[string toupper $name]
    if {![info exists env($variable)]} {
        return 0
    }
    set value $env($variable)
    number $value
    return 1
}

# Default of a .param on a board file, or the value that the bench run sets
proc spice::board_parameter {path name} {
    if {[run_parameter $name value]} {
        return [number $value]
    }
    set defaults [board_parameters $path]
    set key [string tolower $name]
    if {![dict exists $defaults $key]} {
        error "$path: no .param $name"
    }
    return [number [dict get $defaults $key]]
}

# .param lines that give the board's parameters the values that the bench run sets
# A command bench writes its own deck, so a row's parameter reaches it only as SIGNOFF_<NAME>. The last .param wins in ngspice.
proc spice::parameter_overrides {path} {
    set lines {}
    foreach name [dict keys [board_parameters $path]] {
        if {[run_parameter $name value]} {
            lappend lines ".param $name=$value"
        }
    }
    return $lines
}

# Value of a two-terminal element on a board file, such as "cbypass bypass bypass_esr 47n" or "{bypass_c}"
proc spice::element_value {path element} {
    set text [measure::read_text $path "board file"]
    set found [regexp -inline -line -nocase "^$element\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "$path: no two-terminal element $element with a plain value"
    }
    set value [lindex $found 1]
    if {[regexp {^\{([A-Za-z_][A-Za-z0-9_]*)\}$} $value -> name]} {
        return [board_parameter $path $name]
    }
    return [number $value]
}

# Name an inner net of the macro under xdut, as the netlist that signoff hands over holds it
# An extracted macro is flat, with xcore/fold written xcore_fold. A macro not in the netlist comes from its
# schematic, where the net keeps its path. Needs lib/gate.tcl for the subcircuit's lines.
proc spice::macro_net {netlist path} {
    if {[catch {gate::subckt_lines $netlist scrim_preamp} macro]} {
        if {$macro ne "netlist holds no subcircuit scrim_preamp"} {
            error $macro
        }
        return "xdut.$path"
    }
    set flat [string map {. _} $path]
    foreach line [dict get $macro lines] {
        if {[lsearch -exact [regexp -all -inline {\S+} [string tolower $line]] [string tolower $flat]] >= 0} {
            return "xdut.$flat"
        }
    }
    error "the extracted macro holds no net $flat"
}
