# scrim-preamp core layout

set layout_scripts [file dirname [file normalize [info script]]]
set layout_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set layout_dir $env(LAYOUT_DIR)
}
set blocks {input fold load trim core}
if {[info exists env(LAYOUT_BLOCKS)]} {
    set blocks $env(LAYOUT_BLOCKS)
}

# Start a fresh cell, so that an old .mag in the folder is never drawn over
proc start_cell {name} {
    file delete $name.mag
    load $name -silent
    select top cell
    erase *
}

# Write the cell being edited as .mag and .gds
# Magic names a cell after the path that it is saved under, so both are written from inside the layout folder.
proc write_cell {name} {
    global layout_dir
    select top cell
    save $name
    gds write $name.gds
    puts "wrote $name.mag and $name.gds in $layout_dir"
}

# Place the four blocks and wire them
proc draw_scrim_core {} {
    error "the core is not assembled yet"
}

if {[catch {
    file mkdir $layout_dir
    cd $layout_dir
    foreach block {input fold load trim core} {
        if {$block ni $blocks} {
            continue
        }
        puts "drawing scrim_$block"
        if {$block ne "core"} {
            source [file join $layout_scripts scrim_$block.tcl]
        }
        start_cell scrim_$block
        draw_scrim_$block
        write_cell scrim_$block
    }
} message]} {
    puts stderr "layout failed: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
