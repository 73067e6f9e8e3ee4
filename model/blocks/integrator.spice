yarrow-sense null_int alone, each input loaded by the stage's output resistance: balance, gain, range and transimpedance

.options reltol=1e-7 vntol=1e-12 abstol=1e-16

vsup vdd 0 {vdd}
xbias vdd 0 ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb
+ ibn_m ibp_m ibn_o ibp_o vvg vcmi bias
* unused bias outputs sit at the voltages of their loads
vspare_ns ibn_sa 0 0.7
vspare_ps ibp_sa 0 0.7
vspare_nsb ibn_sb 0 0.7
vspare_psb ibp_sb 0 0.7
vspare_nib ibn_ib 0 0.7
vspare_pib ibp_ib 0 0.7
vspare_pc ibp_ca 0 0.7
vspare_pcb ibp_cb 0 0.7
vspare_nm ibn_m 0 0.7
vspare_pm ibp_m 0 0.7
vspare_no ibn_o 0 0.7
vspare_po ibp_o 0 0.7

xnull vdd 0 intp intn nullp nulln ibn_ia ibp_ia vcmi null_int

* inputs at the stage's output level, each through r_out
vground srcn 0 {ground}
vdiff srcp srcn 0
rload_p srcp intp {r_load}
rload_n srcn intn {r_load}

* differential test current into the inputs
iinj_p 0 intp dc 0 ac 0.5
iinj_n 0 intn dc 0 ac 0.5 180

.control
set numdgt = 12
set height = 100000

* balance, secant on vdiff
let in_a = 0
let in_b = 1e-6
alter @vdiff[dc] = in_a
op
set run = $curplot
setplot const
let out_a = {$run}.v(nullp) - {$run}.v(nulln)
let gain = 0
repeat 4
  alter @vdiff[dc] = in_b
  op
  set run = $curplot
  setplot const
  let out_b = {$run}.v(nullp) - {$run}.v(nulln)
  let in_c = in_b - out_b * (in_b - in_a) / (out_b - out_a)
  if gain = 0
    let gain = (out_b - out_a) / (in_b - in_a)
  end
  let in_a = in_b
  let out_a = out_b
  let in_b = in_c
end
let balance = in_a
let balance_out = out_a

* transimpedance at the balance
alter @vdiff[dc] = balance
ac lin 3 1u 2k
set run = $curplot
setplot const
let ac_frequency = real({$run}.frequency)
let int_re = real({$run}.v(nullp) - {$run}.v(nulln))
let int_im = imag({$run}.v(nullp) - {$run}.v(nulln))

* output range
let span = abs(4 / gain)
let lowest = balance - span
let highest = balance + span
let step = span / 60
dc vdiff $&lowest $&highest $&step
set run = $curplot
setplot const
let sweep_in = {$run}.v(srcp) - {$run}.v(srcn)
let sweep_out = {$run}.v(nullp) - {$run}.v(nulln)

print balance balance_out gain > integrator.txt
print ac_frequency int_re int_im >> integrator.txt
print sweep_in sweep_out >> integrator.txt
rusage time
.endc
.end
