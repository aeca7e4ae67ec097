# make datasheet: plots, tables and figures of doc/datasheet.rst from a sign-off run tree
source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require json
package require csv

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot}
    variable configurations {haicur signoff/haicur.toml core signoff/core.toml}

    # run of the waveform plot
    variable wave_corner tt
    variable wave_input 5.02u

    # normal frame: 40 periods, five-period input phases
    variable frame_periods 40
    variable input_periods 5

    # benches without a netlist
    variable own_sources {logic "RTL in Icarus" flow "OpenROAD flow"}

    variable plot_limit 60000
}

# configuration files

# one TOML value at index, as {value next}. Only what the project's configurations use is read (basic
# strings, numbers, booleans, one-line arrays and inline tables), and anything else stops with its line
proc datasheet::toml_value {text index where} {
    set index [toml_space $text $index]
    set char [string index $text $index]
    if {$char eq "\""} {
        set value ""
        incr index
        while {1} {
            set char [string index $text $index]
            if {$char eq ""} { error "$where: unterminated string" }
            incr index
            if {$char eq "\""} { break }
            if {$char eq "\\"} {
                set escape [string index $text $index]
                incr index
                if {![dict exists {n \n t \t \" \" \\ \\} $escape]} { error "$where: unknown escape \\$escape" }
                append value [dict get {n \n t \t \" \" \\ \\} $escape]
            } else {
                append value $char
            }
        }
        return [list $value $index]
    }
    if {$char eq "\["} {
        set items {}
        set index [toml_space $text [expr {$index + 1}]]
        if {[string index $text $index] eq "\]"} { return [list $items [expr {$index + 1}]] }
        while {1} {
            if {[toml_space $text $index] >= [string length $text]} { error "$where: array not closed on its line" }
            lassign [toml_value $text $index $where] item index
            lappend items $item
            set index [toml_space $text $index]
            set char [string index $text $index]
            incr index
            if {$char eq "\]"} { return [list $items $index] }
            if {$char ne ","} { error "$where: array not closed on its line" }
        }
    }
    if {$char eq "\{"} {
        set table [dict create]
        set index [toml_space $text [expr {$index + 1}]]
        if {[string index $text $index] eq "\}"} { return [list $table [expr {$index + 1}]] }
        while {1} {
            set index [toml_space $text $index]
            if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $index end] match key]} { error "$where: inline table has no key at '[string range $text $index end]'" }
            lassign [toml_value $text [expr {$index + [string length $match]}] $where] value index
            dict set table $key $value
            set index [toml_space $text $index]
            set char [string index $text $index]
            incr index
            if {$char eq "\}"} { return [list $table $index] }
            if {$char ne ","} { error "$where: inline table not closed on its line" }
        }
    }
    if {[regexp {^(?:[+-]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][+-]?[0-9]+)?|true|false)} [string range $text $index end] match]} {
        return [list [string map {_ {}} $match] [expr {$index + [string length $match]}]]
    }
    error "$where: no value at '[string range $text $index end]'"
}

proc datasheet::toml_space {text index} {
    while {[string is space -strict [string index $text $index]]} { incr index }
    return $index
}

