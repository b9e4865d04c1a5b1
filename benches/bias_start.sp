* bias_start.sp   start-up of the reference under fast and slow VDDH ramps
* ---------------------------------------------------------------------------
* Two copies of the reference, each with en at its own VDDH: xfast sees a
* 1 us ramp and xslow a 1 ms ramp. Each is timed from VDDH at 95 % until
* its reference-branch current stays within 2 % of its value at the end of
* a 100 us window. A copy left at zero current is given the whole window.
* ---------------------------------------------------------------------------

* supplies
vfast  vddh_fast 0 pwl(0 0 1u {vdd})
vslow  vddh_slow 0 pwl(0 0 1m {vdd})

* references, enabled from the start
venb   enb 0 0
xfast  vddh_fast 0 vddh_fast enb vbp_f vbpc_f vbn_f vbnc_f iref_f hacor_bias
xslow  vddh_slow 0 vddh_slow enb vbp_s vbpc_s vbn_s vbnc_s iref_s hacor_bias

* copy outputs held at the dump's level
vcopy_f iref_f 0 1.0
vcopy_s iref_s 0 1.0

.control
set fast_devices = ( `python3 $ROOT/benches/branch.py reference xfast cells.spice` )
set slow_devices = ( `python3 $ROOT/benches/branch.py reference xslow cells.spice` )
save v(vddh_fast) v(vddh_slow) $fast_devices $slow_devices
tran 20n 1.05m 0 200n

let ifast = 0*time
foreach device $fast_devices
  let ifast = ifast + abs($device)
end
let islow = 0*time
foreach device $slow_devices
  let islow = islow + abs($device)
end

* windows: 0.95 us to 100.95 us, and 0.95 ms to 1.05 ms
let window_us = 100
meas tran final_fast find ifast at=100.95u
meas tran final_slow find islow at=1.05m

* last exits from the 2 % band, preset so a band never crossed reads 0
let dev_fast = ifast/final_fast - 1
let dev_slow = islow/final_slow - 1
let fast_high = 0
let fast_low = 0
let slow_high = 0
let slow_low = 0
meas tran fast_high when dev_fast=0.02 cross=LAST from=0.95u to=100.95u
meas tran fast_low when dev_fast=-0.02 cross=LAST from=0.95u to=100.95u
meas tran slow_high when dev_slow=0.02 cross=LAST from=0.95m to=1.05m
meas tran slow_low when dev_slow=-0.02 cross=LAST from=0.95m to=1.05m

let fast_exit = fast_high
if fast_low > fast_high
  let fast_exit = fast_low
end
let slow_exit = slow_high
if slow_low > slow_high
  let slow_exit = slow_low
end
let fast_us = (fast_exit - 0.95e-6)*1e6
let slow_us = (slow_exit - 0.95e-3)*1e6
if fast_us < 0
  let fast_us = 0
end
if slow_us < 0
  let slow_us = 0
end

* a reference that never left its zero state
if final_fast < 4e-6
  let fast_us = window_us
end
if final_slow < 4e-6
  let slow_us = window_us
end
print final_fast final_slow fast_us slow_us

let settle_us = fast_us
if slow_us > fast_us
  let settle_us = slow_us
end
print settle_us
.endc
.end
