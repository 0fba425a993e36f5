* pfd: transfer, reset width, window flags, arming, cal, trim over every code
.option abstol=1e-10
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
* ref and fb through kit inverters, 10 ps edges, a comparison every 0.5 ns; after the trim codes
* a finer flag sweep at code 16, then 4.5 ns with no edge (a reference period) and e = +20 ps
Vrefs refs 0 pwl(0 {vdd} 0.4950n {vdd} 0.5050n 0 0.7450n 0 0.7550n {vdd} 0.9950n {vdd} 1.0050n 0 
+ 1.2450n 0 1.2550n {vdd} 1.4950n {vdd} 1.5050n 0 1.7450n 0 1.7550n {vdd} 1.9950n {vdd} 
+ 2.0050n 0 2.2450n 0 2.2550n {vdd} 2.4950n {vdd} 2.5050n 0 2.7450n 0 2.7550n {vdd} 
+ 2.9950n {vdd} 3.0050n 0 3.2450n 0 3.2550n {vdd} 3.4950n {vdd} 3.5050n 0 3.7450n 0 
+ 3.7550n {vdd} 3.9950n {vdd} 4.0050n 0 4.2450n 0 4.2550n {vdd} 4.4950n {vdd} 4.5050n 0 
+ 4.7450n 0 4.7550n {vdd} 4.9950n {vdd} 5.0050n 0 5.2450n 0 5.2550n {vdd} 5.4950n {vdd} 
+ 5.5050n 0 5.7450n 0 5.7550n {vdd} 5.9950n {vdd} 6.0050n 0 6.2450n 0 6.2550n {vdd} 
+ 6.4950n {vdd} 6.5050n 0 6.7450n 0 6.7550n {vdd} 6.9950n {vdd} 7.0050n 0 7.2450n 0 
+ 7.2550n {vdd} 7.4950n {vdd} 7.5050n 0 7.7450n 0 7.7550n {vdd} 7.9950n {vdd} 8.0050n 0 
+ 8.2450n 0 8.2550n {vdd} 8.4950n {vdd} 8.5050n 0 8.7450n 0 8.7550n {vdd} 8.9950n {vdd} 
+ 9.0050n 0 9.2450n 0 9.2550n {vdd} 9.4950n {vdd} 9.5050n 0 9.7450n 0 9.7550n {vdd} 
+ 9.9950n {vdd} 10.0050n 0 10.2450n 0 10.2550n {vdd} 10.4950n {vdd} 10.5050n 0 10.7450n 0 
+ 10.7550n {vdd} 10.9950n {vdd} 11.0050n 0 11.2450n 0 11.2550n {vdd} 11.4950n {vdd} 11.5050n 0 
+ 11.7450n 0 11.7550n {vdd} 11.9950n {vdd} 12.0050n 0 12.2450n 0 12.2550n {vdd} 12.4950n {vdd} 
+ 12.5050n 0 12.7450n 0 12.7550n {vdd} 12.9950n {vdd} 13.0050n 0 13.2450n 0 13.2550n {vdd} 
+ 13.4950n {vdd} 13.5050n 0 13.7450n 0 13.7550n {vdd} 13.9950n {vdd} 14.0050n 0 14.2450n 0 
+ 14.2550n {vdd} 14.4950n {vdd} 14.5050n 0 14.7450n 0 14.7550n {vdd} 14.9950n {vdd} 15.0050n 0 
+ 15.2450n 0 15.2550n {vdd} 15.4950n {vdd} 15.5050n 0 15.7450n 0 15.7550n {vdd} 15.9950n {vdd} 
+ 16.0050n 0 16.2450n 0 16.2550n {vdd} 16.4950n {vdd} 16.5050n 0 16.7450n 0 16.7550n {vdd} 
+ 16.9950n {vdd} 17.0050n 0 17.2450n 0 17.2550n {vdd} 17.4950n {vdd} 17.5050n 0 17.7450n 0 
+ 17.7550n {vdd} 17.9950n {vdd} 18.0050n 0 18.2450n 0 18.2550n {vdd} 18.4950n {vdd} 18.5050n 0 
+ 18.7450n 0 18.7550n {vdd} 18.9950n {vdd} 19.0050n 0 19.2450n 0 19.2550n {vdd} 19.4950n {vdd} 
+ 19.5050n 0 19.7450n 0 19.7550n {vdd} 19.9950n {vdd} 20.0050n 0 20.2450n 0 20.2550n {vdd} 
+ 20.4950n {vdd} 20.5050n 0 20.7450n 0 20.7550n {vdd} 20.9950n {vdd} 21.0050n 0 21.2450n 0 
+ 21.2550n {vdd} 21.4950n {vdd} 21.5050n 0 21.7450n 0 21.7550n {vdd} 21.9950n {vdd} 22.0050n 0 
+ 22.2450n 0 22.2550n {vdd} 22.4950n {vdd} 22.5050n 0 22.7450n 0 22.7550n {vdd} 22.9950n {vdd} 
+ 23.0050n 0 23.2450n 0 23.2550n {vdd} 23.4950n {vdd} 23.5050n 0 23.7450n 0 23.7550n {vdd} 
+ 23.9950n {vdd} 24.0050n 0 24.2450n 0 24.2550n {vdd} 24.4950n {vdd} 24.5050n 0 24.7450n 0 
+ 24.7550n {vdd} 24.9950n {vdd} 25.0050n 0 25.2450n 0 25.2550n {vdd}
+ 25.4950n {vdd} 25.5050n 0 25.7450n 0 25.7550n {vdd}
+ 25.9950n {vdd} 26.0050n 0 26.2450n 0 26.2550n {vdd}
+ 26.4950n {vdd} 26.5050n 0 26.7450n 0 26.7550n {vdd}
+ 26.9950n {vdd} 27.0050n 0 27.2450n 0 27.2550n {vdd}
+ 27.4950n {vdd} 27.5050n 0 27.7450n 0 27.7550n {vdd}
+ 27.9950n {vdd} 28.0050n 0 28.2450n 0 28.2550n {vdd}
+ 28.4950n {vdd} 28.5050n 0 28.7450n 0 28.7550n {vdd}
+ 28.9950n {vdd} 29.0050n 0 29.2450n 0 29.2550n {vdd}
+ 29.4950n {vdd} 29.5050n 0 29.7450n 0 29.7550n {vdd}
+ 29.9950n {vdd} 30.0050n 0 30.2450n 0 30.2550n {vdd}
+ 30.4950n {vdd} 30.5050n 0 30.7450n 0 30.7550n {vdd}
+ 30.9950n {vdd} 31.0050n 0 31.2450n 0 31.2550n {vdd}
+ 31.4950n {vdd} 31.5050n 0 31.7450n 0 31.7550n {vdd}
+ 31.9950n {vdd} 32.0050n 0 32.2450n 0 32.2550n {vdd}
+ 32.4950n {vdd} 32.5050n 0 32.7450n 0 32.7550n {vdd}
+ 36.9950n {vdd} 37.0050n 0 37.2450n 0 37.2550n {vdd})
Vfbs fbs 0 pwl(0 {vdd} 0.4950n {vdd} 0.5050n 0 0.7450n 0 0.7550n {vdd} 0.9650n {vdd} 0.9750n 0 
+ 1.2150n 0 1.2250n {vdd} 1.4750n {vdd} 1.4850n 0 1.7250n 0 1.7350n {vdd} 1.9800n {vdd} 
+ 1.9900n 0 2.2300n 0 2.2400n {vdd} 2.4850n {vdd} 2.4950n 0 2.7350n 0 2.7450n {vdd} 
+ 2.9920n {vdd} 3.0020n 0 3.2420n 0 3.2520n {vdd} 3.4950n {vdd} 3.5050n 0 3.7450n 0 
+ 3.7550n {vdd} 3.9980n {vdd} 4.0080n 0 4.2480n 0 4.2580n {vdd} 4.5050n {vdd} 4.5150n 0 
+ 4.7550n 0 4.7650n {vdd} 5.0100n {vdd} 5.0200n 0 5.2600n 0 5.2700n {vdd} 5.5150n {vdd} 
+ 5.5250n 0 5.7650n 0 5.7750n {vdd} 6.0250n {vdd} 6.0350n 0 6.2750n 0 6.2850n {vdd} 
+ 6.4950n {vdd} 6.5050n 0 6.7450n 0 6.7550n {vdd} 6.9850n {vdd} 6.9950n 0 7.2350n 0 
+ 7.2450n {vdd} 7.4950n {vdd} 7.5050n 0 7.7450n 0 7.7550n {vdd} 7.9950n {vdd} 8.0050n 0 
+ 8.2450n 0 8.2550n {vdd} 8.4950n {vdd} 8.5050n 0 8.7450n 0 8.7550n {vdd} 8.9950n {vdd} 
+ 9.0050n 0 9.2450n 0 9.2550n {vdd} 9.4950n {vdd} 9.5050n 0 9.7450n 0 9.7550n {vdd} 
+ 9.9950n {vdd} 10.0050n 0 10.2450n 0 10.2550n {vdd} 10.4950n {vdd} 10.5050n 0 10.7450n 0 
+ 10.7550n {vdd} 10.9950n {vdd} 11.0050n 0 11.2450n 0 11.2550n {vdd} 11.4950n {vdd} 11.5050n 0 
+ 11.7450n 0 11.7550n {vdd} 11.9950n {vdd} 12.0050n 0 12.2450n 0 12.2550n {vdd} 12.4950n {vdd} 
+ 12.5050n 0 12.7450n 0 12.7550n {vdd} 12.9950n {vdd} 13.0050n 0 13.2450n 0 13.2550n {vdd} 
+ 13.4950n {vdd} 13.5050n 0 13.7450n 0 13.7550n {vdd} 13.9950n {vdd} 14.0050n 0 14.2450n 0 
+ 14.2550n {vdd} 14.4950n {vdd} 14.5050n 0 14.7450n 0 14.7550n {vdd} 14.9950n {vdd} 15.0050n 0 
+ 15.2450n 0 15.2550n {vdd} 15.4950n {vdd} 15.5050n 0 15.7450n 0 15.7550n {vdd} 15.9950n {vdd} 
+ 16.0050n 0 16.2450n 0 16.2550n {vdd} 16.4950n {vdd} 16.5050n 0 16.7450n 0 16.7550n {vdd} 
+ 16.9950n {vdd} 17.0050n 0 17.2450n 0 17.2550n {vdd} 17.4950n {vdd} 17.5050n 0 17.7450n 0 
+ 17.7550n {vdd} 17.9950n {vdd} 18.0050n 0 18.2450n 0 18.2550n {vdd} 18.4950n {vdd} 18.5050n 0 
+ 18.7450n 0 18.7550n {vdd} 18.9950n {vdd} 19.0050n 0 19.2450n 0 19.2550n {vdd} 19.4950n {vdd} 
+ 19.5050n 0 19.7450n 0 19.7550n {vdd} 19.9950n {vdd} 20.0050n 0 20.2450n 0 20.2550n {vdd} 
+ 20.4950n {vdd} 20.5050n 0 20.7450n 0 20.7550n {vdd} 20.9950n {vdd} 21.0050n 0 21.2450n 0 
+ 21.2550n {vdd} 21.4950n {vdd} 21.5050n 0 21.7450n 0 21.7550n {vdd} 21.9950n {vdd} 22.0050n 0 
+ 22.2450n 0 22.2550n {vdd} 22.4950n {vdd} 22.5050n 0 22.7450n 0 22.7550n {vdd} 22.9950n {vdd} 
+ 23.0050n 0 23.2450n 0 23.2550n {vdd} 23.4950n {vdd} 23.5050n 0 23.7450n 0 23.7550n {vdd} 
+ 23.9950n {vdd} 24.0050n 0 24.2450n 0 24.2550n {vdd} 24.4950n {vdd} 24.5050n 0 24.7450n 0 
+ 24.7550n {vdd} 24.9950n {vdd} 25.0050n 0 25.2450n 0 25.2550n {vdd}
+ 25.4950n {vdd} 25.5050n 0 25.7450n 0 25.7550n {vdd}
+ 26.0000n {vdd} 26.0100n 0 26.2500n 0 26.2600n {vdd}
+ 26.4900n {vdd} 26.5000n 0 26.7400n 0 26.7500n {vdd}
+ 27.0020n {vdd} 27.0120n 0 27.2520n 0 27.2620n {vdd}
+ 27.4880n {vdd} 27.4980n 0 27.7380n 0 27.7480n {vdd}
+ 28.0040n {vdd} 28.0140n 0 28.2540n 0 28.2640n {vdd}
+ 28.4860n {vdd} 28.4960n 0 28.7360n 0 28.7460n {vdd}
+ 29.0060n {vdd} 29.0160n 0 29.2560n 0 29.2660n {vdd}
+ 29.4840n {vdd} 29.4940n 0 29.7340n 0 29.7440n {vdd}
+ 30.0080n {vdd} 30.0180n 0 30.2580n 0 30.2680n {vdd}
+ 30.4820n {vdd} 30.4920n 0 30.7320n 0 30.7420n {vdd}
+ 31.0100n {vdd} 31.0200n 0 31.2600n 0 31.2700n {vdd}
+ 31.4800n {vdd} 31.4900n 0 31.7300n 0 31.7400n {vdd}
+ 32.0150n {vdd} 32.0250n 0 32.2650n 0 32.2750n {vdd}
+ 32.4750n {vdd} 32.4850n 0 32.7250n 0 32.7350n {vdd}
+ 37.0150n {vdd} 37.0250n 0 37.2650n 0 37.2750n {vdd})
Xdr 0 vdd refs ref INVx2_ASAP7_75t_L
Xdf 0 vdd fbs fb INVx2_ASAP7_75t_L
* arm falls just after fb's 12th rise and rises just after its 13th (as the counter does),
* low over the cal comparison 14; arm through a kit inverter like fb; rst pulse after 13, cal: kit buffers
Varms arms 0 pwl(0 0 6.5100n 0 6.5200n {vdd} 7.0000n {vdd} 7.0100n 0 7.3000n 0 7.3200n {vdd} 7.6500n {vdd} 7.6700n 0)
Vrsts rsts 0 pwl(0 {vdd} 0.3000n {vdd} 0.3200n 0 7.3000n 0 7.3200n {vdd} 7.4000n {vdd} 7.4200n 0)
Vcals cals 0 pwl(0 0 7.3000n 0 7.3200n {vdd} 7.8000n {vdd} 7.8200n 0)
Xda 0 vdd arms arm INVx2_ASAP7_75t_L
Xbr 0 vdd rsts rst BUFx2_ASAP7_75t_L
Xbc 0 vdd cals cal BUFx2_ASAP7_75t_L
* trim bits: static register bits, changed while ref is low
Vtrim4 trim4 0 pwl(0 {vdd} 7.8000n {vdd} 7.8200n 0 15.8000n 0 15.8200n {vdd} 24.3000n {vdd} 
+ 24.3200n 0 24.8000n 0 24.8200n {vdd})
Vtrim3 trim3 0 pwl(0 0 11.8000n 0 11.8200n {vdd} 15.8000n {vdd} 15.8200n 0 19.8000n 0 
+ 19.8200n {vdd} 23.8000n {vdd} 23.8200n 0)
Vtrim2 trim2 0 pwl(0 0 9.8000n 0 9.8200n {vdd} 11.8000n {vdd} 11.8200n 0 13.8000n 0 
+ 13.8200n {vdd} 15.8000n {vdd} 15.8200n 0 17.8000n 0 17.8200n {vdd} 19.8000n {vdd} 19.8200n 0 
+ 21.8000n 0 21.8200n {vdd} 23.8000n {vdd} 23.8200n 0)
Vtrim1 trim1 0 pwl(0 0 8.8000n 0 8.8200n {vdd} 9.8000n {vdd} 9.8200n 0 10.8000n 0 10.8200n {vdd} 
+ 11.8000n {vdd} 11.8200n 0 12.8000n 0 12.8200n {vdd} 13.8000n {vdd} 13.8200n 0 14.8000n 0 
+ 14.8200n {vdd} 15.8000n {vdd} 15.8200n 0 16.8000n 0 16.8200n {vdd} 17.8000n {vdd} 17.8200n 0 
+ 18.8000n 0 18.8200n {vdd} 19.8000n {vdd} 19.8200n 0 20.8000n 0 20.8200n {vdd} 21.8000n {vdd} 
+ 21.8200n 0 22.8000n 0 22.8200n {vdd} 23.8000n {vdd} 23.8200n 0)
Vtrim0 trim0 0 pwl(0 0 8.3000n 0 8.3200n {vdd} 8.8000n {vdd} 8.8200n 0 9.3000n 0 9.3200n {vdd} 
+ 9.8000n {vdd} 9.8200n 0 10.3000n 0 10.3200n {vdd} 10.8000n {vdd} 10.8200n 0 11.3000n 0 
+ 11.3200n {vdd} 11.8000n {vdd} 11.8200n 0 12.3000n 0 12.3200n {vdd} 12.8000n {vdd} 12.8200n 0 
+ 13.3000n 0 13.3200n {vdd} 13.8000n {vdd} 13.8200n 0 14.3000n 0 14.3200n {vdd} 14.8000n {vdd} 
+ 14.8200n 0 15.3000n 0 15.3200n {vdd} 15.8000n {vdd} 15.8200n 0 16.3000n 0 16.3200n {vdd} 
+ 16.8000n {vdd} 16.8200n 0 17.3000n 0 17.3200n {vdd} 17.8000n {vdd} 17.8200n 0 18.3000n 0 
+ 18.3200n {vdd} 18.8000n {vdd} 18.8200n 0 19.3000n 0 19.3200n {vdd} 19.8000n {vdd} 19.8200n 0 
+ 20.3000n 0 20.3200n {vdd} 20.8000n {vdd} 20.8200n 0 21.3000n 0 21.3200n {vdd} 21.8000n {vdd} 
+ 21.8200n 0 22.3000n 0 22.3200n {vdd} 22.8000n {vdd} 22.8200n 0 23.3000n 0 23.3200n {vdd} 
+ 23.8000n {vdd} 23.8200n 0)
Xdut ref fb arm rst cal trim4 trim3 trim2 trim1 trim0 up dn upb dnb late early vdut 0 pfd
* loads: pump switches 1 fF, lock-detector samplers 0.5 fF
Cup up 0 {1f*kc}
Cdn dn 0 {1f*kc}
Cupb upb 0 {1f*kc}
Cdnb dnb 0 {1f*kc}
Clate late 0 {0.5f*kc}
Cearly early 0 {0.5f*kc}
* a first guess near the reset state: without it the op at ff (0 C) fails
.nodeset v(xdut.qb_r)={vdd} v(xdut.qb_f)={vdd} v(up)=0 v(dn)=0 v(xdut.y_r)=0 v(xdut.y_f)=0 v(late)=0 v(early)=0
.tran 1p 37.5000n 0 1p
.control
run
let half = v(vdd)[0]/2
let tk = vector(50)*5.0000e-10 + 5.0000e-10
let umd = vector(50)
* up minus dn over each comparison, ps: what the pump integrates
let k = 0
while k lt 50
  let ta = tk[k] - 0.1e-9
  let tb = tk[k] + 0.2e-9
  meas tran iu integ v(up) from=$&ta to=$&tb
  meas tran id integ v(dn) from=$&ta to=$&tb
  let umd[k] = (iu - id)/v(vdd)[0]*1e12
  let k = k + 1