# top keys, [table] as a dict, [[table]] as a list of dicts
proc datasheet::toml {path} {
    set text [measure::text $path configuration]
    set result [dict create]
    set kind top
    set name ""
    set body [dict create]
    set number 0
    foreach line [concat [split $text \n] {{[[end]]}}] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]\s*(#.*)?$} $line -> header] || [regexp {^\[([A-Za-z0-9_.-]+)\]\s*(#.*)?$} $line -> header]} {
            switch -- $kind {
                top { set result [dict merge $result $body] }
                table { dict set result $name $body }
                array { dict lappend result $name $body }
            }
            set kind [expr {[string match {\[\[*} $line] ? "array" : "table"}]
            set name $header
            set body [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key rest]} { error "$where: not a TOML line: '$line'" }
        lassign [toml_value $rest 0 $where] value index
        set tail [string trim [string range $rest $index end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} { error "$where: more after the value of $key: '$tail'" }
        if {[dict exists $body $key]} { error "$where: $key is given twice" }
        dict set body $key $value
    }
    return $result
}

# rows, corners and cells with the included files; rows of an included (locked) file are the specification's
proc datasheet::config {path} {
    variable root
    set top [toml $path]
    set rows {}
    set corners {}
    set includes [expr {[dict exists $top include] ? [dict get $top include] : {}}]
    set files {}
    foreach include $includes { lappend files [list [file join $root $include] specification] }
    lappend files [list $path project]
    set cells [dict create]
    foreach item $files {
        lassign $item file origin
        set part [expr {$file eq $path ? $top : [toml $file]}]
        if {[dict exists $part spec]} {
            foreach row [dict get $part spec] {
                foreach key {name figure} {
                    if {![dict exists $row $key]} { error "$file: a \[\[spec\]\] row has no $key" }
                }
                lappend rows [dict replace $row origin $origin]
            }
        }
        if {[dict exists $part corner]} {
            foreach corner [dict get $part corner] { lappend corners [dict get $corner name] }
        }
        if {[dict exists $part cell]} {
            foreach cell [dict get $part cell] { dict set cells [dict get $cell name] $cell }
        }
    }
    return [dict create rows $rows corners [lsort -unique $corners] cells $cells]
}

# run folders

# figures of one run: run.log and post.log of a deck, command.log of a command
proc datasheet::run_figures {dir} {
    if {![file isdirectory $dir]} { error "no run folder at $dir" }
    set logs [lmap name {run.log post.log command.log} {
        set path [file join $dir $name]
        if {![file exists $path]} continue
        set path
    }]
    if {[llength $logs] == 0} { error "no run.log or command.log in $dir" }
    set figures [dict create]
    foreach log $logs { set figures [dict merge $figures [measure::figures $log]] }
    return $figures
}

proc datasheet::run_figure {dir name} {
    set figures [run_figures $dir]
    if {![dict exists $figures $name]} { error "figure $name is missing from the logs in $dir" }
    return [dict get $figures $name]
}

# corner of a run folder from its name, empty for a run that no corner bears on
proc datasheet::run_corner {run} {
    variable corners
    foreach corner $corners {
        if {[file tail $run] eq $corner || [string match ${corner}_* [file tail $run]]} { return $corner }
    }
    return ""
}

# cells that a run simulated from their Magic extraction, as signoff names them in cells.spice
proc datasheet::extracted_cells {dir} {
    set text [measure::text [file join $dir cells.spice] "cell netlist"]
    set cells {}
    foreach {match cell} [regexp -all -inline -line {^\* (\S+), extracted by Magic\s*$} $text] { lappend cells $cell }
    return [lsort -unique $cells]
}

# source of a figure, from the netlists of its bench's runs
proc datasheet::source {spec figure} {
    variable own_sources
    lassign [split $figure .] bench name
    if {$name in {area_um2 width_um height_um}} { return layout }
    set runs [lsort [glob -nocomplain -types d -directory [file join $spec $bench] *]]
    if {[llength $runs] == 0} { return "not run" }
    if {[dict exists $own_sources $bench]} { return [dict get $own_sources $bench] }

    set extracted {}
    foreach run $runs { lappend extracted [expr {"core" in [extracted_cells $run]}] }
    set extracted [lsort -unique $extracted]
    if {[llength $extracted] > 1} { error "runs of $bench in $spec simulate the core both extracted and from its schematic" }
    set netlist [expr {$extracted ? "extracted core" : "schematic"}]

    if {$bench eq "model"} { return "model, fitted on the $netlist" }
    if {[string match model_* $name]} { return "model and $netlist" }
    return $netlist
}

# reports

# verdict, figures and row states; signoff gives stretch rows in its notes, not its items
proc datasheet::report {path} {
    set report [json::json2dict [measure::text $path report]]
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} { error "$path: no $key" }
    }
    set rows [dict create]
    if {[dict exists $report checks spec]} {
        foreach item [dict get $report checks spec items] {
            set status [dict get $item status]
            if {$status ni {pass fail}} { error "$path: row [dict get $item name] has status '$status'" }
            set pending [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
            dict set rows [dict get $item name] [dict create status $status text [dict get $item text] pending $pending stretch 0]
        }
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), (met|missed) [^:]*: (.*)$} $note -> name verb text]} {
                set status [expr {$verb eq "met" ? "pass" : "fail"}]
                dict set rows $name [dict create status $status text $text pending "" stretch 1]
            }
        }
    }
    return [dict create verdict [dict get $report verdict] figures [dict get $report figures] rows $rows]
}

