* sequencer_bridge : the enable bench's sequencer alone in d_cosim
* ------------------------------------------------------------------------
* The clock, reset, EN phases and bridges of benches/enable.sp without the
* block. sync = 0 holds both force inputs low, as the bench did before
* its outputs were driven high and low at start.

.param sync=1 en_at=59.875n

vctl  osc_ctl 0 dc 0
aclk  osc_ctl dclk clock
vrst  RST_N 0 pwl(0 1.2 2n 1.2 2.05n 0 45n 0 45.05n 1.2)
ven   EN    0 pwl(0 0 {en_at} 0 {en_at + 50p} 1.2)
vhigh FORCE_HIGH 0 pwl(0 {1.2 * sync} 0.2n {1.2 * sync} 0.25n 0)
vlow  FORCE_LOW  0 pwl(0 {1.2 * sync} 0.4n {1.2 * sync} 0.45n 0)
ain   [RST_N EN FORCE_HIGH FORCE_LOW] [drst_n den dforce_high dforce_low] tobits
aseq  [dclk drst_n den dforce_high dforce_low] [dpwr_n dpre dboost dready] sequencer
aout  [dpwr_n dpre dboost dready] [PWR_N PRE BOOST READY] tolevels
rpwr  PWR_N 0 1k
rpre  PRE   0 1k
rbst  BOOST 0 1k
rredy READY 0 1k
.model clock     d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5
+                      init_phase=180 rise_delay=1p fall_delay=1p)
.model tobits    adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model tolevels  dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)
.model sequencer d_cosim simulation="./sequencer_cosim.so" delay=10p

.control
set num_threads=1
foreach phase before after
  strcmp differ $phase before
  if $differ = 0
    alterparam en_at=59.875n
  else
    alterparam en_at=60.075n
  end
  reset
  tran 10p 450n 0 100p
  meas tran pwr_n_off_$phase min v(PWR_N) from=1n to=55n
  meas tran pre_high_$phase max v(PRE) from=61n to=150n
  meas tran boost_high_$phase max v(BOOST) from=61n to=110n
  meas tran ready_high_$phase max v(READY) from=420n to=450n
end
.endc
.end
