* power.sp   supply power at mid-scale
* ---------------------------------------------------------------------------
* Idle currents of both rails are averaged over 10 us once the circuit has
* powered up and settled at mid-scale (DAC 0.75 V). The test pins are idle.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies
vddh   vddh 0 pwl(0 0 2u {vdd})
vddl   vddl 0 pwl(0 0 0.5u 0 2.5u {vddl})

* tester pins through 1 kOhm with 5 ns edges
vpd    pd_s  0 pwl(0 0 0.5u 0 2.5u {vddl} 8u {vddl} 8.005u 0)
vtck   tck_s 0 0
vtdi   tdi_s 0 0
vtle   tle_s 0 0
rpd    pd_s  pd  1k
rtck   tck_s tck 1k
rtdi   tdi_s tdi 1k
rtle   tle_s tle 1k

* DAC at mid-scale through 10 kOhm
vdac   dac 0 0.75
rdac   dac in 10k

vatest atest 0 1.0
cload  out 0 10p
rload  out 0 200k

xdut   in out atest pd tck tdi tle vddh vddl 0 hacor

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
save v(out) v(vddh) v(vddl) i(vddh) i(vddl) v(xdut.en) v(xdut.sel_iref) v(xdut.sel_iq) $iref_devices
tran 10n 40u 0 50n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=30u
meas tran vl find v(vddl) at=30u
meas tran ih avg i(vddh) from=30u to=40u
meas tran il avg i(vddl) from=30u to=40u
meas tran out_mid avg v(out) from=30u to=40u
meas tran en_min min v(xdut.en) from=20u to=40u
meas tran sel_max max v(xdut.sel_iref) from=20u to=40u
meas tran iq_max max v(xdut.sel_iq) from=20u to=40u
meas tran iref_min min iref from=20u to=40u
meas tran iref_max max iref from=20u to=40u
if en_min < 0.9*vh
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
let vddh_mw = -ih*vh*1000
let vddl_mw = -il*vl*1000
let total_mw = vddh_mw + vddl_mw
print vddh_mw vddl_mw
if $?state_bad
  echo "state_ok = 0"
  echo "total_mw = nan"
else
  echo "state_ok = 1"
  print total_mw
end
.endc
.end
