* model_blocks.sp   block runs that set the model's parameters
* ---------------------------------------------------------------------------
* The core between its own bias and divider, the gain-of-3 loop closed
* through a 0 V source (x the core's output, y the divider and load), as in
* the loop bench. Sign-off runs this deck through benches/model.py, which
* writes the device sums in place of the line "* device sums", because the
* extracted core's devices are numbered anew at each extraction. The
* divider's ratio is read in both ranges, and the same path then takes the
* range-5 step (DAC 0.17 V to 0.8 V at 20 us and back at 40 us). The
* step_r5 deck is not used for it, because that deck voids a run whose
* output is off its starting level, and an output that oscillates (the
* Cc fault) must still give the model row its whole window.
* ---------------------------------------------------------------------------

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

* DAC through its 10 kOhm source: mid-scale for the operating points, the
* range-5 step with 20 ns edges for the transient
vdac   dac 0 dc 0.75 ac 1 pwl(0 0.17 20u 0.17 20.02u 0.8 40u 0.8 40.02u 0.17)
rdac   dac in 10k

* analog path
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

* output current into the divider and load
vsense y x 0

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xbias cells.spice` )
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let iref = 0
foreach device $iref_devices
  let iref = iref + abs($device)
end
if iref < 4e-6
  set state_bad
end
if iref > 25e-6
  set state_bad
end
if v(en) < 0.9*v(vddh)
  set state_bad
end
* device sums
let g_load = abs(i(vsense))/v(y)
let r_out = 1/(gds_out + g_load)
print iref
print gm1
print gm_out
print slew_current
print iq
print cc
print g_load
print r_out

* feedback factor of each range, with g5 and g5b swapped
let feedback_3 = v(fb)/v(y)
print feedback_3
let vh = v(vddh)
set vhigh = $&vh
alter vg5 dc = $vhigh
alter vg5b dc = 0
op
let feedback_5 = v(fb)/v(y)
if v(g5) < 0.9*v(vddh)
  set state_bad
end
if v(g5b) > 0.1*v(vddh)
  set state_bad
end
print feedback_5
alter vg5 dc = 0
alter vg5b dc = $vhigh

* swing of the closed loop, the DAC driven past both ends
alter vdac dc=-0.2
op
let vout_min = v(x)
print vout_min
alter vdac dc=2.0
op
let vout_max = v(x)
print vout_max
alter vdac dc=0.75

* open-loop gain in place
ac dec 20 0.01 100meg
let gain = v(x)/(v(in)-v(fb))
wrdata openloop.dat gain

* output noise density with the 10 kOhm source
noise v(y) vdac dec 20 100 100k
* the spectrum is the plot before the integrated noise
setplot previous
let density = onoise_spectrum
wrdata noise.dat density

* range-5 step
alter vg5 dc = $vhigh
alter vg5b dc = 0
save v(y) v(en) v(g5) v(g5b) v(vddh) $iref_devices
tran 10n 60u 0 20n
let iref5 = 0*time
foreach device $iref_devices
  let iref5 = iref5 + abs($device)
end
meas tran vh5 find v(vddh) at=19u
meas tran en5_min min v(en) from=15u to=60u
meas tran g5_min min v(g5) from=15u to=60u
meas tran g5b_max max v(g5b) from=15u to=60u
meas tran iref5_min min iref5 from=15u to=60u
meas tran iref5_max max iref5 from=15u to=60u
if en5_min < 0.9*vh5
  set state_bad
end
if g5_min < 0.9*vh5
  set state_bad
end
if g5b_max > 0.1*vh5
  set state_bad
end
if iref5_min < 4e-6
  set state_bad
end
if iref5_max > 25e-6
  set state_bad
end
let out = v(y)
wrdata step5.dat out

if $?state_bad
  echo "state_ok = 0"
else
  echo "state_ok = 1"
end
.endc
.end
