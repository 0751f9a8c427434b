* nfet_ft : transit frequency of the M1-class nfet test cell
* ------------------------------------------------------------------------
* The extracted tc_nfet_large (120 um of nfet_01v8_lvt) carries 2 mA,
* diode-connected for DC through lg. For AC the drain is held at ground
* by cd and read through vsense, while ig drives the gate, so
* |i(vsense)| / |ig| is the short-circuit current gain, and fT is where
* it falls to one.

xdut d g 0 0 tc_nfet_large

idc    0 d dc 2m
lg     d g 1e3
cd     d s 1
vsense s 0 dc 0
ig     0 g dc 0 ac 1

.control
op
let vgs_v = v(g)
print vgs_v
ac dec 50 1e8 1e12
let gain = mag(i(vsense))
meas ac ft_hz when gain=1 fall=1
let ft_ghz = ft_hz / 1e9
print ft_ghz
.endc
.end
