* cp: charge pump and its preset path at the corner's own regulator levels
.param ctot={450f*kc+2f+0.6f*wire_k*kc+1.3f}
.csparam ctot={450f*kc+2f+0.6f*wire_k*kc+1.3f}
.csparam vsup={vdd}
* supplies: the pump under test alone on Vdd
Vdd vdd 0 {vdd}
Vda vdda 0 {vdd}
Vdrv vddd 0 {vdd}
Ven en 0 {vdd}
* levels: the regulator with the lines' dc load, the selector, wire loads
X8 0 vddd lea ldoen INVx2_ASAP7_75t_L
Vlea lea 0 0
Xldo ldoen vreg vmid vlo vhi vdda 0 ldo
Iline vreg 0 0.35m
Xvps vlo vmid vhi prelo prehi vp vdda 0 vpsel
Cwm vmid 0 {0.6f*wire_k*kc}
Cwl vlo 0 {0.6f*wire_k*kc}
Cwh vhi 0 {0.6f*wire_k*kc}
Cwp vp 0 {0.6f*wire_k*kc}
* the pumps' current reference at 250 MHz, on the other supply; the schedule below starts
* 300 ns later, when it has settled to 0.1 %
Vrs refs 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
X9 0 vddd refs refb INVx2_ASAP7_75t_L
X10 0 vddd refb ref INVx2_ASAP7_75t_L
Xsc ref en ibu ibl vdda 0 scref
* drivers: kit inverters from PWL with 10 ps edges
X1 0 vddd ua up INVx2_ASAP7_75t_L
X2 0 vddd ub upb INVx2_ASAP7_75t_L
X3 0 vddd da dn INVx2_ASAP7_75t_L
X4 0 vddd db dnb INVx2_ASAP7_75t_L
X5 0 vddd pa preset INVx2_ASAP7_75t_L
X6 0 vddd la prelo INVx2_ASAP7_75t_L
X7 0 vddd ha prehi INVx2_ASAP7_75t_L
* the pump under test, its loop capacitor, line gates and wire (the cell's own out: about 1.3 fF)
Xdut up dn upb dnb en preset vp ibu out vdd 0 cp
Cl out 0 {450f*kc}
Cg out 0 2f
Cwo out 0 {0.6f*wire_k*kc}
* the other half's pump, vp's second load, driven by the detector: its ref and fb pins rise
* together every 4 ns from 61 ns (code 16, armed, normal mode), so its up, upb, dn and dnb are
* the detector's own, with their skews
Xcp2 up2 dn2 upb2 dnb2 en preset vp ibl out2 vdda 0 cp
Cl2 out2 0 {450f*kc}
Cg2 out2 0 2f
Cwo2 out2 0 {0.6f*wire_k*kc}
Vzero zero 0 0
Vone one 0 {vdd}
Xpd 0 vddd pds pdin INVx2_ASAP7_75t_L
X11 0 vddd pdin rf2 INVx2_ASAP7_75t_L
X12 0 vddd pdin fb2 INVx2_ASAP7_75t_L
X13 0 vddd zero arm2 INVx2_ASAP7_75t_L
X14 0 vddd one rst2 INVx2_ASAP7_75t_L
X15 0 vddd one cal2 INVx2_ASAP7_75t_L
Xpfd2 rf2 fb2 arm2 rst2 cal2 one zero zero zero zero up2 dn2 upb2 dnb2 late2 early2 vdda 0 pfd
Cck2 rf2 0 {1f*kc}
Cfb2 fb2 0 {1f*kc}
Clate2 late2 0 {0.5f*kc}
Cearly2 early2 0 {0.5f*kc}
Cw_rf2 rf2 0 {0.6f*wire_k*kc}
Cw_fb2 fb2 0 {0.6f*wire_k*kc}
Cw_up2 up2 0 {0.6f*wire_k*kc}
Cw_dn2 dn2 0 {0.6f*wire_k*kc}
Cw_upb2 upb2 0 {0.6f*wire_k*kc}
Cw_dnb2 dnb2 0 {0.6f*wire_k*kc}
* schedule (ns after the 300 ns start, td): presets to vlo 0-16 (vp from vhi at 1) and vhi 23-38, each released into up+dn
* 1.2 ns, up+dn 0.2 ns, dn 0.4 ns, up 0.8 ns; preset to vmid 45-60, six 25 ps up+dn cycles from 61,
* the same four pulses from 84 with a quiet 87-97 before the last two
Vua ua 0 pwl(0 {vdd} 17n {vdd} 17.01n 0 18.2n 0 18.21n {vdd} 19n {vdd} 19.01n 0 19.2n 0 19.21n {vdd} 21n {vdd}
+ 21.01n 0 21.8n 0 21.81n {vdd} 39n {vdd} 39.01n 0 40.2n 0 40.21n {vdd} 41n {vdd} 41.01n 0 41.2n 0 41.21n {vdd}
+ 43n {vdd} 43.01n 0 43.8n 0 43.81n {vdd} 61n {vdd} 61.01n 0 61.025n 0 61.035n {vdd} 65n {vdd} 65.01n 0
+ 65.025n 0 65.035n {vdd} 69n {vdd} 69.01n 0 69.025n 0 69.035n {vdd} 73n {vdd} 73.01n 0 73.025n 0 73.035n {vdd}
+ 77n {vdd} 77.01n 0 77.025n 0 77.035n {vdd} 81n {vdd} 81.01n 0 81.025n 0 81.035n {vdd} 84n {vdd} 84.01n 0
+ 85.2n 0 85.21n {vdd} 86n {vdd} 86.01n 0 86.2n 0 86.21n {vdd} 98n {vdd} 98.01n 0 98.8n 0 98.81n {vdd}) td=300n
Vub ub 0 pwl(0 0 17n 0 17.01n {vdd} 18.2n {vdd} 18.21n 0 19n 0 19.01n {vdd} 19.2n {vdd} 19.21n 0 21n 0
+ 21.01n {vdd} 21.8n {vdd} 21.81n 0 39n 0 39.01n {vdd} 40.2n {vdd} 40.21n 0 41n 0 41.01n {vdd} 41.2n {vdd}
+ 41.21n 0 43n 0 43.01n {vdd} 43.8n {vdd} 43.81n 0 61n 0 61.01n {vdd} 61.025n {vdd} 61.035n 0 65n 0
+ 65.01n {vdd} 65.025n {vdd} 65.035n 0 69n 0 69.01n {vdd} 69.025n {vdd} 69.035n 0 73n 0 73.01n {vdd}
+ 73.025n {vdd} 73.035n 0 77n 0 77.01n {vdd} 77.025n {vdd} 77.035n 0 81n 0 81.01n {vdd} 81.025n {vdd} 81.035n 0
+ 84n 0 84.01n {vdd} 85.2n {vdd} 85.21n 0 86n 0 86.01n {vdd} 86.2n {vdd} 86.21n 0 98n 0 98.01n {vdd}
+ 98.8n {vdd} 98.81n 0) td=300n
Vdz da 0 pwl(0 {vdd} 17n {vdd} 17.01n 0 18.2n 0 18.21n {vdd} 19n {vdd} 19.01n 0 19.2n 0 19.21n {vdd} 20n {vdd}
+ 20.01n 0 20.4n 0 20.41n {vdd} 39n {vdd} 39.01n 0 40.2n 0 40.21n {vdd} 41n {vdd} 41.01n 0 41.2n 0 41.21n {vdd}
+ 42n {vdd} 42.01n 0 42.4n 0 42.41n {vdd} 61n {vdd} 61.01n 0 61.025n 0 61.035n {vdd} 65n {vdd} 65.01n 0
+ 65.025n 0 65.035n {vdd} 69n {vdd} 69.01n 0 69.025n 0 69.035n {vdd} 73n {vdd} 73.01n 0 73.025n 0 73.035n {vdd}
+ 77n {vdd} 77.01n 0 77.025n 0 77.035n {vdd} 81n {vdd} 81.01n 0 81.025n 0 81.035n {vdd} 84n {vdd} 84.01n 0
+ 85.2n 0 85.21n {vdd} 86n {vdd} 86.01n 0 86.2n 0 86.21n {vdd} 97n {vdd} 97.01n 0 97.4n 0 97.41n {vdd}) td=300n
Vdb db 0 pwl(0 0 17n 0 17.01n {vdd} 18.2n {vdd} 18.21n 0 19n 0 19.01n {vdd} 19.2n {vdd} 19.21n 0 20n 0
+ 20.01n {vdd} 20.4n {vdd} 20.41n 0 39n 0 39.01n {vdd} 40.2n {vdd} 40.21n 0 41n 0 41.01n {vdd} 41.2n {vdd}
+ 41.21n 0 42n 0 42.01n {vdd} 42.4n {vdd} 42.41n 0 61n 0 61.01n {vdd} 61.025n {vdd} 61.035n 0 65n 0
+ 65.01n {vdd} 65.025n {vdd} 65.035n 0 69n 0 69.01n {vdd} 69.025n {vdd} 69.035n 0 73n 0 73.01n {vdd}
+ 73.025n {vdd} 73.035n 0 77n 0 77.01n {vdd} 77.025n {vdd} 77.035n 0 81n 0 81.01n {vdd} 81.025n {vdd} 81.035n 0
+ 84n 0 84.01n {vdd} 85.2n {vdd} 85.21n 0 86n 0 86.01n {vdd} 86.2n {vdd} 86.21n 0 97n 0 97.01n {vdd}
+ 97.4n {vdd} 97.41n 0) td=300n
Vpds pds 0 pwl(0 {vdd}
+ 61n {vdd} 61.01n 0 62n 0 62.01n {vdd}
+ 65n {vdd} 65.01n 0 66n 0 66.01n {vdd}
+ 69n {vdd} 69.01n 0 70n 0 70.01n {vdd}
+ 73n {vdd} 73.01n 0 74n 0 74.01n {vdd}
+ 77n {vdd} 77.01n 0 78n 0 78.01n {vdd}
+ 81n {vdd} 81.01n 0 82n 0 82.01n {vdd}) td=300n
Vpa pa 0 pwl(0 0 16n 0 16.01n {vdd} 23n {vdd} 23.01n 0 38n 0 38.01n {vdd} 45n {vdd} 45.01n 0 60n 0 60.01n {vdd}) td=300n
Vla la 0 pwl(0 {vdd} 1n {vdd} 1.01n 0 23n 0 23.01n {vdd}) td=300n
Vha ha 0 pwl(0 0 1n 0 1.01n {vdd} 23n {vdd} 23.01n 0 45n 0 45.01n {vdd}) td=300n

.control
tran 1p 399n 0 5p
* the corner's own levels
meas tran vlo_v avg v(vlo) from=305n to=315n
meas tran vmid_v avg v(vmid) from=305n to=315n
meas tran vhi_v avg v(vhi) from=305n to=315n
* each level: error 0.9 ns after release; up+dn 1.2 ns less up+dn 0.2 ns gives up - dn; up centred
* vlo: preset from 301 ns, released at 316 ns
let ex_lo = abs(v(out) - vlo_v) - 2e-3
meas tran ts_lo when ex_lo=0 cross=last from=301n to=316n
meas tran p_lo find v(out) at=316.9n
meas tran o1_lo find v(out) at=316.9n
meas tran o2_lo find v(out) at=318.6n
meas tran o3_lo find v(out) at=319.6n
meas tran tc_lo when v(out)=$&vlo_v rise=1 from=321n to=321.8n
let ta_lo = tc_lo - 0.15n
let tb_lo = tc_lo + 0.15n
meas tran ua_lo find v(out) at=$&ta_lo
meas tran ub_lo find v(out) at=$&tb_lo
let preset_lo_err_mv = (p_lo - vlo_v)*1e3
let i_up_vlo_ua = ctot*(ub_lo - ua_lo)/0.3n*1e6
let dq_lo = ctot*((o2_lo - o1_lo) - (o3_lo - o2_lo))/1n*1e6
let i_dn_vlo_ua = i_up_vlo_ua - dq_lo
let mm_vlo_pct = 200*dq_lo/(i_up_vlo_ua + i_dn_vlo_ua)
* vhi: preset from 323 ns, released at 338 ns
let ex_hi = abs(v(out) - vhi_v) - 2e-3
meas tran ts_hi when ex_hi=0 cross=last from=323n to=338n
meas tran p_hi find v(out) at=338.9n
meas tran o1_hi find v(out) at=338.9n
meas tran o2_hi find v(out) at=340.6n
meas tran o3_hi find v(out) at=341.6n
meas tran tc_hi when v(out)=$&vhi_v rise=1 from=343n to=343.8n
let ta_hi = tc_hi - 0.15n
let tb_hi = tc_hi + 0.15n
meas tran ua_hi find v(out) at=$&ta_hi
meas tran ub_hi find v(out) at=$&tb_hi
let preset_hi_err_mv = (p_hi - vhi_v)*1e3
let i_up_vhi_ua = ctot*(ub_hi - ua_hi)/0.3n*1e6
let dq_hi = ctot*((o2_hi - o1_hi) - (o3_hi - o2_hi))/1n*1e6
let i_dn_vhi_ua = i_up_vhi_ua - dq_hi
let mm_vhi_pct = 200*dq_hi/(i_up_vhi_ua + i_dn_vhi_ua)
* vmid: preset from 345 ns, released at 360 ns
let ex_mid = abs(v(out) - vmid_v) - 2e-3
meas tran ts_mid when ex_mid=0 cross=last from=345n to=360n
meas tran p_mid find v(out) at=360.9n
meas tran o1_mid find v(out) at=383.9n
meas tran o2_mid find v(out) at=385.6n
meas tran o3_mid find v(out) at=386.6n
meas tran tc_mid when v(out)=$&vmid_v rise=1 from=398n to=398.8n
let ta_mid = tc_mid - 0.15n
let tb_mid = tc_mid + 0.15n
meas tran ua_mid find v(out) at=$&ta_mid
meas tran ub_mid find v(out) at=$&tb_mid
let preset_mid_err_mv = (p_mid - vmid_v)*1e3
let i_up_vmid_ua = ctot*(ub_mid - ua_mid)/0.3n*1e6
let dq_mid = ctot*((o2_mid - o1_mid) - (o3_mid - o2_mid))/1n*1e6
let i_dn_vmid_ua = i_up_vmid_ua - dq_mid
let mm_vmid_pct = 200*dq_mid/(i_up_vmid_ua + i_dn_vmid_ua)
* worst time from the level change to within 2 mV
let preset_settle_ns = max(ts_lo - 301n, max(ts_hi - 323n, ts_mid - 345n))*1e9
let mismatch_pct = max(abs(mm_vlo_pct), max(abs(mm_vmid_pct), abs(mm_vhi_pct)))
let icp_up_ua = i_up_vmid_ua
let icp_dn_ua = i_dn_vmid_ua
* net charge a comparison of coincident pins through the detector (comparisons 3-6, out2),
* and its phase equivalent
meas tran q1 find v(out2) at=368.5n
meas tran q2 find v(out2) at=384.5n
let qnet_fc = ctot*(q2 - q1)/4*1e15
let spe_equiv_ps = qnet_fc/icp_up_ua*1e3
* the pump's own supply while pumping
meas tran ivdd avg i(Vdd) from=363n to=383n
let power_uw = -ivdd*vsup*1e6
* leakage: drift of out with no pulse
meas tran l1 find v(out) at=387.5n
meas tran l2 find v(out) at=396.5n
let leak_na = abs(ctot*(l2 - l1)/9n)*1e9
print vlo_v vmid_v vhi_v preset_lo_err_mv preset_mid_err_mv preset_hi_err_mv preset_settle_ns
print i_up_vlo_ua i_dn_vlo_ua mm_vlo_pct i_up_vmid_ua i_dn_vmid_ua mm_vmid_pct i_up_vhi_ua i_dn_vhi_ua mm_vhi_pct
print mismatch_pct icp_up_ua icp_dn_ua qnet_fc spe_equiv_ps power_uw leak_na
.endc
