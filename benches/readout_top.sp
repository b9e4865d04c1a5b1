* readout_top.sp   reference-current readout through the register
* ---------------------------------------------------------------------------
* Code 0101 is shifted in on tck after power-up. With atest held at 1.0 V
* the current out of atest is compared with one tenth of the
* reference-branch current. The sampled readout runs the copy's own blocks
* in benches/readout.sp; this whole-top run shows the register's path.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies
vddh   vddh 0 pwl(0 0 1u {vdd})
vddl   vddl 0 pwl(0 0 0.2u 0 1.2u {vddl})

* tester pins through 1 kOhm with 5 ns edges: code 0101 at 4 us
vpd    pd_s  0 0
vtck   tck_s 0 pwl(0 0 4u 0 4.005u {vddl} 4.2u {vddl} 4.205u 0 4.4u 0 4.405u {vddl} 4.6u {vddl} 4.605u 0 4.8u 0 4.805u {vddl} 5u {vddl} 5.005u 0 5.2u 0 5.205u {vddl} 5.4u {vddl} 5.405u 0 5.6u 0 5.605u {vddl} 5.8u {vddl} 5.805u 0)
vtdi   tdi_s 0 pwl(0 0 4.2u 0 4.205u {vddl} 4.6u {vddl} 4.605u 0 5u 0 5.005u {vddl} 5.4u {vddl} 5.405u 0)
vtle   tle_s 0 pwl(0 0 5.4u 0 5.405u {vddl} 5.8u {vddl} 5.805u 0)
rpd    pd_s  pd  1k
rtck   tck_s tck 1k
rtdi   tdi_s tdi 1k
rtle   tle_s tle 1k

* DAC through 10 kOhm
vdac   dac 0 0.75
rdac   dac in 10k

* tester holds atest at 1.0 V and measures the current out of it
vatest atest 0 1.0
cload  out 0 10p
rload  out 0 200k

xdut   in out atest pd tck tdi tle vddh vddl 0 hacor

* The kit's flip-flops have no junction or wire capacitance, and at the
* default tolerances a master latch can flip inside one step and store a
* wrong bit with no warning. These tolerances with a 10 ns maximum step
* loaded the code at tt, ss_cold and ff_hot and in 30 mismatch samples;
* the default tolerances did not, and a 2 ns step took twice as long.
* The state check still guards each run.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
save v(out) v(vddh) i(vatest) v(xdut.en) v(xdut.sel_iref) v(xdut.sel_iq) $iref_devices
tran 1n 9u 0 10n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=8.5u
meas tran en_end find v(xdut.en) at=8.5u
meas tran sel_end find v(xdut.sel_iref) at=8.5u
meas tran other_end find v(xdut.sel_iq) at=8.5u
meas tran iref_end find iref at=8.5u
meas tran atest_ua find i(vatest) at=8.5u
if en_end < 0.9*vh
  set state_bad
end
if sel_end < 0.9*vh
  set state_bad
end
if other_end > 0.1*vh
  set state_bad
end
if iref_end < 4e-6
  set state_bad
end
if iref_end > 25e-6
  set state_bad
end
let iref_error_pct = (atest_ua/(iref_end/10) - 1)*100
if $?state_bad
  echo "state_ok = 0"
  echo "iref_error_pct = nan"
else
  echo "state_ok = 1"
  print iref_error_pct
end
.endc
.end
