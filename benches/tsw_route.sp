* tsw_route.sp   reference readout through the test switches alone
* ---------------------------------------------------------------------------
* atest is held at 1.0 V as on the tester. iref10 and iq100 are fed from
* ideal sources in place of the PMOS copies, with iq100 sent to the dump.
* ---------------------------------------------------------------------------

.param iin = 1u
.param iqin = 1.5u

* tester on atest
vatest    atest     0   1.0

* copies of the reference and of the output-stage current, the first
* measured where it enters
iref      0       iref_in   {iin}
vin       iref_in iref10    0
iq        0       iq100     {iqin}

* reference readout code, as the level shifters drive it
vsel_iref  sel_iref  0  {vdd}
vsel_irefb sel_irefb 0  0
vsel_iq    sel_iq    0  0
vsel_iqb   sel_iqb   0  {vdd}

xtsw iref10 iq100 atest sel_iref sel_irefb sel_iq sel_iqb 0 hacor_tsw

.control
let ok = 1

* A failed operating point leaves empty vectors, so each value is preset to
* one that fails its check, and keeps it when the let after op fails.
let iatest = 0
let idriven = 1
let vref = 0
let vq = 0
let vsel = 0
let high = 0
op
let iatest = i(vatest)
let idriven = i(vin)
let vref = v(iref10)
let vq = v(iq100)
let vsel = v(sel_iref)
let high = v(sel_iqb)
print iatest idriven vref vq vsel

* state: reference switch on, its node near atest, iq100 held by the dump
if abs(vref - 1.0) > 0.1
  let ok = 0
end
if vq < 0.3 or vq > 1.5
  let ok = 0
end
if vsel < 4.0 or high < 4.0
  let ok = 0
end

* figure
let error_pct = 100*(iatest/idriven - 1)
if ok
  echo "state_ok = 1"
  print error_pct
else
  echo "state_ok = 0"
  echo "error_pct = nan"
end
.endc
.end
