* bg_latch.sp   recovery of the bandgap from its high states
* ---------------------------------------------------------------------------

* supply and enable, on from the start
vsup   vddh 0 {vdd}
ven    en 0 {vdd}
venb   enb 0 0

* normal start, the high state, and x at VDDH with MPP fully on
xnorm  vddh 0 en enb vbg_norm hacor_bg
xhigh  vddh 0 en enb vbg_high hacor_bg
xfull  vddh 0 en enb vbg_full hacor_bg
cnorm  vbg_norm 0 50f
chigh  vbg_high 0 50f
cfull  vbg_full 0 50f

* Under uic every node without an .ic starts at 0 V, sy included, so both
* high copies also begin with the start-up kick on x.
.ic v(vbg_high)=4.2 v(xhigh.x)=2.6 v(xhigh.vg)=2.4 v(xhigh.vm)=2.6 v(xhigh.tail)=2.7
.ic v(xfull.x)={vdd} v(xfull.vg)=0

.control
save v(vbg_norm) v(vbg_high) v(vbg_full)
tran 20n 100u uic

* levels just after the start, and at the end of the window
meas tran vbg_start_high find v(vbg_high) at=0.2u
meas tran vbg_start_full find v(vbg_full) at=0.2u
meas tran vbg_ref find v(vbg_norm) at=100u
meas tran vbg_end_high find v(vbg_high) at=100u
meas tran vbg_end_full find v(vbg_full) at=100u
echo "vbg_end = $&vbg_end_high"
echo "vbg_end = $&vbg_end_full"

* worse distance from the normal level, in volts
let latch_v = max(abs(vbg_end_high - vbg_ref), abs(vbg_end_full - vbg_ref))
print latch_v
.endc
.end