# values of each row with their corners, from the table that signoff leaves for datasheets
proc datasheet::values {path} {
    set text [measure::text $path "table of values"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: header is not row,where,value,unit,netlist" }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} { error "$path:$number: not five fields: '$line'" }
        lassign $fields row where value unit
        if {![regexp {^([a-z0-9_]+)[ ,]?} $where -> corner]} { error "$path:$number: no corner in '$where'" }
        if {![string is double -strict $value]} { error "$path:$number: value '$value' is no number" }
        dict lappend values $row [list $corner $value $where]
    }
    return $values
}

# text

proc datasheet::number {value {signed 0}} {
    if {$value == round($value) && abs($value) < 1e9} {
        set text [format %d [expr {round($value)}]]
    } elseif {abs($value) >= 1000} {
        set text [format %.0f $value]
    } elseif {abs($value) >= 100} {
        set text [format %.1f $value]
    } else {
        set text [format %.3g $value]
    }
    if {$signed && $value > 0} { set text +$text }
    return $text
}

proc datasheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [dict exists $row min]
    set high [dict exists $row max]
    if {$low && $high} { return "[number [dict get $row min]] to [number [dict get $row max]]$unit" }
    if {$high} { return "at most [number [dict get $row max]]$unit" }
    if {$low} { return "at least [number [dict get $row min]]$unit" }
    return ""
}

# one corner: the range for a two-sided limit, else the worst value
proc datasheet::corner_text {row values} {
    if {[llength $values] == 0} { return "" }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {[dict exists $row min] && [dict exists $row max]} {
        if {$low == $high} { return [number $low 1] }
        return "[number $low 1] to [number $high 1]"
    }
    if {[dict exists $row min]} { return [number $low] }
    return [number $high]
}

proc datasheet::corner_missed {row values} {
    foreach value $values {
        if {[dict exists $row max] && $value > [dict get $row max]} { return 1 }
        if {[dict exists $row min] && $value < [dict get $row min]} { return 1 }
    }
    return 0
}

proc datasheet::row_corners {row known} {
    if {[dict exists $row corners]} { return [dict get $row corners] }
    return $known
}

# met, missed, or open where the report judged no figure
proc datasheet::status {row state by_corner judged} {
    variable corners
    if {!$judged} {
        set text open
    } elseif {[dict get $state status] eq "pass"} {
        set text met
    } else {
        set missed {}
        foreach corner $corners {
            if {[dict exists $by_corner $corner] && [corner_missed $row [dict get $by_corner $corner]]} { lappend missed $corner }
        }
        set text missed
        if {[llength $missed] > 0 && [llength $missed] < [llength [dict keys $by_corner]]} { append text " at [join $missed {, }]" }
    }
    if {[dict get $state stretch]} { append text " (stretch)" }
    return $text
}

proc datasheet::rst_text {text} {
    return [string map {\\ \\\\ * \\* ` \\` | \\| _ \\_} $text]
}

proc datasheet::paragraph {text} {
    regsub -all {\s+} [string trim $text] { } text
    return "$text\n\n"
}

proc datasheet::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            set lead [expr {$first ? "   * -" : "     -"}]
            lappend lines [string trimright "$lead $cell"]
            set first 0
        }
    }
    return [join $lines \n]
}

# inputs

