Semquell LNA small-signal testbench, nominal trim code

.include $ROOT/spice/lna.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* SOURCE
* 500 ohm source, noiseless here because its 290 K noise is added below
vsrc src 0 dc 0 ac 1
rs src sx 500 noisy=0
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

* RESPONSE
ac dec 100 1e5 1e9
let h = mag(v(outp) - v(outn))
let f = real(frequency)
meas ac h7 find h at=7e6
meas ac hpeak max h from=7e6 to=1e9

* f-3dB, first crossing 3 dB below the passband peak, above the peak
let peak = 0
let k = 1
while k < length(h)
  if h[k] > h[peak]
    let peak = k
  end
  let k = k + 1
end
let hcut = h[peak] / sqrt(2)
let f3db = 0
let k = peak + 1
while k < length(h)
  if h[k] < hcut
    let ratio = (db(hcut) - db(h[k - 1])) / (db(h[k]) - db(h[k - 1]))
    let f3db = 10^(log10(f[k - 1]) + ratio * (log10(f[k]) - log10(f[k - 1])))
    break
  end
  let k = k + 1
end

* FIGURES AT 7 MHZ
ac lin 1 7e6 7e6
let hd = v(outp) - v(outn)
let gain = db(hd)
let cm = db((v(outp) + v(outn)) / 2 / hd)
let iin = (v(sx) - v(in)) * j(2 * pi * 7e6 * 1e-9)
let zin = v(in) / iin
let s11 = db((zin - 500) / (zin + 500))

* NOISE AT 7 MHZ
noise v(outp,outn) vsrc lin 1 7e6 7e6
let nsrc = 4 * 1.380649e-23 * 290 * 500 * mag(ac2.hd)^2
let nf = 10 * log10(1 + onoise_spectrum^2 / nsrc)

let f3db_mhz = ac1.f3db / 1e6
* the 7 MHz point itself bounds the peak from below
let hpeak_all = ac1.hpeak
if hpeak_all < ac1.h7
  let hpeak_all = ac1.h7
end
let peaking = db(hpeak_all / ac1.h7)
echo "gain_db = $&ac2.gain"
if ac1.f3db > 0
  echo "f3db_mhz = $&f3db_mhz"
else
  echo "# no -3 dB crossing below 1 GHz, so f3db_mhz is not given"
end
echo "nf_db = $&nf"
echo "s11_db = $&ac2.s11"
echo "cm_db = $&ac2.cm"
echo "peaking_db = $&peaking"
.endc
.end
