.subckt pp_stage vdd vss inp inn fb ref azp azn sop son cmc intp intn midp midn in zr ci dm op on nl ibn ibp
* switch drivers, minimum-size CMOS gates on vdd
xlp_cib cib ci vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_cib cib ci vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_inb inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_inb inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_sc1 sc1 sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_sc2 scb zr sc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_sc1 scb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln_sc2 scb zr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_sd1 sd1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_sd2 sdb zr sd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_sd1 sdb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln_sd2 sdb zr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input switch gates, 4 um long so each edge takes nanoseconds and the switch charge reaches ref slowly
xlp_sa1 sa1 inb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_sa2 sa ci sa1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_sa1 sa inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln_sa2 sa ci vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_sb1 sb1 inb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_sb2 sb cib sb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_sb1 sb inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln_sb2 sb cib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_sc sc scb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_sc sc scb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_sd sd sdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_sd sd sdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input switches and chopper, minimum nMOS for low injection
xsi_inp_p inp sa gpi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_fb_p fb sa gpf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_inp_n inp sb gni vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_fb_n fb sb gnf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_inn_n inn sc gni vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_ref_n ref sc gnf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_inn_p inn sd gpi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_ref_p ref sd gpf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* g_in and g_fb, 151 um2 each, 0.5 um long so gm holds within 0.3% from 0.15 to 0.6 V of V_SD
xgin_p fn gpi ti ti sky130_fd_pr__pfet_01v8 w=301.76 l=0.5 nf=1 ad=87.5104 as=87.5104 pd=604.1 ps=604.1
xgin_n fp gni ti ti sky130_fd_pr__pfet_01v8 w=301.76 l=0.5 nf=1 ad=87.5104 as=87.5104 pd=604.1 ps=604.1
xgfb_p fp gpf tf tf sky130_fd_pr__pfet_01v8 w=301.76 l=0.5 nf=1 ad=87.5104 as=87.5104 pd=604.1 ps=604.1
xgfb_n fn gnf tf tf sky130_fd_pr__pfet_01v8 w=301.76 l=0.5 nf=1 ad=87.5104 as=87.5104 pd=604.1 ps=604.1

* pair tails, 16 source units of 8 um, since their mismatch sets most of the g_in/g_fb spread
xtail_in tim ibp vdd vdd sky130_fd_pr__pfet_01v8 w=161.44 l=8 nf=16 ad=46.8176 as=46.8176 pd=323.46 ps=323.46
xtail_fb tfm ibp vdd vdd sky130_fd_pr__pfet_01v8 w=161.44 l=8 nf=16 ad=46.8176 as=46.8176 pd=323.46 ps=323.46
* tail cascodes hold the two pair currents within 0.3% over common mode
xtcas_in ti vcp tim vdd sky130_fd_pr__pfet_01v8 w=37.11 l=1 nf=1 ad=10.7619 as=10.7619 pd=74.8 ps=74.8
xtcas_fb tf vcp tfm vdd sky130_fd_pr__pfet_01v8 w=37.11 l=1 nf=1 ad=10.7619 as=10.7619 pd=74.8 ps=74.8

* g_az, lvt so the gates work from 0.3 to 0.72 V
xaz_p fn azp sap sap sky130_fd_pr__pfet_01v8_lvt w=4.3 l=1 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xaz_n fp azn san san sky130_fd_pr__pfet_01v8_lvt w=4.3 l=1 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* g_az tails, one source unit
xtaz_p sap ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10.09 l=8 nf=1 ad=2.9261 as=2.9261 pd=20.76 ps=20.76
xtaz_n san ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10.09 l=8 nf=1 ad=2.9261 as=2.9261 pd=20.76 ps=20.76
* degeneration, five units for g_in/35 at tt, so the nulling range keeps 4.5 sigma at ff, 1.62 V, 85 C
xr_az_1 sap raz1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr_az_2 raz1 raz2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr_az_3 raz2 raz3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr_az_4 raz3 raz4 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr_az_5 raz4 san vss sky130_fd_pr__res_high_po w=0.35 l=110

* fold sinks, long and wide so flicker stays under the thermal floor
* 2.5% under the sources' sum, because the 8 um sources fall short of their ratio at low V_SD
xsink_p fp ibn vss vss sky130_fd_pr__nfet_01v8 w=35.6 l=8 nf=1 ad=10.324 as=10.324 pd=71.78 ps=71.78
xsink_n fn ibn vss vss sky130_fd_pr__nfet_01v8 w=35.6 l=8 nf=1 ad=10.324 as=10.324 pd=71.78 ps=71.78
* fold cascodes, lvt so the gate stays below the booster sources, wide so they stay saturated at ff, 85 C
xncas_p sop vgp fp vss sky130_fd_pr__nfet_01v8_lvt w=12.44 l=2 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46
xncas_n son vgn fn vss sky130_fd_pr__nfet_01v8_lvt w=12.44 l=2 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46

