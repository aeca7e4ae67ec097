# targets whose parts are not built yet stop here
set target [lindex $argv 0]
set missing [dict create \
    datasheet "the datasheet is not built yet"]
puts stderr "make $target: [dict get $missing $target]; see signoff/pending"
exit 1
