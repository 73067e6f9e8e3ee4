yarrow-sense feedback divider alone: tap ratio and noise at fb for each gain

.options reltol=1e-9 vntol=1e-12 abstol=1e-18

vsup vdd 0 {vdd}
vtop top 0 dc 0.3 ac 1
vbot bot 0 0.2
vg10 g10 0 0
vg20 g20 0 0
vg50 g50 0 0
vg100 g100 0 0
vg200 g200 0 0
vg500 g500 0 0
vg1000 g1000 0 0
xdiv 0 top fb bot g10 g20 g50 g100 g200 g500 g1000 gain_div

.control
set numdgt = 12
let high = @vsup[dc]

* each tap alone, top 0.1 and 0.9 V above bot
foreach gain 10 20 50 100 200 500 1000
  alter @vg{$gain}[dc] = high
  foreach level 1 9
    alter @vtop[dc] = 0.2 + 0.1 * $level
    op
    set run = $curplot
    setplot const
    let top_{$gain}_{$level} = {$run}.v(top) - {$run}.v(bot)
    let fb_{$gain}_{$level} = {$run}.v(fb) - {$run}.v(bot)
  end

  * white density at fb
  alter @vtop[dc] = 0.3
  noise v(fb) vtop lin 1 10k 10k
  set run = $curplot
  setplot const
  let noise_{$gain} = {$run}.onoise_spectrum
  alter @vg{$gain}[dc] = 0
end

print top_10_1 top_10_9 fb_10_1 fb_10_9 noise_10 > divider.txt
print top_20_1 top_20_9 fb_20_1 fb_20_9 noise_20 >> divider.txt
print top_50_1 top_50_9 fb_50_1 fb_50_9 noise_50 >> divider.txt
print top_100_1 top_100_9 fb_100_1 fb_100_9 noise_100 >> divider.txt
print top_200_1 top_200_9 fb_200_1 fb_200_9 noise_200 >> divider.txt
print top_500_1 top_500_9 fb_500_1 fb_500_9 noise_500 >> divider.txt
print top_1000_1 top_1000_9 fb_1000_1 fb_1000_9 noise_1000 >> divider.txt
rusage time
.endc
.end
