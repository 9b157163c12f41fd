# A figure is a line "name = value" of a run's log, as ngspice's print and benches/codes.tcl write it.
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc read_text {path {kind file}} {
    if {![file isfile $path]} {
        error "no $kind $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_figures {path names} {
    set text [read_text $path]
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
            error "$path has no $name"
        }
        if {![regexp $::number_pattern $value] || [scan $value %g number] != 1} {
            error "$path: $name is not a number: $value"
        }
        dict set figures $name $number
    }
    return $figures
}
