* readout.sp   reference-current readout on atest
* ---------------------------------------------------------------------------
* Code 0101 is shifted in on tck after power-up. With atest held at 1.0 V
* the current out of atest is compared with one tenth of the drain current
* of the reference-branch transistor (xbias.xmp2), in the same run and
* mismatch sample.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies
vddh   vddh 0 pwl(0 0 1u {vdd})
vddl   vddl 0 pwl(0 0 0.2u 0 1.2u {vddl})

* tester pins through 1 kOhm with 5 ns edges: code 0101 at 5 us
vpd    pd_s  0 0
vtck   tck_s 0 pwl(0 0 5.1u 0 5.105u {vddl} 5.3u {vddl} 5.305u 0 5.5u 0 5.505u {vddl} 5.7u {vddl} 5.705u 0 5.9u 0 5.905u {vddl} 6.1u {vddl} 6.105u 0 6.3u 0 6.305u {vddl} 6.5u {vddl} 6.505u 0 6.7u 0 6.705u {vddl} 6.9u {vddl} 6.905u 0)
vtdi   tdi_s 0 pwl(0 0 5.3u 0 5.305u {vddl} 5.7u {vddl} 5.705u 0 6.1u 0 6.105u {vddl} 6.5u {vddl} 6.505u 0)
vtle   tle_s 0 pwl(0 0 6.5u 0 6.505u {vddl} 6.9u {vddl} 6.905u 0)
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
save v(out) v(vddh) i(vatest) v(xdut.en) v(xdut.sel_iref) v(xdut.sel_iq) @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1n 12u 0 10n
let iref = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id])
let reference = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran vh find v(vddh) at=11.5u
meas tran en_end find v(xdut.en) at=11.5u
meas tran sel_end find v(xdut.sel_iref) at=11.5u
meas tran other_end find v(xdut.sel_iq) at=11.5u
meas tran iref_end find iref at=11.5u
meas tran atest_ua find i(vatest) at=11.5u
meas tran reference_ua find reference at=11.5u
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
let iref_error_pct = (atest_ua/(reference_ua/10) - 1)*100
if $?state_bad
  echo "state_ok = 0"
  echo "iref_error_pct = nan"
else
  echo "state_ok = 1"
  print iref_error_pct
end
.endc
.end
