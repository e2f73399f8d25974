Semquell LNA supply rejection at 7 MHz, nominal trim code, input terminated

.include $ROOT/spice/lna.spice

* SUPPLY THROUGH 1 OHM, REFERENCE
vdd supply 0 dc {vdd} ac 0
rsupply supply vdd 1
vss vss 0 0
iref vdd iref 10u

* SOURCE, 500 OHM
vsrc src 0 dc 0 ac 1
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
op

* GAIN FROM THE SOURCE
ac lin 1 7e6 7e6
let gain = mag(v(outp) - v(outn))

* RIPPLE ON THE SUPPLY PIN
alter @vsrc[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 7e6 7e6
let ripple = mag(v(vdd))
let rejection = db(ac1.gain * ripple / mag(v(outp) - v(outn)))
let rejection_cm = db(ac1.gain * ripple / mag((v(outp) + v(outn)) / 2))
let follow_dcg = mag(v(xdut.dcg)) / ripple
let follow_dcs = mag(v(xdut.dcs)) / ripple
echo "follow_dcg = $&follow_dcg"
echo "follow_dcs = $&follow_dcs"
echo "cm_rejection_db = $&rejection_cm"
echo "rejection_db = $&rejection"
.endc
.end
