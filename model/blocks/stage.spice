yarrow-sense stage a amplifying into held virtual grounds: balance, transconductances, output resistance, noise

.include $ROOT/model/blocks/stage_harness.spice
.options reltol=1e-7 vntol=1e-12 abstol=1e-16
.csparam gate_n={held_n}
.csparam ground_p={mid_p}
.csparam ground_n={mid_n}

* amplification, straight
vl_in in 0 {vdd}
vl_zr zr 0 0
vl_ci ci 0 0
vl_dm dm 0 0
vl_op op 0 {vdd}
vl_on on 0 0
vl_nl nl 0 0

* differential current into the held virtual grounds, as a voltage for .noise
hsense_p sensep 0 vmidp 1
hsense_n sense sensep vmidn -1

.control
set numdgt = 12

* balance at 1 and 9 mV, secant on fb
foreach level 1 9
  alter @vhalf_p[dc] = 0.5e-3 * $level
  alter @vhalf_n[dc] = 0.5e-3 * $level
  let fb_a = 1e-3 * $level
  let fb_b = 1.01e-3 * $level
  alter @vfb[dc] = fb_a
  op
  set run = $curplot
  setplot const
  let current_a = {$run}.i(vmidp) - {$run}.i(vmidn)
  repeat 4
    alter @vfb[dc] = fb_b
    op
    set run = $curplot
    setplot const
    let current_b = {$run}.i(vmidp) - {$run}.i(vmidn)
    let fb_c = fb_b - current_b * (fb_b - fb_a) / (current_b - current_a)
    let fb_a = fb_b
    let current_a = current_b
    let fb_b = fb_c
  end
  let balance_{$level} = fb_a
  let balance_current_{$level} = current_a
end
let feedback_low = balance_1
let feedback_high = balance_9

* both inputs against both balances
foreach level 1 9
  foreach feedback low high
    alter @vhalf_p[dc] = 0.5e-3 * $level
    alter @vhalf_n[dc] = 0.5e-3 * $level
    alter @vfb[dc] = feedback_{$feedback}
    op
    set run = $curplot
    setplot const
    let input_{$level}_{$feedback} = {$run}.v(inp) - {$run}.v(inn)
    let feedback_{$level}_{$feedback} = {$run}.v(fb) - {$run}.v(ref)
    let current_{$level}_{$feedback} = {$run}.i(vmidp) - {$run}.i(vmidn)
  end
end

* noise at the 1 mV balance
alter @vhalf_p[dc] = 0.5e-3
alter @vhalf_n[dc] = 0.5e-3
alter @vfb[dc] = feedback_low
noise v(sense) vhalf_p dec 1 1 10k 1
setplot previous
set filetype = ascii
write noise.raw all
setplot const

* curvature of each pair, the other at zero
foreach index 0 1 2 3 4 5 6 7 8 9 10
  alter @vfb[dc] = 0
  alter @vhalf_p[dc] = 1e-3 * ($index - 5)
  alter @vhalf_n[dc] = 1e-3 * ($index - 5)
  op
  set run = $curplot
  setplot const
  let sweep_input_{$index} = {$run}.v(inp) - {$run}.v(inn)
  let sweep_input_current_{$index} = {$run}.i(vmidp) - {$run}.i(vmidn)
  alter @vhalf_p[dc] = 0
  alter @vhalf_n[dc] = 0
  alter @vfb[dc] = 2e-3 * ($index - 5)
  op
  set run = $curplot
  setplot const
  let sweep_feedback_{$index} = {$run}.v(fb) - {$run}.v(ref)
  let sweep_feedback_current_{$index} = {$run}.i(vmidp) - {$run}.i(vmidn)
end

* g_AZ gates 1 mV apart either way, then the virtual grounds 2 mV apart
alter @vhalf_p[dc] = 0
alter @vhalf_n[dc] = 0
alter @vfb[dc] = 0
alter @vazn[dc] = gate_n
foreach step 0 1 2 3
  if $step = 0
    alter @vazp[dc] = gate_n
  end
  if $step = 1
    alter @vazp[dc] = gate_n + 1e-3
  end
  if $step = 2
    alter @vazp[dc] = gate_n - 1e-3
  end
  if $step = 3
    alter @vazp[dc] = gate_n
    alter @vmidp[dc] = ground_p + 1e-3
    alter @vmidn[dc] = ground_n - 1e-3
  end
  op
  set run = $curplot
  setplot const
  let gates_{$step} = {$run}.v(azp) - {$run}.v(azn)
  let ground_{$step} = {$run}.v(midp) - {$run}.v(midn)
  let current_{$step} = {$run}.i(vmidp) - {$run}.i(vmidn)
end

print balance_1 balance_9 balance_current_1 balance_current_9 > stage.txt
print input_1_low input_1_high input_9_low input_9_high >> stage.txt
print feedback_1_low feedback_1_high feedback_9_low feedback_9_high >> stage.txt
print current_1_low current_1_high current_9_low current_9_high >> stage.txt
print gates_0 gates_1 gates_2 gates_3 ground_0 ground_3 >> stage.txt
print current_0 current_1 current_2 current_3 >> stage.txt
print sweep_input_0 sweep_input_current_0 sweep_feedback_0 sweep_feedback_current_0 >> stage.txt
print sweep_input_1 sweep_input_current_1 sweep_feedback_1 sweep_feedback_current_1 >> stage.txt
print sweep_input_2 sweep_input_current_2 sweep_feedback_2 sweep_feedback_current_2 >> stage.txt
print sweep_input_3 sweep_input_current_3 sweep_feedback_3 sweep_feedback_current_3 >> stage.txt
print sweep_input_4 sweep_input_current_4 sweep_feedback_4 sweep_feedback_current_4 >> stage.txt
print sweep_input_5 sweep_input_current_5 sweep_feedback_5 sweep_feedback_current_5 >> stage.txt
print sweep_input_6 sweep_input_current_6 sweep_feedback_6 sweep_feedback_current_6 >> stage.txt
print sweep_input_7 sweep_input_current_7 sweep_feedback_7 sweep_feedback_current_7 >> stage.txt
print sweep_input_8 sweep_input_current_8 sweep_feedback_8 sweep_feedback_current_8 >> stage.txt
print sweep_input_9 sweep_input_current_9 sweep_feedback_9 sweep_feedback_current_9 >> stage.txt
print sweep_input_10 sweep_input_current_10 sweep_feedback_10 sweep_feedback_current_10 >> stage.txt
rusage time
.endc
.end
