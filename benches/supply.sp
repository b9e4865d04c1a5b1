* supply.sp   output shift and rejection against VDDH
* ---------------------------------------------------------------------------
* The whole top level powers up at VDDH = 4.5 V with the output at
* mid-scale, then VDDH steps to 5.5 V. The shift of the settled output is
* taken per volt of VDDH. en and the selects come through the level shifters
* from the register, so they follow VDDH as in use. The rejection at 1 kHz
* comes from an AC run about the same running state, reached by .nodeset.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies: VDDH 4.5 V, then 5.5 V from 40 us
vddh   vddh 0 dc {vdd} ac 1 pwl(0 0 2u 4.5 40u 4.5 45u 5.5)
vddl   vddl 0 dc {vddl} pwl(0 0 0.5u 0 2.5u {vddl})

* tester pins idle through 1 kOhm; pd released at 8 us
vpd    pd_s  0 dc 0 pwl(0 0 0.5u 0 2.5u {vddl} 8u {vddl} 8.005u 0)
vidle  idle_s 0 0
rpd    pd_s  pd   1k
ridle  idle_s idle 1k

* DAC at mid-scale through 10 kOhm
vdac   dac 0 0.75
rdac   dac in 10k

vatest atest 0 1.0
cload  out 0 10p
rload  out 0 200k

xdut   in out atest pd idle idle idle vddh vddl 0 hacor

* running state for the AC run: code 0000, enabled, reference up
.nodeset v(xdut.xtest.code_0)=0 v(xdut.xtest.code_1)=0 v(xdut.xtest.code_2)=0 v(xdut.xtest.code_3)=0
.nodeset v(xdut.xtest.shift_0)=0 v(xdut.xtest.shift_1)=0 v(xdut.xtest.shift_2)=0 v(xdut.xtest.shift_3)=0
.nodeset v(xdut.por_n)={vddl} v(xdut.lost)=0
.nodeset v(xdut.en)={vdd} v(xdut.enb)=0 v(xdut.sel_iref)=0 v(xdut.sel_irefb)={vdd} v(xdut.sel_iq)=0 v(xdut.sel_iqb)={vdd}
.nodeset v(xdut.xbias.nref)=1.0 v(xdut.xbias.pref)={vdd-1.9}

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
save v(out) v(vddh) v(xdut.en) v(xdut.sel_iref) v(xdut.sel_iq) $iref_devices
tran 10n 80u 0 50n
let iref = 0*time
foreach device $iref_devices
  let iref = iref + abs($device)
end
meas tran vh find v(vddh) at=79u
meas tran out_low avg v(out) from=35u to=40u
meas tran out_high avg v(out) from=75u to=80u
meas tran en_low find v(xdut.en) at=39u
meas tran en_high find v(xdut.en) at=79u
meas tran sel_max max v(xdut.sel_iref) from=20u to=80u
meas tran iq_max max v(xdut.sel_iq) from=20u to=80u
meas tran iref_min min iref from=20u to=80u
meas tran iref_max max iref from=20u to=80u
if en_low < 0.9*4.5
  set state_bad
end
if en_high < 0.9*vh
  set state_bad
end
if sel_max > 0.45
  set state_bad
end
if iq_max > 0.45
  set state_bad
end
if iref_min < 4e-6
  set state_bad
end
if iref_max > 25e-6
  set state_bad
end
let shift_mv = abs(out_high - out_low)*1000
print out_low out_high shift_mv
set shift_mv = "$&shift_mv"

op
let iref_op = 0
foreach device $iref_devices
  let iref_op = iref_op + abs($device)
end
print iref_op v(out) v(xdut.en)
if iref_op < 4e-6
  set state_bad
end
if v(xdut.en) < 0.9*v(vddh)
  set state_bad
end
ac lin 1 1k 1k
let rejection = -db(v(out))
print rejection

if $?state_bad
  echo "state_ok = 0"
  echo "supply_shift_mv_per_v = nan"
else
  echo "state_ok = 1"
  echo "supply_shift_mv_per_v = $shift_mv"
  let psrr_1k_db = rejection
  print psrr_1k_db
end
.endc
.end
