* ldo: start-up, regulation, 10 MHz supply rejection, tap levels and impedance, quiescent current
* en at 5 ns, steady 180-240 ns, ripple from 250 ns read over 300-500 ns, en off at 500 ns; then .ac and .op
.param rip=1
.csparam ripon={rip}
.param tr=10p
* Regulator supply: dc, ac 1 for the rejection run, and the ripple option.
Vdd vdd 0 dc {vdd} ac 1 sin({vdd} {rip*10m} 10meg 250n)
* en from the sequencer's domain: a kit buffer on its own supply, from a PWL with 10 ps edges.
* Venon (0 in the transient) holds en high for the .ac and .op runs.
Vdrv vdrv 0 {vdd}
Ven ens enx pwl(0 0 5n 0 {5n+tr} {vdd} 500n {vdd} {500n+tr} 0)
Venon enx 0 dc 0
Xen 0 vdrv ens en BUFx2_ASAP7_75t_L
Xdut en vreg vmid vlo vhi vdd 0 ldo
* load: the running half and the combiner, about 45 uA (46 / 33 / 65 uA at tt / ss / ff in the loop bench's
* restart fit): 25 uA dc, stepped with en, and a 4 GHz pulse current, 0.1 mA for 50 ps of each 250 ps
.param idc=25u ipk=0.1m
Vim vreg vload 0
Iload vload 0 pwl(0 0 5n 0 {5n+tr} {idc} 500n {idc} {500n+tr} 0)
Iacl vload 0 dc 0
Vclk clk 0 pulse(0 1 5n {tr} {tr} 40p 250p)
Rclk clk clkg 1k
Sclk clkg 0 0 en swoff
.model swoff sw vt=-0.35 vh=0.05 ron=1 roff=1e12
Gsw vload 0 clkg 0 {ipk}
* Tap loads, 2 fF each: a preset switch's. The top's vmid also carries both comparators' inn
* (450 fF x kc each), not loaded here. Iz* inject 1 A ac for the impedance runs.
Cmid vmid 0 {2f*kc}
Clo vlo 0 {2f*kc}
Chi vhi 0 {2f*kc}
Izmid 0 vmid dc 0 ac 0
Izlo 0 vlo dc 0 ac 0
Izhi 0 vhi dc 0 ac 0
.control
tran 5p 560n 0 5p
meas tran ten when v(en)=0.35 rise=1
meas tran tenoff when v(en)=0.35 fall=1
meas tran vddm avg v(vdd) from=180n to=240n
meas tran vfin avg v(vreg) from=180n to=240n
meas tran vmidm avg v(vmid) from=180n to=240n
meas tran vlom avg v(vlo) from=180n to=240n
meas tran vhim avg v(vhi) from=180n to=240n
meas tran ivdd avg i(Vdd) from=180n to=240n
meas tran iload avg i(Vim) from=180n to=240n
meas tran vregpp pp v(vreg) from=180n to=240n
meas tran voff1 avg v(vreg) from=520n to=525n
meas tran voff2 avg v(vreg) from=555n to=560n
* start-up: the last instant before the ripple starts at which vreg is more than 1 % from its final value
let outside = (abs(v(vreg) - vfin) gt 0.01*vfin) * (time lt 250n)
let tlast = vecmax(time*outside)
let startup_ns = (tlast - ten)*1e9
* en low: vreg's discharge rate from 20 to 55 ns after en falls
let off_v_per_us = (voff1 - voff2)/35e-9*1e-6
let off_v = voff2
let vreg_v = vfin
let vmid_v = vmidm
let vlo_v = vlom
let vhi_v = vhim
let iq_ua = (-ivdd - iload)*1e6
let iload_ma = iload*1e3
let power_mw = (-ivdd*vddm - iload*vfin)*1e3
let pin_mw = -ivdd*vddm*1e3
let ripple_4g_mv = vregpp*1e3
print vreg_v vmid_v vlo_v vhi_v startup_ns iq_ua iload_ma power_mw pin_mw ripple_4g_mv off_v off_v_per_us
set vsetv = "$&vddm"
* 10 MHz component of vdd and vreg over two whole ripple cycles, 300-500 ns, on a uniform 5 ps grid
if ripon > 0
  linearize v(vdd) v(vreg)
  let w = 2*pi*10e6*(time - 250n)
  let sel = (time ge 300n) * (time lt 500n)
  let di = mean(v(vdd)*sin(w)*sel)
  let dq = mean(v(vdd)*cos(w)*sel)
  let ri = mean(v(vreg)*sin(w)*sel)
  let rq = mean(v(vreg)*cos(w)*sel)
  let psrr_tran_db = 20*log10(sqrt(ri*ri + rq*rq)/sqrt(di*di + dq*dq))
  print psrr_tran_db
end
alter venon dc = $vsetv
alter iacl dc = 45u
* rejection of vdd from its ac source, en held high, 45 uA load
ac dec 10 100k 100meg
meas ac psrr_10meg_db find vdb(vreg) at=10meg
meas ac psrr_1meg_db find vdb(vreg) at=1meg
* tap impedances at 10 kHz, one 1 A source at a time
alter vdd acmag = 0
alter izmid acmag = 1
ac lin 1 10k 10k
let zmid_kohm = mag(v(vmid))/1e3
print zmid_kohm
alter izmid acmag = 0
alter izlo acmag = 1
ac lin 1 10k 10k
let zlo_kohm = mag(v(vlo))/1e3
print zlo_kohm
alter izlo acmag = 0
alter izhi acmag = 1
ac lin 1 10k 10k
let zhi_kohm = mag(v(vhi))/1e3
print zhi_kohm
* dc line regulation, vdd -5 % and +5 %
let vlow = 0.95*$vsetv
let vhig = 1.05*$vsetv
set vlows = "$&vlow"
set vhigs = "$&vhig"
alter vdd dc = $vlows
op
let vr = v(vreg)
set vrlo = "$&vr"
alter vdd dc = $vhigs
op
let vr = v(vreg)
set vrhi = "$&vr"
let vreg_lo_v = $vrlo
let vreg_hi_v = $vrhi
let line_mv_per_v = ($vrhi - $vrlo)/($vhigs - $vlows)*1e3
let line_pct_per_pct = ($vrhi - $vrlo)/($vrhi + $vrlo)*2/0.1
print vreg_lo_v vreg_hi_v line_mv_per_v line_pct_per_pct
* load step: en high from the start, the dc part alone at the operating point, the 4 GHz part
* (20 uA mean) from 5 ns; settling to within 10 % of the shift, the time a restart would wait
alter vdd dc = $vsetv
alter @ven[pwl] = [ 0 0 1e-6 0 ]
alter @iload[pwl] = [ 0 0 1e-6 0 ]
alter iacl dc = 25u
tran 20p 300n
meas tran vstep0 avg v(vreg) from=3n to=4.9n
meas tran vstep1 avg v(vreg) from=250n to=300n
let far = (abs(v(vreg) - vstep1) gt 0.1*abs(vstep1 - vstep0)) * (time lt 250n)
let load_step_settle_ns = (vecmax(time*far) - 5n)*1e9
let load_step_mv = (vstep1 - vstep0)*1e3
print load_step_mv load_step_settle_ns
.endc
.end