end
let up_minus_dn_m30_ps = umd[1]
echo "up_minus_dn_m30_ps = $&up_minus_dn_m30_ps"
let up_minus_dn_m20_ps = umd[2]
echo "up_minus_dn_m20_ps = $&up_minus_dn_m20_ps"
let up_minus_dn_m15_ps = umd[3]
echo "up_minus_dn_m15_ps = $&up_minus_dn_m15_ps"
let up_minus_dn_m10_ps = umd[4]
echo "up_minus_dn_m10_ps = $&up_minus_dn_m10_ps"
let up_minus_dn_m3_ps = umd[5]
echo "up_minus_dn_m3_ps = $&up_minus_dn_m3_ps"
let up_minus_dn_0_ps = umd[6]
echo "up_minus_dn_0_ps = $&up_minus_dn_0_ps"
let up_minus_dn_p3_ps = umd[7]
echo "up_minus_dn_p3_ps = $&up_minus_dn_p3_ps"
let up_minus_dn_p10_ps = umd[8]
echo "up_minus_dn_p10_ps = $&up_minus_dn_p10_ps"
let up_minus_dn_p15_ps = umd[9]
echo "up_minus_dn_p15_ps = $&up_minus_dn_p15_ps"
let up_minus_dn_p20_ps = umd[10]
echo "up_minus_dn_p20_ps = $&up_minus_dn_p20_ps"
let up_minus_dn_p30_ps = umd[11]
echo "up_minus_dn_p30_ps = $&up_minus_dn_p30_ps"
let up_minus_dn_again0_ps = umd[12]
echo "up_minus_dn_again0_ps = $&up_minus_dn_again0_ps"
let slope = (umd[11] - umd[1])/60
let slope_small = (umd[7] - umd[5])/6
echo "slope_pspps = $&slope"
echo "slope_small_pspps = $&slope_small"
* reset width: both pulses at e = 0
meas tran wup trig v(up) val=$&half rise=1 td=3.4000n targ v(up) val=$&half fall=1 td=3.4000n
meas tran wdn trig v(dn) val=$&half rise=1 td=3.4000n targ v(dn) val=$&half fall=1 td=3.4000n
let t_rst = wup*1e12
let t_rst_dn = wdn*1e12
echo "t_rst_ps = $&t_rst"
echo "t_rst_dn_ps = $&t_rst_dn"
* window flags: mean level after each comparison, fraction of vdd (1 = set and held)
meas tran fl avg v(late) from=1.1500n to=1.4800n
meas tran fe avg v(early) from=1.1500n to=1.4800n
let late_m30_frac = fl/v(vdd)[0]
let early_m30_frac = fe/v(vdd)[0]
echo "late_m30_frac = $&late_m30_frac"
echo "early_m30_frac = $&early_m30_frac"
meas tran fl avg v(late) from=1.6500n to=1.9800n
meas tran fe avg v(early) from=1.6500n to=1.9800n
let late_m20_frac = fl/v(vdd)[0]
let early_m20_frac = fe/v(vdd)[0]
echo "late_m20_frac = $&late_m20_frac"
echo "early_m20_frac = $&early_m20_frac"
meas tran fl avg v(late) from=2.1500n to=2.4800n
meas tran fe avg v(early) from=2.1500n to=2.4800n
let late_m15_frac = fl/v(vdd)[0]
let early_m15_frac = fe/v(vdd)[0]
echo "late_m15_frac = $&late_m15_frac"
echo "early_m15_frac = $&early_m15_frac"
meas tran fl avg v(late) from=2.6500n to=2.9800n
meas tran fe avg v(early) from=2.6500n to=2.9800n
let late_m10_frac = fl/v(vdd)[0]
let early_m10_frac = fe/v(vdd)[0]
echo "late_m10_frac = $&late_m10_frac"
echo "early_m10_frac = $&early_m10_frac"
meas tran fl avg v(late) from=3.1500n to=3.4800n
meas tran fe avg v(early) from=3.1500n to=3.4800n
let late_m3_frac = fl/v(vdd)[0]
let early_m3_frac = fe/v(vdd)[0]
echo "late_m3_frac = $&late_m3_frac"
echo "early_m3_frac = $&early_m3_frac"
meas tran fl avg v(late) from=3.6500n to=3.9800n
meas tran fe avg v(early) from=3.6500n to=3.9800n
let late_0_frac = fl/v(vdd)[0]
let early_0_frac = fe/v(vdd)[0]
echo "late_0_frac = $&late_0_frac"
echo "early_0_frac = $&early_0_frac"
meas tran fl avg v(late) from=4.1500n to=4.4800n
meas tran fe avg v(early) from=4.1500n to=4.4800n
let late_p3_frac = fl/v(vdd)[0]
let early_p3_frac = fe/v(vdd)[0]
echo "late_p3_frac = $&late_p3_frac"
echo "early_p3_frac = $&early_p3_frac"
meas tran fl avg v(late) from=4.6500n to=4.9800n
meas tran fe avg v(early) from=4.6500n to=4.9800n
let late_p10_frac = fl/v(vdd)[0]
let early_p10_frac = fe/v(vdd)[0]
echo "late_p10_frac = $&late_p10_frac"
echo "early_p10_frac = $&early_p10_frac"
meas tran fl avg v(late) from=5.1500n to=5.4800n
meas tran fe avg v(early) from=5.1500n to=5.4800n
let late_p15_frac = fl/v(vdd)[0]
let early_p15_frac = fe/v(vdd)[0]
echo "late_p15_frac = $&late_p15_frac"
echo "early_p15_frac = $&early_p15_frac"
meas tran fl avg v(late) from=5.6500n to=5.9800n
meas tran fe avg v(early) from=5.6500n to=5.9800n
let late_p20_frac = fl/v(vdd)[0]
let early_p20_frac = fe/v(vdd)[0]
echo "late_p20_frac = $&late_p20_frac"
echo "early_p20_frac = $&early_p20_frac"
meas tran fl avg v(late) from=6.1500n to=6.4800n
meas tran fe avg v(early) from=6.1500n to=6.4800n
let late_p30_frac = fl/v(vdd)[0]
let early_p30_frac = fe/v(vdd)[0]
echo "late_p30_frac = $&late_p30_frac"
echo "early_p30_frac = $&early_p30_frac"
meas tran fl avg v(late) from=6.6500n to=6.9800n
meas tran fe avg v(early) from=6.6500n to=6.9800n
let late_again0_frac = fl/v(vdd)[0]
let early_again0_frac = fe/v(vdd)[0]
echo "late_again0_frac = $&late_again0_frac"
echo "early_again0_frac = $&early_again0_frac"
* arming: arm rising just after fb's edge must not set dn (up then holds until rst);
* arm falling just after the armed edge must still let it set dn (up_minus_dn_again0_ps)
meas tran tfb12 when v(fb)=$&half rise=1 from=6.4000n
meas tran tam12 when v(arm)=$&half fall=1 from=6.4000n
meas tran tfb13 when v(fb)=$&half rise=1 from=6.9000n
meas tran tam13 when v(arm)=$&half rise=1 from=6.9000n
let arm_fall_after_fb_ps = (tam12 - tfb12)*1e12
let arm_rise_after_fb_ps = (tam13 - tfb13)*1e12
echo "arm_fall_after_fb_ps = $&arm_fall_after_fb_ps"
echo "arm_rise_after_fb_ps = $&arm_rise_after_fb_ps"
meas tran dnmax max v(dn) from=6.9000n to=7.2800n
meas tran uph avg v(up) from=7.0500n to=7.2800n
meas tran upr avg v(up) from=7.4500n to=7.5500n
let dn_early_arm_frac = dnmax/v(vdd)[0]
let up_held_unarmed_frac = uph/v(vdd)[0]
let up_after_rst_frac = upr/v(vdd)[0]
echo "dn_early_arm_frac = $&dn_early_arm_frac"
echo "up_held_unarmed_frac = $&up_held_unarmed_frac"
echo "up_after_rst_frac = $&up_after_rst_frac"
* cal with arm low: dn must still set; up minus dn at e = 0, code 16
meas tran dncal max v(dn) from=7.4000n to=7.7000n
let cal_sets_dn = dncal gt half
let cal_offset_ps = umd[14] - umd[6]
echo "cal_sets_dn = $&cal_sets_dn"
echo "cal_offset_ps = $&cal_offset_ps"
* trim at e = 0: shift s(code) = umd(16) - umd(code), positive = ref side later
let s = vector(32)
let c = 0
while c lt 32
  let s[c] = umd[31] - umd[15 + c]
  let c = c + 1
