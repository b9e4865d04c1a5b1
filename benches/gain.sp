* gain.sp   loaded DC open-loop gain at three output levels
* ---------------------------------------------------------------------------
* The analog path of hacor (bias, core, divider, load) is instantiated from
* its leaf cells so that the loop can be closed for DC only: a 1 GH choke
* feeds the divider back to inm, and the AC test signal enters at inm.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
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

* DAC through its 10 kOhm source
vdac   dac 0 dc 0.75
rdac   dac in 10k

* analog path
xbias  vddh 0 en enb vbp vbpc vbn vbnc iref10 hacor_bias
xbg    vddh 0 en enb vbg hacor_bg
xcore  in inm out vbp vbpc vbn vbnc en enb g5 fb3 vbg iq100 vddh 0 hacor_core
xfb    out fb fb3 0 g5 g5b hacor_fb
cwfb   fb 0 20f
cwfb3  fb3 0 20f
cwvbg  vbg 0 30f
cwout  out 0 100f

* test-switch copies parked at the dump level
vref   iref10 0 0.1
viq    iq100  0 0.1

* load
cload  out 0 10p
rload  out 0 200k

* DC loop through a choke, AC drive at inm
lfb    fb inm 1e9
cac    acin inm 1
vac    acin 0 dc 0 ac 1

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xbias cells.spice` )
set wr_singlescale
let gains = vector(3)
let ok = 1
let k = 0
foreach level 0.16667 0.75 1.33333
  alter vdac dc = $level
  op
  let iref_op = 0
  foreach device $iref_devices
    let iref_op = iref_op + abs($device)
  end
  if iref_op < 4e-6
    let ok = 0
  end
  if iref_op > 25e-6
    let ok = 0
  end
  if v(en) < 0.9*v(vddh)
    let ok = 0
  end
  print v(out) iref_op v(xcore.f1) v(xcore.o1)
  ac dec 2 0.1 10
  let a = abs(v(out)/(v(in)-v(inm)))
  let gains[k] = db(a[0])
  let k = k + 1
end
print gains
let dc_gain_db = minimum(gains)
if ok
  print dc_gain_db
else
  echo "state_check = failed"
  echo "dc_gain_db = nan"
end
.endc
.end
