* counters: tspc toggle limit, div16, edgecnt arming, clear and hold
* clocks, gates and resets through kit INVx2 cells
.param tr=10p
Vdd vdd 0 {vdd}

* ---- (1) toggle test: one tspc (d = qb) per frequency, driven for 1 ns (np pulses) after
* a common reset; q loaded by 0.5 fF, about the clock input of a next tspc (5 fins) and wire.
Vrt rtb 0 pwl(0 0 150p 0 {150p+tr} {vdd})
Xrt 0 vdd rtb rt INVx2_ASAP7_75t_L
.subckt togtest rt vdd f=10g
Vc cs 0 pulse(0 {vdd} 300p {tr} {tr} {0.5/f-tr} {1/f} {floor(1n*f+0.5)})
Xi 0 vdd cs ck INVx2_ASAP7_75t_L
Xd ck rt qb q qb vdd 0 tspc
Cl q 0 {0.5f*kc}
.ends togtest
Xt8 rt vdd togtest f=8g
Xt12 rt vdd togtest f=12g
Xt16 rt vdd togtest f=16g
Xt20 rt vdd togtest f=20g
Xt25 rt vdd togtest f=25g
Xt30 rt vdd togtest f=30g
Xt35 rt vdd togtest f=35g
Xt40 rt vdd togtest f=40g

* ---- (2) div16 at 4 GHz and 9 GHz, each on its own supply source for its power; pclk
* loaded by 1 fF (the logic's counter clock pin and wire).
Vd4 vd4 0 {vdd}
Vd9 vd9 0 {vdd}
Vrd rdb 0 pwl(0 0 200p 0 {200p+tr} {vdd})
Xrd 0 vdd rdb rd INVx2_ASAP7_75t_L
Vc4 c4s 0 pulse(0 {vdd} 300p {tr} {tr} {125p-tr} 250p)
Vc9 c9s 0 pulse(0 {vdd} 300p {tr} {tr} {55.556p-tr} 111.111p)
Xi4 0 vdd c4s ck4 INVx2_ASAP7_75t_L
Xi9 0 vdd c9s ck9 INVx2_ASAP7_75t_L
Xdiv4 ck4 rd pclk4 vd4 0 div16
Xdiv9 ck9 rd pclk9 vd9 0 div16
Cp4 pclk4 0 {1f*kc}
Cp9 pclk9 0 {1f*kc}

* ---- (3) edgecnt. g at 250 MHz, high 2 ns, rises at 0.5, 4.5, 8.5, 12.5 ns. ck = lvlup(a) of a
* locked half: high while stopped, falls L = 125 ps after g rise, toggles every 125 ps, and
* its 8th rise lands on g's fall (the other half's g rise); the waveform repeats each 4 ns.
* rst (preset/free run): high 0-0.2 ns, then again 6.7-9.5 ns, released 1 ns into the third
* run. A tspc with D = arm on the same ck, rst = clr, stands for the phase detector's flop.
.include spice/div16.spice
.include spice/edgecnt.spice
Vcka cka 0 pwl(0 0 500p 0 620p 0 630p {vdd} 745p {vdd} 755p 0
+ 870p 0 880p {vdd} 995p {vdd} 1005p 0 1120p 0 1130p {vdd}
+ 1245p {vdd} 1255p 0 1370p 0 1380p {vdd} 1495p {vdd} 1505p 0
+ 1620p 0 1630p {vdd} 1745p {vdd} 1755p 0 1870p 0 1880p {vdd}
+ 1995p {vdd} 2005p 0 2120p 0 2130p {vdd} 2245p {vdd} 2255p 0
+ 2370p 0 2380p {vdd} 2495p {vdd} 2505p 0 4500p 0) r=500p
Vga gab 0 pulse({vdd} 0 495p {tr} {tr} {2n-tr} 4n)
Vra rab 0 pwl(0 0 200p 0 {200p+tr} {vdd} 6700p {vdd} {6700p+tr} 0 9500p 0 {9500p+tr} {vdd})
Xck 0 vdd cka ck INVx2_ASAP7_75t_L
Xg 0 vdd gab g INVx2_ASAP7_75t_L
Xra 0 vdd rab ra INVx2_ASAP7_75t_L
Xcnt ck g ra arm clr vdd 0 edgecnt
Xpd ck clr arm pdq pdqb vdd 0 tspc

