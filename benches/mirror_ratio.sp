* mirror_ratio : current ratio of the 1:20 load-mirror test cell
* ------------------------------------------------------------------------
* The extracted tc_mirror_load runs its diode-connected reference at
* 50 uA from the supply, with the output gate on the reference gate. A
* follower holds the output drain at the reference drain's voltage, so
* the ratio shows the layout's matching and not the output resistance.

xdut dr dr dout dr vdd vdd tc_mirror_load

vsup  vdd  0 dc {vdd}
iref  dr   0 dc 50u
eout  dfol 0 dr 0 1
vout  dout dfol dc 0

.control
op
let iout_ua = i(vout) * 1e6
let ratio = iout_ua / 50
print iout_ua ratio
.endc
.end