end
let lsb = (s[31] - s[0])/31
let worst = s[1] - s[0]
let least = worst
let dnl = 0
let c = 0
while c lt 31
  let st = s[c + 1] - s[c]
  if st gt worst
    let worst = st
  end
  if st lt least
    let least = st
  end
  let d = abs(st/lsb - 1)
  if d gt dnl
    let dnl = d
  end
  let c = c + 1
end
let trim_lo_ps = s[0]
let trim_hi_ps = s[31]
let trim_range_ps = -s[0]
if s[31] lt trim_range_ps
  let trim_range_ps = s[31]
end
let rep1 = umd[31] - umd[47]
let rep2 = umd[31] - umd[49]
let trim_repeat_16_ps = abs(rep1)
if abs(rep2) gt trim_repeat_16_ps
  let trim_repeat_16_ps = abs(rep2)
end
let trim_zero_ps = umd[31] - umd[6]
echo "trim_lsb_ps = $&lsb"
echo "trim_worst_step_ps = $&worst"
echo "trim_least_step_ps = $&least"
echo "trim_dnl_lsb = $&dnl"
echo "trim_lo_ps = $&trim_lo_ps"
echo "trim_hi_ps = $&trim_hi_ps"
echo "trim_range_ps = $&trim_range_ps"
echo "trim_repeat_16_ps = $&trim_repeat_16_ps"
* supply of the cell over the normal comparisons
meas tran idut avg i(Vdut) from=0.9000n to=6.9000n
let pfd_power_uw = -idut*v(vdd)[0]*1e6
echo "pfd_power_uw = $&pfd_power_uw"
* window flags, finer sweep at code 16: each flag read after its comparison (1 = set),
* then where each sets: midway between the nearest clear and set e points (ps)
let ev = vector(15)
let lf = vector(15)
let ef = vector(15)
let ev[0] = 0
let ev[1] = 5
let ev[2] = -5
let ev[3] = 7
let ev[4] = -7
let ev[5] = 9
let ev[6] = -9
let ev[7] = 11
let ev[8] = -11
let ev[9] = 13
let ev[10] = -13
let ev[11] = 15
let ev[12] = -15
let ev[13] = 20
let ev[14] = -20
let k = 0
while k lt 15
  let ta = 25.65e-9 + k*0.5e-9
  let tb = ta + 0.33e-9
  meas tran fl avg v(late) from=$&ta to=$&tb
  meas tran fe avg v(early) from=$&ta to=$&tb
  let lf[k] = fl/v(vdd)[0] gt 0.5
  let ef[k] = fe/v(vdd)[0] gt 0.5
  let k = k + 1
