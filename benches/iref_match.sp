iref mirror output error against IREF over the output compliance range
.option num_threads=1

vdd vdd 0 {vdd}

* reference as a Norton source
iref 0 iref_src 10u
rref iref_src 0 100meg
vsense iref_src iref_pin 0

* output and parked nodes
vbus bus 0 0.75
vcmp cmp 0 0.7
vpark park 0 0.65
vibias ibias 0 1.0

* steering, RX closed first
vrx rx 0 {vdd}
vrxb rxb 0 0
vrc rc 0 0
vrcb rcb 0 {vdd}
vrd rd 0 0
vrdb rdb 0 {vdd}

xdut iref_pin bus cmp park ibias vdd 0 rx rxb rc rcb rd rdb iref

* each operating point starts with only the const plot left, so a point that fails
* leaves its figure empty instead of repeating the last one
.control

* bus at 0.75 V
op
let supply = v(vdd)
set supply = $&supply
let error = (-i(vbus)/i(vsense) - 1)*100
set bus075 = $&error
let pin = v(iref_pin)
set pin = $&pin
let error = (-i(vibias)/i(vsense) - 1)*100
set ibias = $&error
destroy all

* bus at 0.6 and 0.8 V
alter vbus dc=0.6
op
let error = (-i(vbus)/i(vsense) - 1)*100
set bus060 = $&error
destroy all
alter vbus dc=0.8
op
let error = (-i(vbus)/i(vsense) - 1)*100
set bus080 = $&error
destroy all

* cmp at 0.6 and 0.8 V
alter vrx dc=0
alter vrxb dc=$supply
alter vrc dc=$supply
alter vrcb dc=0
alter vcmp dc=0.6
op
let error = (-i(vcmp)/i(vsense) - 1)*100
set cmp060 = $&error
destroy all
alter vcmp dc=0.8
op
let error = (-i(vcmp)/i(vsense) - 1)*100
set cmp080 = $&error
destroy all

* parked
alter vrc dc=0
alter vrcb dc=$supply
alter vrd dc=$supply
alter vrdb dc=0
op
let error = (-i(vpark)/i(vsense) - 1)*100
set park = $&error

* worst over bus and cmp from 0.6 to 0.8 V, with its sign
* the parentheses stop compose from reading a minus sign as a subtraction
compose errors values ($bus060) ($bus075) ($bus080) ($cmp060) ($cmp080)
let high = vecmax(errors)
let low = vecmin(errors)
let worst = high*((high + low) gt 0) + low*((high + low) le 0)

echo error_pct = $&worst
echo error_bus060_pct = $bus060
echo error_bus075_pct = $bus075
echo error_bus080_pct = $bus080
echo error_cmp060_pct = $cmp060
echo error_cmp080_pct = $cmp080
echo error_park_pct = $park
echo ibias_error_pct = $ibias
echo vin_iref = $pin
.endc
.end
