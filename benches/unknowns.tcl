source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

# RESET TEST

# Compiles the reset bench (benches/logic_reset.sv unless named) with the given logic sources in
# Icarus and runs it. Returns the path of the sample dump it wrote into dir.
proc simulate_reset {root sources dir {bench logic_reset.sv}} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "no $tool on PATH"
        }
    }
    file mkdir $dir
    set name [file rootname $bench]
    set image [file join $dir $name.vvp]
    set dump [file join $dir $name.txt]
    file delete $image $dump

    set bench [file join $root benches $bench]
    if {[catch {exec iverilog -g2012 -o $image $bench {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image +dump=$dump 2>@1} message]} {
        error "vvp failed: $message"
    }
    return $dump
}

# Counts the X or Z output bits in the samples from the first falling edge of clk on. Each dump
# line is "time_ps clk" and the outputs in fields of one or more bits ("b2 b1 b0" for the coarse
# logic), the same number of bits in every line, and the last is "end N" with N the number of
# samples.
proc unknown_outputs {path} {
    set lines [split [read_text $path dump] \n]

    set samples 0
    set declared {}
    set previous_time -1
    set previous_clock {}
    set fallen 0
    set after 0
    set unknown 0
    set width {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$declared ne ""} {
            error "$path line $number follows the end line"
        }
        if {[regexp {^end (\d+)$} $line -> declared]} {
            continue
        }
        if {![regexp {^(\d+) ([01])((?: [01xzXZ]+)+)$} $line -> time clock outputs]} {
            error "$path line $number is not a sample: $line"
        }
        set bits [string map {" " ""} $outputs]
        if {$width eq ""} {
            set width [string length $bits]
        } elseif {[string length $bits] != $width} {
            error "$path line $number holds [string length $bits] output bits where the first holds $width"
        }
        scan $time %d time
        if {$time <= $previous_time} {
            error "$path line $number goes back in time"
        }
        set previous_time $time
        incr samples

        if {$previous_clock eq "1" && $clock eq "0"} {
            set fallen 1
        }
        set previous_clock $clock
        if {!$fallen} {
            continue
        }
        incr after
        incr unknown [regexp -all {[xzXZ]} $bits]
    }

    if {$declared eq ""} {
        error "$path has no end line, so the run stopped early"
    }
    scan $declared %d declared
    if {$declared != $samples} {
        error "$path holds $samples samples where its end line declares $declared"
    }
    if {!$fallen} {
        error "$path has no falling edge of clk"
    }
    if {$after == 0} {
        error "$path has no sample after the first falling edge"
    }
    return $unknown
}

# PRINTED COUNTS

# The value of the one line "name = N" in text, N a whole number.
proc printed_count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no line \"$name = N\""
    }
    if {[llength $values] > 1} {
        error "[llength $values] lines \"$name = N\""
    }
    set value [lindex $values 0]
    if {![regexp {^\d+$} $value]} {
        error "$name is not a count: $value"
    }
    scan $value %d value
    return $value
}