proc datasheet::find_row {config name} {
    foreach row [dict get $config rows] {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no row $name in the configuration"
}

# rows with their values, source and status
proc datasheet::rows {tree configuration name} {
    variable root
    variable corners
    set config [config [file join $root $configuration]]
    set report [report [file join $tree $name report.json]]
    set spec [file join $tree $name spec]
    set values [values [file join $spec values.csv]]
    set result {}
    foreach row [dict get $config rows] {
        set row_name [dict get $row name]
        if {![dict exists $report rows $row_name]} { error "row $row_name of $configuration is not in [file join $tree $name report.json]" }
        set state [dict get $report rows $row_name]
        set by_corner [dict create]
        set judged [dict exists $values $row_name]
        if {$judged} {
            foreach item [dict get $values $row_name] {
                lassign $item corner value
                dict lappend by_corner $corner $value
            }
        } else {
            # an open row shows what its runs printed, where they exist
            lassign [split [dict get $row figure] .] bench figure
            foreach run [lsort [glob -nocomplain -types d -directory [file join $spec $bench] *]] {
                set figures [run_figures $run]
                if {[dict exists $figures $figure]} {
                    set corner [run_corner $run]
                    if {$corner eq ""} { set corner [lindex [row_corners $row $corners] 0] }
                    dict lappend by_corner $corner [dict get $figures $figure]
                }
            }
        }
        lappend result [dict create row $row state $state by_corner $by_corner \
            source [source $spec [dict get $row figure]] status [status $row $state $by_corner $judged]]
    }
    return [dict create rows $result verdict [dict get $report verdict] figures [dict get $report figures]]
}

# adc runs at the locked inputs, 500 kS/s
proc datasheet::conversions {tree inputs} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        foreach input $inputs {
            set run [file join $tree haicur spec adc ${corner}_iin_$input]
            set figures [run_figures $run]
            foreach figure {code ideal transfer_lsb model_code model_transfer_lsb power_uw} {
                if {![dict exists $figures $figure]} { error "figure $figure is missing from the logs in $run" }
                dict set result $corner $input $figure [dict get $figures $figure]
            }
        }
    }
    return $result
}

# per-code linearity of one model run. It must give back the worst figures that the run printed, so a
# file left from another run stops here
proc datasheet::linearity {run} {
    set path [file join $run linearity.data]
    set lines [split [string trimright [measure::text $path "per-code linearity"] \n] \n]
    if {[lindex $lines 0] ne "# code dnl_lsb inl_lsb hits" || [llength $lines] != 257} {
        error "$path: not a header and 256 codes"
    }
    set codes {}
    set dnl 0.0
    set inl 0.0
    foreach line [lrange $lines 1 end] expected [lsearch -all [lrepeat 256 x] x] {
        if {[llength $line] != 4 || [lindex $line 0] ne $expected} { error "$path: line for code $expected reads '$line'" }
        lassign $line code code_dnl code_inl hits
        foreach value [list $code_dnl $code_inl] {
            if {$value ne "-" && ![string is double -strict $value]} { error "$path: code $code has '$value' for a figure" }
        }
        if {![string is integer -strict $hits]} { error "$path: code $code has '$hits' hits" }
        if {$code_dnl ne "-"} { set dnl [expr {max($dnl, abs($code_dnl))}] }
        if {$code_inl ne "-"} { set inl [expr {max($inl, abs($code_inl))}] }
        lappend codes $line
    }
    foreach {figure worst} [list dnl_lsb $dnl inl_lsb $inl] {
        set printed [run_figure $run $figure]
        if {abs($printed - $worst) > 1e-4} { error "$path: worst [string range $figure 0 2] [format %.4f $worst] is not the $printed that the run printed" }
    }
    return [dict create codes $codes dnl_lsb $dnl inl_lsb $inl]
}

