* bg_level.sp   output level and supply current of the bandgap
* ---------------------------------------------------------------------------

vsup   vddh 0 {vdd}
ven    en 0 {vdd}
venb   enb 0 0
xbg    vddh 0 en enb vbg hacor_bg
cload  vbg 0 50f

.nodeset v(vbg)=1.4
.control
save v(vbg) i(vsup)
tran 10n 60u
meas tran vbg avg v(vbg) from=50u to=60u
meas tran isup avg i(vsup) from=50u to=60u
let idd_ua = -isup*1e6
print vbg idd_ua
.endc
.end
