* noise_r5.sp   output noise in range 5 with the 10 kOhm DAC source
* ---------------------------------------------------------------------------
* A .noise estimate of the analog path (bias, core, divider, load) in range
* 5, with en and g5 driven through 1 kOhm, since an operating point cannot
* load code 1110 through the register. The closed-loop DC gain is printed
* beside it, because a clamp that takes the output shows as a low gain.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8
.param dac=0.485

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

* DAC through 10 kOhm, at mid-scale (0.485 V, out 2.425 V) unless set
vdac   dac 0 dc {dac} ac 1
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
op
let iref_op = 0
foreach device $iref_devices
  let iref_op = iref_op + abs($device)
end
print iref_op v(out) v(en) v(g5) v(vbg)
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
if abs(v(out) - 5*v(dac)) > 0.05
  set state_bad
end
if v(vbg) < 1.3
  set state_bad
end
if v(vbg) > 1.55
  set state_bad
end

* closed-loop DC gain from the DAC to out
tf v(out) vdac
let gain = transfer_function
print gain

* the last argument lists each device's share over 100 Hz to 100 kHz
noise v(out) vdac dec 40 100 100k 1
setplot noise2
print onoise_total
print all > contributors.txt
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
if $?state_bad
  echo "state_ok = 0"
  shell rm -f noise.dat
else
  echo "state_ok = 1"
end
.endc
.end
