* pfd: armed tri-state phase detector: transfer, reset width, window flags, arming, cal and trim
* ref and fb come from two identical kit inverters (INVx2, vdd) fed by PWL sources with 10 ps edges,
* 250 MHz, one comparison every 4 ns; fb is offset from ref by e, a different e in each period:
*   k = 1..12: e = -30 -20 -15 -10 -3 +0 +3 +10 +15 +20 +30 +0 ps (the last e = 0 checks that a set late flag clears), arm high, cal 0, trim code 16
*   k = 13: e = -10 ps with arm low (fb must not set dn; up then holds until rst clears it)
*   k = 14..17: cal = 1 (fb ignored, e = +20 ps), trim codes 16 (settling) 16 0 31
*   k = 18..22: cal = 0, e = 0, trim codes 0 31 15 17 16 (code 16 also at k = 6)
* arm, rst and cal come through kit BUFx2 cells; the trim bits are static register bits between
* comparisons and come from sources with 20 ps ramps. Loads as in the product: up dn upb dnb 1 fF
* each (the pump switches), late early 0.5 fF each (the lock detector samplers).
* up_minus_dn = integral of (up - dn)/vdd over the comparison, in ps: what the pump integrates.
* Current tolerance 100 pA: with the default 1 pA the BSIM-CMG devices of this cell
* made Newton iterate 20-40 times a step on a static circuit (the run stalled).
.option abstol=1e-10
.param tr=10p
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vrefs refs 0 pwl(0.0000n {vdd} 0.9950n {vdd} 1.0050n 0 2.9950n 0 3.0050n {vdd} 4.9950n {vdd} 5.0050n 0 6.9950n 0 7.0050n {vdd} 8.9950n {vdd} 9.0050n 0 10.9950n 0 11.0050n {vdd} 12.9950n {vdd} 13.0050n 0 14.9950n 0 15.0050n {vdd} 16.9950n {vdd} 17.0050n 0 18.9950n 0 19.0050n {vdd} 20.9950n {vdd} 21.0050n 0 22.9950n 0 23.0050n {vdd} 24.9950n {vdd} 25.0050n 0 26.9950n 0 27.0050n {vdd} 28.9950n {vdd} 29.0050n 0 30.9950n 0 31.0050n {vdd} 32.9950n {vdd} 33.0050n 0 34.9950n 0 35.0050n {vdd} 36.9950n {vdd} 37.0050n 0 38.9950n 0 39.0050n {vdd} 40.9950n {vdd} 41.0050n 0 42.9950n 0 43.0050n {vdd} 44.9950n {vdd} 45.0050n 0 46.9950n 0 47.0050n {vdd} 48.9950n {vdd} 49.0050n 0 50.9950n 0 51.0050n {vdd} 52.9950n {vdd} 53.0050n 0 54.9950n 0 55.0050n {vdd} 56.9950n {vdd} 57.0050n 0 58.9950n 0 59.0050n {vdd} 60.9950n {vdd} 61.0050n 0 62.9950n 0 63.0050n {vdd} 64.9950n {vdd} 65.0050n 0 66.9950n 0 67.0050n {vdd} 68.9950n {vdd} 69.0050n 0 70.9950n 0 71.0050n {vdd} 72.9950n {vdd} 73.0050n 0 74.9950n 0 75.0050n {vdd} 76.9950n {vdd} 77.0050n 0 78.9950n 0 79.0050n {vdd} 80.9950n {vdd} 81.0050n 0 82.9950n 0 83.0050n {vdd} 84.9950n {vdd} 85.0050n 0 86.9950n 0 87.0050n {vdd} 88.9950n {vdd} 89.0050n 0 90.9950n 0 91.0050n {vdd})
Vfbs fbs 0 pwl(0.0000n {vdd} 0.9950n {vdd} 1.0050n 0 2.9950n 0 3.0050n {vdd} 4.9650n {vdd} 4.9750n 0 6.9650n 0 6.9750n {vdd} 8.9750n {vdd} 8.9850n 0 10.9750n 0 10.9850n {vdd} 12.9800n {vdd} 12.9900n 0 14.9800n 0 14.9900n {vdd} 16.9850n {vdd} 16.9950n 0 18.9850n 0 18.9950n {vdd} 20.9920n {vdd} 21.0020n 0 22.9920n 0 23.0020n {vdd} 24.9950n {vdd} 25.0050n 0 26.9950n 0 27.0050n {vdd} 28.9980n {vdd} 29.0080n 0 30.9980n 0 31.0080n {vdd} 33.0050n {vdd} 33.0150n 0 35.0050n 0 35.0150n {vdd} 37.0100n {vdd} 37.0200n 0 39.0100n 0 39.0200n {vdd} 41.0150n {vdd} 41.0250n 0 43.0150n 0 43.0250n {vdd} 45.0250n {vdd} 45.0350n 0 47.0250n 0 47.0350n {vdd} 48.9950n {vdd} 49.0050n 0 50.9950n 0 51.0050n {vdd} 52.9850n {vdd} 52.9950n 0 54.9850n 0 54.9950n {vdd} 57.0150n {vdd} 57.0250n 0 59.0150n 0 59.0250n {vdd} 61.0150n {vdd} 61.0250n 0 63.0150n 0 63.0250n {vdd} 65.0150n {vdd} 65.0250n 0 67.0150n 0 67.0250n {vdd} 69.0150n {vdd} 69.0250n 0 71.0150n 0 71.0250n {vdd} 72.9950n {vdd} 73.0050n 0 74.9950n 0 75.0050n {vdd} 76.9950n {vdd} 77.0050n 0 78.9950n 0 79.0050n {vdd} 80.9950n {vdd} 81.0050n 0 82.9950n 0 83.0050n {vdd} 84.9950n {vdd} 85.0050n 0 86.9950n 0 87.0050n {vdd} 88.9950n {vdd} 89.0050n 0 90.9950n 0 91.0050n {vdd})
Xdr 0 vdd refs ref INVx2_ASAP7_75t_L
Xdf 0 vdd fbs fb INVx2_ASAP7_75t_L
Varms arms 0 pwl(0.0000n {vdd} 51.9900n {vdd} 52.0100n 0 53.9900n 0 54.0100n {vdd})
Vrsts rsts 0 pwl(0.0000n {vdd} 0.4900n {vdd} 0.5100n 0 55.4900n 0 55.5100n {vdd} 55.9900n {vdd} 56.0100n 0)
Vcals cals 0 pwl(0.0000n 0 56.1900n 0 56.2100n {vdd} 71.1900n {vdd} 71.2100n 0)
Xba 0 vdd arms arm BUFx2_ASAP7_75t_L
Xbr 0 vdd rsts rst BUFx2_ASAP7_75t_L
Xbc 0 vdd cals cal BUFx2_ASAP7_75t_L
Vtrim0 trim0 0 pwl(0.0000n 0 67.4900n 0 67.5100n {vdd} 71.4900n {vdd} 71.5100n 0 75.4900n 0 75.5100n {vdd} 87.4900n {vdd} 87.5100n 0)
Vtrim1 trim1 0 pwl(0.0000n 0 67.4900n 0 67.5100n {vdd} 71.4900n {vdd} 71.5100n 0 75.4900n 0 75.5100n {vdd} 83.4900n {vdd} 83.5100n 0)
Vtrim2 trim2 0 pwl(0.0000n 0 67.4900n 0 67.5100n {vdd} 71.4900n {vdd} 71.5100n 0 75.4900n 0 75.5100n {vdd} 83.4900n {vdd} 83.5100n 0)
Vtrim3 trim3 0 pwl(0.0000n 0 67.4900n 0 67.5100n {vdd} 71.4900n {vdd} 71.5100n 0 75.4900n 0 75.5100n {vdd} 83.4900n {vdd} 83.5100n 0)
Vtrim4 trim4 0 pwl(0.0000n {vdd} 63.4900n {vdd} 63.5100n 0 67.4900n 0 67.5100n {vdd} 71.4900n {vdd} 71.5100n 0 75.4900n 0 75.5100n {vdd} 79.4900n {vdd} 79.5100n 0 83.4900n 0 83.5100n {vdd})
Xdut ref fb arm rst cal trim4 trim3 trim2 trim1 trim0 up dn upb dnb late early vdut 0 pfd
Cup up 0 {1f*kc}
Cdn dn 0 {1f*kc}
Cupb upb 0 {1f*kc}
Cdnb dnb 0 {1f*kc}
Clate late 0 {0.5f*kc}
Cearly early 0 {0.5f*kc}
.tran 1p 92.5n 0 1p
* transfer: up minus dn, ps, at each e (normal mode, code 16)
.meas tran iu1 integ v(up) from=4.7n to=6.2n
.meas tran id1 integ v(dn) from=4.7n to=6.2n
.meas tran up_minus_dn_m30_ps param='(iu1-id1)/vdd*1e12'
.meas tran iu2 integ v(up) from=8.7n to=10.2n
.meas tran id2 integ v(dn) from=8.7n to=10.2n
.meas tran up_minus_dn_m20_ps param='(iu2-id2)/vdd*1e12'
.meas tran iu3 integ v(up) from=12.7n to=14.2n
.meas tran id3 integ v(dn) from=12.7n to=14.2n
.meas tran up_minus_dn_m15_ps param='(iu3-id3)/vdd*1e12'
.meas tran iu4 integ v(up) from=16.7n to=18.2n
.meas tran id4 integ v(dn) from=16.7n to=18.2n
.meas tran up_minus_dn_m10_ps param='(iu4-id4)/vdd*1e12'
.meas tran iu5 integ v(up) from=20.7n to=22.2n
.meas tran id5 integ v(dn) from=20.7n to=22.2n
.meas tran up_minus_dn_m3_ps param='(iu5-id5)/vdd*1e12'
.meas tran iu6 integ v(up) from=24.7n to=26.2n
.meas tran id6 integ v(dn) from=24.7n to=26.2n
.meas tran up_minus_dn_0_ps param='(iu6-id6)/vdd*1e12'
.meas tran iu7 integ v(up) from=28.7n to=30.2n
.meas tran id7 integ v(dn) from=28.7n to=30.2n
.meas tran up_minus_dn_p3_ps param='(iu7-id7)/vdd*1e12'
.meas tran iu8 integ v(up) from=32.7n to=34.2n
.meas tran id8 integ v(dn) from=32.7n to=34.2n
.meas tran up_minus_dn_p10_ps param='(iu8-id8)/vdd*1e12'
.meas tran iu9 integ v(up) from=36.7n to=38.2n
.meas tran id9 integ v(dn) from=36.7n to=38.2n
.meas tran up_minus_dn_p15_ps param='(iu9-id9)/vdd*1e12'
.meas tran iu10 integ v(up) from=40.7n to=42.2n
.meas tran id10 integ v(dn) from=40.7n to=42.2n
.meas tran up_minus_dn_p20_ps param='(iu10-id10)/vdd*1e12'
.meas tran iu11 integ v(up) from=44.7n to=46.2n
.meas tran id11 integ v(dn) from=44.7n to=46.2n
.meas tran up_minus_dn_p30_ps param='(iu11-id11)/vdd*1e12'
.meas tran iu12 integ v(up) from=48.7n to=50.2n
.meas tran id12 integ v(dn) from=48.7n to=50.2n
.meas tran up_minus_dn_again0_ps param='(iu12-id12)/vdd*1e12'
.meas tran slope_pspps param='(up_minus_dn_p30_ps-up_minus_dn_m30_ps)/60'
.meas tran slope_small_pspps param='(up_minus_dn_p3_ps-up_minus_dn_m3_ps)/6'
* reset width: both pulses at e = 0
.meas tran wup trig v(up) val='vdd/2' rise=1 td=24.7n targ v(up) val='vdd/2' fall=1 td=24.7n
.meas tran wdn trig v(dn) val='vdd/2' rise=1 td=24.7n targ v(dn) val='vdd/2' fall=1 td=24.7n
.meas tran t_rst_ps param='wup*1e12'
.meas tran t_rst_dn_ps param='wdn*1e12'
* window flags: mean level over the period after the comparison, as a fraction of vdd (1 = set, held)
.meas tran late_m30 avg v(late) from=5.15n to=8.90n
.meas tran early_m30 avg v(early) from=5.15n to=8.90n
.meas tran late_m30_frac param='late_m30/vdd'
.meas tran early_m30_frac param='early_m30/vdd'
.meas tran late_m20 avg v(late) from=9.15n to=12.90n
.meas tran early_m20 avg v(early) from=9.15n to=12.90n
.meas tran late_m20_frac param='late_m20/vdd'
.meas tran early_m20_frac param='early_m20/vdd'
.meas tran late_m15 avg v(late) from=13.15n to=16.90n
.meas tran early_m15 avg v(early) from=13.15n to=16.90n
.meas tran late_m15_frac param='late_m15/vdd'
.meas tran early_m15_frac param='early_m15/vdd'
.meas tran late_m10 avg v(late) from=17.15n to=20.90n
.meas tran early_m10 avg v(early) from=17.15n to=20.90n
.meas tran late_m10_frac param='late_m10/vdd'
.meas tran early_m10_frac param='early_m10/vdd'
.meas tran late_m3 avg v(late) from=21.15n to=24.90n
.meas tran early_m3 avg v(early) from=21.15n to=24.90n
.meas tran late_m3_frac param='late_m3/vdd'
.meas tran early_m3_frac param='early_m3/vdd'
.meas tran late_0 avg v(late) from=25.15n to=28.90n
.meas tran early_0 avg v(early) from=25.15n to=28.90n
.meas tran late_0_frac param='late_0/vdd'
.meas tran early_0_frac param='early_0/vdd'
.meas tran late_p3 avg v(late) from=29.15n to=32.90n
.meas tran early_p3 avg v(early) from=29.15n to=32.90n
.meas tran late_p3_frac param='late_p3/vdd'
.meas tran early_p3_frac param='early_p3/vdd'
.meas tran late_p10 avg v(late) from=33.15n to=36.90n
.meas tran early_p10 avg v(early) from=33.15n to=36.90n
.meas tran late_p10_frac param='late_p10/vdd'
.meas tran early_p10_frac param='early_p10/vdd'
.meas tran late_p15 avg v(late) from=37.15n to=40.90n
.meas tran early_p15 avg v(early) from=37.15n to=40.90n
.meas tran late_p15_frac param='late_p15/vdd'
.meas tran early_p15_frac param='early_p15/vdd'
.meas tran late_p20 avg v(late) from=41.15n to=44.90n
.meas tran early_p20 avg v(early) from=41.15n to=44.90n
.meas tran late_p20_frac param='late_p20/vdd'
.meas tran early_p20_frac param='early_p20/vdd'
.meas tran late_p30 avg v(late) from=45.15n to=48.90n
.meas tran early_p30 avg v(early) from=45.15n to=48.90n
.meas tran late_p30_frac param='late_p30/vdd'
.meas tran early_p30_frac param='early_p30/vdd'
.meas tran late_again0 avg v(late) from=49.15n to=52.90n
.meas tran early_again0 avg v(early) from=49.15n to=52.90n
.meas tran late_again0_frac param='late_again0/vdd'
.meas tran early_again0_frac param='early_again0/vdd'
* arming: fb 10 ps ahead of ref with arm low must not set dn (peak dn over the period, fraction of vdd)
.meas tran dnmax8 max v(dn) from=52.7n to=55.4n
.meas tran dn_unarmed_frac param='dnmax8/vdd'
.meas tran upavg8 avg v(up) from=53.5n to=55.4n
.meas tran up_held_unarmed_frac param='upavg8/vdd'
.meas tran upavg8r avg v(up) from=56.1n to=56.9n
.meas tran up_after_rst_frac param='upavg8r/vdd'
* cal: both clocks from ref; up minus dn at codes 16 0 31 (the first cal period lets the mode change settle)
.meas tran iu15 integ v(up) from=60.7n to=62.2n
.meas tran id15 integ v(dn) from=60.7n to=62.2n
.meas tran u15 param='(iu15-id15)/vdd*1e12'
.meas tran iu16 integ v(up) from=64.7n to=66.2n
.meas tran id16 integ v(dn) from=64.7n to=66.2n
.meas tran u16 param='(iu16-id16)/vdd*1e12'
.meas tran iu17 integ v(up) from=68.7n to=70.2n
.meas tran id17 integ v(dn) from=68.7n to=70.2n
.meas tran u17 param='(iu17-id17)/vdd*1e12'
.meas tran iu18 integ v(up) from=72.7n to=74.2n
.meas tran id18 integ v(dn) from=72.7n to=74.2n
.meas tran u18 param='(iu18-id18)/vdd*1e12'
.meas tran iu19 integ v(up) from=76.7n to=78.2n
.meas tran id19 integ v(dn) from=76.7n to=78.2n
.meas tran u19 param='(iu19-id19)/vdd*1e12'
.meas tran iu20 integ v(up) from=80.7n to=82.2n
.meas tran id20 integ v(dn) from=80.7n to=82.2n
.meas tran u20 param='(iu20-id20)/vdd*1e12'
.meas tran iu21 integ v(up) from=84.7n to=86.2n
.meas tran id21 integ v(dn) from=84.7n to=86.2n
.meas tran u21 param='(iu21-id21)/vdd*1e12'
.meas tran iu22 integ v(up) from=88.7n to=90.2n
.meas tran id22 integ v(dn) from=88.7n to=90.2n
.meas tran u22 param='(iu22-id22)/vdd*1e12'
.meas tran cal_offset_ps param='u15'
.meas tran cal_lsb_ps param='(u16-u17)/31'
* trim in normal mode at e = 0: shift s(code) = up_minus_dn(16) - up_minus_dn(code), positive = ref side later
.meas tran trim_lo_ps param='up_minus_dn_0_ps-u18'
.meas tran trim_hi_ps param='up_minus_dn_0_ps-u19'
.meas tran trim_lsb_ps param='(u18-u19)/31'
.meas tran trim_step_15_16_ps param='u20-up_minus_dn_0_ps'
.meas tran trim_step_16_17_ps param='up_minus_dn_0_ps-u21'
.meas tran trim_repeat_16_ps param='u22-up_minus_dn_0_ps'
.meas tran trim_range_ps param='min(-trim_lo_ps,trim_hi_ps)'
* supply of the cell over the normal comparisons (fb at 250 MHz here, not the 4 GHz of the product)
.meas tran idut avg i(Vdut) from=4.5n to=52.5n
.meas tran pfd_power_uw param='-idut*vdd*1e6'
.end