* The deck starts from zero (uic): the dynamic nodes of the flops have no operating point;
* every block is held in reset over the first 150-200 ps.
.tran 1p 14.7n uic
.control
run
let vh = v(vdd)[0]/2
let n = length(time)
let tm = time[1,n-1]
* rises(x) in [t1,t2] are counted from the sampled waveform. A failed meas leaves its vector as
* it was: each is set to -1 first, and a figure is printed only from measures that were found;
* each one not found counts in measures_failed and fails the flag that needed it.
let measfail = 0

* (1) toggle: q must rise once for every two ck rises over 0.5-1.3 ns; fmax is the highest
* frequency below which every tested one passes.
let win = (tm gt 500p) * (tm lt 1.3n)
let fmax = 0
let stop = 0
foreach f 8 12 16 20 25 30 35 40
  let cq = v(xt{$f}.q) gt vh
  let cc = v(xt{$f}.ck) gt vh
  let nq = mean(((cq[1,n-1] - cq[0,n-2]) gt 0.5) * win) * (n-1)
  let nc = mean(((cc[1,n-1] - cc[0,n-2]) gt 0.5) * win) * (n-1)
  let ok = abs(2*nq - nc) le 1.5
  if ok and (stop eq 0)
    let fmax = $f
  else
    let stop = 1
  end
  echo "toggle at $f GHz: ck rises $&nc, q rises $&nq"
end
echo "tspc_fmax_ghz = $&fmax"

* (2) div16: pclk period between its 2nd and 3rd rise against 16 input periods (within 1 %).
foreach f 4 9
  let cp = v(pclk$f) gt vh
  let np = mean((cp[1,n-1] - cp[0,n-2]) gt 0.5) * (n-1)
  let dok_$f = 0
  let tp2_$f = -1
  let tp3_$f = -1
  if np ge 3
    meas tran tp2_$f when v(pclk$f)=$&vh rise=2
    meas tran tp3_$f when v(pclk$f)=$&vh rise=3
  end
  if (tp2_$f gt 0) and (tp3_$f gt tp2_$f)
    let per = tp3_$f - tp2_$f
    let dok_$f = abs(per*$f*1e9/16 - 1) lt 0.01
    echo "div16 at $f GHz: pclk period $&per"
  else
    let measfail = measfail + 1
    echo "div16 at $f GHz: no 2nd and 3rd pclk rise ($&np rises): not divided"
  end
end
echo "div16_ok_4g = $&dok_4"
echo "div16_ok_9g = $&dok_9"
* the supply current's mean over 4.3-12.3 ns: a running divider draws current, so a measure
* left at its start value of 0 is a failed one
let i4 = 0
meas tran i4 avg i(vd4) from=4.3n to=12.3n
if i4 lt 0
  let pw = -i4*v(vdd)[0]*1e6
  echo "div16_power_uw = $&pw"
else
  let measfail = measfail + 1
  echo "div16_power_uw not measured: no current drawn over 4.3-12.3 ns"
end

