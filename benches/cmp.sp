* cmp: clocked comparator: 2 mV decisions, decision time, kickback, power, offset sigma
.param tr=10p cin=450f
* strobes every 4 ns from 1 ns: vos, -10, +10, -10, +2, -2 mV, then +2 mV with inp floating (kick)
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vck cks 0 pwl(0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0
+ 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0  9n 0 {9n+tr} {vdd} 11n {vdd} {11n+tr} 0
+ 13n 0 {13n+tr} {vdd} 15n {vdd} {15n+tr} 0  17n 0 {17n+tr} {vdd} 19n {vdd} {19n+tr} 0
+ 21n 0 {21n+tr} {vdd} 23n {vdd} {23n+tr} 0  25n 0 {25n+tr} {vdd} 27n {vdd} {27n+tr} 0)
Xbuf 0 vdrv cks clk BUFx2_ASAP7_75t_L
* inp preset: the level for strobe k is set 1.65 ns before it, the switch opens 0.3 ns before it
Vp pre0 0 pwl(0 0.35  3.35n 0.35 {3.35n+tr} 0.34  7.35n 0.34 {7.35n+tr} 0.36
+ 11.35n 0.36 {11.35n+tr} 0.34  15.35n 0.34 {15.35n+tr} 0.352  19.35n 0.352 {19.35n+tr} 0.348
+ 23.35n 0.348 {23.35n+tr} 0.352)
Vos pre pre0 dc 0
Vsw swc 0 pwl(0 1 0.7n 1 0.71n 0  3.3n 0 3.31n 1 4.7n 1 4.71n 0  7.3n 0 7.31n 1 8.7n 1 8.71n 0
+ 11.3n 0 11.31n 1 12.7n 1 12.71n 0  15.3n 0 15.31n 1 16.7n 1 16.71n 0
+ 19.3n 0 19.31n 1 20.7n 1 20.71n 0  23.3n 0 23.31n 1 24.7n 1 24.71n 0)
Spre pre inp swc 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e13
Cp inp 0 {cin*kc}
Vn inns 0 0.35
Rn inns inn {10k*kr}
Xdut clk inp inn out vdd 0 cmp
Cl out 0 {1f*kc}
* Transients start from these values (uic): the op of the kit buffer's extracted netlist does
* not converge in this deck. out starts low (the set-reset latch has no reset); inp and inn at
* 0.35 V; the cell's precharge settles before the first strobe at 1 ns.
.ic v(out)=0 v(xdut.outb)={vdd} v(inp)=0.35 v(inn)=0.35 v(clk)=0
+ v(xdut.xp)={vdd} v(xdut.xn)={vdd} v(xdut.ap)={vdd} v(xdut.an)={vdd} v(xdut.sc)=0.25

.control
* ---- main run: 7 strobes
tran 1p 29n uic
let half = v(vdd)[0]/2
let cinv = @cp[capacitance]
* decisions at +-2 mV: out must hold through the clk-low half that follows
meas tran o5a find v(out) at=18.9n
meas tran o5b find v(out) at=20.95n
meas tran o6a find v(out) at=22.9n
meas tran o6b find v(out) at=24.95n
let r2 = (o5a gt half) and (o5b gt half) and (o6a lt half) and (o6b lt half)
* decision time at 10 mV: clk at the cell's pin to out at half swing (sentinels: 1e12 ps if none)
let tcr = 1
let tor = 2
let tcf = 1
let tof = 2
meas tran tcr when v(clk)=$&half rise=1 td=8.5n
meas tran tor when v(out)=$&half rise=1 td=8.5n
meas tran tcf when v(clk)=$&half rise=1 td=12.5n
meas tran tof when v(out)=$&half fall=1 td=12.5n
let tdr = (tor - tcr)*1e12
let tdf = (tof - tcf)*1e12
let tdec = tdr
if tdf gt tdr
  let tdec = tdf
