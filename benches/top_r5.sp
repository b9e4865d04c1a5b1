* top_r5.sp   whole circuit in range 5 and range changes through the register
* ---------------------------------------------------------------------------
* Supplies ramp so that por_n resets the test register, and pd stays low.
* Code 1110 is shifted in and loaded at 5.6 us. The DAC then steps through
* 0.25 V, 0.75 V, 0.8 V (out = 4.0 V, where a clamp that conducts early
* pulls the output low) and 0.5 V, and each settled output is compared
* with five times the DAC. With the DAC held at 0.5 V, code 0000 is loaded at 31.6 us
* (range 5 to 3) and code 1110 again at 45.6 us (range 3 to 5); the post
* step measures settling from each of these two load edges.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies
vddh   vddh 0 pwl(0 0 1u {vdd})
vddl   vddl 0 pwl(0 0 0.2u 0 1.2u {vddl})

* tester pins through 1 kOhm with 5 ns edges
vpd    pd_s  0 0
vtck   tck_s 0 pwl(0 0 4u 0 4.005u {vddl} 4.2u {vddl} 4.205u 0 4.4u 0 4.405u {vddl} 4.6u {vddl} 4.605u 0 4.8u 0 4.805u {vddl} 5u {vddl} 5.005u 0 5.2u 0 5.205u {vddl} 5.4u {vddl} 5.405u 0 5.6u 0 5.605u {vddl} 5.8u {vddl} 5.805u 0
+ 30u 0 30.005u {vddl} 30.2u {vddl} 30.205u 0 30.4u 0 30.405u {vddl} 30.6u {vddl} 30.605u 0 30.8u 0 30.805u {vddl} 31u {vddl} 31.005u 0 31.2u 0 31.205u {vddl} 31.4u {vddl} 31.405u 0 31.6u 0 31.605u {vddl} 31.8u {vddl} 31.805u 0
+ 44u 0 44.005u {vddl} 44.2u {vddl} 44.205u 0 44.4u 0 44.405u {vddl} 44.6u {vddl} 44.605u 0 44.8u 0 44.805u {vddl} 45u {vddl} 45.005u 0 45.2u 0 45.205u {vddl} 45.4u {vddl} 45.405u 0 45.6u 0 45.605u {vddl} 45.8u {vddl} 45.805u 0)
vtdi   tdi_s 0 pwl(0 0 3.8u 0 3.805u {vddl} 5u {vddl} 5.005u 0 43.8u 0 43.805u {vddl} 45u {vddl} 45.005u 0)
vtle   tle_s 0 pwl(0 0 5.4u 0 5.405u {vddl} 5.8u {vddl} 5.805u 0 31.4u 0 31.405u {vddl} 31.8u {vddl} 31.805u 0 45.4u 0 45.405u {vddl} 45.8u {vddl} 45.805u 0)
rpd    pd_s  pd  1k
rtck   tck_s tck 1k
rtdi   tdi_s tdi 1k
rtle   tle_s tle 1k

* DAC through 10 kOhm with 20 ns edges
vdac   dac 0 pwl(0 0.5 7u 0.5 7.02u 0.25 13u 0.25 13.02u 0.75 19u 0.75 19.02u 0.8 25u 0.8 25.02u 0.5)
rdac   dac in 10k

* tester holds atest
vatest atest 0 1.0

* load
cload  out 0 10p
rload  out 0 200k

xdut   in out atest pd tck tdi tle vddh vddl 0 hacor

* The register needs the readout bench's tolerances to store its bits.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
set wr_singlescale
set wr_vecnames
save v(out) v(dac) v(vddh) v(xdut.vbg) v(xdut.en) v(xdut.g5) v(xdut.sel_iref) v(xdut.sel_iq) $iref_devices
tran 1n 59.6u 0 10n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
let error = abs(v(out) - 5*v(dac))

meas tran err1 find error at=12.9u
meas tran err2 find error at=18.9u
meas tran err4 find error at=24.9u
meas tran err3 find error at=29.9u
meas tran vh find v(vddh) at=12.9u
* vbg from 15 us: the bandgap settles some 10 us after en, and the
* clamp is first near its level at the 0.8 V code
meas tran vbg_min min v(xdut.vbg) from=15u to=59.6u
meas tran vbg_max max v(xdut.vbg) from=15u to=59.6u
meas tran en_min min v(xdut.en) from=6u to=59.6u
meas tran g5_first min v(xdut.g5) from=6u to=31.6u
meas tran g5_low max v(xdut.g5) from=32u to=45.6u
meas tran g5_last min v(xdut.g5) from=46u to=59.6u
meas tran sel_max max v(xdut.sel_iref) from=6u to=59.6u
meas tran iq_max max v(xdut.sel_iq) from=6u to=59.6u
meas tran iref_min min iref from=6u to=59.6u
meas tran iref_max max iref from=6u to=59.6u
meas tran out_r3 find v(out) at=45.5u

if en_min < 0.9*vh
  set state_bad
end
if g5_first < 0.9*vh
  set state_bad
end
if g5_low > 0.1*vh
  set state_bad
end
if g5_last < 0.9*vh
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
if abs(out_r3 - 1.5) > 0.05
  set state_bad
end
if vbg_min < 1.3
  set state_bad
end
if vbg_max > 1.55
  set state_bad
end

let worst = err1
if err2 > worst
  let worst = err2
end
if err3 > worst
  let worst = err3
end
if err4 > worst
  let worst = err4
end
let track_error_mv = worst*1000
let out = v(out)
wrdata top_r5.dat out
if $?state_bad
  echo "state_ok = 0"
  echo "track_error_mv = nan"
  shell rm -f top_r5.dat
else
  echo "state_ok = 1"
  print track_error_mv out_r3 err4
end
.endc
.end
