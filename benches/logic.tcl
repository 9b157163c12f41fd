set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches unknowns.tcl]

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out [file join $root build logic]
}

# RESET TEST
if {[catch {simulate_reset $root [list [file join $root rtl notfa_logic.sv]] $out} dump]} {
    fail "reset test: $dump"
}
if {[catch {unknown_outputs $dump} unknown]} {
    fail "reset test: $unknown"
}
puts "unknown_outputs = $unknown"

# MODEL BENCH
set check [file join $root model logic_check.tcl]
if {![file isfile $check]} {
    fail "no model bench [file join model logic_check.tcl], so logic.failures cannot be measured"
}
cd $root
set status [catch {exec [info nameofexecutable] $check 2>@ stderr} output options]
regsub {\n?child process exited abnormally$} $output {} output
puts $output
if {$status} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        fail "model bench exited with status [lindex $code 2]"
    }
    fail "model bench did not run: $output"
}
if {[catch {printed_count $output failures} failures]} {
    fail "model bench: $failures"
}
