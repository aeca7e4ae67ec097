iref mirror output error, output steered to 0.75 V through RX
.option num_threads=1

vdd vdd 0 {vdd}

* reference as a Norton source
iref 0 iref_src 10u
rref iref_src 0 100meg
vsense iref_src iref_pin 0

* output and parked nodes
vbus bus 0 0.75
vcmp cmp 0 0.7
vpark parkp 0 1.1
vibias ibias 0 1.0

* steering: RX closed, RC and RD open
vrx rx 0 {vdd}
vrxb rxb 0 0
vrc rc 0 0
vrcb rcb 0 {vdd}
vrd rd 0 0
vrdb rdb 0 {vdd}

xdut iref_pin bus cmp parkp ibias vdd 0 rx rxb rc rcb rd rdb iref

.control
op
let error_pct = (-i(vbus)/i(vsense) - 1)*100
let vin_iref = v(iref_pin)
echo error_pct = $&error_pct
echo vin_iref = $&vin_iref
.endc
.end
