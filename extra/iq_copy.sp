* iq_copy.sp   output-current copy against the output level
* ---------------------------------------------------------------------------
* Operating points of the analog path with iq100 held at 1.0 V, as the
* test switch holds it in code 0110. At each output level the copy is
* compared with one hundredth of the output source (xcore.xmsrc), beside
* the Vsd of the source and of the copy (xcore.xmq).
* ---------------------------------------------------------------------------
.include ../spice/hacor.spice
.param vddl=1.8

* supplies and controls
vdd    vddh 0 {vdd}
ven    en_s  0 {vdd}
venb   enb_s 0 0
ren    en_s  en  1k
renb   enb_s enb 1k

* DAC through its 10 kOhm source
vdac   dac 0 dc 1.33333
rdac   dac in 10k

* analog path
xbias  vddh 0 en enb vbp vbpc vbn vbnc iref10 hacor_bias
xcore  in fb out vbp vbpc vbn vbnc en enb iq100 vddh 0 hacor_core
xfb    out fb 0 hacor_fb
cwfb   fb 0 20f
cwout  out 0 100f
vref   iref10 0 0.1
viq    iq100  0 1.0

* load
cload  out 0 10p
rload  out 0 200k

.control
let outs = vector(5)
let errors = vector(5)
let source_vsd = vector(5)
let source_vdsat = vector(5)
let k = 0
foreach level 1.0 1.13333 1.33333 1.5 1.6
  alter vdac dc = $level
  op
  let source = abs(@m.xcore.xmsrc.msky130_fd_pr__pfet_g5v0d10v5[id])
  let outs[k] = v(out)
  let errors[k] = (abs(i(viq))/(source/100) - 1)*100
  let source_vsd[k] = v(vddh) - v(out)
  let source_vdsat[k] = abs(@m.xcore.xmsrc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let copy_vsd = v(vddh) - v(xcore.q1)
  let k = k + 1
end
print outs source_vsd source_vdsat errors

* the copy's Vsd is set by its cascode and does not move with the output
let copy_error_pct = errors[2]
print copy_vsd copy_error_pct
.endc
.end
