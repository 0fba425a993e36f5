* ghalf: band plan, line gain, start latency and vreg current of one half (vreg ideal, 0.55 V)
* every run from zero state (uic): this deck's operating point with the kit buffers does not converge
.param tr=10p
Vdd vdd 0 {vdd}
Vreg vreg 0 0.55
* reference and frun, each through a kit buffer from a PWL source with 10 ps edges
Vref refs 0 pwl(0 0 1n 0)
Xbr 0 vdd refs ref BUFx4_ASAP7_75t_L
Vfr frs 0 pwl(0 0 300p 0 310p {vdd})
Xbf 0 vdd frs frun BUFx2_ASAP7_75t_L
Xrg ref frun gu gl vdd 0 refgate
* g_l goes to the other half's lsff g input (2+2 fins of gate) over a 4-unit top wire: 0.8 fF
Cgl gl 0 {0.8f*kc}
.include spice/ghalf.spice
Xh gu vctrl b2 b1 b0 a gi vreg 0 ghalf
* a drives the ocomb NAND input, a lvlup input and (after the lvlup) the arming counter: 1 fF.
* gi drives the other half's PFD reference side (lvlup and a dummy equal to the ocomb input),
* loaded like a so that both AND inputs see the same edge: 1 fF.
Ca a 0 {1f*kc}
Cgi gi 0 {1f*kc}
Vc vctrl 0 0.35
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
.control
set noaskquit
save v(a) v(gi) i(vreg)
* results live in the const plot (made before the first analysis); a failed measure leaves
* its -1 sentinel there, never a value from an earlier run
let vcs = vector(5)
let vcs[0] = 0.225
let vcs[1] = 0.30
let vcs[2] = 0.35
let vcs[3] = 0.40
let vcs[4] = 0.475
let tp = vector(40)
let fa = -1
let fb = -1
let tg = -1
let tf1 = -1
let tr1 = -1
let tf2 = -1
let tf3 = -1
let ia = 0
let nfail = 0
let k = 0
while k < 8
  let b2v = 0.7*floor(k/4)
  let b1v = 0.7*(floor(k/2) - 2*floor(k/4))
  let b0v = 0.7*(k - 2*floor(k/2))
  alter vb2 dc = b2v
  alter vb1 dc = b1v
  alter vb0 dc = b0v
  let tstop = 0.4e-9 + 3.7*1.05e-12*(165 + 47*(7 - k))
  let j = 0
  while j < 5
    let vcj = vcs[j]
    alter vc dc = vcj
    tran 1p $&tstop uic
    meas tran fa when v(a)=0.275 fall=2
    meas tran fb when v(a)=0.275 fall=4
    if fa > 0 and fb > fa
      let tp[8*j + k] = (fb - fa)/2
    else
      let tp[8*j + k] = 1
      let nfail = nfail + 1
    end
    destroy all
    let j = j + 1
  end
  let k = k + 1
end
* per band figures
let fmin = vector(8)
let fmax = vector(8)
let fmid = vector(8)
let gl = vector(8)
let kl = vector(8)
let k = 0
let best = 0
let bestd = 1e9
while k < 8
  let fmin[k] = 1e-9/tp[k]
  let fmid[k] = 1e-9/tp[16 + k]
  let fmax[k] = 1e-9/tp[32 + k]
  let gl[k] = ln(tp[8 + k]/tp[24 + k])/0.10
  let kl[k] = 8*gl[k]*250e-12*50e-6/450e-15
  let ff1 = fmin[k]
  let ff2 = fmax[k]
  let ff3 = fmid[k]
  let gg = gl[k]
  let kk = kl[k]
  let tun = 100*(ff2 - ff1)/(ff2 + ff1)
  echo "band$&k fmin_ghz = $&ff1"
  echo "band$&k fmax_ghz = $&ff2"
  echo "band$&k fvmid_ghz = $&ff3"
  echo "band$&k tune_pct = $&tun"
  echo "band$&k g_per_v = $&gg"
  echo "band$&k k_loop = $&kk"
  let dd = abs(ln(fmid[k]/4))
  if dd < bestd
    let bestd = dd
    let best = k
  end
  let k = k + 1
