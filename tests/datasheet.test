package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases]
set work [file join $root build datasheet_test]
file delete -force $work
file mkdir $work

# run folders: figures of run.log and post.log together
test run-good {} -body {
    set figures [datasheet::run_figures $cases/datasheet_run_good]
    list [dict get $figures code] [dict get $figures transfer_lsb] [dict get $figures power_uw] [dict get $figures model_transfer_lsb]
} -result {128.0 0.023 241.383 0.12}
test run-figure {} -body { datasheet::run_figure $cases/datasheet_run_good ideal } -result 128.0
test run-missing-figure {} -body { datasheet::run_figure $cases/datasheet_run_no_model model_code } \
    -returnCodes error -match glob -result {figure model_code is missing from the logs in */datasheet_run_no_model}
test run-garbled-number {} -body { datasheet::run_figures $cases/datasheet_run_garbled } \
    -returnCodes error -match glob -result {*post.log: figure transfer_lsb has no number: '0.0.23'}
test run-missing-folder {} -body { datasheet::run_figures $cases/datasheet_run_absent } \
    -returnCodes error -match glob -result {no run folder at */datasheet_run_absent}
test run-no-log {} -body { datasheet::run_figures $cases/datasheet_spec/adc/tt_iin_5u } \
    -returnCodes error -match glob -result {no run.log or command.log in *}
test run-command-log {} -body { datasheet::run_figure $cases/datasheet_spec/bare/tt dnl_lsb } -result 0.1

test run-corner {} -body {
    lmap run {spec/adc/ss_cold_iin_0.5u spec/adc/ff_hot_iin_5u spec/offset/tt_sample_1 spec/flow/tt spec/flow/flow spec/adc/ss_iin_1u} { datasheet::run_corner $run }
} -result {ss_cold ff_hot tt tt {} {}}

# the source of a figure, from the netlists of the bench's runs
test source-extracted {} -body { datasheet::source $cases/datasheet_spec adc.transfer_lsb } -result {extracted core}
test source-schematic {} -body { datasheet::source $cases/datasheet_spec offset.offset_na } -result schematic
test source-model {} -body { datasheet::source $cases/datasheet_spec model.dnl_lsb } -result {model, fitted on the extracted core}
test source-model-against-transistors {} -body { datasheet::source $cases/datasheet_spec adc.model_error_lsb } -result {model and extracted core}
test source-logic {} -body { datasheet::source $cases/datasheet_spec logic.failures } -result {RTL in Icarus}
test source-area {} -body { datasheet::source $cases/datasheet_spec core.area_um2 } -result layout
test source-not-run {} -body { datasheet::source $cases/datasheet_spec rout.sh1_mohm } -result {not run}
test source-mixed {} -body { datasheet::source $cases/datasheet_spec mixed.error_na } \
    -returnCodes error -match glob -result {runs of mixed in * simulate the core both extracted and from its schematic}
test source-no-netlist {} -body { datasheet::source $cases/datasheet_spec bare.dnl_lsb } \
    -returnCodes error -match glob -result {no cell netlist at */bare/tt/cells.spice}

# configuration: included rows first, as the specification's
test config-rows {} -body {
    set config [datasheet::config $cases/datasheet_config.toml]
    lmap row [dict get $config rows] { list [dict get $row name] [dict get $row origin] }
} -result {{rout_sh3 specification} {transfer project}}
test config-values {} -body {
    set row [lindex [dict get [datasheet::config $cases/datasheet_config.toml] rows] 1]
    list [dict get $row min] [dict get $row max] [dict get $row at] [dict get $row about]
} -result {-0.5 0.5 {iin {0.2u 6.7u} fs 1e6} {code + residue / Iref - 256 Iin / Iref, "quoted"}}
test config-corners-cells {} -body {
    set config [datasheet::config $cases/datasheet_config.toml]
    list [dict get $config corners] [dict get $config cells core layout]
} -result {{ff_hot tt} build/layout/core.mag}
test config-multiline {} -body { datasheet::toml $cases/datasheet_config_multiline.toml } \
    -returnCodes error -match glob -result {*datasheet_config_multiline.toml:4: array not closed on its line}
