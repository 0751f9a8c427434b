* sparam : S21 and S11 of the wake-up LNA, 0.1 to 3 GHz
* ------------------------------------------------------------------------
* S21 is 2 V(RFOUT)/V(source) into the block's own load of 200 fF, and
* S11 comes from the voltage at RFIN behind the 50 ohm source. The trim
* code is searched at 27 C and 1.20 V by the include, then held.

xdut VDD 0 RFIN RFOUT PWR_N PRE BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 lna

vsup VDD   0 dc {vdd}
vpwr PWR_N 0 dc 0
vpre PRE   0 dc 0
vbst BOOST 0 dc 0
vs   src   0 dc 0 ac 1
rs   src   RFIN 50
cl   RFOUT 0 200f

.include $ROOT/netlist/lna_trim.inc

.control
op
let temp_c = v(lna_temp)
print temp_c
ac dec 200 1e8 3e9
let s21 = db(2 * v(RFOUT))
let s11 = db(2 * v(RFIN) - 1)
meas ac s21_min_db min s21 from=0.4e9 to=0.95e9
meas ac s11_max_db max s11 from=0.4e9 to=0.95e9
meas ac s21_0p4_db find s21 at=0.4e9
meas ac s21_0p95_db find s21 at=0.95e9
meas ac s11_0p4_db find s11 at=0.4e9
meas ac s11_0p95_db find s11 at=0.95e9
.endc
.end
