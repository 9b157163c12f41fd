set corners {tt ss_cold ss_hot ff_hot}

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches codes.tcl]

# SIGMAS
# The sigma rows of values.csv read: offset_sigma_K,"CORNER, sigma of 30 samples",VALUE,mV,NETLIST
proc read_sigmas {path corners} {
    set text [read_text $path]
    set sigmas [dict create]
    foreach line [split $text \n] {
        if {[regexp {^offset_sigma_([1-7]),"(\w+), sigma of \d+ samples",([^,]+),mV,} $line -> k corner value]} {
            if {![regexp $::number_pattern $value]} {
                error "$path gives the sigma of comparator $k at $corner as $value"
            }
            dict set sigmas $corner $k $value
        }
    }
    foreach corner $corners {
        foreach k {1 2 3 4 5 6 7} {
            if {![dict exists $sigmas $corner $k]} {
                error "$path has no sigma of comparator $k at $corner"
            }
        }
    }
    return $sigmas
}

proc names {pattern} {
    lmap k {1 2 3 4 5 6 7} {string map [list K $k] $pattern}
}

# TABLES
# One gnuplot data file per plot: a row per tap, a column group per corner.
proc write_table {path rows} {
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
}

proc tables {spec folder corners} {
    set sigmas [read_sigmas [file join $spec values.csv] $corners]
    set gates {}
    foreach k {1 2 3 4 5 6 7} {
        set transitions($k) $k
        set offsets($k) $k
        set decisions($k) $k
    }
    foreach corner $corners {
        set transfer [read_figures [file join $spec transfer $corner post.log] [names tK_mv]]
        set offset [read_figures [file join $spec offset $corner run.log] [names offsetK_mv]]
        set decision [read_figures [file join $spec decision $corner run.log] [concat [names tK_ns] gate1_ns]]
        foreach k {1 2 3 4 5 6 7} {
            set ideal [expr {375.0 + 75.0 * ($k - 1)}]
            set transition [dict get $transfer t${k}_mv]
            lappend transitions($k) $transition [format %.3f [expr {$transition - $ideal}]]
            lappend offsets($k) [dict get $offset offset${k}_mv] [dict get $sigmas $corner $k]
            lappend decisions($k) [dict get $decision t${k}_ns]
        }
        lappend gates [dict get $decision gate1_ns]
    }
    foreach k {1 2 3 4 5 6 7} {
        lappend decisions($k) [tcl::mathfunc::min {*}$gates]
    }
    foreach name {transitions offsets decisions} file {transfer offset decision} {
        write_table [file join $folder $file.dat] [lmap k {1 2 3 4 5 6 7} {set ${name}($k)}]
    }
    foreach corner $corners {
        write_table [file join $folder powerdown_$corner.dat] \
                [lmap row [wake_codes [file join $spec powerdown $corner codes.txt]] {join $row}]
    }
}

# POWER-DOWN CODES
# One row a conversion of the power-down bench: its time at the falling clock edge in us, the
# registered code, the code that vin should give, and en (0 from en falling to en rising).
proc wake_codes {path} {
    set table [read_table $path [concat $::columns v(en)]]
    lassign [thresholds $table] lsb thresholds
    lassign [enable_edges $table] off on
    set rows {}
    foreach conversion [conversions $table] {
        lassign $conversion input code time
        set enable [expr {$time <= $off || $time > $on}]
        lappend rows [list [format %.4f [expr {$time * 1e6}]] $code [ideal_code $thresholds $input] $enable]
    }
    return $rows
}