test config-missing {} -body { datasheet::toml $cases/datasheet_absent.toml } -returnCodes error -match glob -result {no configuration at *}

# report: item states, stretch rows from the notes
test report-rows {} -body {
    set report [datasheet::report $cases/datasheet_report.json]
    lmap name {power transfer seq_bench codes_1msps model_inl} {
        list $name [dict get $report rows $name status] [dict get $report rows $name stretch]
    }
} -result {{power pass 0} {transfer fail 0} {seq_bench fail 0} {codes_1msps fail 1} {model_inl pass 1}}
test report-verdict {} -body { dict get [datasheet::report $cases/datasheet_report.json] verdict } -result OPEN
test report-unknown-status {} -body { datasheet::report $cases/datasheet_report_status.json } \
    -returnCodes error -match glob -result {*row power has status 'skipped'}

# values.csv: each value with its corner
test values-corners {} -body {
    set values [datasheet::values $cases/datasheet_values.csv]
    list [lmap item [dict get $values transfer] { lindex $item 0 }] [lmap item [dict get $values offset] { lindex $item 0 }]
} -result {{tt tt ff_hot ff_hot} {tt tt}}
test values-garbled {} -body { datasheet::values $cases/datasheet_values_garbled.csv } \
    -returnCodes error -match glob -result {*datasheet_values_garbled.csv:8: value '80.4x89' is no number}

# a corner's figure: range for two sides, else the worst, whichever order the values come in
test corner-two-sided {} -body { datasheet::corner_text {min -0.5 max 0.5} {0.09 -0.375 0.02} } -result {-0.375 to +0.09}
test corner-max-rising {} -body { datasheet::corner_text {max 20} {6.83 21.493 11.6} } -result 21.5
test corner-max-falling {} -body { datasheet::corner_text {max 20} {21.493 6.83 11.6} } -result 21.5
test corner-min-rising {} -body { datasheet::corner_text {min 100} {112.274 80.4589} } -result 80.5
test corner-min-falling {} -body { datasheet::corner_text {min 100} {80.4589 112.274} } -result 80.5
test corner-single {} -body { datasheet::corner_text {min -20 max 20} {-12.6263} } -result -12.6
test number-large {} -body { list [datasheet::number 5690.199] [datasheet::number 239.668] [datasheet::number 0.18794 1] [datasheet::number 187.0] [datasheet::number -0.0] } -result {5690 239.7 +0.188 187 0}

# status: the corners that miss are named, a row with no figure is open
test status-missed-one-corner {} -body {
    datasheet::status {min -0.5 max 0.5} {status fail stretch 0} {tt {-0.375 0.09} ff_hot {0.7 0.18}} 1
} -result {missed at ff_hot}
test status-missed-low {} -body {
    datasheet::status {min 100} {status fail stretch 0} {tt 104.7 ss_cold 80.46 ff_hot 93.5} 1
} -result {missed at ss_cold, ff_hot}
test status-missed-everywhere {} -body { datasheet::status {max 1} {status fail stretch 1} {tt {5 17}} 1 } -result {missed (stretch)}
test status-met {} -body { datasheet::status {max 1} {status pass stretch 0} {tt 1 ss_cold 1} 1 } -result met
test status-open {} -body { datasheet::status {max 0} {status fail stretch 0} {} 0 } -result open
test status-open-with-run-figure {} -body { datasheet::status {max 0} {status fail stretch 0} {tt 3} 0 } -result open

# per-code linearity, checked against the figures that its run printed
test linearity-good {} -body {
    set result [datasheet::linearity $cases/datasheet_model_good]
    list [llength [dict get $result codes]] [lindex [dict get $result codes] 20] [dict get $result dnl_lsb] [dict get $result inl_lsb]
} -result {256 {20 0.750000 0.000000 14} 0.75 0.75}
test linearity-stale {} -body { datasheet::linearity $cases/datasheet_model_stale } \
    -returnCodes error -match glob -result {*linearity.data: worst dnl 0.7500 is not the 0.5 that the run printed}
test linearity-garbled {} -body { datasheet::linearity $cases/datasheet_model_garbled } \
    -returnCodes error -match glob -result {*linearity.data: code 100 has '-0.0x0000' for a figure}
