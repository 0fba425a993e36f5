* cp: charge pump block bench (Icp up/down, mismatch over the span, net charge at lock, leakage, preset)
* Schedule (ns): 0.2-4.2 preset from out = 0.475 V to vp = 0.35 V (settle time, release step);
* six 23 ns phases from 6 ns: preset out to L for 3 ns, 17 ns for the matching loop to settle at L, then a
* 0.6 ns up (or dn) pulse; the slope is timed from L +/- 3 mV to L +/- 23 mV, L = 0.225, 0.35, 0.475 V;
* 144-164 preset to 0.35 V and settle; then 10 cycles of 4 ns with 25 ps up and dn together;
* 205-225 quiet: vp moved to 0.475 V (worst preset-gate drop), out drifts on C: leakage.
* up/dn/upb/dnb/preset come from kit INVx2 cells on their own 0.7 V source (vddd), PWL inputs with 10 ps edges.
* out carries the loop capacitor 600 fF*kc plus 2 fF of delay-line gates; the cell's own out load (about
* 1 fF) is not counted in ctot, so Icp reads about 0.2 % low.
.param ctot={602f*kc}
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
Ven en 0 {vdd}
Vua ua 0 pwl(0 {vdd} 26.0000n {vdd} 26.0100n 0 26.6000n 0 26.6100n {vdd} 72.0000n {vdd} 72.0100n 0 72.6000n 0 72.6100n {vdd} 118.0000n {vdd} 118.0100n 0 118.6000n 0 118.6100n {vdd} 165.0000n {vdd} 165.0100n 0 165.0250n 0 165.0350n {vdd} 169.0000n {vdd} 169.0100n 0 169.0250n 0 169.0350n {vdd} 173.0000n {vdd} 173.0100n 0 173.0250n 0 173.0350n {vdd} 177.0000n {vdd} 177.0100n 0 177.0250n 0 177.0350n {vdd} 181.0000n {vdd} 181.0100n 0 181.0250n 0 181.0350n {vdd} 185.0000n {vdd} 185.0100n 0 185.0250n 0 185.0350n {vdd} 189.0000n {vdd} 189.0100n 0 189.0250n 0 189.0350n {vdd} 193.0000n {vdd} 193.0100n 0 193.0250n 0 193.0350n {vdd} 197.0000n {vdd} 197.0100n 0 197.0250n 0 197.0350n {vdd} 201.0000n {vdd} 201.0100n 0 201.0250n 0 201.0350n {vdd})
Vub ub 0 pwl(0 0 26.0000n 0 26.0100n {vdd} 26.6000n {vdd} 26.6100n 0 72.0000n 0 72.0100n {vdd} 72.6000n {vdd} 72.6100n 0 118.0000n 0 118.0100n {vdd} 118.6000n {vdd} 118.6100n 0 165.0000n 0 165.0100n {vdd} 165.0250n {vdd} 165.0350n 0 169.0000n 0 169.0100n {vdd} 169.0250n {vdd} 169.0350n 0 173.0000n 0 173.0100n {vdd} 173.0250n {vdd} 173.0350n 0 177.0000n 0 177.0100n {vdd} 177.0250n {vdd} 177.0350n 0 181.0000n 0 181.0100n {vdd} 181.0250n {vdd} 181.0350n 0 185.0000n 0 185.0100n {vdd} 185.0250n {vdd} 185.0350n 0 189.0000n 0 189.0100n {vdd} 189.0250n {vdd} 189.0350n 0 193.0000n 0 193.0100n {vdd} 193.0250n {vdd} 193.0350n 0 197.0000n 0 197.0100n {vdd} 197.0250n {vdd} 197.0350n 0 201.0000n 0 201.0100n {vdd} 201.0250n {vdd} 201.0350n 0)
Vda da 0 pwl(0 {vdd} 49.0000n {vdd} 49.0100n 0 49.6000n 0 49.6100n {vdd} 95.0000n {vdd} 95.0100n 0 95.6000n 0 95.6100n {vdd} 141.0000n {vdd} 141.0100n 0 141.6000n 0 141.6100n {vdd} 165.0000n {vdd} 165.0100n 0 165.0250n 0 165.0350n {vdd} 169.0000n {vdd} 169.0100n 0 169.0250n 0 169.0350n {vdd} 173.0000n {vdd} 173.0100n 0 173.0250n 0 173.0350n {vdd} 177.0000n {vdd} 177.0100n 0 177.0250n 0 177.0350n {vdd} 181.0000n {vdd} 181.0100n 0 181.0250n 0 181.0350n {vdd} 185.0000n {vdd} 185.0100n 0 185.0250n 0 185.0350n {vdd} 189.0000n {vdd} 189.0100n 0 189.0250n 0 189.0350n {vdd} 193.0000n {vdd} 193.0100n 0 193.0250n 0 193.0350n {vdd} 197.0000n {vdd} 197.0100n 0 197.0250n 0 197.0350n {vdd} 201.0000n {vdd} 201.0100n 0 201.0250n 0 201.0350n {vdd})
Vdb db 0 pwl(0 0 49.0000n 0 49.0100n {vdd} 49.6000n {vdd} 49.6100n 0 95.0000n 0 95.0100n {vdd} 95.6000n {vdd} 95.6100n 0 141.0000n 0 141.0100n {vdd} 141.6000n {vdd} 141.6100n 0 165.0000n 0 165.0100n {vdd} 165.0250n {vdd} 165.0350n 0 169.0000n 0 169.0100n {vdd} 169.0250n {vdd} 169.0350n 0 173.0000n 0 173.0100n {vdd} 173.0250n {vdd} 173.0350n 0 177.0000n 0 177.0100n {vdd} 177.0250n {vdd} 177.0350n 0 181.0000n 0 181.0100n {vdd} 181.0250n {vdd} 181.0350n 0 185.0000n 0 185.0100n {vdd} 185.0250n {vdd} 185.0350n 0 189.0000n 0 189.0100n {vdd} 189.0250n {vdd} 189.0350n 0 193.0000n 0 193.0100n {vdd} 193.0250n {vdd} 193.0350n 0 197.0000n 0 197.0100n {vdd} 197.0250n {vdd} 197.0350n 0 201.0000n 0 201.0100n {vdd} 201.0250n {vdd} 201.0350n 0)
Vpre prea 0 pwl(0 {vdd} 0.2000n {vdd} 0.2100n 0 4.2000n 0 4.2100n {vdd} 6.0000n {vdd} 6.0100n 0 9.0000n 0 9.0100n {vdd} 29.0000n {vdd} 29.0100n 0 32.0000n 0 32.0100n {vdd} 52.0000n {vdd} 52.0100n 0 55.0000n 0 55.0100n {vdd} 75.0000n {vdd} 75.0100n 0 78.0000n 0 78.0100n {vdd} 98.0000n {vdd} 98.0100n 0 101.0000n 0 101.0100n {vdd} 121.0000n {vdd} 121.0100n 0 124.0000n 0 124.0100n {vdd} 144.0000n {vdd} 144.0100n 0 147.0000n 0 147.0100n {vdd})
Vvp vp 0 pwl(0 0.35 5.800n 0.350 5.900n 0.225 51.800n 0.225 51.900n 0.350 97.800n 0.350 97.900n 0.475 143.800n 0.475 143.900n 0.350 204.000n 0.350 204.100n 0.475)
X1 0 vddd ua up INVx2_ASAP7_75t_L
X2 0 vddd ub upb INVx2_ASAP7_75t_L
X3 0 vddd da dn INVx2_ASAP7_75t_L
X4 0 vddd db dnb INVx2_ASAP7_75t_L
X5 0 vddd prea preset INVx2_ASAP7_75t_L
Xdut up dn upb dnb en preset vp out vdd 0 cp
Cl out 0 {600f*kc}
Cg out 0 2f
.ic v(out)=0.475
.tran 1p 225n
* preset: settle to 1 mV of vp, and the step left on out 1.3 ns after release
.meas tran tset when v(out)=0.351 fall=1
.meas tran preset_settle_ns param='(tset-0.205n)*1e9'
.meas tran vrel find v(out) at=5.5n
.meas tran preset_release_mv param='(vrel-0.35)*1e3'
.meas tran ta_up225 when v(out)=0.228 rise=1 from=26.00n
.meas tran tb_up225 when v(out)=0.248 rise=1 from=26.00n
.meas tran i_up225 param='ctot*0.02/(tb_up225-ta_up225)*1e6'
.meas tran ta_dn225 when v(out)=0.222 fall=1 from=49.00n
.meas tran tb_dn225 when v(out)=0.202 fall=1 from=49.00n
.meas tran i_dn225 param='ctot*0.02/(tb_dn225-ta_dn225)*1e6'
.meas tran ta_up350 when v(out)=0.353 rise=1 from=72.00n
.meas tran tb_up350 when v(out)=0.373 rise=1 from=72.00n
.meas tran i_up350 param='ctot*0.02/(tb_up350-ta_up350)*1e6'
.meas tran ta_dn350 when v(out)=0.347 fall=1 from=95.00n
.meas tran tb_dn350 when v(out)=0.327 fall=1 from=95.00n
.meas tran i_dn350 param='ctot*0.02/(tb_dn350-ta_dn350)*1e6'
.meas tran ta_up475 when v(out)=0.478 rise=1 from=118.00n
.meas tran tb_up475 when v(out)=0.498 rise=1 from=118.00n
.meas tran i_up475 param='ctot*0.02/(tb_up475-ta_up475)*1e6'
.meas tran ta_dn475 when v(out)=0.472 fall=1 from=141.00n
.meas tran tb_dn475 when v(out)=0.452 fall=1 from=141.00n
.meas tran i_dn475 param='ctot*0.02/(tb_dn475-ta_dn475)*1e6'
.meas tran icp_up_ua param='i_up350'
.meas tran icp_dn_ua param='i_dn350'
.meas tran mm225 param='200*abs(i_up225-i_dn225)/(i_up225+i_dn225)'
.meas tran mm350 param='200*abs(i_up350-i_dn350)/(i_up350+i_dn350)'
.meas tran mm475 param='200*abs(i_up475-i_dn475)/(i_up475+i_dn475)'
.meas tran mismatch_pct param='max(mm225,max(mm350,mm475))'
* net charge: out sampled mid-cycle after cycle 1 and cycle 9; Qnet per cycle over 8 cycles
.meas tran vq1 find v(out) at=171.000n
.meas tran vq2 find v(out) at=203.000n
.meas tran qnet_fc param='ctot*(vq2-vq1)/8*1e15'
.meas tran spe_equiv_ps param='qnet_fc/icp_dn_ua*1e3'
.meas tran ivdd avg i(Vdd) from=168.000n to=204.000n
.meas tran power_uw param='-ivdd*vdd*1e6'
.meas tran vl1 find v(out) at=205.000n
.meas tran vl2 find v(out) at=225.000n
.meas tran leak_na param='abs(ctot*(vl2-vl1)/20n)*1e9'
.end
