* readout.sp   reference-current readout of the copy's own blocks
* ---------------------------------------------------------------------------
* The reference, one level shifter and the test switches, without the core
* and the register. Every device whose mismatch moves the copy is here:
* the reference branch, the copy and its cascode, and the switches. en is
* held at VDDH. sel_iref is raised through the level shifter from a
* VDDL-level input, as the register does for code 0101, and iq100 gets an
* ideal current in place of the core's output-current copy. The current out
* of atest is compared with one tenth of the reference-branch current in
* the same run and mismatch sample.
* ---------------------------------------------------------------------------
.param vddl=1.8

* supplies
vddh   vddh 0 pwl(0 0 1u {vdd})
vddl   vddl 0 {vddl}

* reference, always enabled
venb   enb 0 0
xbias  vddh 0 vddh enb vbp vbpc vbn vbnc iref10 hacor_bias

* reference-readout select through the level shifter from 6 us
vin    sel_l  0 pwl(0 0 6u 0 6.005u {vddl})
vinb   selb_l 0 pwl(0 {vddl} 6u {vddl} 6.005u 0)
vlost  lost   0 0
xls    sel_l selb_l sel_iref sel_irefb lost vddh 0 hacor_ls

* output-current readout off, its copy into the dump
vsq    sel_iq  0 0
vsqb   sel_iqb 0 pwl(0 0 1u {vdd})
iq100  vddh iq100 1.5u

* tester holds atest at 1.0 V and measures the current out of it
vatest atest 0 1.0

xtsw   iref10 iq100 atest sel_iref sel_irefb sel_iq sel_iqb 0 hacor_tsw

* Under the trapezoidal rule the current of vatest alternated from step to
* step by up to 2 % about the switch's channel current and never settled.
* Gear integration gives the channel current from 0.1 us after the switch.
.options method=gear

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xbias cells.spice` )
save v(vddh) i(vatest) v(sel_iref) v(sel_irefb) $iref_devices
tran 2n 8u 0 10n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=7.5u
meas tran sel_end find v(sel_iref) at=7.5u
meas tran other_end find v(sel_irefb) at=7.5u
meas tran iref_end find iref at=7.5u
meas tran atest_ua find i(vatest) at=7.5u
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