* (3) edgecnt. ck rise k of run w (w = 1..4) is rise 8(w-1)+k, counted after the start-up
* rise of the driver (td = 100 ps).
let ca = v(arm) gt vh
let ra = (ca[1,n-1] - ca[0,n-2]) gt 0.5
let fa = (ca[1,n-1] - ca[0,n-2]) lt -0.5
let cpd = v(pdq) gt vh
let rp = (cpd[1,n-1] - cpd[0,n-2]) gt 0.5
let armok = 1
let nwin = 0
foreach w 1 2 4
  let wi = $w
  let k7 = 8*(wi-1)+7
  let k8 = 8*(wi-1)+8
  let t7_$w = -1
  let t8_$w = -1
  meas tran t7_$w when v(ck)=$&vh rise=$&k7 td=100p
  meas tran t8_$w when v(ck)=$&vh rise=$&k8 td=100p
  let tg = 0.5n + 4n*(wi-1)
  if (t7_$w gt tg) and (t8_$w gt t7_$w)
    let before = mean(ra * (tm gt tg) * (tm lt t7_$w)) * (n-1)
    let inside = mean(ra * (tm gt t7_$w) * (tm lt t8_$w)) * (n-1)
    let falls = mean(fa * (tm gt t8_$w) * (tm lt t8_$w + 125p)) * (n-1)
    let pdr = mean(rp * (tm gt t8_$w) * (tm lt t8_$w + 125p)) * (n-1)
    let pdx = mean(rp * (tm gt tg) * (tm lt tg + 4n)) * (n-1)
    let okw = (before eq 0) and (inside eq 1) and (falls eq 1) and (pdr eq 1) and (pdx eq 1)
    echo "run $w: arm rises before 7th $&before, between 7th and 8th $&inside, falls after 8th $&falls, phase-detector flop rises at 8th $&pdr, in the run $&pdx"
  else
    let okw = 0
    let measfail = measfail + 1
    echo "run $w: ck rises $&k7 and $&k8 not found after g's rise: not judged"
  end
  if okw eq 0
    let armok = 0
  end
  let nwin = nwin + okw
end
* run 3 (rst released mid-run): no arm, no phase-detector edge
let r3 = mean((ra + rp) * (tm gt 8.5n) * (tm lt 12.5n)) * (n-1)
if r3 ne 0
  let armok = 0
end
if nwin ne 3
  let armok = 0
end
echo "run 3: arm and phase-detector rises $&r3"
echo "arm_ok = $&armok"
* latency and glitch from run 2, whose 7th rise t7_2 was checked above (armok = 0 otherwise)
let ta2 = -1
if armok
  meas tran ta2 when v(arm)=$&vh rise=1 td=4.5n
end
if armok and (ta2 gt t7_2)
  let lat = (ta2 - t7_2)*1e12
  echo "arm_latency_ps = $&lat"
  let wg = (tm gt 4.5n) * (tm lt t7_2)
  let gl = vecmax(v(arm)[1,n-1] * wg) * 1e3
  echo "arm_glitch_mv = $&gl"
else
  let measfail = measfail + 1
  echo "arm_latency_ps and arm_glitch_mv not measured: arming failed or arm never rose after the 7th rise of run 2"
end

* clear pulse at the clean g rise of run 2
let cc2 = v(clr) gt vh
let rc = (cc2[1,n-1] - cc2[0,n-2]) gt 0.5
let fc = (cc2[1,n-1] - cc2[0,n-2]) lt -0.5
let w2 = (tm gt 4.4n) * (tm lt 4.7n)
let nrc = mean(rc * w2) * (n-1)
let nfc = mean(fc * w2) * (n-1)
let tc1 = -1
let tc2 = -1
if (nrc eq 1) and (nfc eq 1)
  meas tran tc1 when v(clr)=$&vh rise=1 td=4.4n
  meas tran tc2 when v(clr)=$&vh fall=1 td=4.4n
end
if (tc1 gt 4.4n) and (tc2 gt tc1)
  let clrps = (tc2 - tc1)*1e12
  echo "clr_ps = $&clrps"
else
  let measfail = measfail + 1
  echo "clr_ps not measured: $&nrc rises and $&nfc falls of clr at run 2's g rise, not one pulse"
end

* hold: from rst's rise (6.7 ns) clr stays high through the release (9.5 ns) until the
* next g rise (12.5 ns), then falls once within L = 125 ps of it (before ck's first fall).
let wh = (tm gt 6.75n) * (tm lt 12.5n)
let lowc = vecmax((v(vdd)[0] - v(clr)[1,n-1]) * wh)
let nfh = mean(fc * (tm gt 12.5n) * (tm lt 12.625n)) * (n-1)
let nfx = mean(fc * (tm gt 6.75n) * (tm lt 12.5n)) * (n-1)
let holdok = (lowc lt vh) and (nfh eq 1) and (nfx eq 0)
echo "hold: lowest clr dip $&lowc V, clr falls after the g rise $&nfh, before it $&nfx"
echo "hold_ok = $&holdok"
echo "measures_failed = $&measfail"
.endc
.end