end
let late_set_min = 1000
let late_clear_max = -1000
let early_set_max = -1000
let early_clear_min = 1000
let k = 0
while k lt 15
  if lf[k] gt 0.5
    if ev[k] lt late_set_min
      let late_set_min = ev[k]
    end
  else
    if ev[k] gt late_clear_max
      let late_clear_max = ev[k]
    end
  end
  if ef[k] gt 0.5
    if ev[k] gt early_set_max
      let early_set_max = ev[k]
    end
  else
    if ev[k] lt early_clear_min
      let early_clear_min = ev[k]
    end
  end
  let k = k + 1
end
* monotone: every set point beyond every clear point; 1000 = never set over +-20 ps
let late_monotone = late_set_min gt late_clear_max
let early_monotone = early_set_max lt early_clear_min
let late_from_ps = (late_set_min + late_clear_max)/2
let early_from_ps = (early_set_max + early_clear_min)/2
let window_asym_ps = late_from_ps + early_from_ps
let flags_at_0 = lf[0] + ef[0]
let k = 0
let both_set = 0
while k lt 15
  let both_set = both_set + (lf[k] * ef[k])
  let k = k + 1
end
echo "late_set_min_ps = $&late_set_min"
echo "late_clear_max_ps = $&late_clear_max"
echo "early_set_max_ps = $&early_set_max"
echo "early_clear_min_ps = $&early_clear_min"
echo "late_from_ps = $&late_from_ps"
echo "early_from_ps = $&early_from_ps"
echo "window_asym_ps = $&window_asym_ps"
echo "late_monotone = $&late_monotone"
echo "early_monotone = $&early_monotone"
echo "flags_at_0 = $&flags_at_0"
echo "flags_both_set = $&both_set"
* held: early (set at -20 ps) over the 4.5 ns with no edge; then e = +20 ps turns it over
meas tran ehl min v(early) from=32.6500n to=36.9800n
meas tran lhl max v(late) from=32.6500n to=36.9800n
meas tran flz avg v(late) from=37.1500n to=37.4800n
meas tran fez avg v(early) from=37.1500n to=37.4800n
let early_held_min_frac = ehl/v(vdd)[0]
let late_held_max_frac = lhl/v(vdd)[0]
let late_after_hold_frac = flz/v(vdd)[0]
let early_after_hold_frac = fez/v(vdd)[0]
echo "early_held_min_frac = $&early_held_min_frac"
echo "late_held_max_frac = $&late_held_max_frac"
echo "late_after_hold_frac = $&late_after_hold_frac"
echo "early_after_hold_frac = $&early_after_hold_frac"
* when a flag changes against the later output's pulse (e = +15 ps: late sets, dn is later):
* from dn's rise, and the pulse's own width
meas tran tdr when v(dn)=$&half rise=1 from=30.9000n
meas tran tdf when v(dn)=$&half fall=1 from=30.9000n
meas tran tlr when v(late)=$&half rise=1 from=30.9000n
let flag_after_later_rise_ps = (tlr - tdr)*1e12
let later_pulse_ps = (tdf - tdr)*1e12
echo "flag_after_later_rise_ps = $&flag_after_later_rise_ps"
echo "later_pulse_ps = $&later_pulse_ps"
.endc
.end
