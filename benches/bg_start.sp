* bg_start.sp   start-up of the bandgap under fast and slow VDDH ramps
* ---------------------------------------------------------------------------
* Four copies: a 1 us and a 1 ms VDDH ramp, each with en tied to its VDDH
* and with en rising after VDDH is up. Each is timed from the later of
* VDDH at 95 % and en high until vbg stays within 0.5 % of its value at the
* end of a 100 us window. A copy whose vbg ends below 1.0 V never started
* and is given the whole window.
* ---------------------------------------------------------------------------

* supplies
vfast   vddh_f 0 pwl(0 0 1u {vdd})
vfasten vddh_fe 0 pwl(0 0 1u {vdd})
vslow   vddh_s 0 pwl(0 0 1m {vdd})
vslowen vddh_se 0 pwl(0 0 1m {vdd})

* en 3 us after the fast ramp and 30 us after the slow one, 20 ns edges
ven_f   en_fd 0 pwl(0 0 4u 0 4.02u {vdd})
venb_f  enb_fd 0 pwl(0 0 1u {vdd} 4u {vdd} 4.02u 0)
ven_s   en_sd 0 pwl(0 0 1.03m 0 1.03002m {vdd})
venb_s  enb_sd 0 pwl(0 0 1m {vdd} 1.03m {vdd} 1.03002m 0)
ren_f   en_fd en_f 1k
renb_f  enb_fd enb_f 1k
ren_s   en_sd en_s 1k
renb_s  enb_sd enb_s 1k
vlow    enb_0 0 0

* bandgaps, each loaded like the clamp pair's gate
xft  vddh_f  0 vddh_f  enb_0 vbg_ft hacor_bg
xfd  vddh_fe 0 en_f    enb_f vbg_fd hacor_bg
xst  vddh_s  0 vddh_s  enb_0 vbg_st hacor_bg
xsd  vddh_se 0 en_s    enb_s vbg_sd hacor_bg
cft  vbg_ft 0 50f
cfd  vbg_fd 0 50f
cst  vbg_st 0 50f
csd  vbg_sd 0 50f

.control
save v(vbg_ft) v(vbg_fd) v(vbg_st) v(vbg_sd)
tran 20n 1.131m 0 200n

* windows of 100 us from the later of VDDH at 95 % and en high
let window_us = 100
let start_ft = 0.95e-6
let start_fd = 4.02e-6
let start_st = 0.95e-3
let start_sd = 1.03002e-3
meas tran final_ft find v(vbg_ft) at=100.95u
meas tran final_fd find v(vbg_fd) at=104.02u
meas tran final_st find v(vbg_st) at=1.05m
meas tran final_sd find v(vbg_sd) at=1.13002m

* last exits from the 0.5 % band, preset so a band never crossed reads 0
let dev_ft = v(vbg_ft)/final_ft - 1
let dev_fd = v(vbg_fd)/final_fd - 1
let dev_st = v(vbg_st)/final_st - 1
let dev_sd = v(vbg_sd)/final_sd - 1
let ft_high = 0
let ft_low = 0
let fd_high = 0
let fd_low = 0
let st_high = 0
let st_low = 0
let sd_high = 0
let sd_low = 0
meas tran ft_high when dev_ft=0.005 cross=LAST from=0.95u to=100.95u
meas tran ft_low when dev_ft=-0.005 cross=LAST from=0.95u to=100.95u
meas tran fd_high when dev_fd=0.005 cross=LAST from=4.02u to=104.02u
meas tran fd_low when dev_fd=-0.005 cross=LAST from=4.02u to=104.02u
meas tran st_high when dev_st=0.005 cross=LAST from=0.95m to=1.05m
meas tran st_low when dev_st=-0.005 cross=LAST from=0.95m to=1.05m
meas tran sd_high when dev_sd=0.005 cross=LAST from=1.03002m to=1.13002m
meas tran sd_low when dev_sd=-0.005 cross=LAST from=1.03002m to=1.13002m

let ft_us = (max(ft_high, ft_low) - start_ft)*1e6
let fd_us = (max(fd_high, fd_low) - start_fd)*1e6
let st_us = (max(st_high, st_low) - start_st)*1e6
let sd_us = (max(sd_high, sd_low) - start_sd)*1e6
if ft_us < 0
  let ft_us = 0
end
if fd_us < 0
  let fd_us = 0
end
if st_us < 0
  let st_us = 0
end
if sd_us < 0
  let sd_us = 0
end

* a bandgap that never left its zero state
if final_ft < 1.0
  let ft_us = window_us
end
if final_fd < 1.0
  let fd_us = window_us
end
if final_st < 1.0
  let st_us = window_us
end
if final_sd < 1.0
  let sd_us = window_us
end
print final_ft final_fd final_st final_sd ft_us fd_us st_us sd_us

let settle_us = max(max(ft_us, fd_us), max(st_us, sd_us))
print settle_us
.endc
.end
