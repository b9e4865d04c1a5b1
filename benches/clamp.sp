* clamp.sp   range-5 output clamp and its release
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

* DAC through 10 kOhm with 20 ns edges: 0.8 V, 1.33 V from 2 us, 0.8 V from 6 us
vdac   dac 0 pwl(0 0.8 2u 0.8 2.02u 1.33 6u 1.33 6.02u 0.8)
rdac   dac in 10k

* analog path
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
save v(out) v(vddh) v(vbg) v(en) v(g5) v(g5b) $iref_devices

* The second segment runs 12 us, so that a release of up to 10 us still
* leaves the measurement its 2 us final window.
tran 5n 18u 0 5n

* state: reference running, enabled, range 5
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=1u
meas tran en_min min v(en) from=0 to=18u
meas tran g5_min min v(g5) from=0 to=18u
meas tran g5b_max max v(g5b) from=0 to=18u
meas tran iref_min min iref from=0 to=18u
meas tran iref_max max iref from=0 to=18u
meas tran vbg_min min v(vbg) from=0.5u to=18u
meas tran vbg_max max v(vbg) from=0.5u to=18u
if en_min < 0.9*vh
  set state_bad
end
if g5_min < 0.9*vh
  set state_bad
end
if g5b_max > 0.1*vh
  set state_bad
end
if iref_min < 4e-6
  set state_bad
end
if iref_max > 25e-6
  set state_bad
end
if vbg_min < 1.3
  set state_bad
end
if vbg_max > 1.55
  set state_bad
end

* output at DAC 0.8 V, highest output and held level at 1.33 V
meas tran out_low avg v(out) from=1u to=2u
meas tran out_max max v(out) from=2u to=6.02u
meas tran out_held avg v(out) from=5u to=6u

let out = v(out)
wrdata clamp.dat out
if $?state_bad
  echo "state_ok = 0"
  echo "clamp_v = nan"
  echo "held_v = nan"
  echo "low_v = nan"
  shell rm -f clamp.dat
else
  echo "state_ok = 1"
  echo "clamp_v = $&out_max"
  echo "held_v = $&out_held"
  echo "low_v = $&out_low"
end
.endc
.end
