source [file join [file dirname [file normalize [info script]]] .. .. tb post measure.tcl]

namespace eval plots {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Six LO periods at 2.4 GHz, so the LO ripple on the outputs averages out of each bin.
    variable bin_width 2.5e-9
}

proc plots::check_number {value where} {
    variable number
    if {![regexp $number $value]} {
        error "$where: '$value' is not a finite number"
    }
    return $value
}

proc plots::lines {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [string trim [read $handle]]
    close $handle
    return [split $text "\n"]
}

# CSV
proc plots::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line $i+1] eq "\""} {
                append field "\""
                incr i
            } else {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Rows of a CSV file with the given header, as dicts keyed by its names.
proc plots::read_csv {path header} {
    set lines [lines $path]
    set first [string trim [lindex $lines 0]]
    if {$first ne [join $header ,]} {
        error "$path: the header '$first' is not '[join $header ,]'"
    }
    set records {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [csv_fields [string trim $line "\r"]]
        if {[llength $fields] != [llength $header]} {
            error "$path line $row: [llength $fields] fields where the header has [llength $header]"
        }
        set record [dict create]
        foreach name $header value $fields {
            dict set record $name $value
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "$path holds no rows"
    }
    return $records
}

# GAIN OVER CORNERS
# One line a corner, in the order of the gain rows: corner, conv at code 32, then the whole
# circuit's IF gain at negative and positive leakage.
proc plots::gain_table {path} {
    set conv [dict create]
    set whole [dict create]
    set corners {}
    foreach record [read_csv $path {row where value unit netlist}] {
        set row [dict get $record row]
        if {$row ni {gain function}} {
            continue
        }
        set where [dict get $record where]
        set value [check_number [dict get $record value] "$path $row $where"]
        if {[dict get $record unit] ne "dB"} {
            error "$path: $row at $where is in [dict get $record unit], not dB"
        }
        set corner [lindex $where 0]
        if {$row eq "gain"} {
            if {[dict exists $conv $corner]} {
                error "$path: two gain rows at $corner"
            }
            dict set conv $corner $value
            lappend corners $corner
            continue
        }
        if {![regexp {leak=([-+]?[0-9.]+)} $where -> leak] || $leak == 0} {
            error "$path: function row at '$where' has no leakage sign"
        }
        set sign [expr {$leak < 0 ? "negative" : "positive"}]
        if {[dict exists $whole $corner $sign]} {
            error "$path: two function rows at $corner with $sign leakage"
        }
        dict set whole $corner $sign $value
    }
    if {[llength $corners] == 0} {
        error "$path has no gain row"
    }
    foreach corner [dict keys $whole] {
        if {$corner ni $corners} {
            error "$path: function rows at $corner, which has no gain row"
        }
    }
    set table {}
    foreach corner $corners {
        foreach sign {negative positive} {
            if {![dict exists $whole $corner $sign]} {
                error "$path: no function row at $corner with $sign leakage"
            }
        }
        lappend table [list $corner [dict get $conv $corner] \
            [dict get $whole $corner negative] [dict get $whole $corner positive]]
    }
    return $table
}

# DECIMATION
proc plots::bin_count {times width} {
    set count [expr {int(floor(([lindex $times end] - [lindex $times 0]) / $width + 1e-9))}]
    if {$count < 1} {
        error "the run is shorter than one bin of $width s"
    }
    return $count
}

# Time-weighted mean of the linearly interpolated values over each bin.
proc plots::bin_means {times values width} {
    set count [bin_count $times $width]
    set origin [lindex $times 0]
    set sums [lrepeat $count 0.0]
    set bin 0
    set edge [expr {$origin + $width}]
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i < $last && $bin < $count} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        if {$t1 == $t0} {
            continue
        }
        set v0 [lindex $values $i]
        set slope [expr {([lindex $values $i+1] - $v0) / ($t1 - $t0)}]
        set a $t0
        while {$a < $t1 && $bin < $count} {
            set b [expr {min($t1, $edge)}]
            set va [expr {$v0 + $slope * ($a - $t0)}]
            set vb [expr {$v0 + $slope * ($b - $t0)}]
            lset sums $bin [expr {[lindex $sums $bin] + 0.5 * ($b - $a) * ($va + $vb)}]
            if {$b >= $edge} {
                incr bin
                set edge [expr {$origin + ($bin + 1) * $width}]
            }
            set a $b
        }
    }
    return [lmap sum $sums {expr {$sum / $width}}]
}

