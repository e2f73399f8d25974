Semquell LNA supply power at trim code 15, supply and reference ramped from zero

.include $ROOT/spice/lna.spice

* SUPPLY AND REFERENCE RAMPS
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 10u 10u)

* SOURCE
vsrc src 0 0
rs src sx 500
cblk sx in 1n

* LOADS
cloadp outp 0 10p
cloadn outn 0 10p

* TRIM, CODE 15
* the bits follow the supply, so no junction is forward biased during the ramp
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 vdd trim3 1k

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
save vdd#branch v(vdd) v(xdut.dcs) v(xdut.dcg) v(in) @m.xdut.xbias.xngm_b.msky130_fd_pr__nfet_01v8[id]
tran 20n 150u 0 20n
let psupply = -v(vdd) * vdd#branch
meas tran pavg avg psupply from=130u to=150u
meas tran pearly avg psupply from=110u to=120u
let power_mw = pavg * 1e3
let drift_pct = 100 * (pavg - pearly) / pavg
* the time-gain stage's constant-gm reference, which has its own zero-current state
meas tran startup avg @m.xdut.xbias.xngm_b.msky130_fd_pr__nfet_01v8[id] from=130u to=150u
let startup_ua = startup * 1e6
echo "drift_pct = $&drift_pct"
echo "startup_ua = $&startup_ua"
echo "power_mw = $&power_mw"
.endc
.end