# PLOTS
# Each title is the subject over the run that made the plot, on two lines, so that a long run
# name is not cut at the image's edge.
proc title {subject label} {
    set text [string map {\\ \\\\ \" \\\"} "$subject\n$label"]
    string map [list \n \\n] "\"$text\""
}

proc plot_script {folder output label corners} {
    set common "set terminal pngcairo size 720,460 font 'sans,10' noenhanced\nset grid\nset key top left\n"
    set styles {1 2 3 4}
    set script ""

    append script $common "set output '[file join $output transfer.png]'\n"
    append script "set multiplot layout 2,1 title [title {Transfer characteristic} $label]\n"
    append script "set xlabel 'vin (mV)'\nset ylabel 'code'\nset xrange \[300:900\]\nset yrange \[-0.5:7.5\]\n"
    append script "ideal(x) = x < 375 ? 0 : (x >= 825 ? 7 : floor((x - 300) / 75))\nset samples 2000\n"
    append script "plot ideal(x) title 'ideal' lc rgb 'gray' lw 2, '[file join $folder transfer.dat]' using 2:(\$1 - 0.5) title 'transitions at tt' with points pt 7 lc 1\n"
    append script "set xlabel 'transition'\nset ylabel 'error (mV)'\nset xrange \[0.5:7.5\]\nset yrange \[*:*\]\nset key outside right\n"
    set lines {}
    foreach corner $corners style $styles {
        set column [expr {2 * $style + 1}]
        lappend lines "'[file join $folder transfer.dat]' using 1:$column title '$corner' with linespoints lc $style pt 7"
    }
    append script "plot [join $lines {, }]\nunset multiplot\n"

    append script $common "set output '[file join $output offset.png]'\n"
    append script "set title [title {Comparator offset, nominal with 1 sigma of 30 samples} $label]\n"
    append script "set xlabel 'comparator'\nset ylabel 'offset (mV)'\nset xrange \[0.5:7.5\]\nset yrange \[*:*\]\nset key outside right\n"
    set lines {}
    foreach corner $corners style $styles {
        set column [expr {2 * $style}]
        set shift [expr {($style - 2.5) * 0.12}]
        lappend lines "'[file join $folder offset.dat]' using (\$1 + $shift):$column:[expr {$column + 1}] title '$corner' with yerrorbars lc $style pt 7"
    }
    append script "plot [join $lines {, }]\n"

    append script $common "set output '[file join $output decision.png]'\n"
    append script "set title [title {Late move at 10 mV, t at vdd/2 after the move} $label]\n"
    append script "set xlabel 'tap'\nset ylabel 'time after the move (ns)'\nset xrange \[0.5:7.5\]\nset yrange \[0:*\]\nset key outside right\n"
    set lines {}
    foreach corner $corners style $styles {
        lappend lines "'[file join $folder decision.dat]' using 1:[expr {$style + 1}] title '$corner' with linespoints lc $style pt 7"
    }
    lappend lines "'[file join $folder decision.dat]' using 1:6 title 'GATE falls, earliest' with lines lc rgb 'black' dt 2"
    append script "plot [join $lines {, }]\n"

    append script [string map {460 600} $common] "set output '[file join $output powerdown.png]'\n"
    append script "set multiplot layout 2,2 title [title {Codes through power-down and wake-up} $label]\n"
    append script "set xlabel 'time (us)'\nset ylabel 'code'\nset xrange \[0:*\]\nset xtics 0.5\nset yrange \[-0.5:8.5\]\nset key inside left bottom horizontal samplen 2\n"
    foreach corner $corners style $styles {
        set data [file join $folder powerdown_$corner.dat]
        append script "set title '$corner'\n"
        append script "plot '$data' using 1:(\$4 > 0.5 ? NaN : 8) title 'en low' with lines lw 6 lc rgb 'gray',\
                '$data' using 1:3 title 'vin' with steps lc rgb 'black' dt 2,\
                '$data' using 1:2 title 'code' with steps lc $style lw 2\n"
    }
    append script "unset multiplot\n"
    return $script
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/datasheet.tcl SPEC_FOLDER OUTPUT_FOLDER LABEL"
        exit 2
    }
    lassign $argv spec output label
    set folder [file join build datasheet]
    file mkdir $folder $output
    if {[catch {tables $spec $folder $corners} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    set path [file join $folder plots.gp]
    set channel [open $path w]
    puts $channel [plot_script $folder $output $label $corners]
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        puts stderr "datasheet: gnuplot failed: $message"
        exit 1
    }
}