* cascode boosters hold each fold node at vfr, because a plain cascode under 0.4 V gives only 8 MOhm
* booster tails, two source units
xbt_p btp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=20.18 l=8 nf=2 ad=5.8522 as=5.8522 pd=40.94 ps=40.94
xbt_n btn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=20.18 l=8 nf=2 ad=5.8522 as=5.8522 pd=40.94 ps=40.94
* booster pairs, wide for low noise, short so the sources stay above the cascode gate
xbin_p vgp fp btp btp sky130_fd_pr__pfet_01v8 w=29.05 l=0.5 nf=1 ad=8.4245 as=8.4245 pd=58.68 ps=58.68
xbin_n vgn fn btn btn sky130_fd_pr__pfet_01v8 w=29.05 l=0.5 nf=1 ad=8.4245 as=8.4245 pd=58.68 ps=58.68
xbrf_p bdp vfr btp btp sky130_fd_pr__pfet_01v8 w=29.05 l=0.5 nf=1 ad=8.4245 as=8.4245 pd=58.68 ps=58.68
xbrf_n bdn vfr btn btn sky130_fd_pr__pfet_01v8 w=29.05 l=0.5 nf=1 ad=8.4245 as=8.4245 pd=58.68 ps=58.68
* booster loads, long and strongly inverted for low flicker
xbl_dp bdp bdp vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=8 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xbl_dn bdn bdn vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=8 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xbl_mp vgp bdp vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=8 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xbl_mn vgn bdn vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=8 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
* booster compensation, 0.5 pF puts the booster crossing near 2 MHz, well under the fold-node pole
xcb_p vgp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcb_n vgn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* top sources, fixed part of three source units
xtop_p tpp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=30.27 l=8 nf=3 ad=8.7783 as=8.7783 pd=61.12 ps=61.12
xtop_n tpn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=30.27 l=8 nf=3 ad=8.7783 as=8.7783 pd=61.12 ps=61.12
* top sources, part steered by cmc, two 4 um units against the one-unit cmc diode of the cmfb cell
xtcm_p tpp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=9.86 l=4 nf=2 ad=2.8594 as=2.8594 pd=20.3 ps=20.3
xtcm_n tpn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=9.86 l=4 nf=2 ad=2.8594 as=2.8594 pd=20.3 ps=20.3
* top cascodes at the density of the tail cascodes
xpcas_p sop vcp tpp vdd sky130_fd_pr__pfet_01v8 w=11.6 l=1 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78
xpcas_n son vcp tpn vdd sky130_fd_pr__pfet_01v8 w=11.6 l=1 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78
* output common-mode compensation, 1 pF keeps the cmfb crossing under 1 MHz with sop shorted to son
xcc_p sop vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc_n son vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output steering, nMOS at 0.4 V
xso_op_p sop op midp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso_op_n son op midn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso_on_p sop on midn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso_on_n son on midp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso_nl_p sop nl intp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso_nl_n son nl intn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso_dm sop dm son vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ibp diode, eight source units, at the length of every source it feeds
xdp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=80.72 l=8 nf=8 ad=23.4088 as=23.4088 pd=162.02 ps=162.02
* ibn diode, density of the fold sinks
xdn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=13.28 l=8 nf=1 ad=3.8512 as=3.8512 pd=27.14 ps=27.14

* pMOS cascode gate shift, 0.25 V across the sources
xr_cp_1 vdd rcp1 vss sky130_fd_pr__res_high_po w=0.35 l=36
xr_cp_2 rcp1 rcp2 vss sky130_fd_pr__res_high_po w=0.35 l=36
xr_cp_3 rcp2 rcp3 vss sky130_fd_pr__res_high_po w=0.35 l=36
xr_cp_4 rcp3 cps vss sky130_fd_pr__res_high_po w=0.35 l=36
* pMOS cascode gate diode, density of the cascodes
xbcp_d vcp vcp cps vdd sky130_fd_pr__pfet_01v8 w=6.96 l=1 nf=1 ad=2.0184 as=2.0184 pd=14.5 ps=14.5
* pMOS cascode gate current, density of the fold sinks
xbcp_s vcp ibn vss vss sky130_fd_pr__nfet_01v8 w=4.98 l=8 nf=1 ad=1.4442 as=1.4442 pd=10.54 ps=10.54

* fold reference current, three source units
xbcn_s vfr ibp vdd vdd sky130_fd_pr__pfet_01v8 w=30.27 l=8 nf=3 ad=8.7783 as=8.7783 pd=61.12 ps=61.12
* fold reference near 0.22 V, rising with the bias current to 0.27 V at ff, 85 C
xr_cn_1 vfr rcn1 vss sky130_fd_pr__res_high_po w=0.35 l=28
xr_cn_2 rcn1 rcn2 vss sky130_fd_pr__res_high_po w=0.35 l=28
xr_cn_3 rcn2 rcn3 vss sky130_fd_pr__res_high_po w=0.35 l=28
xr_cn_4 rcn3 vss vss sky130_fd_pr__res_high_po w=0.35 l=28

.ends pp_stage
