yarrow-sense ping-pong stage: g_in/g_fb in amplification with the stage's real loads

.include $ROOT/ip/cmfb.spice
.include $ROOT/ip/null_int.spice
.include $ROOT/ip/mid_stage.spice
.include $ROOT/ip/out_stage.spice
.include $ROOT/ip/gain_div.spice
.include $ROOT/ip/bias.spice
* newton never converges from a cold start here, so each op goes straight to gmin stepping in
* short steps. source stepping and optran reach other operating points, with other held gates.
.options reltol=1e-5 vntol=1e-8 noopiter itl2=15 klu keepopinfo
* main loop near its operating point at 5 mV, where the op starts
.nodeset v(out)=0.7 v(fb)=0.205

* supply and bias lines from the bias cell's own mirrors
vsup vdd 0 {vdd}
xbias vdd 0 ibn_s ibp_s ibn_spare ibp_spare ibn_i ibp_i ibn_ispare ibp_ispare ibp_c ibp_cspare
+ ibn_m ibp_m ibn_o ibp_o vvg vcmi bias
* unused outputs sit at the voltages of their loads
vspare_n ibn_spare 0 0.7
vspare_p ibp_spare 0 0.7
vspare_ni ibn_ispare 0 0.7
vspare_pi ibp_ispare 0 0.7
vspare_pc ibp_cspare 0 0.7

* sense inputs through 1 kOhm, bench reference through 100 Ohm
vcommon cm 0 0
vhalf_p src_p cm dc 0 ac 0.5
vhalf_n cm src_n dc 0 ac 0.5
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
vreference ref_source 0 0.2
rreference ref_source ref 100

* phase lines, set by the control block
vl_in in 0 0
vl_zr zr 0 0
vl_ci ci 0 0
vl_dm dm 0 0
vl_op op 0 0
vl_on on 0 0
vl_nl nl 0 0

xstage vdd 0 inp inn fb ref azp azn sop son cmc intp intn midp midn in zr ci dm op on nl ibn_s ibp_s pp_stage
xcmfb vdd 0 sop son cmc ibp_c vvg cmfb

* main loop: miller and output stages, divider, 20 pF
xmid vdd 0 midp midn out2 out ibn_m ibp_m mid_stage
xout vdd 0 out2 out ibn_o ibp_o out_stage
* divider at gain 100
xdiv 0 out fb ref 0 0 0 vdd 0 0 0 gain_div
cload out 0 20p
* bleeds hold the miller inputs while the stage is zeroing
rbleed_p midp vvg 1g
rbleed_n midn vvg 1g

* nulling integrator, linked to g_AZ while zeroing and replaced by its held voltage after
xnull vdd 0 intp intn nullp nulln ibn_i ibp_i vcmi null_int
vhold_p hold_p 0 0.5
vhold_n hold_n 0 0.5
rlink_p nullp azp 1m
rlink_n nulln azn 1m
rhold_p hold_p azp 1e12
rhold_n hold_n azn 1e12
* the integrator inputs keep their zeroing voltages on C_AZ while amplifying. left floating, they
* stall the op at the end of gmin stepping.
vstored_p stored_p 0 0.5
vstored_n stored_n 0 0.5
rstored_p stored_p intp 1e12
rstored_n stored_n intn 1e12

.control
set numdgt = 12
let high = @vsup[dc]
set high = "$&high"
set worst = 0

foreach cm -0.1 0 0.3
  alter vcommon dc = $cm
  alter vhalf_p dc = 0
  alter vhalf_n dc = 0
  foreach line in zr ci dm op on nl
    alter @vl_{$line}[dc] = 0
  end

  * zeroing at the input common mode, nulling loop closed; ci plays no part here
  alter vl_zr dc = $high
  alter vl_nl dc = $high
  alter rlink_p resistance = 1m
  alter rlink_n resistance = 1m
  alter rhold_p resistance = 1e12
  alter rhold_n resistance = 1e12
  alter rstored_p resistance = 1e12
  alter rstored_n resistance = 1e12
  op
  let held = v(azp)
  set held_p = "$&held"
  let held = v(azn)
  set held_n = "$&held"
  let stored = v(intp)
  set stored_p = "$&stored"
  let stored = v(intn)
  set stored_n = "$&stored"

  foreach chop 0 1

    * amplification with the integrator held
    foreach line in zr ci dm op on nl
      alter @vl_{$line}[dc] = 0
    end
    alter vhold_p dc = $held_p
    alter vhold_n dc = $held_n
    alter rlink_p resistance = 1e12
    alter rlink_n resistance = 1e12
    alter rhold_p resistance = 1m
    alter rhold_n resistance = 1m
    alter vstored_p dc = $stored_p
    alter vstored_n dc = $stored_n
    alter rstored_p resistance = 1m
    alter rstored_n resistance = 1m
    alter vl_in dc = $high
    if $chop = 1
      alter vl_ci dc = $high
      alter vl_on dc = $high
    else
      alter vl_op dc = $high
    end

    * g_in/g_fb is the feedback swing over the input swing, at 5 mV with the output mid-range
    alter vhalf_p dc = 2.5m
    alter vhalf_n dc = 2.5m
    ac lin 1 1m 1m
    let ratio = real((v(fb) - v(ref)) / (v(inp) - v(inn)))
    let gain = real(v(out) / (v(inp) - v(inn)))
    let error_pct = abs(ratio - 1) * 100
    set figures = "g_in/g_fb $&ratio, gain $&gain"
    if error_pct > $worst
      set worst = "$&error_pct"
    end

    * output from the operating point that the ac analysis solved, kept by keepopinfo
    setplot previous
    let output = v(out)
    echo "common mode $cm V, chop $chop: $figures, output $&output V, held gates $held_p $held_n V"
  end
end
echo "gm_ratio_pct = $worst"
.endc
.end
