* one_flop : asynchronous clear of a Verilated flop in d_cosim
* ------------------------------------------------------------------------
* clear_at < 0 holds CLR_N low from time zero; otherwise CLR_N starts high
* and falls at clear_at.

.param clear_at=-1

vclr  CLR_N 0 pwl(0 {clear_at < 0 ? 0 : 1.2} {max(clear_at, 1n)} {clear_at < 0 ? 0 : 1.2}
+                 {max(clear_at, 1n) + 50p} 0)
vhigh FORCE_HIGH 0 pwl(0 1.2 0.2n 1.2 0.25n 0)
vlow  FORCE_LOW  0 pwl(0 1.2 0.4n 1.2 0.45n 0)
ain   [CLR_N FORCE_HIGH FORCE_LOW] [dclr_n dforce_high dforce_low] tobits
aflop [dclr_n dforce_high dforce_low] [dq] flop
aout  [dq] [Q] tolevels
rq    Q 0 1k
.model tobits   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model tolevels dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)
.model flop     d_cosim simulation="./one_flop.so" delay=10p

.control
set num_threads=1
foreach case from_zero falling
  strcmp differ $case from_zero
  if $differ = 0
    alterparam clear_at=-1
  else
    alterparam clear_at=2n
  end
  reset
  tran 10p 10n 0 100p
  meas tran q_$case find v(Q) at=10n
end
.endc
.end
