* bias block with diode loads on its outputs

.include ../../ip/bias.spice


vdd vdd 0 {vdd}
vload vload 0 {vdd}

xbias vdd 0 ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb
+ ibn_m ibp_m ibn_o ibp_o vvg vcmi bias

* source outputs into nMOS diodes
.subckt nload port
vsense port diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* sink outputs from pMOS diodes, on their own supply
.subckt pload port supply
vsense diode port 0
xdiode diode diode supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

xl_ibn_sa ibn_sa nload
xl_ibn_sb ibn_sb nload
xl_ibn_ia ibn_ia nload
xl_ibn_ib ibn_ib nload
xl_ibn_m ibn_m nload
xl_ibp_sa ibp_sa vload pload
xl_ibp_sb ibp_sb vload pload
xl_ibp_ia ibp_ia vload pload
xl_ibp_ib ibp_ib vload pload
xl_ibp_ca ibp_ca vload pload
xl_ibp_cb ibp_cb vload pload
xl_ibp_m ibp_m vload pload

* one output of each kind on a swept port voltage
vport_n ibn_o 0 0.7
vport_p vload ibp_o 1.05

* gate loads on the references
cl_vvg vvg 0 200f
cl_vcmi vcmi 0 200f

.control
save all @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xsu_inject.msky130_fd_pr__nfet_01v8[id]
op
let ibn = vector(6)
let ibn[0] = 1e6 * i(v.xl_ibn_sa.vsense)
let ibn[1] = 1e6 * i(v.xl_ibn_sb.vsense)
let ibn[2] = 1e6 * i(v.xl_ibn_ia.vsense)
let ibn[3] = 1e6 * i(v.xl_ibn_ib.vsense)
let ibn[4] = 1e6 * i(v.xl_ibn_m.vsense)
let ibn[5] = 1e6 * i(vport_n)
let ibp = vector(8)
let ibp[0] = 1e6 * i(v.xl_ibp_sa.vsense)
let ibp[1] = 1e6 * i(v.xl_ibp_sb.vsense)
let ibp[2] = 1e6 * i(v.xl_ibp_ia.vsense)
let ibp[3] = 1e6 * i(v.xl_ibp_ib.vsense)
let ibp[4] = 1e6 * i(v.xl_ibp_ca.vsense)
let ibp[5] = 1e6 * i(v.xl_ibp_cb.vsense)
let ibp[6] = 1e6 * i(v.xl_ibp_m.vsense)
let ibp[7] = 1e6 * i(vport_p)
let ibn_min_ua = vecmin(ibn)
let ibn_max_ua = vecmax(ibn)
let ibp_min_ua = vecmin(ibp)
let ibp_max_ua = vecmax(ibp)
let supply_ua = -1e6 * i(vdd)
let own_ua = supply_ua - 6 * mean(ibn)
let vvg_v = v(vvg)
let vcmi_v = v(vcmi)
let startup_pct = 100 * abs(@m.xbias.xsu_inject.msky130_fd_pr__nfet_01v8[id]) / @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
print ibn_min_ua ibn_max_ua ibp_min_ua ibp_max_ua supply_ua own_ua vvg_v vcmi_v startup_pct

* compliance over the load port ranges
dc vport_n 0.4 1.0 0.01
let ibn_sweep = 1e6 * i(vport_n)
let ibn_compliance_pct = 100 * (vecmax(ibn_sweep) - vecmin(ibn_sweep)) / mean(ibn_sweep)
print ibn_compliance_pct
dc vport_p 0.4 1.1 0.01
let ibp_sweep = 1e6 * i(vport_p)
let ibp_compliance_pct = 100 * (vecmax(ibp_sweep) - vecmin(ibp_sweep)) / mean(ibp_sweep)
print ibp_compliance_pct
.endc

.end
