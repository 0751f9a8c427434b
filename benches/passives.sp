* passives : values of the bias, feedback and coupling test cells
* ------------------------------------------------------------------------
* The extracted resistor arrays each take 0.1 V from the supply rail
* with their body at ground, and the coupling capacitor is driven with
* 1 V of AC at 100 MHz. The values follow from the currents.

xbias  top  bias_b 0 tc_res_bias
xfeed  top  feed_b 0 tc_res_feedback
xcap   ctop cbot   tc_mim_coupling

vsup   vdd    0      dc {vdd}
esplit top    0      vdd 0 {0.1 / vdd}
vbias  bias_b 0      dc 0
vfeed  feed_b 0      dc 0
vcap   ctop   0      dc 0 ac 1
vcbot  cbot   0      dc 0

.control
op
let r_bias_kohm = 0.1 / i(vbias) / 1e3
let r_feedback_ohm = 0.1 / i(vfeed)
print r_bias_kohm r_feedback_ohm
ac lin 1 100e6 100e6
let c_coupling_pf = mag(i(vcbot)) / (2 * pi * 100e6) * 1e12
print c_coupling_pf
.endc
.end
