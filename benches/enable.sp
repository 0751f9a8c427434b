* enable : enable time of the wake-up LNA under its sequencer
* ------------------------------------------------------------------------
* The trim search and the AC run see the block forced on (PWR_N and PRE
* low, release = 0). Each transient then hands PWR_N and PRE to the
* sequencer, with EN 0.1 ns before and 0.1 ns after a clock edge, from
* VDDI at 0 V. benches/enable_post.py measures the envelope.

xdut VDD 0 RFIN RFOUT PWR_N PRE BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 lna

.param release=0 en_at=59.875n
.param tone=6.325m

* supply and RF source, -40 dBm available from 50 ohm at 0.7 GHz
vsup VDD   0 dc {vdd}
vs   src   0 dc 0 ac {tone} sin(0 {tone} 0.7g)
rs   src   RFIN 50
cl   RFOUT 0 200f

* sequencer, with a 50 MHz digital clock rising at k 20 ns
* An analog clock through adc_bridge stopped the transient at one of its
* edges (timestep too small), so the clock is made in the digital domain.
* A reset held low from time zero clears nothing in the Verilated model,
* which takes its first value as the previous one, so RST_N falls at 2 ns
* and spans the edges at 20 and 40 ns.
vctl  osc_ctl 0 dc 0
aclk  osc_ctl dclk clock
vrst  RST_N 0 pwl(0 1.2 2n 1.2 2.05n 0 45n 0 45.05n 1.2)
ven   EN    0 pwl(0 0 {en_at} 0 {en_at + 50p} 1.2)
vhigh FORCE_HIGH 0 pwl(0 1.2 0.2n 1.2 0.25n 0)
vlow  FORCE_LOW  0 pwl(0 1.2 0.4n 1.2 0.45n 0)
ain   [RST_N EN FORCE_HIGH FORCE_LOW] [drst_n den dforce_high dforce_low] tobits
aseq  [dclk drst_n den dforce_high dforce_low] [dpwr_n dpre dboost dready] sequencer
aout  [dpwr_n dpre dboost dready] [seq_pwr_n seq_pre seq_boost seq_ready] tolevels
.model clock     d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5
+                      init_phase=180 rise_delay=1p fall_delay=1p)
.model tobits    adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model tolevels  dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=10p

* The sequencer's logic is supplied from VDD. Its outputs are forced high,
* then low, in the first half nanosecond (benches/sequencer_cosim.v), so
* the block sees them only from 1 ns on.
bpwr  PWR_N 0 v = {release} * (time < 1n ? {vdd} : v(seq_pwr_n))
bpre  PRE   0 v = {release} * (time < 1n ? 0 : v(seq_pre))
bbst  BOOST 0 v = {release} * (time < 1n ? 0 : v(seq_boost))
bredy READY 0 v = time < 1n ? 0 : v(seq_ready)
.ic v(xdut.VDDI)=0

.include $ROOT/netlist/lna_trim.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* settled state: operating point and gain with the block on
op
let temp_c = v(lna_temp)
let pbias_final_v = v(xdut.PBIAS)
let vcas_final_v = v(xdut.VCAS)
let vddi_final_v = v(xdut.VDDI)
let ref_final_v = v(xdut.xbias.ref_s)
print temp_c pbias_final_v vcas_final_v vddi_final_v ref_final_v
ac lin 1 0.7e9 0.7e9
let settled_mv = mag(v(RFOUT)) * 1e3
print settled_mv

* EN crossing 0.1 ns before, then 0.1 ns after, the clock edge at 60 ns
alterparam release=1
foreach phase before after
  strcmp differ $phase before
  if $differ = 0
    alterparam en_at=59.875n
  else
    alterparam en_at=60.075n
  end
  reset
  tran 10p 1.07u 0 100p
  meas tran temp_tran_c avg v(lna_temp) from=0 to=1.07u
  wrdata enable_{$phase}.txt v(EN) v(RFOUT) v(READY) v(PRE) v(BOOST) v(xdut.PBIAS) v(xdut.VDDI) v(xdut.xbias.ref_s) v(xdut.VCAS)
end
.endc
.end
