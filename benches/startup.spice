* bias start-up from supply ramps of 1 us and 1 ms

* One copy of the bias is solved at its operating point from a .nodeset on the
* intended state, two more start from 0 V on their own ramped supplies.
vop vdd_op 0 {vdd}
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})

xop vdd_op 0 ibn_sa_op ibp_sa_op ibn_sb_op ibp_sb_op ibn_ia_op ibp_ia_op ibn_ib_op ibp_ib_op
+ ibp_ca_op ibp_cb_op ibn_m_op ibp_m_op ibn_o_op ibp_o_op vvg_op vcmi_op bias
xfast vdd_fast 0 ibn_sa_fast ibp_sa_fast ibn_sb_fast ibp_sb_fast ibn_ia_fast ibp_ia_fast
+ ibn_ib_fast ibp_ib_fast ibp_ca_fast ibp_cb_fast ibn_m_fast ibp_m_fast ibn_o_fast ibp_o_fast
+ vvg_fast vcmi_fast bias
xslow vdd_slow 0 ibn_sa_slow ibp_sa_slow ibn_sb_slow ibp_sb_slow ibn_ia_slow ibp_ia_slow
+ ibn_ib_slow ibp_ib_slow ibp_ca_slow ibp_cb_slow ibn_m_slow ibp_m_slow ibn_o_slow ibp_o_slow
+ vvg_slow vcmi_slow bias

.nodeset v(xop.pg)={vdd-0.6} v(xop.ng)=0.65 v(xop.su)=0

* diode loads of the stages
.subckt loads vdd ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb
+ ibn_m ibp_m ibn_o ibp_o
xn_sa ibn_sa ibn_sa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sb ibn_sb ibn_sb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ia ibn_ia ibn_ia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ib ibn_ib ibn_ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_m ibn_m ibn_m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_o ibn_o ibn_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_sa ibp_sa ibp_sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_sb ibp_sb ibp_sb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_ia ibp_ia ibp_ia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_ib ibp_ib ibp_ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_ca ibp_ca ibp_ca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_cb ibp_cb ibp_cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_m ibp_m ibp_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_o ibp_o ibp_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

xload_op vdd_op ibn_sa_op ibp_sa_op ibn_sb_op ibp_sb_op ibn_ia_op ibp_ia_op ibn_ib_op ibp_ib_op
+ ibp_ca_op ibp_cb_op ibn_m_op ibp_m_op ibn_o_op ibp_o_op loads
xload_fast vdd_fast ibn_sa_fast ibp_sa_fast ibn_sb_fast ibp_sb_fast ibn_ia_fast ibp_ia_fast
+ ibn_ib_fast ibp_ib_fast ibp_ca_fast ibp_cb_fast ibn_m_fast ibp_m_fast ibn_o_fast ibp_o_fast loads
xload_slow vdd_slow ibn_sa_slow ibp_sa_slow ibn_sb_slow ibp_sb_slow ibn_ia_slow ibp_ia_slow
+ ibn_ib_slow ibp_ib_slow ibp_ca_slow ibp_cb_slow ibn_m_slow ibp_m_slow ibn_o_slow ibp_o_slow loads

.control
save @m.xop.xn1.msky130_fd_pr__nfet_01v8[id]
save @m.xfast.xn1.msky130_fd_pr__nfet_01v8[id] @m.xfast.xsu_inject.msky130_fd_pr__nfet_01v8[id]
save @m.xslow.xn1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xsu_inject.msky130_fd_pr__nfet_01v8[id]

op
let reference = @m.xop.xn1.msky130_fd_pr__nfet_01v8[id]
set reference = "$&reference"

* the slow ramp ends at 1 ms, the run 0.3 ms later
tran 1u 1.3m
let reference = $reference
let last = length(time) - 1
let fast = @m.xfast.xn1.msky130_fd_pr__nfet_01v8[id][last]
let slow = @m.xslow.xn1.msky130_fd_pr__nfet_01v8[id][last]
let fast_startup = abs(@m.xfast.xsu_inject.msky130_fd_pr__nfet_01v8[id][last])
let slow_startup = abs(@m.xslow.xsu_inject.msky130_fd_pr__nfet_01v8[id][last])

let bias_ratio = fast / reference
if abs(slow / reference - 1) > abs(fast / reference - 1)
  let bias_ratio = slow / reference
end

* no figure while a start-up branch still conducts
if (fast_startup < 0.01 * fast) & (slow_startup < 0.01 * slow)
  print bias_ratio
end
.endc

.end
