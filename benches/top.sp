* top.sp   whole circuit: power-up, pd release, three DAC codes, pd entry
* ---------------------------------------------------------------------------
* Supplies ramp so that por_n resets the test register. pd is released at
* 8 us; the DAC then steps through 0.25 V, 1.25 V and 0.75 V, and each
* settled output is compared with three times the DAC. At 56 us, with the
* output at 4.0 V, pd is asserted and the fold node's lowest level is kept.
* The supply currents in power-down are averaged over its last 4 us.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies
vddh   vddh 0 pwl(0 0 2u {vdd})
vddl   vddl 0 pwl(0 0 0.5u 0 2.5u {vddl})

* tester pins through 1 kOhm with 5 ns edges
vpd    pd_s  0 pwl(0 0 0.5u 0 2.5u {vddl} 8u {vddl} 8.005u 0 56u 0 56.005u {vddl})
vtck   tck_s 0 0
vtdi   tdi_s 0 0
vtle   tle_s 0 0
rpd    pd_s  pd  1k
rtck   tck_s tck 1k
rtdi   tdi_s tdi 1k
rtle   tle_s tle 1k

* DAC through 10 kOhm with 20 ns edges
vdac   dac 0 pwl(0 0.25 20u 0.25 20.02u 1.25 32u 1.25 32.02u 0.75 44u 0.75 44.02u 1.33333)
rdac   dac in 10k

* tester holds atest
vatest atest 0 1.0

* load
cload  out 0 10p
rload  out 0 200k

xdut   in out atest pd tck tdi tle vddh vddl 0 hacor

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
save v(out) v(dac) v(vddh) i(vddh) i(vddl) v(xdut.en) v(xdut.sel_iref) v(xdut.sel_iq) v(xdut.xcore.f1) $iref_devices
tran 10n 66u 0 50n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
let error = abs(v(out) - 3*v(dac))

meas tran err1 find error at=19.9u
meas tran err2 find error at=31.9u
meas tran err3 find error at=43.9u
meas tran vh find v(vddh) at=19.9u
meas tran en1 find v(xdut.en) at=19.9u
meas tran en3 find v(xdut.en) at=43.9u
meas tran sel_max max v(xdut.sel_iref) from=10u to=44u
meas tran iq_max max v(xdut.sel_iq) from=10u to=44u
meas tran iref_min min iref from=15u to=44u
meas tran iref_max max iref from=15u to=44u
meas tran out_pd find v(out) at=66u
meas tran fold_min_v min v(xdut.xcore.f1) from=56u to=66u
meas tran fold_run_v find v(xdut.xcore.f1) at=55.9u
meas tran pd_ih avg i(vddh) from=62u to=66u
meas tran pd_il avg i(vddl) from=62u to=66u

if en1 < 0.9*vh
  set state_bad
end
if en3 < 0.9*vh
  set state_bad
end
if sel_max > 0.1*vh
  set state_bad
end
if iq_max > 0.1*vh
  set state_bad
end
if iref_min < 4e-6
  set state_bad
end
if iref_max > 25e-6
  set state_bad
end

let worst = err1
if err2 > worst
  let worst = err2
end
if err3 > worst
  let worst = err3
end
let track_error_mv = worst*1000
if $?state_bad
  echo "state_ok = 0"
  echo "track_error_mv = nan"
else
  echo "state_ok = 1"
  print track_error_mv
  let pd_vddh_ua = -pd_ih*1e6
  let pd_vddl_ua = -pd_il*1e6
  print pd_vddh_ua pd_vddl_ua
end
.endc
.end
