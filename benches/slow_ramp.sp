* slow_ramp.sp   start-up with 1 ms supply ramps in either order
* ---------------------------------------------------------------------------
* Two copies of the top level. xfirst_l gets VDDL in 2 us and then VDDH
* over 1 ms, xfirst_h gets VDDH in 2 us and then VDDL over 1 ms. pd is low
* and the DAC sits at 0.75 V. Throughout the run neither readout may be
* selected and the output may not rise above its final 2.25 V; at the end
* both copies must be running in normal mode.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies, VDDL first
vddh_l vddh_l 0 pwl(0 0 10u 0 1.01m {vdd})
vddl_l vddl_l 0 pwl(0 0 2u {vddl})

* supplies, VDDH first
vddh_h vddh_h 0 pwl(0 0 2u {vdd})
vddl_h vddl_h 0 pwl(0 0 10u 0 1.01m {vddl})

* tester pins idle through 1 kOhm
vidle  idle_s 0 0
ridle  idle_s idle 1k

* DAC through 10 kOhm each
vdac   dac 0 0.75
rdac_l dac in_l 10k
rdac_h dac in_h 10k

vatest atest 0 1.0

xfirst_l in_l out_l atest idle idle idle idle vddh_l vddl_l 0 hacor
cload_l  out_l 0 10p
rload_l  out_l 0 200k

xfirst_h in_h out_h atest idle idle idle idle vddh_h vddl_h 0 hacor
cload_h  out_h 0 10p
rload_h  out_h 0 200k

.control
set iref_devices_l = ( `python3 $ROOT/benches/branch.py reference xfirst_l.xbias cells.spice` )
set iref_devices_h = ( `python3 $ROOT/benches/branch.py reference xfirst_h.xbias cells.spice` )
save v(out_l) v(out_h) v(vddh_l) v(vddl_h) v(xfirst_l.por_n) v(xfirst_h.por_n) v(xfirst_l.en) v(xfirst_h.en) v(xfirst_l.sel_iref) v(xfirst_h.sel_iref) v(xfirst_l.sel_iq) v(xfirst_h.sel_iq) $iref_devices_l $iref_devices_h
tran 100n 1.06m 0 200n

* supply levels at the edges of por_n and en
meas tran por_l_at when v(xfirst_l.por_n)=0.9 rise=1
meas tran por_l_vddh find v(vddh_l) at=por_l_at
meas tran en_l_at when v(xfirst_l.en)=2.0 rise=1
meas tran en_l_vddh find v(vddh_l) at=en_l_at
meas tran por_h_at when v(xfirst_h.por_n)=0.9 rise=1
meas tran por_h_vddl find v(vddl_h) at=por_h_at

* state throughout and at the end
meas tran vh find v(vddh_l) at=1.05m
meas tran sel_l max v(xfirst_l.sel_iref) from=0 to=1.06m
meas tran sel_h max v(xfirst_h.sel_iref) from=0 to=1.06m
meas tran iq_l max v(xfirst_l.sel_iq) from=0 to=1.06m
meas tran iq_h max v(xfirst_h.sel_iq) from=0 to=1.06m
meas tran peak_l max v(out_l) from=0 to=1.06m
meas tran peak_h max v(out_h) from=0 to=1.06m
meas tran out_l find v(out_l) at=1.05m
meas tran out_h find v(out_h) at=1.05m
meas tran en_l find v(xfirst_l.en) at=1.05m
meas tran en_h find v(xfirst_h.en) at=1.05m
let ibranch_l = 0*time
foreach device $iref_devices_l
  let ibranch_l = ibranch_l + abs($device)
end
meas tran iref_l find ibranch_l at=1.05m
let ibranch_h = 0*time
foreach device $iref_devices_h
  let ibranch_h = ibranch_h + abs($device)
end
meas tran iref_h find ibranch_h at=1.05m
let iref_l = abs(iref_l)
let iref_h = abs(iref_h)
if sel_l > 0.1*vh
  set state_bad
end
if sel_h > 0.1*vh
  set state_bad
end
if iq_l > 0.1*vh
  set state_bad
end
if iq_h > 0.1*vh
  set state_bad
end
if en_l < 0.9*vh
  set state_bad
end
if en_h < 0.9*vh
  set state_bad
end
if iref_l < 4e-6
  set state_bad
end
if iref_h < 4e-6
  set state_bad
end

* output above its final level, and tracking at the end
let rise_l = (peak_l - out_l)*1000
let rise_h = (peak_h - out_h)*1000
let overshoot_mv = rise_l
if rise_h > rise_l
  let overshoot_mv = rise_h
end
let error_l = abs(out_l - 2.25)*1000
let error_h = abs(out_h - 2.25)*1000
let track_error_mv = error_l
if error_h > error_l
  let track_error_mv = error_h
end
print rise_l rise_h error_l error_h
if $?state_bad
  echo "state_ok = 0"
  echo "overshoot_mv = nan"
  echo "track_error_mv = nan"
else
  echo "state_ok = 1"
  print overshoot_mv track_error_mv
end
.endc
.end
