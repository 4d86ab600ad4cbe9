ALDEP vref: tap transfer, ladder current and code-step settling of vref_dac
* ---------------------------------------------------------------------------
* vref.sp            VREF DAC transfer and settling bench
* ---------------------------------------------------------------------------
.include cells/vref_dac.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vddq    vddq  0  {vddq}
Vdd     vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Code sources
* ---------------------------------------------------------------------------
* Each code pin is a static bit of vcode (swept in dc) in series with a step
* source (used in transient). With vcode at 0 the even code steps 0 to 63
* at 2 ns and back at 27 ns and the odd code the other way, each bit with a
* 15 ps 20-80% edge behind 100 ohm. The odd mux takes code 63-k.
.param t1=2n t2=27n tr=25p
Vcode   code  0  dc 0
Bce0   ce0b  0  V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bce1   ce1b  0  V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bce2   ce2b  0  V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bce3   ce3b  0  V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bce4   ce4b  0  V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bce5   ce5b  0  V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bco0   co0b  0  V = {vdd} * (floor((63.5 - v(code)) / 1) - 2 * floor((63.5 - v(code)) / 2))
Bco1   co1b  0  V = {vdd} * (floor((63.5 - v(code)) / 2) - 2 * floor((63.5 - v(code)) / 4))
Bco2   co2b  0  V = {vdd} * (floor((63.5 - v(code)) / 4) - 2 * floor((63.5 - v(code)) / 8))
Bco3   co3b  0  V = {vdd} * (floor((63.5 - v(code)) / 8) - 2 * floor((63.5 - v(code)) / 16))
Bco4   co4b  0  V = {vdd} * (floor((63.5 - v(code)) / 16) - 2 * floor((63.5 - v(code)) / 32))
Bco5   co5b  0  V = {vdd} * (floor((63.5 - v(code)) / 32) - 2 * floor((63.5 - v(code)) / 64))

Vce0   ce0s  ce0b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vce1   ce1s  ce1b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vce2   ce2s  ce2b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vce3   ce3s  ce3b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vce4   ce4s  ce4b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vce5   ce5s  ce5b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
Vco0   co0s  co0b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {-vdd} {t2} {-vdd} {t2+tr} 0)
Vco1   co1s  co1b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {-vdd} {t2} {-vdd} {t2+tr} 0)
Vco2   co2s  co2b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {-vdd} {t2} {-vdd} {t2+tr} 0)
Vco3   co3s  co3b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {-vdd} {t2} {-vdd} {t2+tr} 0)
Vco4   co4s  co4b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {-vdd} {t2} {-vdd} {t2+tr} 0)
Vco5   co5s  co5b  dc 0  PWL(0 0 {t1} 0 {t1+tr} {-vdd} {t2} {-vdd} {t2+tr} 0)

Rce0   ce0s  ce0  100
Rce1   ce1s  ce1  100
Rce2   ce2s  ce2  100
Rce3   ce3s  ce3  100
Rce4   ce4s  ce4  100
Rce5   ce5s  ce5  100
Rco0   co0s  co0  100
Rco1   co1s  co1  100
Rco2   co2s  co2  100
Rco3   co3s  co3  100
Rco4   co4s  co4  100
Rco5   co5s  co5  100

* ---------------------------------------------------------------------------
* DAC and slicer loads
* ---------------------------------------------------------------------------
Xdac ce0 ce1 ce2 ce3 ce4 ce5 co0 co1 co2 co3 co4 co5 vref_e vref_o
+ vddq vdd 0 vref_dac

* Slicer ref input, 0.65 fF at most (ac, evaluate phase, ff), plus wire.
Cle     vref_e  0  {0.8f*cfac}
Clo     vref_o  0  {0.8f*cfac}

* KLU gave the same figures in a third less time.
.options klu

.control
* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------
dc vcode 0 63 1
let ve = v(vref_e)
let vo = v(vref_o)
let code = v(code)
let lsb_e = (ve[63] - ve[0]) / 63
let lsb_o = (vo[0] - vo[63]) / 63
let inl_e = vecmax(abs(ve - ve[0] - lsb_e * code)) / lsb_e
let inl_o = vecmax(abs(vo - vo[0] + lsb_o * code)) / lsb_o
let dnl_e = vecmax(abs((ve[1,63] - ve[0,62]) / lsb_e - 1))
let dnl_o = vecmax(abs((vo[0,62] - vo[1,63]) / lsb_o - 1))

let vref_lsb_mv = 1e3 * (lsb_e + lsb_o) / 2
let vref_inl_lsb = max(inl_e, inl_o)
let vref_dnl_lsb = max(dnl_e, dnl_o)
let vref_code0_mv = 1e3 * ve[0]
let vref_code46_mv = 1e3 * ve[46]
let vref_code63_mv = 1e3 * ve[63]
let ladder_ua = 1e6 * vecmax(-i(vddq))
print vref_lsb_mv vref_inl_lsb vref_dnl_lsb ladder_ua
print vref_code0_mv vref_code46_mv vref_code63_mv

* end values of each tree, carried into the transient
let half_lsb = (lsb_e + lsb_o) / 4
let ve0 = ve[0]
let ve63 = ve[63]
let vo0 = vo[63]
let vo63 = vo[0]
set half_lsb = $&half_lsb
set ve0 = $&ve0
set ve63 = $&ve63
set vo0 = $&vo0
set vo63 = $&vo63

* ---------------------------------------------------------------------------
* Full-scale code steps
* ---------------------------------------------------------------------------
* Settling is the last time a tap lies more than half an LSB from its DC
* value for the new code, counted from the code edge.
tran 10p 52n 0 50p
let t1 = 2n + 12.5p
let t2 = 27n + 12.5p
let first = (time gt t1) * (time lt t2)
let second = time gt t2
let out_e1 = first * (abs(v(vref_e) - $ve63) gt $half_lsb)
let out_o1 = first * (abs(v(vref_o) - $vo0) gt $half_lsb)
let out_e2 = second * (abs(v(vref_e) - $ve0) gt $half_lsb)
let out_o2 = second * (abs(v(vref_o) - $vo63) gt $half_lsb)
let settle_1 = max(vecmax(out_e1 * time), vecmax(out_o1 * time)) - t1
let settle_2 = max(vecmax(out_e2 * time), vecmax(out_o2 * time)) - t2
let settle_ns = 1e9 * max(settle_1, settle_2)
print settle_ns
.endc

.end
