* offset_share.sp   input offset sensitivity to each device's threshold
* ---------------------------------------------------------------------------
* Whole top level at mid-scale, steered to the running state as in the
* offset bench. Each device's threshold is moved by 1 mV in turn and the
* output shift, divided by the closed-loop gain, gives the input-referred
* offset per mV of threshold. The kit draws mismatch as delvto with a sigma of
* 8.2 mV um (NMOS) or 12 mV um (PMOS) over sqrt(W L), from which each
* device's share of the offset sigma follows.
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
vdac   dac 0 dc 0.75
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
.nodeset v(xdut.xbias.nref)=1.0 v(xdut.xbias.pref)={vdd-1.9}

.control
set iref_devices = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
let outs = vector(8)
op
let iref_op = 0
foreach device $iref_devices
  let iref_op = iref_op + abs($device)
end
print iref_op v(xdut.en) v(out)
let outs[0] = v(out)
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

* gm of the signal-path devices
let gm_pair = @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xcore.xm1b.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_sink = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_mirror = @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let sink_ratio = gm_sink/gm_pair
let mirror_ratio = gm_mirror/gm_pair
print gm_pair gm_sink gm_mirror sink_ratio mirror_ratio

* input pair, one device of four
let value = @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set base = "$&value"
let value = value + 1e-3
set step = "$&value"
alter @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $step
op
let outs[1] = v(out)
alter @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $base

* fold sink
let value = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set base = "$&value"
let value = value + 1e-3
set step = "$&value"
alter @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $step
op
let outs[2] = v(out)
alter @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $base

* mirror load
let value = @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set base = "$&value"
let value = value + 1e-3
set step = "$&value"
alter @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $step
op
let outs[3] = v(out)
alter @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $base

* NMOS cascode
let value = @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set base = "$&value"
let value = value + 1e-3
set step = "$&value"
alter @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $step
op
let outs[4] = v(out)
alter @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $base

* PMOS cascode
let value = @m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set base = "$&value"
let value = value + 1e-3
set step = "$&value"
alter @m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $step
op
let outs[5] = v(out)
alter @m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $base

* output driver
let value = @m.xdut.xcore.xmdr.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set base = "$&value"
let value = value + 1e-3
set step = "$&value"
alter @m.xdut.xcore.xmdr.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $step
op
let outs[6] = v(out)
alter @m.xdut.xcore.xmdr.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $base

* output source
let value = @m.xdut.xcore.xmsrc.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set base = "$&value"
let value = value + 1e-3
set step = "$&value"
alter @m.xdut.xcore.xmsrc.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $step
op
let outs[7] = v(out)
alter @m.xdut.xcore.xmsrc.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $base

* input mV per mV of threshold, then sigma shares in mV
let sensitivity = abs(outs - outs[0])/3e-3
let pair_mv     = sensitivity[1]*12/sqrt(20*2)*2
let sink_mv     = sensitivity[2]*8.2/sqrt(80*8)*sqrt(2)
let mirror_mv   = sensitivity[3]*12/sqrt(72*4)*sqrt(2)
let ncascode_mv = sensitivity[4]*8.2/sqrt(30*1)*sqrt(2)
let pcascode_mv = sensitivity[5]*12/sqrt(18*1)*sqrt(2)
let driver_mv   = sensitivity[6]*8.2/sqrt(50*1)
let source_mv   = sensitivity[7]*12/sqrt(120*1)
let total_mv = sqrt(pair_mv^2 + sink_mv^2 + mirror_mv^2 + ncascode_mv^2 + pcascode_mv^2 + driver_mv^2 + source_mv^2)
print sensitivity
print pair_mv sink_mv mirror_mv ncascode_mv pcascode_mv driver_mv source_mv
if $?state_bad
  echo "state_ok = 0"
  echo "total_mv = nan"
else
  echo "state_ok = 1"
  print total_mv
end
.endc
.end