# measured frame of wave.data in ns. Its start is read from the window of the deck's supply measure, so
# it follows the deck's own idle and settling periods
proc datasheet::waveform {run} {
    variable frame_periods
    set path [file join $run wave.data]
    set log [file join $run run.log]
    set text [measure::text $log log]
    if {![regexp -line {^supply_a\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$} $text -> start stop]} {
        error "$log: no supply_a line with its from and to window"
    }
    set period [expr {($stop - $start) / $frame_periods}]
    if {abs($period - 50e-9) > 0.05e-9} { error "$log: the measured frame is [format %.4g [expr {$stop - $start}]] s long, not a normal frame of 40 periods of 50 ns" }
    set period 50e-9

    if {![file readable $path]} { error "no waveform at $path" }
    set handle [open $path]
    set header [gets $handle]
    set names {time v(xadc.BUS) v(xadc.CMP) v(xadc.xcore.xsh1_hold) v(xadc.xcore.xsh2_hold) v(xadc.xcore.xsh3_hold)}
    set columns [lmap name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} { close $handle; error "$path: no column $name" }
        set column
    }]
    set rows {}
    set number 1
    set end [expr {$start + ($frame_periods + 0.6) * $period}]
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $header]} { close $handle; error "$path:$number: [llength $line] columns under a header of [llength $header]" }
        set row [lmap column $columns { lindex $line $column }]
        foreach value $row {
            if {![string is double -strict $value]} { close $handle; error "$path:$number: '$value' is no number" }
        }
        set time [lindex $row 0]
        if {$time < $start - 1e-12 || $time > $end} continue
        lset row 0 [format %.4f [expr {($time - $start) * 1e9}]]
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 100} { error "$path: only [llength $rows] points in the measured frame" }
    if {[lindex $rows end 0] < $frame_periods * $period * 1e9} { error "$path: the waveform ends before the measured frame does" }
    return [dict create rows $rows period $period]
}

# phase names, centres and starts in ns
proc datasheet::phases {period} {
    variable input_periods
    set names [list I1 0 $input_periods I2 $input_periods $input_periods]
    set at [expr {2 * $input_periods}]
    for {set cycle 1} {$cycle <= 8} {incr cycle} {
        foreach phase {S C A B} {
            if {$cycle == 8 && $phase in {A B}} continue
            lappend names $phase$cycle $at 1
            incr at
        }
    }
    set result {}
    foreach {name first length} $names {
        lappend result [list $name [expr {($first + $length / 2.0) * $period * 1e9}] [expr {$first * $period * 1e9}]]
    }
    return $result
}

# logic and flow runs, when the tree has them
proc datasheet::own_figures {tree bench} {
    set runs [lsort [glob -nocomplain -types d -directory [file join $tree haicur spec $bench] *]]
    if {[llength $runs] == 0} { return {} }
    if {[llength $runs] > 1} { error "more than one run folder of $bench in [file join $tree haicur spec $bench]" }
    return [dict create run [lindex $runs 0] figures [run_figures [lindex $runs 0]]]
}

proc datasheet::gnuplot {script variables} {
    variable root
    set settings [join [lmap {name value} $variables {
        if {[string is double -strict $value]} { format %s=%s $name $value } else { format "%s='%s'" $name $value }
    }] {; }]
    if {[catch {exec gnuplot -e $settings [file join $root doc plots $script] 2>@1} message]} {
        error "gnuplot failed on doc/plots/$script: $message"
    }
}

