* fb_ratio.sp   feedback factor of the divider in both gain ranges
* ---------------------------------------------------------------------------
* The divider alone, with out held at 4.0 V and fb loaded by a capacitor in
* place of the core's input gates. Range 3 (g5 low) and range 5 (g5 high)
* are two operating points of one run, so both see the same mismatch sample.
* ---------------------------------------------------------------------------

* out and the range controls
vout   out   0 4.0
vg5    g5_s  0 0
vg5b   g5b_s 0 {vdd}
rg5    g5_s  g5  1k
rg5b   g5b_s g5b 1k

* divider, loaded by the core's input gates
xfb    out fb fb3 0 g5 g5b hacor_fb
cin    fb  0 0.2p

.control
let ok = 1

* A failed operating point leaves empty vectors, so each figure is preset
* to a value that fails its check, and keeps it when the let after op fails.

* range 3
let out3 = 0
let ratio3 = 0
let g5_3 = 1e3
let g5b_3 = 0
let high = 0
op
let out3 = v(out)
let ratio3 = v(fb)/v(out)
let g5_3 = v(g5)
let g5b_3 = v(g5b)
let high = v(g5b_s)
print out3 ratio3 g5_3 g5b_3
if abs(out3 - 4.0) > 1e-3
  let ok = 0
end
if g5_3 > 0.1*high
  let ok = 0
end
if g5b_3 < 0.9*high
  let ok = 0
end

* range 5
set level = "$&high"
alter vg5 dc = $level
alter vg5b dc = 0
let out5 = 0
let ratio5 = 0
let g5_5 = 0
let g5b_5 = 1e3
op
let out5 = v(out)
let ratio5 = v(fb)/v(out)
let g5_5 = v(g5)
let g5b_5 = v(g5b)
print out5 ratio5 g5_5 g5b_5
if abs(out5 - 4.0) > 1e-3
  let ok = 0
end
if g5_5 < 0.9*high
  let ok = 0
end
if g5b_5 > 0.1*high
  let ok = 0
end

* figures
let error_pct = 100*(ratio3*3 - 1)
let error5_pct = 100*(ratio5*5 - 1)
if ok
  echo "state_ok = 1"
  print error_pct error5_pct
else
  echo "state_ok = 0"
  echo "error_pct = nan"
  echo "error5_pct = nan"
end
.endc
.end
