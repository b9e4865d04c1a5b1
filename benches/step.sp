* step.sp   0.5 V to 4.0 V output step and back
* ---------------------------------------------------------------------------
* The DAC steps from 0.16667 V to 1.33333 V at 20 us and back at 40 us,
* with 20 ns edges through its 10 kOhm source. The settling measurement
* reads out over both 20 us segments.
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

* DAC through 10 kOhm with 20 ns edges
vdac   dac 0 pwl(0 0.16667 20u 0.16667 20.02u 1.33333 40u 1.33333 40.02u 0.16667)
rdac   dac in 10k

vatest atest 0 1.0
cload  out 0 10p
rload  out 0 200k

xdut   in out atest pd tck tdi tle vddh vddl 0 hacor

* The register must keep its reset state as por_n lets go, which needs
* Gear integration and a 10 ns step.
.options method=gear

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
set wr_singlescale
set wr_vecnames
save v(out) v(vddh) v(xdut.en) v(xdut.sel_iref) v(xdut.sel_iq) $iref_devices
tran 10n 60u 0 10n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=19u
meas tran en_min min v(xdut.en) from=15u to=60u
meas tran sel_max max v(xdut.sel_iref) from=15u to=60u
meas tran iq_max max v(xdut.sel_iq) from=15u to=60u
meas tran iref_min min iref from=15u to=60u
meas tran iref_max max iref from=15u to=60u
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
let out = v(out)
wrdata step.dat out
if $?state_bad
  echo "state_ok = 0"
  shell rm -f step.dat
else
  echo "state_ok = 1"
end
.endc
.end