proc datasheet::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a folder given on the command line, relative to the project's root where it lies inside it
proc datasheet::relative {path} {
    variable root
    if {$path eq ""} { return "" }
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# whole build
proc datasheet::main {arguments} {
    variable root
    variable corners
    variable wave_corner
    variable wave_input
    variable plot_limit
    variable configurations

    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not on PATH, so no plot can be made; install gnuplot-nox" }

    set tree build/signoff
    set wave ""
    set model ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --from { set arguments [lassign $arguments tree] }
            --wave { set arguments [lassign $arguments wave] }
            --model { set arguments [lassign $arguments model] }
            default { error "unknown argument '$option'; use --from DIR, --wave RUN or --model DIR" }
        }
        if {$tree eq "" || ($option eq "--wave" && $wave eq "") || ($option eq "--model" && $model eq "")} { error "$option needs a folder" }
    }
    set tree [relative $tree]
    set wave [relative $wave]
    set model [relative $model]
    cd $root
    if {$wave eq ""} { set wave [file join $tree haicur spec adc ${wave_corner}_iin_$wave_input] }
    if {$model eq ""} { set model [file join $tree haicur spec model] }
    foreach name {haicur core} {
        if {![file isdirectory [file join $tree $name]]} { error "no run tree of $name at [file join $tree $name]" }
    }

    # every input is read before anything is written, so that one run names every missing file
    set problems {}
    set tables [dict create]
    foreach {name configuration} $configurations {
        if {[catch {dict set tables $name [rows $tree $configuration $name]} message]} { lappend problems "tables: $message" }
    }
    set inputs [dict get [find_row [config signoff/haicur.toml] transfer] at iin]
    if {[catch {conversions $tree $inputs} runs]} { lappend problems "transfer plot and codes table: $runs" }
    set lines [dict create]
    foreach corner $corners {
        if {[catch {dict set lines $corner [linearity [file join $model $corner]]} message]} { lappend problems "DNL and INL plots: $message" }
    }
    if {[catch {
        set frame [waveform $wave]
        set wave_figures [run_figures $wave]
        foreach figure {iin_a code} {
            if {![dict exists $wave_figures $figure]} { error "figure $figure is missing from the logs in $wave" }
        }
    } message]} { lappend problems "waveform plot: $message" }
    set own [dict create]
    foreach bench {logic flow} {
        if {[catch {dict set own $bench [own_figures $tree $bench]} message]} {
            lappend problems "$bench figures: $message"
        } elseif {[dict size [dict get $own $bench]] == 0} {
            puts "datasheet: $bench: no run folder in [file join $tree haicur spec $bench]; its figures are left out"
        }
    }
    set gds build/layout/core.gds
    if {[file exists $gds] && (![info exists ::env(PYTHON_EXE)] || [auto_execok $::env(PYTHON_EXE)] eq "")} {
        lappend problems "layout plot: PYTHON_EXE, the Python with KLayout's module, is not set or not found, so doc/core_layout.png cannot be made from $gds"
    }
    if {[llength $problems] == 0 && [catch {tables_text $tree $wave $model $tables $runs $inputs $own} tables_rst]} {
        lappend problems "tables: $tables_rst"
    }
    if {[llength $problems] > 0} {
        error "nothing was written:\n  [join $problems "\n  "]"
    }

    # data files
    set data build/datasheet
    file delete -force $data
    file mkdir $data
    set text "# iin_ua"
    foreach corner $corners { append text " ${corner}_transfer_lsb ${corner}_model_transfer_lsb" }
    append text \n
    foreach input $inputs {
        append text [format %.3f [expr {[measure::value $input] * 1e6}]]
        foreach corner $corners {
            append text " [dict get $runs $corner $input transfer_lsb] [dict get $runs $corner $input model_transfer_lsb]"
        }
        append text \n
    }
    write [file join $data transfer.data] $text
    foreach corner $corners {
        write [file join $data linearity_$corner.data] "# code dnl_lsb inl_lsb hits\n[join [dict get $lines $corner codes] \n]\n"
    }
    write [file join $data conversion.data] "# time_ns bus_v cmp_v hold1_v hold2_v hold3_v\n[join [dict get $frame rows] \n]\n"
    set text "# centre_ns start_ns phase\n"
    foreach phase [phases [dict get $frame period]] {
        lassign $phase name centre first
        append text [format "%.2f %.2f %s\n" $centre $first $name]
    }
    write [file join $data phases.data] $text

    # plots, one y range over the corners
    foreach figure {dnl_lsb inl_lsb} {
        set worst [tcl::mathfunc::max {*}[lmap corner $corners { dict get $lines $corner $figure }]]
        set range($figure) [expr {max(0.25, ceil($worst * 1.25 / 0.05) * 0.05)}]
    }
    set plots [list \
        transfer.gp [list data $data output doc/transfer.png] \
        model_dnl.gp [list data $data output doc/model_dnl.png span $range(dnl_lsb) {*}[concat {*}[lmap corner $corners { list dnl_$corner [format %.3f [dict get $lines $corner dnl_lsb]] }]]] \
        model_inl.gp [list data $data output doc/model_inl.png span $range(inl_lsb) {*}[concat {*}[lmap corner $corners { list inl_$corner [format %.3f [dict get $lines $corner inl_lsb]] }]]] \
        conversion.gp [list data $data output doc/conversion.png \
            caption [format "%s, %.2f µA, code %d" [run_corner $wave] [expr {[dict get $wave_figures iin_a] * 1e6}] [expr {int([dict get $wave_figures code])}]]]]
    foreach {script variables} $plots {
        gnuplot $script $variables
        set output [dict get $variables output]
        if {![file exists $output]} { error "gnuplot wrote no $output" }
        if {[file size $output] > $plot_limit} { error "$output is [file size $output] bytes, over $plot_limit" }
        puts "datasheet: $output from doc/plots/$script"
    }
    if {[file exists $gds]} {
        if {[catch {exec $::env(PYTHON_EXE) scripts/layout_plot.py 2>@1} message]} { error "scripts/layout_plot.py failed: $message" }
        puts "datasheet: doc/core_layout.png from $gds"
    } else {
        puts "datasheet: no built GDS at $gds, so the committed doc/core_layout.png was kept"
    }

    write doc/datasheet_tables.rst $tables_rst
    puts "datasheet: doc/datasheet_tables.rst from $tree"
}

