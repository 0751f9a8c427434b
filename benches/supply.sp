* supply : supply current of the wake-up LNA on and off
* ------------------------------------------------------------------------
* On: the operating point with PWR_N low, PRE low and no RF drive. Off:
* PWR_N high for 1 us from VDDI at 0 V, RFIN at 0 V; the current and VDDI
* are read over the last 100 ns.

xdut VDD 0 RFIN RFOUT PWR_N PRE BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 lna

.param pwr_n=0
vsup VDD   0 dc {vdd}
vpwr PWR_N 0 dc {pwr_n}
vpre PRE   0 dc 0
vbst BOOST 0 dc 0
rs   RFIN  0 50
cl   RFOUT 0 200f
.ic v(xdut.VDDI)=0

.include $ROOT/netlist/lna_trim.inc

.control
op
let temp_c = v(lna_temp)
let idd_on_ma = -i(vsup) * 1e3
print temp_c idd_on_ma
alterparam pwr_n=1.2
reset
tran 1n 1u
let idd = -i(vsup)
meas tran idd_off_a avg idd from=0.9u to=1u
meas tran vddi_off_v avg v(xdut.VDDI) from=0.9u to=1u
meas tran temp_off_c avg v(lna_temp) from=0.9u to=1u
let idd_off_ua = idd_off_a * 1e6
print idd_off_ua
.endc
.end
