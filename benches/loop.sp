* loop : kick response of the mirror input's amplifier loop
* ------------------------------------------------------------------------
* The block is enabled and settled (PWR_N, PRE and BOOST low). The
* transient starts with the amplifier's output mg 1 mV above its
* operating point, held there by .ic while the initial operating point is
* solved, and the swing of mg 200 to 300 ns later is compared with its
* swing in the first 4 ns.

xdut VDD 0 RFIN RFOUT PWR_N PRE BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 lna

.param mg_start=0

vsup  VDD   0 dc {vdd}
rs    RFIN  0 50
cl    RFOUT 0 200f
vpwr  PWR_N 0 dc 0
vpre  PRE   0 dc 0
vbst  BOOST 0 dc 0

.ic v(xdut.xbias.mg)={mg_start}

.include $ROOT/netlist/lna_trim.inc

.options klu

.control
option numdgt=7

* operating point of the enabled block
op
let temp_c = v(lna_temp)
let mg_op_v = v(xdut.xbias.mg)
print temp_c mg_op_v

* kick
let kick = mg_op_v + 1e-3
alterparam mg_start = $&kick
reset
tran 10p 300n 0 100p
meas tran mg_early pp v(xdut.xbias.mg) from=0 to=4n
meas tran mg_late pp v(xdut.xbias.mg) from=200n to=300n
let mg_early_mv = mg_early * 1e3
let mg_late_mv = mg_late * 1e3
let mg_decay = mg_late_mv / mg_early_mv
print mg_early_mv mg_late_mv mg_decay
.endc
.end
