* thd_r5.sp   distortion at 1 kHz and 3.0 Vpp output in range 5
* ---------------------------------------------------------------------------
* The analog path in range 5, en and g5 driven through 1 kOhm. From 20 us
* the DAC carries a 1 kHz sine of 0.3 V about 0.485 V, for 3.0 Vpp about
* 2.425 V at the output. The last whole period of 1.5 is analysed.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies and controls
vdd    vddh 0 {vdd}
ven    en_s  0 {vdd}
venb   enb_s 0 0
vg5    g5_s  0 {vdd}
vg5b   g5b_s 0 0
ren    en_s  en  1k
renb   enb_s enb 1k
rg5    g5_s  g5  1k
rg5b   g5b_s g5b 1k

* DAC through 10 kOhm
vdac   dac 0 sin(0.485 0.3 1k 20u)
rdac   dac in 10k

* analog path, with the top level's estimated loads
xbias  vddh 0 en enb vbp vbpc vbn vbnc iref10 hacor_bias
xbg    vddh 0 en enb vbg hacor_bg
xcore  in fb out vbp vbpc vbn vbnc en enb g5 fb3 vbg iq100 vddh 0 hacor_core
xfb    out fb fb3 0 g5 g5b hacor_fb
cwfb   fb 0 20f
cwfb3  fb3 0 20f
cwvbg  vbg 0 30f
cwout  out 0 100f
vref   iref10 0 0.1
viq    iq100  0 0.1

* load
cload  out 0 10p
rload  out 0 200k

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xbias cells.spice` )
set wr_singlescale
set wr_vecnames
save v(out) v(vddh) v(vbg) v(en) v(g5) $iref_devices
tran 100n 1.52m 0 250n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=19u
meas tran en_min min v(en) from=0 to=1.52m
meas tran g5_min min v(g5) from=0 to=1.52m
meas tran iref_min min iref from=0 to=1.52m
meas tran iref_max max iref from=0 to=1.52m
meas tran vbg_min min v(vbg) from=0.5u to=1.52m
meas tran vbg_max max v(vbg) from=0.5u to=1.52m
if en_min < 0.9*vh
  set state_bad
end
if g5_min < 0.9*vh
  set state_bad
end
if iref_min < 4e-6
  set state_bad
end
if iref_max > 25e-6
  set state_bad
end
let out = v(out)
wrdata thd.dat out
if vbg_min < 1.3
  set state_bad
end
if vbg_max > 1.55
  set state_bad
end

if $?state_bad
  echo "state_ok = 0"
  shell rm -f thd.dat
else
  echo "state_ok = 1"
end
.endc
.end
