# targets whose parts are not built yet stop here
set target [lindex $argv 0]
set missing [dict create \
    model "the real-number model and its fit are not built yet" \
    logic "the sequencer's self-checking bench, reset test and OpenROAD flow are not built yet" \
    datasheet "the datasheet is not built yet"]
puts stderr "make $target: [dict get $missing $target]; see signoff/pending"
exit 1