# a run tree by the commit of the checkout that holds it, and its folders by their place in that checkout
proc datasheet::tree_name {tree} {
    set checkout [file dirname [file dirname $tree]]
    if {[file tail [file dirname $tree]] ne "build" || [catch {exec git -C $checkout rev-parse --short HEAD} commit]} {
        return "the run tree $tree"
    }
    return "the sign-off run in build/signoff of a checkout of commit $commit"
}

proc datasheet::folder_name {tree path} {
    set checkout [file dirname [file dirname $tree]]
    if {[string first $checkout/ $path] != 0} { return $path }
    return [string range $path [string length $checkout/] end]
}

# doc/datasheet_tables.rst
proc datasheet::tables_text {tree wave model tables runs inputs own} {
    variable corners
    variable wave_corner
    variable wave_input
    set origin [tree_name $tree]
    if {$wave ne [file join $tree haicur spec adc ${wave_corner}_iin_$wave_input]} { append origin ", the waveform from $wave" }
    if {$model ne [file join $tree haicur spec model]} { append origin ", the per-code linearity from $model" }
    set out ".. generated by scripts/datasheet.tcl from $origin; edit the script, not this file\n\n"
    append out ".. part: characteristics\n\n"

    set verdicts "SIGNOFF [dict get $tables haicur verdict] and SIGNOFF [dict get $tables core verdict]"
    if {[dict get $tables haicur verdict] eq [dict get $tables core verdict]} { set verdicts "both SIGNOFF [dict get $tables core verdict]" }
    set date [clock format [file mtime [file join $tree haicur report.json]] -format %Y-%m-%d]
    append out [paragraph "The figures in this section were read from the reports and run folders of one sign-off run,\
``signoff run signoff/haicur.toml`` and ``signoff run signoff/core.toml``, dated $date, whose verdicts were\
$verdicts.\
A figure's source is the netlist its bench simulated: the extracted core (the drawn core from its Magic\
extraction, with the other blocks from their schematics), the schematic, or the real-number model.\
Each corner's cell gives the worst value over the row's inputs, or their range where the limit has two sides."]

    set header [list Row Description Limit {*}$corners Source Status]
    foreach {title origin_name} {Specification specification {Design rows} project} {
        set body {}
        foreach name {haicur core} {
            foreach item [dict get $tables $name rows] {
                set row [dict get $item row]
                if {[dict get $row origin] ne $origin_name} continue
                set about [expr {[dict exists $row about] ? [rst_text [dict get $row about]] : ""}]
                set line [list "``[dict get $row name]``" $about [rst_text [limit $row]]]
                set applies [row_corners $row $corners]
                foreach corner $corners {
                    if {$corner ni $applies} {
                        lappend line ""
                    } elseif {[dict exists $item by_corner $corner]} {
                        lappend line [corner_text $row [dict get $item by_corner $corner]]
                    } else {
                        lappend line "not measured"
                    }
                }
                lappend line [dict get $item source] [dict get $item status]
                lappend body $line
            }
        }
        append out "$title\n[string repeat - [string length $title]]\n\n"
        if {$origin_name eq "specification"} {
            append out "These rows are the specification's, from its two locked limits files.\n\n"
        } else {
            append out "These rows are the design's own, held in signoff/haicur.toml beside the specification's.\n\n"
        }
        append out [list_table {14 30 12 9 9 9 10 9} $header $body] \n\n
    }

    # codes at the locked inputs
    append out "Codes at the locked inputs\n--------------------------\n\n"
    foreach item [dict get $tables haicur rows] {
        if {[dict get $item row name] eq "transfer"} { set netlist [dict get $item source] }
    }
    append out [paragraph "One conversion at each input at 500 kS/s, on the $netlist, with the model's code and transfer\
figure from the adc bench's post script, which fits the model at the run's own corner.\
The transfer figure is the input-referred error in LSB read from the residue after the last bit."]
    set header [list "Iin (uA)" {*}[lmap input $inputs { format %g [expr {[measure::value $input] * 1e6}] }]]
    set body [list [list ideal {*}[lmap input $inputs { expr {int([dict get $runs tt $input ideal])} }]]]
    foreach corner $corners {
        lappend body [list "$corner code" {*}[lmap input $inputs { expr {int([dict get $runs $corner $input code])} }]]
        lappend body [list "$corner transfer (LSB)" {*}[lmap input $inputs { number [dict get $runs $corner $input transfer_lsb] 1 }]]
        lappend body [list "$corner model code" {*}[lmap input $inputs { expr {int([dict get $runs $corner $input model_code])} }]]
        lappend body [list "$corner model transfer (LSB)" {*}[lmap input $inputs { number [dict get $runs $corner $input model_transfer_lsb] 1 }]]
    }
    append out [list_table [concat 22 [lrepeat [llength $inputs] 9]] $header $body] \n\n

    # power and area, as substitutions
    set powers [lmap input $inputs { dict get $runs tt $input power_uw }]
    set figures [dict get $tables haicur figures]
    if {![dict exists $figures spec.power]} { error "report of haicur has no spec.power figure" }
    set core_figures [dict get $tables core figures]
    if {![dict exists $core_figures core.area_um2]} { error "report of core has no core.area_um2 figure" }
    append out ".. |power_5u| replace:: [number [dict get $figures spec.power]] uW\n"
    append out ".. |power_range| replace:: [number [tcl::mathfunc::min {*}$powers]] to [number [tcl::mathfunc::max {*}$powers]] uW\n"
    append out ".. |core_area| replace:: [number [dict get $core_figures core.area_um2]] um2\n"
    set flow [dict get $own flow]
    if {[dict size $flow] == 0} {
        set absent "not known, because this run tree holds no flow run"
        append out ".. |sequencer_area| replace:: $absent\n.. |sequencer_power| replace:: $absent\n"
    } else {
        set figures [dict get $flow figures]
        foreach figure {area_um2 cell_count power_uw} {
            if {![dict exists $figures $figure]} { error "figure $figure is missing from the logs in [dict get $flow run]" }
        }
        append out ".. |sequencer_area| replace:: [number [dict get $figures area_um2]] um2 in [expr {int([dict get $figures cell_count])}] cells\n"
        append out ".. |sequencer_power| replace:: [number [dict get $figures power_uw]] uW\n"
    }
    append out \n

    # logic and flow
    append out "Sequencer logic and flow\n------------------------\n\n"
    set present 0
    foreach bench {logic flow} {
        set item [dict get $own $bench]
        if {[dict size $item] == 0} continue
        set present 1
        append out "Figures printed by the $bench bench in [folder_name $tree [dict get $item run]]:\n\n"
        set body [lmap {name value} [dict get $item figures] { list "``$name``" [number $value] }]
        append out [list_table {40 20} {Figure Value} $body] \n\n
    }
    if {!$present} {
        append out "This run tree holds no run of the logic bench or of the flow, so their figures are not given here.\n\n"
    }

    # rows not met, in signoff's own words
    append out ".. part: open\n\n"
    set open {}
    foreach name {haicur core} {
        foreach item [dict get $tables $name rows] {
            if {[dict get $item status] eq "met" || [dict get $item status] eq "met (stretch)"} continue
            set text [lindex [split [dict get $item state text] \;] 0]
            lappend open "- ``[dict get $item row name]``, [dict get $item status]: [rst_text $text]"
        }
    }
    if {[llength $open] == 0} {
        append out "Every row was met in this run.\n"
    } else {
        append out [paragraph "These rows were not met in this run. Each is listed with its reason in signoff/pending."]
        append out [join $open \n] \n
    }
    return [string trimright $out \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "make datasheet: $message"
        exit 1
    }
}