# Index of the last sample at or before the end of each bin, for digital columns.
proc plots::bin_ends {times width} {
    set count [bin_count $times $width]
    set origin [lindex $times 0]
    set found {}
    set i 0
    set last [expr {[llength $times] - 1}]
    for {set bin 0} {$bin < $count} {incr bin} {
        set edge [expr {$origin + ($bin + 1) * $width}]
        while {$i < $last && [lindex $times $i+1] <= $edge} {
            incr i
        }
        lappend found $i
    }
    return $found
}

# Levels of d5 down to d0.
proc plots::code {levels threshold} {
    set code 0
    foreach level $levels {
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    return $code
}

# Rows of time (ns), differential output (mV), code, RSTN and DONE, one a bin.
proc plots::decimate_top {data width} {
    set times [measure::column $data time]
    set clock [measure::column $data clk]
    set threshold [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
    if {$threshold < 0.25} {
        error "the clock never rises above 0.5 V"
    }
    set means [bin_means $times [measure::column $data vod] $width]
    set bits [lmap name {d5 d4 d3 d2 d1 d0} {measure::column $data $name}]
    set rstn [measure::column $data rstn]
    set done [measure::column $data done]
    set origin [lindex $times 0]
    set rows {}
    set bin 0
    foreach index [bin_ends $times $width] mean $means {
        set levels [lmap column $bits {lindex $column $index}]
        lappend rows [list \
            [expr {($origin + ($bin + 0.5) * $width) * 1e9}] \
            [expr {$mean * 1e3}] \
            [code $levels $threshold] \
            [expr {[lindex $rstn $index] > $threshold}] \
            [expr {[lindex $done $index] > $threshold}]]
        incr bin
    }
    return $rows
}

# Time (ns) of the first decimated row where the column is high.
proc plots::first_high {rows column what} {
    foreach row $rows {
        if {[lindex $row $column]} {
            return [lindex $row 0]
        }
    }
    error "$what never rose"
}

# CMFB LOOP
# wrdata without wr_vecnames: frequency, loop gain (dB), frequency, loop phase (deg).
proc plots::read_loop {path} {
    set rows {}
    set row 0
    set last -Inf
    foreach line [lines $path] {
        incr row
        if {[llength $line] != 4} {
            error "$path line $row: [llength $line] fields where wrdata writes 4"
        }
        foreach value $line {
            check_number $value "$path line $row"
        }
        lassign $line frequency gain other phase
        if {$other != $frequency} {
            error "$path line $row: the two frequency columns differ"
        }
        if {$frequency <= $last} {
            error "$path line $row: the frequency does not rise"
        }
        set last $frequency
        lappend rows [list $frequency $gain $phase]
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

# A figure as the deck echoed it into its run log.
proc plots::printed {path name} {
    foreach line [lines $path] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            return [check_number $value "$path $name"]
        }
    }
    error "$path prints no $name"
}

proc plots::cmfb_run {folder} {
    set runs [glob -nocomplain -type d [file join $folder spec cmfb *]]
    if {[llength $runs] != 1} {
        error "$folder holds [llength $runs] cmfb runs, not one"
    }
    return [lindex $runs 0]
}

# RESIDUAL OFFSET AGAINST LEAKAGE
# Corner -> rows of leakage (%), residual (mV), code and saturation, in rising leakage.
proc plots::residual_table {path} {
    set table [dict create]
    set row 1
    foreach record [read_csv $path {corner leak_pct code residual_mv saturated}] {
        incr row
        set corner [dict get $record corner]
        if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
            error "$path line $row: '$corner' is not a corner name"
        }
        set leak [check_number [dict get $record leak_pct] "$path line $row"]
        set residual [check_number [dict get $record residual_mv] "$path line $row"]
        set code [dict get $record code]
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "$path line $row: code '$code' is not 0 to 63"
        }
        set saturated [dict get $record saturated]
        if {$saturated ni {0 1}} {
            error "$path line $row: saturated '$saturated' is not 0 or 1"
        }
        if {[dict exists $table $corner]} {
            foreach earlier [dict get $table $corner] {
                if {[lindex $earlier 0] == $leak} {
                    error "$path line $row: $corner at $leak % is given twice"
                }
            }
        }
        dict lappend table $corner [list $leak $residual $code $saturated]
    }
    dict for {corner rows} $table {
        dict set table $corner [lsort -real -index 0 $rows]
    }
    return $table
}

