comparator input-referred current noise

.option num_threads=1

vdd vdd 0 {vdd}
vstrobe strobe 0 0

* stage out of reset
vrst rst 0 0
vrstb rstb 0 {vdd}

* cmp loads in place: wire, and s/h3's and the mirror's outputs as the replica input carries them
iinj 0 cmp dc 0 ac 1
rsource cmp 0 1g
cwire cmp 0 15f
cload cmp 0 110f

xdut cmp vdd 0 strobe q rst rstb park cmp

.control
* default solver, because KLU breaks .noise
op
noise v(xdut.out,xdut.ref) iinj dec 20 10k 1g 1

* transimpedance from the low-frequency ends of the two spectra
setplot noise1
let rt_mohm = onoise_spectrum[0]/inoise_spectrum[0]/1e6

* the feedback resistor's own share must not be zero, because poly models can lose their noise
setplot noise2
let noise_uv = onoise_total*1e6
let feedback_noise_uv = onoise_total_r.xdut.xtia.xrf.rbody*1e6
let noise_na = onoise_total/(noise1.rt_mohm*1e6)*1e9
echo rt_mohm = $&noise1.rt_mohm
echo noise_uv = $&noise_uv
echo feedback_noise_uv = $&feedback_noise_uv
echo noise_na = $&noise_na
.endc
.end
