* vddl_off.sp   output held low while VDDL is absent
* ---------------------------------------------------------------------------
* Phase 1: VDDH ramps up with VDDL at 0 V; the output is read at 20 us.
* Phase 2: VDDL comes up at 25 us and the driver runs at mid-scale (checked
* at 45 us, en high); VDDL then ramps to 0 V from 50 us to 51 us, and the
* output is read 10 us after VDDL is gone.
* Phase 3: VDDL returns at 65 us and code 1110 is loaded at 71.6 us, so the
* driver runs in range 5 (checked at 80 us). VDDL is lost from 82 us to
* 90 us; after it returns, por_n has reset the register and the driver
* must come back in range 3 at three times the DAC (read at 105 us).
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies
vddh   vddh 0 pwl(0 0 2u {vdd})
vddl   vddl 0 pwl(0 0 25u 0 27u {vddl} 50u {vddl} 51u 0 65u 0 67u {vddl} 82u {vddl} 83u 0 90u 0 92u {vddl})

* tester pins through 1 kOhm with 5 ns edges: code 1110 at 70 us
vpd    pd_s  0 0
vtck   tck_s 0 pwl(0 0 70u 0 70.005u {vddl} 70.2u {vddl} 70.205u 0 70.4u 0 70.405u {vddl} 70.6u {vddl} 70.605u 0 70.8u 0 70.805u {vddl} 71u {vddl} 71.005u 0 71.2u 0 71.205u {vddl} 71.4u {vddl} 71.405u 0 71.6u 0 71.605u {vddl} 71.8u {vddl} 71.805u 0)
vtdi   tdi_s 0 pwl(0 0 69.8u 0 69.805u {vddl} 71u {vddl} 71.005u 0)
vtle   tle_s 0 pwl(0 0 71.4u 0 71.405u {vddl} 71.8u {vddl} 71.805u 0)
rpd    pd_s  pd  1k
rtck   tck_s tck 1k
rtdi   tdi_s tdi 1k
rtle   tle_s tle 1k

* DAC through 10 kOhm
vdac   dac 0 0.75
rdac   dac in 10k

vatest atest 0 1.0
cload  out 0 10p
rload  out 0 200k

xdut   in out atest pd tck tdi tle vddh vddl 0 hacor

* The register needs the readout bench's tolerances to store its bits.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
save v(out) v(vddh) v(xdut.vbg) v(xdut.en) v(xdut.g5) v(xdut.lost) v(xdut.sel_iref) v(xdut.sel_iq) $iref_devices
tran 1n 105u 0 10n
meas tran vh find v(vddh) at=20u
meas tran out_off find v(out) at=20u
meas tran lost_off find v(xdut.lost) at=20u
meas tran out_run find v(out) at=45u
meas tran en_run find v(xdut.en) at=45u
meas tran sel_run find v(xdut.sel_iref) at=45u
meas tran iq_run find v(xdut.sel_iq) at=45u
let ibranch = 0*time
foreach device $iref_devices
  let ibranch = ibranch + abs($device)
end
meas tran iref_run find ibranch at=45u
meas tran out_lost find v(out) at=61u
meas tran en_lost find v(xdut.en) at=61u
meas tran out_r5 find v(out) at=80u
meas tran g5_r5 find v(xdut.g5) at=80u
meas tran vbg_r5 find v(xdut.vbg) at=80u
meas tran en_back find v(xdut.en) at=105u
meas tran g5_back find v(xdut.g5) at=105u
meas tran out_back find v(out) at=105u
let iref_run = abs(iref_run)
if lost_off < 0.9*vh
  set state_bad
end
if en_run < 0.9*vh
  set state_bad
end
if sel_run > 0.1*vh
  set state_bad
end
if iq_run > 0.1*vh
  set state_bad
end
if iref_run < 4e-6
  set state_bad
end
if abs(out_run - 2.25) > 0.05
  set state_bad
end
if g5_r5 < 0.9*vh
  set state_bad
end
if vbg_r5 < 1.3
  set state_bad
end
if vbg_r5 > 1.55
  set state_bad
end
if abs(out_r5 - 3.75) > 0.05
  set state_bad
end
if en_back < 0.9*vh
  set state_bad
end
let off_mv = abs(out_off)*1000
let lost_mv = abs(out_lost)*1000
let out_mv = off_mv
if lost_mv > off_mv
  let out_mv = lost_mv
end
let return_mv = abs(out_back - 3*0.75)*1000
print off_mv lost_mv g5_back
if $?state_bad
  echo "state_ok = 0"
  echo "out_mv = nan"
  echo "return_mv = nan"
else
  echo "state_ok = 1"
  print out_mv return_mv
end
.endc
.end
