* clamp_onset.sp   output level where the range-5 clamp takes over
* ---------------------------------------------------------------------------
* The DAC ramps slowly up through the top of the range-5 input span and
* back. Away from the clamp the gain from the DAC to out is 5. The onset
* is read as the output where that gain falls to half on the way up, and
* the release where it returns to half on the way down; the lower of the
* two is printed, since a clamp that can hold the output in two states
* takes it at the lower one. A transient stands in for a DC sweep, which
* needed gmin stepping at every point on the extracted blocks.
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

* DAC through its 10 kOhm source: 0.79 V, then at 1 mV/us up to 0.87 V and
* back, slow enough that out lags the ramp by less than 2 mV
vdac   dac 0 pwl(0 0.79 5u 0.79 85u 0.87 90u 0.87 170u 0.79)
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
save v(out) v(vddh) v(en) v(g5) v(vbg) $iref_devices
tran 20n 170u 0 20n

* state: reference running, enabled, range 5
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=1u
meas tran en_min min v(en) from=0 to=170u
meas tran g5_min min v(g5) from=0 to=170u
meas tran iref_min min iref from=0 to=170u
meas tran iref_max max iref from=0 to=170u
meas tran vbg_min min v(vbg) from=4u to=170u
meas tran vbg_max max v(vbg) from=4u to=170u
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
if vbg_min < 1.3
  set state_bad
end
if vbg_max > 1.55
  set state_bad
end

* gain from the DAC to out on an even 20 ns grid, against the ramp's
* 1 mV/us
linearize v(out)
let gain_up = deriv(v(out))/1e3
let gain_down = -gain_up
meas tran out_start find v(out) at=5u
meas tran onset_up find v(out) when gain_up=2.5 fall=1 from=6u to=85u
meas tran release find v(out) when gain_down=2.5 rise=1 from=91u to=169u
let onset = min(onset_up, release)

if $?state_bad
  echo "state_ok = 0"
  echo "onset_v = nan"
else
  echo "state_ok = 1"
  echo "onset_v = $&onset"
end
.endc
.end
