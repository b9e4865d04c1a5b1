* clamp_loop.sp   loop gain of the range-5 clamp by Tian's method
* ---------------------------------------------------------------------------
* Range 5 with the DAC at 1.33 V: the input pair is fully steered and the
* clamp alone holds the output. The loop is broken at the clamp's input,
* between the divider's 1/3 tap (fbd) and the clamp pair's gate (fbc).
* Run 1 injects a voltage, run 2 a current; Tian's combination gives the
* loop gain t. Run 3 drives the clamp's reference input for the
* closed-loop response acl of out to vbg.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies and controls, range 5
vdd    vddh 0 {vdd}
ven    en_s  0 {vdd}
venb   enb_s 0 0
ren    en_s  en  1k
renb   enb_s enb 1k
vg5    g5_s  0 {vdd}
vg5b   g5b_s 0 0
rg5    g5_s  g5  1k
rg5b   g5b_s g5b 1k

* DAC at the top of the input range through its 10 kOhm source
vdac   dac 0 dc 1.33
rdac   dac in 10k

* analog path
xbias  vddh 0 en enb vbp vbpc vbn vbnc iref10 hacor_bias
xbg    vddh 0 en enb vbg hacor_bg
xcore  in fb out vbp vbpc vbn vbnc en enb g5 fbc vbgc iq100 vddh 0 hacor_core
xfb    out fb fbd 0 g5 g5b hacor_fb
cwfb   fb 0 20f
cwfb3  fbd 0 20f
cwvbg  vbg 0 30f
cwout  out 0 100f
vref   iref10 0 0.1
viq    iq100  0 0.1

* load
cload  out 0 10p
rload  out 0 200k

* loop break, and the reference input for the closed-loop run
vinj   fbc fbd dc 0 ac 1
iinj   0 fbd dc 0 ac 0
vbgac  vbgc vbg dc 0 ac 0

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xbias cells.spice` )
set wr_singlescale
set wr_vecnames
op
let iref_op = 0
foreach device $iref_devices
  let iref_op = iref_op + abs($device)
end
print iref_op v(en) v(g5) v(vbg) v(out)
if iref_op < 4e-6
  set state_bad
end
if iref_op > 25e-6
  set state_bad
end
if v(en) < 0.9*v(vddh)
  set state_bad
end
if v(g5) < 0.9*v(vddh)
  set state_bad
end
if v(vbg) < 1.3
  set state_bad
end
if v(vbg) > 1.55
  set state_bad
end

* the clamp must hold the output inside its window at this point
if v(out) < 4.0
  set state_bad
end
if v(out) > 4.5
  set state_bad
end

ac dec 40 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g
alter iinj acmag=0
alter vbgac acmag=1
ac dec 40 10 1g

let tv = -ac1.v(fbd)/ac1.v(fbc)
let ti = -(1+ac2.i(vinj))/ac2.i(vinj)
let t = (tv*ti-1)/(tv+ti+2)
let acl = v(out)/(v(vbgc)-v(vbg))
wrdata clamp_loop.dat t acl

if $?state_bad
  echo "state_ok = 0"
  echo "pm_deg = nan"
else
  echo "state_ok = 1"
end
.endc
.end