end
let ovmin = 1e3
let stepmax = 0
let stepmin = 1e3
let k = 0
while k < 7
  let w1 = fmax[k] - fmin[k]
  let w2 = fmax[k+1] - fmin[k+1]
  let wn = w1
  if w2 < w1
    let wn = w2
  end
  let ov = 100*(fmax[k] - fmin[k+1])/wn
  let st = fmid[k+1]/fmid[k]
  echo "band$&k step_vmid = $&st"
  if ov < ovmin
    let ovmin = ov
  end
  if st > stepmax
    let stepmax = st
  end
  if st < stepmin
    let stepmin = st
  end
  let k = k + 1
end
let f1 = fmin[0]
let f2 = fmax[7]
let f3 = 1.2*fmax[7]
echo "fmin_ghz = $&f1"
echo "fmax_ghz = $&f2"
echo "overlap_pct = $&ovmin"
echo "step_max = $&stepmax"
echo "step_min = $&stepmin"
echo "f_top_x1p2_ghz = $&f3"
echo "free_run_failures = $&nfail"
* restart at 4 GHz in the band nearest 4 GHz at vmid
let b2v = 0.7*floor(best/4)
let b1v = 0.7*(floor(best/2) - 2*floor(best/4))
let b0v = 0.7*(best - 2*floor(best/2))
alter vb2 dc = b2v
alter vb1 dc = b1v
alter vb0 dc = b0v
let v4 = 0.35 + ln(4/fmid[best])/gl[best]
if v4 < 0.225
  let v4 = 0.225
end
if v4 > 0.475
  let v4 = 0.475
end
alter vc dc = v4
echo "lband = $&best"
echo "lvctrl_v = $&v4"
alter @vfr[pwl] = [ 0 0 1e-9 0 ]
alter @vref[pwl] = [ 0 0.7 0.4e-9 0.7 0.41e-9 0 2.4e-9 0 2.41e-9 0.7 ]
let s = 0
while s < 2
  if s = 0
    tran 1p 3.4n uic
  else
    tran 0.5p 3.4n uic
  end
  meas tran tg when v(gi)=0.275 rise=1 from=2.3n
  meas tran tf1 when v(a)=0.275 fall=1 from=2.3n
  meas tran tr1 when v(a)=0.275 rise=1 from=2.3n
  meas tran tf2 when v(a)=0.275 fall=2 from=2.3n
  meas tran tf3 when v(a)=0.275 fall=3 from=2.3n
  if tg > 0 and tf1 > tg and tr1 > tf1 and tf2 > tr1 and tf3 > tf2
    meas tran ia avg i(vreg) from=tf1 to=tf3
    let lat = 1e12*(tf1 - tg)
    let th = 1e12*(tf3 - tf1)/4
    let h2 = 1e12*(tf2 - tr1)
    let lmt = lat - th
    let lmh = lat - h2
    let fl = 2e-9/(tf3 - tf1)
    let duty = (tr1 - tf1)/(tf2 - tf1)
    let ima = -1e3*ia
    let pmw = 0.55*ima
    if s = 0
      echo "l_ps = $&lat"
      echo "thalf_ps = $&th"
      echo "lmt_ps = $&lmt"
      echo "lmh2_ps = $&lmh"
      echo "f_restart_ghz = $&fl"
      echo "a_low_fraction = $&duty"
      echo "ivreg_ma = $&ima"
      echo "pvreg_mw = $&pmw"
    else
      echo "lmt_ps_0p5 = $&lmt"
      echo "lmh2_ps_0p5 = $&lmh"
      echo "f_restart_ghz_0p5 = $&fl"
    end
  else
    echo "restart_failed = 1"
  end
  destroy all
  let s = s + 1
end
.endc
.end