test linearity-missing {} -body { datasheet::linearity $cases/datasheet_run_good } \
    -returnCodes error -match glob -result {no per-code linearity at */datasheet_run_good/linearity.data}

# waveform: the measured frame from the supply measure's window, in ns
test wave-frame {} -body {
    set frame [datasheet::waveform $cases/datasheet_wave_good]
    set rows [dict get $frame rows]
    list [lindex $rows 0] [lindex $rows 100 0] [format %.3f [lindex $rows 100 1]] [expr {[lindex $rows end 0] >= 2000}]
} -result {{0.0000 7.1500000000e-01 6.8000000000e-01 8.0000000000e-01 9.0000000000e-01 1.1985000000e+00} 1000.0000 0.815 1}
test wave-no-column {} -body { datasheet::waveform $cases/datasheet_wave_no_column } \
    -returnCodes error -match glob -result {*wave.data: no column v(xadc.xcore.xsh3_hold)}
test wave-fast-frame {} -body { datasheet::waveform $cases/datasheet_wave_fast } \
    -returnCodes error -match glob -result {*run.log: the measured frame is 1e-06 s long, not a normal frame*}
test wave-missing {} -body { datasheet::waveform $cases/datasheet_run_no_model } \
    -returnCodes error -match glob -result {no waveform at */datasheet_run_no_model/wave.data}
test phases {} -body {
    set phases [datasheet::phases 50e-9]
    list [llength $phases] {*}[lmap phase [list [lindex $phases 0] [lindex $phases 2] [lindex $phases end]] { format "%s %.2f %.2f" {*}$phase }]
} -result {32 {I1 125.00 0.00} {S1 525.00 500.00} {C8 1975.00 1950.00}}

# logic and flow run folders, taken when present
test own-present {} -body {
    set item [datasheet::own_figures $cases/datasheet_tree flow]
    list [file tail [dict get $item run]] [dict get $item figures]
} -result {tt {setup_slack_ns 12.3 cell_count 187.0 area_um2 2543.1 power_uw 41.7}}
test own-absent {} -body { datasheet::own_figures $cases/datasheet_tree logic } -result {}
test own-two-runs {} -body { datasheet::own_figures $cases/datasheet_tree twice } \
    -returnCodes error -match glob -result {more than one run folder of twice in *}
test source-own-not-run {} -body { datasheet::source $cases/datasheet_spec flow.setup_slack_ns } -result {not run}

# the script itself stops on a missing gnuplot, by name, before it reads the tree
test missing-gnuplot {} -body {
    set tclsh [info nameofexecutable]
    catch {exec env PATH=$work $tclsh [file join $root scripts datasheet.tcl] --from $cases/datasheet_absent} message
    set message
} -match glob -result {make datasheet: gnuplot is not on PATH*}
test missing-tree {} -body {
    file mkdir $work/bin
    set handle [open $work/bin/gnuplot w]
    puts $handle "#!/bin/sh"
    close $handle
    file attributes $work/bin/gnuplot -permissions 0755
    catch {exec env PATH=$work/bin [info nameofexecutable] [file join $root scripts datasheet.tcl] --from $cases/datasheet_absent} message
    set message
} -match glob -result {make datasheet: no run tree of haicur at */datasheet_absent/haicur}

# a run tree is named by its checkout's commit, and its folders by their place in the checkout
test tree-name-checkout {} -body {
    regexp {^the sign-off run in build/signoff of a checkout of commit [0-9a-f]+$} [datasheet::tree_name [file join $root build signoff]]
} -result 1
test tree-name-elsewhere {} -body {
    datasheet::tree_name $cases/datasheet_spec
} -result "the run tree $cases/datasheet_spec"
test folder-name-inside {} -body {
    datasheet::folder_name /work/copy/build/signoff /work/copy/build/signoff/haicur/spec/logic/tt
} -result build/signoff/haicur/spec/logic/tt
test folder-name-outside {} -body {
    datasheet::folder_name /work/copy/build/signoff /elsewhere/logic/tt
} -result /elsewhere/logic/tt

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
