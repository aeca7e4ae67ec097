deck writer case, its title dropped
.param iin=5u passes=2
.include "cells/core.spice"
.include "cells/bias.spice"
.option num_threads=1
vvdd VDD 0 {vdd}
.control
echo twice_a = 1e-6
.endc
.end
