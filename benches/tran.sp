Semquell LNA large-signal testbench, 7 MHz tone, nominal trim code

.include $ROOT/spice/lna.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* SOURCE
* 3.4 mV peak gives about 100 mV peak differential output
vsrc src 0 dc 0 sin(0 3.4m 7e6)
rs src sx 500
cblk sx in 1n

* LOADS
cloadp outp 0 10p
cloadn outn 0 10p

* TRIM, NOMINAL CODE 6
vtrim_hi trim_hi 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 trim_hi trim1 1k
rtrim2 trim_hi trim2 1k
rtrim3 0 trim3 1k

* TIME-GAIN STEP 0
rstep1 0 t1 1k
rstep2 0 t2 1k
rstep3 0 t3 1k
rstep4 0 t4 1k
rstep5 0 t5 1k
rstep6 0 t6 1k
rstep7 0 t7 1k

xdut vdd vss in outp outn iref trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7 lna

.control
save v(outp) v(outn)
tran 0.5n 12u 0 0.5n

* HARMONICS
* correlate over the last ten cycles, after the coupling networks settle
linearize
let vd = v(outp) - v(outn)
let w = 2 * pi * 7e6
let s1 = vd * sin(w * time)
let c1 = vd * cos(w * time)
let s2 = vd * sin(2 * w * time)
let c2 = vd * cos(2 * w * time)
let tstop = 12e-6
let tstart = tstop - 10 / 7e6
meas tran is1 integ s1 from=$&tstart to=$&tstop
meas tran ic1 integ c1 from=$&tstart to=$&tstop
meas tran is2 integ s2 from=$&tstart to=$&tstop
meas tran ic2 integ c2 from=$&tstart to=$&tstop
let first = 2 / (tstop - tstart) * sqrt(is1^2 + ic1^2)
let second = 2 / (tstop - tstart) * sqrt(is2^2 + ic2^2)
let gain = db(first / 3.4e-3)
let hd2 = db(second / first)
let out_mv = first * 1e3
echo "out_mv = $&out_mv"
echo "gain_db = $&gain"
echo "hd2_dbc = $&hd2"
.endc
.end
