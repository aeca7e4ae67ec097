deck writer case with the top cell, its title dropped
.include "cells/core.spice"
.include "cells/haicur.spice"
xadc IIN IREF VDD VSS q haicur
.end
