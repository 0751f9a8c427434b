* fake_lna : a stand-in for the LNA whose figures are known by hand
* ------------------------------------------------------------------------
* Supply: PWR_N low draws 2 mA times (0.9 + 0.2 code / 127) plus 10 uA per
* kelvin above 27 C, plus fake_dnl steps of 2 mA * 0.2 / 127 from code 64 on;
* PWR_N high draws 0.5 uA. Signal: RFIN and RFOUT are
* joined, with RIN to VSS, so the bench's 200 fF load sits on the input.
* Noise: RSER in series from RFIN, and RSH to VSS, when the
* noise_network parameter is 1. Loop: the bias part's node mg is 1 pF
* with fake_loop_r across it, negative for a node whose kick grows.

.param fake_rin=100 fake_rser=50 fake_rsh=50 noise_network=0 fake_dnl=0 fake_loop_r=50k

.subckt fake_bias VSS
cmg mg VSS 1p
bmg mg VSS i = v(mg) / {fake_loop_r}
.ends fake_bias

.subckt lna VDD VSS RFIN RFOUT PWR_N PRE BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bsupply VDD VSS i = (v(PWR_N) < 0.6) ?
+ 2e-3 * (0.9 + 0.2 * (v(TRIM0) + 2*v(TRIM1) + 4*v(TRIM2) + 8*v(TRIM3) + 16*v(TRIM4) + 32*v(TRIM5)
+ + 64*v(TRIM6)) / 1.2 / 127)
+ + 10e-6 * (temper - 27) + fake_dnl * 2e-3 * 0.2 / 127 * (v(TRIM6) > 0.6 ? 1 : 0) : 0.5e-6
rvddi VDDI VSS 1meg
xbias VSS fake_bias
rin   RFIN  VSS {noise_network ? 1e12 : fake_rin}
rser  RFIN  RFOUT {noise_network ? fake_rser : 1e-3}
rsh   RFOUT VSS {noise_network ? fake_rsh : 1e12}
.ends lna