end
* kickback on the floating vctrl capacitor at strobe 7 (charge drawn from inp, fC)
meas tran vk0 find v(inp) at=24.95n
meas tran vk1 find v(inp) at=26.95n
meas tran vk2 find v(inp) at=28.95n
meas tran vkmin min v(inp) from=24.95n to=28.95n
let kick = (vk0 - vk1)*cinv*1e15
let kickpk = (vk0 - vkmin)*cinv*1e15
let kicknet = (vk0 - vk2)*cinv*1e15
* power: two whole 250 MHz periods, one rising and one falling decision (the comparator's vdd)
meas tran qdd integ i(Vdd) from=8.5n to=16.5n
let pwr = -qdd*v(vdd)[0]/8e-9*1e6
* clk low, precharge done: leakage only
meas tran ilk avg i(Vdd) from=24.2n to=24.95n
let ilkn = -ilk*1e9
echo "resolves_2mv = $&r2"
echo "t_decide_ps = $&tdec"
echo "t_decide_rise_ps = $&tdr"
echo "t_decide_fall_ps = $&tdf"
echo "kick_fc = $&kick"
echo "kick_peak_fc = $&kickpk"
echo "kick_net_fc = $&kicknet"
echo "power_uw = $&pwr"
echo "leak_clk_low_na = $&ilkn"
setplot const
destroy all

* ---- input offset: strobe 1 alone, bisection on vos (inp - inn). First the cell as drawn
* (the tail, listed first, is not moved), then each device of one side moved by dvt
* (delvtrand), a stack's gates one at a time, since each draws its own. a = (vos(device) -
* vos(none))/dvt; each device's sigma from its own nfin and l, 18 mV*sqrt(60 nm/(nfin*l)); the
* other side's twin counts the same. Left out: the tail and the trickle (common to both sides)
* and the set-reset latch behind the output inverters.
* The kit buffer's output starts at 0 V and pulses at t = 0 (uic): on the 10 kOhm source that
* kick would still sit on inn at the 1 ns strobe, so the search holds inn through 100 Ohm.
* The 10 kOhm case is the main run's (the +-2 mV decisions). Each run is read 1.2 ns after
* the strobe, within its clk-high half, so that a slow decision near the threshold has ended.
alter rn resistance = 100
let dvt = 0.02
let sumsq = 0
let vos0 = 0
let idx = 0
set devs = ( n.xdut.n1 n.xdut.n2a n.xdut.n2b n.xdut.n2c n.xdut.n2d n.xdut.n2e n.xdut.n2f n.xdut.n2g n.xdut.n2h n.xdut.n2i n.xdut.n2j n.xdut.n2k n.xdut.n2l n.xdut.n2m n.xdut.n2n n.xdut.n2o n.xdut.n2p n.xdut.n2q n.xdut.n2r
+ n.xdut.n4a n.xdut.n4b n.xdut.n4c n.xdut.n6a n.xdut.n6b n.xdut.n6c n.xdut.n6d n.xdut.n8 n.xdut.n10 n.xdut.n12 n.xdut.n13 n.xdut.n22 )
foreach d $devs
  if idx gt 0
    alter $d delvtrand = $&dvt
  end
  let lo = -0.025
  let hi = 0.025
  let k = 0
  while k lt 11
    let mid = (lo + hi)/2
    alter vos dc = $&mid
    tran 1p 2.2n uic
    let nn = length(v(out)) - 1
    let win = v(out)[nn] gt 0.35
    set wv = "$&win"
    setplot const
    destroy all
    if $wv gt 0.5
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let vosd = (lo + hi)/2
  if idx gt 0
    alter $d delvtrand = 0
    let nf = @{$d}[nfin]
    let lg = @{$d}[l]
    let sig = 18e-3*sqrt(60e-9/(nf*lg))
    let a = (vosd - vos0)/dvt
    let sumsq = sumsq + 2*(a*sig)^2
    let am = abs(a)
    let sigmv = sig*1000
    let cont = abs(a)*sig*sqrt(2)*1000
    echo "sens $d: a $&am mV/mV, sigma_dvth $&sigmv mV, pair contribution $&cont mV"
  else
    let vos0 = vosd
  end
  let idx = idx + 1
end
let sigma = sqrt(sumsq)*1000
let vsys = vos0*1000
echo "offset_sys_mv = $&vsys"
echo "offset_sigma_mv = $&sigma"
.endc
.end
