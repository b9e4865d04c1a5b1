* core_loop.sp   loop gain of the gain-of-3 loop around the drawn core
* ---------------------------------------------------------------------------
* The loop bench's circuit with the core extracted from its layout, between
* the bias and the divider from their schematics (made by make netlists). The loop is broken at the
* core's output: x is the driver side, y the divider and load side. Run 1
* injects a voltage, run 2 a current, and Tian's combination gives t.
* ---------------------------------------------------------------------------
.include ../build/xschem/subckt/hacor_bias.spice
.include ../build/xschem/subckt/hacor_fb.spice
.include ../build/xschem/subckt/hacor_bg.spice
.param vddl=1.8

* supplies and controls
vdd    vddh 0 {vdd}
ven    en_s  0 {vdd}
venb   enb_s 0 0
ren    en_s  en  1k
renb   enb_s enb 1k
vg5    g5_s  0 0
vg5b   g5b_s 0 {vdd}
rg5    g5_s  g5  1k
rg5b   g5b_s g5b 1k

* DAC at mid-scale through its 10 kOhm source
vdac   dac 0 dc 0.75 ac 0
rdac   dac in 10k

* analog path, with the top level's estimated loads outside the core
xbias  vddh 0 en enb vbp vbpc vbn vbnc iref10 hacor_bias
xbg    vddh 0 en enb vbg hacor_bg
xcore  in fb x vbp vbpc vbn vbnc en enb g5 fb3 vbg iq100 vddh 0 hacor_core
xfb    y fb fb3 0 g5 g5b hacor_fb
cwfb   fb 0 20f
cwfb3  fb3 0 20f
cwvbg  vbg 0 30f
cwout  y 0 100f
vref   iref10 0 0.1
viq    iq100  0 0.1

* load
cload  y 0 10p
rload  y 0 200k

* loop break
vinj   y x dc 0 ac 1
iinj   0 x dc 0 ac 0

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xbias cells.spice $ROOT/build/xschem/subckt/hacor_bias.spice` )
set wr_singlescale
set wr_vecnames
op
let iref_op = 0
foreach device $iref_devices
  let iref_op = iref_op + abs($device)
end
print iref_op v(en) v(y)
if iref_op < 4e-6
  set state_bad
end
if iref_op > 25e-6
  set state_bad
end
if v(en) < 0.9*v(vddh)
  set state_bad
end

ac dec 40 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g
alter iinj acmag=0
alter vdac acmag=1
ac dec 40 10 1g

let tv = -ac1.v(x)/ac1.v(y)
let ti = -(1+ac2.i(vinj))/ac2.i(vinj)
let t = (tv*ti-1)/(tv+ti+2)
let acl = v(y)/v(dac)
wrdata loop.dat t acl

if $?state_bad
  echo "state_ok = 0"
  echo "pm_deg = nan"
else
  echo "state_ok = 1"
end
.endc
.end
