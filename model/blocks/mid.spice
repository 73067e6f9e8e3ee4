yarrow-sense miller stage alone: mid_stage and out_stage into 20 pF and the divider at gain 100

.options reltol=1e-7 vntol=1e-12 abstol=1e-16 itl1=1000

vsup vdd 0 {vdd}
xbias vdd 0 ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb
+ ibn_m ibp_m ibn_o ibp_o vvg vcmi bias
* unused bias outputs sit at the voltages of their loads
vspare_ns ibn_sa 0 0.7
vspare_ps ibp_sa 0 0.7
vspare_nsb ibn_sb 0 0.7
vspare_psb ibp_sb 0 0.7
vspare_ni ibn_ia 0 0.7
vspare_pi ibp_ia 0 0.7
vspare_nib ibn_ib 0 0.7
vspare_pib ibp_ib 0 0.7
vspare_pc ibp_ca 0 0.7
vspare_pcb ibp_cb 0 0.7

xmid vdd 0 midp midn out2 out ibn_m ibp_m mid_stage
xout vdd 0 out2 out ibn_o ibp_o out_stage
cload out 0 20p
vref ref 0 0.2
vg10 g10 0 0
vg20 g20 0 0
vg50 g50 0 0
vg100 g100 0 {vdd}
vg200 g200 0 0
vg500 g500 0 0
vg1000 g1000 0 0
xdiv 0 out fb ref g10 g20 g50 g100 g200 g500 g1000 gain_div

* rin and rf hold out at 2 midn - vset, so one op per output level needs no search
vmidp heldp 0 dc 0.45 ac 1
rheld heldp midp 1m noisy=0
vset setn 0 0.7
rin setn midn 1g noisy=0
rf out midn 1g noisy=0

* differential test current into the virtual ground
iinj_p 0 midp dc 0 ac 0.5
iinj_n 0 midn dc 0 ac 0.5 180

.control
set numdgt = 12
op
set run = $curplot
setplot const
let ground = {$run}.v(vvg)
let vcmi = {$run}.v(vcmi)
alter @vmidp[dc] = ground

* out 0.1 and 0.9 V above ref, then at ref
foreach level 1 9 0
  alter @vset[dc] = 2 * ground - 0.2 - 0.1 * $level
  op
  set run = $curplot
  setplot const
  let top_{$level} = {$run}.v(out) - {$run}.v(ref)
  let mid_{$level} = {$run}.v(midp) - {$run}.v(midn)
end
let vvg = ground

* noise at ref, referred to midp
noise v(out) vmidp dec 1 1 10k 1
setplot previous
set filetype = ascii
write noise.raw all

* admittance at 1 kHz with midp left to its capacitors
alter @rheld[resistance] = 1e12
alter @vmidp[acmag] = 0
ac lin 1 1k 1k
set run = $curplot
setplot const
let mid_re = real({$run}.v(out) - {$run}.v(ref))
let mid_im = imag({$run}.v(out) - {$run}.v(ref))

print vvg vcmi top_0 top_1 top_9 mid_0 mid_1 mid_9 mid_re mid_im > mid.txt
rusage time
.endc
.end
