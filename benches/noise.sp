* noise.sp   output noise with the 10 kOhm DAC source
* ---------------------------------------------------------------------------
* A .noise estimate of the whole top level in normal mode at mid-scale.
* ngspice can't ramp the supplies here, so the register, the level
* shifters and the reference are steered to their running state with
* .nodeset; the operating point is then checked like any other run.
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies
vddh   vddh 0 {vdd}
vddl   vddl 0 {vddl}

* tester pins idle through 1 kOhm
vidle  idle_s 0 0
ridle  idle_s idle 1k

* DAC at mid-scale through 10 kOhm
vdac   dac 0 dc 0.75 ac 1
rdac   dac in 10k

vatest atest 0 1.0
cload  out 0 10p
rload  out 0 200k

xdut   in out atest idle idle idle idle vddh vddl 0 hacor

* running state: code 0000, enabled, reference up
.nodeset v(xdut.xtest.code_0)=0 v(xdut.xtest.code_1)=0 v(xdut.xtest.code_2)=0 v(xdut.xtest.code_3)=0
.nodeset v(xdut.xtest.shift_0)=0 v(xdut.xtest.shift_1)=0 v(xdut.xtest.shift_2)=0 v(xdut.xtest.shift_3)=0
.nodeset v(xdut.por_n)={vddl} v(xdut.lost)=0
.nodeset v(xdut.en)={vdd} v(xdut.enb)=0 v(xdut.sel_iref)=0 v(xdut.sel_irefb)={vdd} v(xdut.sel_iq)=0 v(xdut.sel_iqb)={vdd}
.nodeset v(xdut.g5)=0 v(xdut.g5b)={vdd}
.nodeset v(xdut.xbias.nref)=1.0 v(xdut.xbias.pref)={vdd-1.9}

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
set wr_singlescale
set wr_vecnames
op
let iref_op = 0
foreach device $iref_devices
  let iref_op = iref_op + abs($device)
end
print iref_op v(out) v(xdut.en) v(xdut.sel_iref) v(xdut.sel_iq)
if iref_op < 4e-6
  set state_bad
end
if iref_op > 25e-6
  set state_bad
end
if v(xdut.en) < 0.9*v(vddh)
  set state_bad
end
if v(xdut.sel_iref) > 0.1*v(vddh)
  set state_bad
end
if v(xdut.sel_iq) > 0.1*v(vddh)
  set state_bad
end

* the last argument lists each device's share over 100 Hz to 100 kHz
noise v(out) vdac dec 40 100 100k 1
setplot noise2
print onoise_total
print all > contributors.txt
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
if $?state_bad
  echo "state_ok = 0"
  shell rm -f noise.dat
else
  echo "state_ok = 1"
end
.endc
.end
