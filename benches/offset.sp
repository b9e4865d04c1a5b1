* offset.sp   input offset and gain error at mid-scale
* ---------------------------------------------------------------------------
* After power-up and pd release the DAC holds 0.5 V up to 30 us, then
* 0.75 V and 1.0 V for 10 us each. The gain is the slope between the outer
* two levels, and the offset is the DAC voltage that the mid-scale output
* implies at that gain, less 0.75 V.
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
vdac   dac 0 pwl(0 0.5 30u 0.5 30.02u 0.75 40u 0.75 40.02u 1.0)
rdac   dac in 10k

vatest atest 0 1.0
cload  out 0 10p
rload  out 0 200k

xdut   in out atest pd tck tdi tle vddh vddl 0 hacor

* The kit's flip-flops carry no junction or wire capacitance. At the
* default tolerances some mismatch samples flipped a code bit as por_n
* released the register, so the readout benches' tolerances are used.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
save v(out) v(vddh) v(xdut.en) v(xdut.sel_iref) v(xdut.sel_iq) $iref_devices
tran 10n 50u 0 50n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=25u
meas tran out_low avg v(out) from=29u to=30u
meas tran out_mid avg v(out) from=39u to=40u
meas tran out_high avg v(out) from=49u to=50u
meas tran en_min min v(xdut.en) from=20u to=50u
meas tran sel_max max v(xdut.sel_iref) from=20u to=50u
meas tran iq_max max v(xdut.sel_iq) from=20u to=50u
meas tran iref_min min iref from=20u to=50u
meas tran iref_max max iref from=20u to=50u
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

* offset and gain error
let gain = (out_high - out_low)/0.5
let gain_error_pct = (gain/3 - 1)*100
let offset_mv = (out_mid/gain - 0.75)*1000
print gain
if $?state_bad
  echo "state_ok = 0"
  echo "offset_mv = nan"
  echo "gain_error_pct = nan"
else
  echo "state_ok = 1"
  print offset_mv gain_error_pct
end
.endc
.end
