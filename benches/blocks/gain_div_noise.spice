gain_div thermal noise at the fb tap against 4kTR
.include ../../ip/gain_div.spice

* divider across 0.2 to 0.3 V at gain 100
vtop top 0 0.3
vbot bot 0 0.2
vg10 g10 0 0
vg20 g20 0 0
vg50 g50 0 0
vg100 g100 0 {vdd}
vg200 g200 0 0
vg500 g500 0 0
vg1000 g1000 0 0
xdiv 0 top fb bot g10 g20 g50 g100 g200 g500 g1000 gain_div
iprobe 0 fb dc 0 ac 1

* A plain resistor carries the same kT, so the ratio needs neither the temperature
* nor the corner's sheet resistance.
rplain plain 0 5k
iplain 0 plain dc 0 ac 1

.control
ac lin 1 1k 1k
let z_fb = real(v(fb))
let z_plain = real(v(plain))
set impedance = $curplot

* a one-point noise analysis leaves no integrated plot, so noise1 and noise2 are the two spectra
noise v(fb) iprobe lin 1 1k 1k
noise v(plain) iplain lin 1 1k 1k
let power_fb = noise1.onoise_spectrum ^ 2
let power_plain = noise2.onoise_spectrum ^ 2
let div_noise_ratio = (power_fb / {$impedance}.z_fb) / (power_plain / {$impedance}.z_plain)
let fb_nv = noise1.onoise_spectrum * 1e9
echo "fb_nv = $&fb_nv"
echo "div_noise_ratio = $&div_noise_ratio"
.endc
.end
