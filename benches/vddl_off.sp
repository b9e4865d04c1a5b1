* vddl_off.sp   output held low while VDDL is absent
* ---------------------------------------------------------------------------
* Phase 1: VDDH ramps up with VDDL at 0 V; the output is read at 20 us.
* Phase 2: VDDL comes up at 25 us and the driver runs at mid-scale (checked
* at 45 us, en high); VDDL then ramps to 0 V from 50 us to 51 us, and the
* output is read 10 us after VDDL is gone.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies
vddh   vddh 0 pwl(0 0 2u {vdd})
vddl   vddl 0 pwl(0 0 25u 0 27u {vddl} 50u {vddl} 51u 0)

* tester pins idle through 1 kOhm
vidle  idle_s 0 0
ridle  idle_s idle 1k

* DAC through 10 kOhm
vdac   dac 0 0.75
rdac   dac in 10k

vatest atest 0 1.0
cload  out 0 10p
rload  out 0 200k

xdut   in out atest idle idle idle idle vddh vddl 0 hacor

.control
save v(out) v(vddh) v(xdut.en) v(xdut.lost) v(xdut.sel_iref) v(xdut.sel_iq) @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 61u 0 50n
meas tran vh find v(vddh) at=20u
meas tran out_off find v(out) at=20u
meas tran lost_off find v(xdut.lost) at=20u
meas tran out_run find v(out) at=45u
meas tran en_run find v(xdut.en) at=45u
meas tran sel_run find v(xdut.sel_iref) at=45u
meas tran iq_run find v(xdut.sel_iq) at=45u
meas tran iref_run find @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] at=45u
meas tran out_lost find v(out) at=61u
meas tran en_lost find v(xdut.en) at=61u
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
let off_mv = abs(out_off)*1000
let lost_mv = abs(out_lost)*1000
let out_mv = off_mv
if lost_mv > off_mv
  let out_mv = lost_mv
end
print off_mv lost_mv
if $?state_bad
  echo "state_ok = 0"
  echo "out_mv = nan"
else
  echo "state_ok = 1"
  print out_mv
end
.endc
.end