# GNUPLOT
proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] "\n"
    }
    return "${text}EOD\n"
}

proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plots::terminal {output} {
    return "set terminal pngcairo size 640,400 font \"DejaVu Sans,10\" noenhanced
set output [quote $output]
"
}

# gnuplot prints its errors and warnings on stderr, which makes exec fail.
proc plots::gnuplot {script output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install -y gnuplot-nox)"
    }
    file delete $output
    exec gnuplot << $script
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
}

proc plots::gain_plot {values output run} {
    set table [gain_table $values]
    set script [terminal $output]
    append script [datablock gain $table]
    append script "set title [quote "Conversion gain over corners, extracted core ($run)"]
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.85 border -1
set boxwidth 0.9
set ylabel \"gain (dB)\"
set yrange \[0:13\]
set grid ytics
set key top right maxrows 3 font \",9\"
set arrow from graph 0, first 5 to graph 1, first 5 nohead dt 2 lw 2 lc rgb \"#c00000\" front
set label \"limit 5 dB\" at graph 0.01, first 5.4 tc rgb \"#c00000\" front
plot \$gain using 2:xtic(1) title \"conv, code 32\" lc rgb \"#4f81bd\", \\
     '' using 3 title \"top after calibration, leak -17 %\" lc rgb \"#9bbb59\", \\
     '' using 4 title \"top after calibration, leak +17 %\" lc rgb \"#f79646\", \\
     '' using (\$0 - 0.25):(\$2 + 0.3):(sprintf(\"%.2f\", \$2)) with labels font \",8\" notitle, \\
     '' using (\$0):(\$3 + 0.3):(sprintf(\"%.2f\", \$3)) with labels font \",8\" notitle, \\
     '' using (\$0 + 0.25):(\$4 + 0.3):(sprintf(\"%.2f\", \$4)) with labels font \",8\" notitle
"
    gnuplot $script $output
}

proc plots::calibration_plot {top output run} {
    variable bin_width
    set rows [decimate_top [measure::read $top] $bin_width]
    set released [first_high $rows 3 RSTN]
    set finished [first_high $rows 4 DONE]
    set end [lindex $rows end 0]
    set script [terminal $output]
    append script [datablock top $rows]
    append script "set multiplot layout 2,1 margins 0.12,0.97,0.12,0.9 spacing 0,0.05 title [quote "Wake-up calibration, top bench ($run)"]
set xrange \[0:$end\]
set grid
set arrow 1 from $released, graph 0 to $released, graph 1 nohead dt 2 lc rgb \"#606060\"
set arrow 2 from $finished, graph 0 to $finished, graph 1 nohead dt 2 lc rgb \"#606060\"
set format x \"\"
set ylabel \"V(OUTP) - V(OUTN) (mV)\"
set ytics 20
plot \$top using 1:2 with lines lw 1.5 lc rgb \"#1f4e9a\" notitle
set format x \"%g\"
set xlabel \"time (ns)\"
set ylabel \"code D\[5:0\]\"
set yrange \[0:64\]
set ytics 0, 16, 64
set label 1 \"reset\" at graph 0.02, graph 0.12
set label 2 \"RSTN\" at $released, graph 0.12 offset 0.5, 0
set label 3 \"DONE\" at $finished, graph 0.12 offset 0.5, 0
plot \$top using 1:3 with steps lw 1.5 lc rgb \"#c05000\" notitle
unset multiplot
"
    gnuplot $script $output
}

proc plots::cmfb_plot {folder output run} {
    set run_folder [cmfb_run $folder]
    set rows [read_loop [file join $run_folder cmfb_loop.dat]]
    set log [file join $run_folder run.log]
    set margin [printed $log pm_deg]
    set crossing [expr {[printed $log ugf_mhz] * 1e6}]
    set script [terminal $output]
    append script [datablock loop $rows]
    append script "set multiplot layout 2,1 margins 0.12,0.97,0.12,0.9 spacing 0,0.05 title [quote "CMFB loop gain at tt, code 32, extracted core ($run)"]
set logscale x
set format x \"\"
set xrange \[10:1e9\]
set grid
set arrow 1 from $crossing, graph 0 to $crossing, graph 1 nohead dt 2 lc rgb \"#606060\"
set ylabel \"loop gain (dB)\"
set label 1 [quote [format "phase margin %.1f deg at %.2f MHz" $margin [expr {$crossing / 1e6}]]] at graph 0.03, graph 0.12
plot \$loop using 1:2 with lines lw 1.5 lc rgb \"#1f4e9a\" notitle
unset label
set format x \"%.0s%c\"
set xlabel \"frequency (Hz)\"
set ylabel \"loop phase (deg)\"
set yrange \[-360:30\]
set ytics -360, 90, 0
set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead dt 3 lc rgb \"#c00000\"
plot \$loop using 1:3 with lines lw 1.5 lc rgb \"#c05000\" notitle
unset multiplot
"
    gnuplot $script $output
}

proc plots::residual_plot {path output run} {
    set table [residual_table $path]
    set script [terminal $output]
    set saturated {}
    set lowest 0.0
    set highest 20.0
    set curves {}
    set index 0
    dict for {corner rows} $table {
        incr index
        append script [datablock corner$index $rows]
        lappend curves "\$corner$index using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 title [quote $corner]"
        foreach row $rows {
            set lowest [expr {min($lowest, [lindex $row 1])}]
            set highest [expr {max($highest, [lindex $row 1])}]
            if {[lindex $row 3]} {
                lappend saturated $row
            }
        }
    }
    if {[llength $saturated] > 0} {
        append script [datablock saturated $saturated]
        lappend curves "\$saturated using 1:2 with points pt 6 ps 1.6 lc rgb \"black\" title \"saturated\""
    }
    append script "set title [quote "Residual offset after trim against leakage, model ($run)"]
set xlabel \"leakage (% of leg bias)\"
set ylabel \"residual offset (mV)\"
set xrange \[-25:25\]
set xtics -24, 4, 24
set yrange \[[expr {$lowest < 0 ? 1.25 * min($lowest, -20.0) : 0}]:[expr {1.25 * $highest}]\]
set grid
set key outside right top vertical samplen 2 font \",9\"
set arrow from graph 0, first 20 to graph 1, first 20 nohead dt 2 lw 2 lc rgb \"#c00000\"
set label \"offset limit 20 mV\" at graph 0.99, first 20 right offset 0, 0.7 tc rgb \"#c00000\"
"
    if {$lowest < 0} {
        append script "set arrow from graph 0, first -20 to graph 1, first -20 nohead dt 2 lw 2 lc rgb \"#c00000\"\n"
    }
    append script "plot [join $curves ", \\\n     "]\n"
    gnuplot $script $output
}

# TRACKING RECORDS
# The folder that model/tracking.tcl writes. Settling times are in ns, or "never".
proc plots::tracking_csv {folder name header} {
    set records [read_csv [file join $folder $name.csv] $header]
    set row 1
    foreach record $records {
        incr row
        dict for {key value} $record {
            if {$key in {start signal} || ($key in {settle_ns under20_ns} && $value eq "never")} {
                continue
            }
            check_number $value "$name.csv line $row $key"
        }
        if {[dict get $record rate] ni {0 1 2 3}} {
            error "$name.csv line $row: rate '[dict get $record rate]' is not 0 to 3"
        }
    }
    return $records
}

# Rows of x and y by rate, for the records that pass the filter, sorted by x.
proc plots::series {records x y filter} {
    set table [dict create]
    foreach record $records {
        if {![apply $filter $record]} {
            continue
        }
        dict lappend table [dict get $record rate] [list [dict get $record $x] [dict get $record $y]]
    }
    dict for {rate rows} $table {
        dict set table $rate [lsort -real -index 0 $rows]
    }
    return $table
}

# Settling in us from a steady start against the step or the signal's amplitude, one series a
# rate. Steps that stayed within the band (0 ns) or never settled are left out.
proc plots::tracking_settle {folder x filter} {
    set records [tracking_csv $folder settle {rate start amplitude_mv step_lsb settle_ns under20_ns shifts moves_per_shift}]
    set table [series $records $x settle_ns [list {record} "expr {\[dict get \$record start\] eq \"steady\"
        && \[dict get \$record settle_ns\] ne \"never\" && \[dict get \$record settle_ns\] > 0 && $filter}"]]
    dict for {rate rows} $table {
        dict set table $rate [lmap row $rows {list [lindex $row 0] [format %.4f [expr {[lindex $row 1] / 1e3}]]}]
    }
    return $table
}

proc plots::tracking_response {folder amplitude} {
    set records [tracking_csv $folder response {rate frequency_hz amplitude_mv leak_pct span shifts}]
    return [series $records frequency_hz span [list {record} "expr {\[dict get \$record amplitude_mv\] == $amplitude}"]]
}

# The worst residual over the rates and steps at each phase, for each locked frequency.
proc plots::tracking_locked {folder} {
    set records [tracking_csv $folder locked {rate frequency_hz amplitude_mv phase_deg step_lsb residual_mv span shifts}]
    set worst [dict create]
    foreach record $records {
        set key [list [dict get $record frequency_hz] [dict get $record phase_deg]]
        set value [expr {abs([dict get $record residual_mv])}]
        if {![dict exists $worst $key] || $value > [dict get $worst $key]} {
            dict set worst $key $value
        }
    }
    set table [dict create]
    dict for {key value} $worst {
        lassign $key frequency phase
        dict lappend table $frequency [list $phase $value]
    }
    dict for {frequency rows} $table {
        dict set table $frequency [lsort -real -index 0 $rows]
    }
    return $table
}

proc plots::tracking_plot {folder output run} {
    set settle [tracking_settle $folder step_lsb {[dict get $record amplitude_mv] == 0 && [dict get $record step_lsb] > 0}]
    set signal [tracking_settle $folder amplitude_mv {[dict get $record step_lsb] == 8}]
    set response [tracking_response $folder 10]
    set locked [tracking_locked $folder]
    set script "set terminal pngcairo size 800,600 font \"DejaVu Sans,9\" noenhanced
set output [quote $output]
"
    set colours {0 "#1f4e9a" 1 "#2e8b57" 2 "#c05000" 3 "#7030a0"}
    foreach {name table} [list settle $settle signal $signal response $response] {
        dict for {rate rows} $table {
            append script [datablock ${name}$rate $rows]
        }
    }
    set index 0
    dict for {frequency rows} $locked {
        incr index
        append script [datablock locked$index $rows]
    }
    append script "set multiplot layout 2,2 margins 0.08,0.98,0.09,0.9 spacing 0.09,0.12 title [quote "Tracking records, model at tt ($run)"]
set grid
set key bottom right font \",8\"
set title \"Settling after an offset step, no signal\"
set xlabel \"step (LSB)\"
set ylabel \"settling time (us)\"
set logscale y
set xrange \[0:17\]
plot [join [lmap rate [dict keys $settle] {format {$settle%s using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb "%s" title "RATE %s"} $rate [dict get $colours $rate] $rate}] ", "]
set title \"Settling after an 8 LSB step, tone at 6.11 MHz\"
set key top right
set yrange \[0.1:1e4\]
set xlabel \"tone amplitude at the outputs (mV)\"
set xrange \[-0.5:10.5\]
plot [join [lmap rate [dict keys $signal] {format {$signal%s using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb "%s" title "RATE %s"} $rate [dict get $colours $rate] $rate}] ", "]
unset logscale y
set title \"Code span under a 10 mV baseband tone\"
set xlabel \"tone frequency (Hz)\"
set ylabel \"code peak to peak (LSB)\"
set logscale x
set format x \"%.0s%c\"
set xrange \[*:*\]
set yrange \[0:*\]
set key default
set key top right font \",8\"
plot [join [lmap rate [dict keys $response] {format {$response%s using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb "%s" title "RATE %s"} $rate [dict get $colours $rate] $rate}] ", "]
unset logscale x
set format x \"%g\"
set title \"Residual under a 10 mV tone locked to CLK\"
set xlabel \"tone phase at the decisions (deg)\"
set ylabel \"|residual offset|, worst of the rates (mV)\"
set xrange \[0:180\]
set yrange \[0:*\]
set key top center
plot [join [lmap frequency [dict keys $locked] index [lsearch -all [dict keys $locked] *] {format {$locked%d using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 title "%s MHz"} [expr {$index + 1}] [expr {$frequency / 1e6}]}] ", "]
unset multiplot
"
    gnuplot $script $output
}

# COMMAND LINE
proc plots::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: plots.tcl gain|calibration|cmfb|residual|tracking INPUT OUTPUT.png RUN"
    }
    lassign $arguments kind input output run
    switch -- $kind {
        gain { gain_plot $input $output $run }
        calibration { calibration_plot $input $output $run }
        cmfb { cmfb_plot $input $output $run }
        residual { residual_plot $input $output $run }
        tracking { tracking_plot $input $output $run }
        default { error "unknown plot '$kind': gain, calibration, cmfb, residual or tracking" }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "plots.tcl"} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
