Measure test cases written by ngspice wrdata
* ---------------------------------------------------------------------------
* cases.sp   Small wrdata tables for the measurement tests
* ---------------------------------------------------------------------------
* Run in this folder with: ngspice -b cases.sp

* loop: t = 1000 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), poles at 1 kHz, 2 MHz, 20 MHz
Vloop   src 0    dc 0 ac 1
Eloop1  a1  0    src 0 1000
Rloop1  a1  p1   1k
Cloop1  p1  0    159.15494n
Eloop2  a2  0    p1  0 1
Rloop2  a2  p2   1k
Cloop2  p2  0    79.577472p
Eloop3  a3  0    p2  0 1
Rloop3  a3  p3   1k
Cloop3  p3  0    7.9577472p

* thd: 1 kHz sine with 1 % second and 0.3 % third harmonic
Bsine   out 0    V = sin(6283.1853*time) + 0.01*sin(12566.371*time) + 0.003*sin(18849.556*time + 0.5)

* settle: 0.5 V to 4.0 V and back into 1 us, 20 ns rise and 1 us fall
Vstep   drive 0  pwl(0 0.5 1u 0.5 1.02u 4.0 21u 4.0 22u 0.5)
Rstep   drive step 1k
Cstep   step 0   1n

* noise: 10 kOhm into 1.5915494 nF, a 10 kHz pole
Vnoise  nin 0    dc 0 ac 1
Rnoise  nin nz   10k
Cnoise  nz  0    1.5915494n

.options reltol=1e-6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 25 10 1g
let t = v(p3)
let acl = 3 * t / (1 + t)
let mag = abs(t)
wrdata loop_ac.dat t acl mag

tran 5u 3m 0 5u
wrdata sine_tran.dat v(out)

tran 100n 41u 0 100n
wrdata step_tran.dat v(step)

noise v(nz) Vnoise dec 20 10 1meg
setplot previous
wrdata rc_noise.dat onoise_spectrum
.endc
.end
