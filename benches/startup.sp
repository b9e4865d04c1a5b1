* startup.sp   start-up under both supply orders
* ---------------------------------------------------------------------------
* Two copies of the top level: xfirst_h gets VDDH first and VDDL 10 us
* later, xfirst_l gets VDDL first and VDDH 10 us later. pd is low from the
* start and the DAC sits at 0.75 V; each output must reach 2.25 V by itself.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies, VDDH first
vddh_a vddh_a 0 pwl(0 0 2u {vdd})
vddl_a vddl_a 0 pwl(0 0 10u 0 12u {vddl})

* supplies, VDDL first
vddh_b vddh_b 0 pwl(0 0 10u 0 12u {vdd})
vddl_b vddl_b 0 pwl(0 0 2u {vddl})

* tester pins idle through 1 kOhm
vidle  idle_s 0 0
ridle  idle_s idle 1k

* DAC through 10 kOhm each
vdac   dac 0 0.75
rdac_a dac in_a 10k
rdac_b dac in_b 10k

vatest atest 0 1.0

xfirst_h in_a out_a atest idle idle idle idle vddh_a vddl_a 0 hacor
cload_a  out_a 0 10p
rload_a  out_a 0 200k

xfirst_l in_b out_b atest idle idle idle idle vddh_b vddl_b 0 hacor
cload_b  out_b 0 10p
rload_b  out_b 0 200k

.control
set iref_devices_h = ( `python3 $ROOT/benches/branch.py reference xfirst_h.xbias cells.spice` )
set iref_devices_l = ( `python3 $ROOT/benches/branch.py reference xfirst_l.xbias cells.spice` )
save v(out_a) v(out_b) v(vddh_a) v(xfirst_h.en) v(xfirst_l.en) v(xfirst_h.sel_iref) v(xfirst_l.sel_iref) v(xfirst_h.sel_iq) v(xfirst_l.sel_iq) $iref_devices_h $iref_devices_l
tran 10n 40u 0 50n
meas tran vh find v(vddh_a) at=39u
meas tran out_h find v(out_a) at=39.5u
meas tran out_l find v(out_b) at=39.5u
meas tran en_h find v(xfirst_h.en) at=39.5u
meas tran en_l find v(xfirst_l.en) at=39.5u
meas tran sel_h max v(xfirst_h.sel_iref) from=30u to=40u
meas tran sel_l max v(xfirst_l.sel_iref) from=30u to=40u
meas tran iq_h max v(xfirst_h.sel_iq) from=30u to=40u
meas tran iq_l max v(xfirst_l.sel_iq) from=30u to=40u
let ibranch_h = 0*time
foreach device $iref_devices_h
  let ibranch_h = ibranch_h + abs($device)
end
meas tran iref_h find ibranch_h at=39.5u
let ibranch_l = 0*time
foreach device $iref_devices_l
  let ibranch_l = ibranch_l + abs($device)
end
meas tran iref_l find ibranch_l at=39.5u
let iref_h = abs(iref_h)
let iref_l = abs(iref_l)
if en_h < 0.9*vh
  set state_bad
end
if en_l < 0.9*vh
  set state_bad
end
if sel_h > 0.1*vh
  set state_bad
end
if sel_l > 0.1*vh
  set state_bad
end
if iq_h > 0.1*vh
  set state_bad
end
if iq_l > 0.1*vh
  set state_bad
end
if iref_h < 4e-6
  set state_bad
end
if iref_l < 4e-6
  set state_bad
end
let error_h = abs(out_h - 2.25)*1000
let error_l = abs(out_l - 2.25)*1000
let track_error_mv = error_h
if error_l > error_h
  let track_error_mv = error_l
end
print error_h error_l
if $?state_bad
  echo "state_ok = 0"
  echo "track_error_mv = nan"
else
  echo "state_ok = 1"
  print track_error_mv
end
.endc
.end
