* enable : enable time of the wake-up LNA under its sequencer
* ------------------------------------------------------------------------
* The trim search and the AC run see the block forced on (PWR_N and PRE
* low, release = 0). Each transient then hands PWR_N, PRE and BOOST to the
* sequencer, with EN 0.1 ns before and 0.1 ns after a clock edge, from four
* states: VDDI held at 0 V, the off block's own operating point, and the
* settled block turned off 99 ns and 999 ns before EN.
* benches/enable_post.py measures the envelope.

xdut VDD 0 RFIN RFOUT PWR_N PRE BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 lna

.param release=0 en_at=59.875n on_until=0 vddi_start=0
.param tone=6.325m

* supply and RF source, -40 dBm available from 50 ohm at 0.7 GHz
vsup VDD   0 dc {vdd}
vs   src   0 dc 0 ac {tone} sin(0 {tone} 0.7g {en_at - 10n})
rs   src   RFIN 50
cl   RFOUT 0 200f

* time step
* The tone and a 450 MHz source on an RC of its own start 10 ns before EN.
* The RC's truncation error then holds the step near 120 ps, nine samples
* or more in every RF period, while the off time before EN runs at steps
* of up to 1 ns. A largest step of 140 ps over the whole transient gave
* the same figures, at more than twice the cost of a run with 999 ns off.
vstep step  0 dc 0 sin(0 1 450meg {en_at - 10n})
rstep step  step_c 100
cstep step_c 0 1p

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
* the block sees them only from 1 ns on. A re-enable holds PWR_N low until
* on_until, so that the transient starts from the settled block and the
* sequencer, with EN still low, then turns it off.
bpwr  PWR_N 0 v = {release} * (time < {on_until} ? 0 : (time < 1n ? {vdd} : v(seq_pwr_n)))
bpre  PRE   0 v = {release} * (time < 1n ? 0 : v(seq_pre))
bbst  BOOST 0 v = {release} * (time < 1n ? 0 : v(seq_boost))
bredy READY 0 v = time < 1n ? 0 : v(seq_ready)

* VDDI at the start of each transient. ngspice's op ignores .ic, so the
* operating points below are the block's own, and each transient holds
* VDDI at 0 V or at the value of its own starting operating point.
.ic v(xdut.VDDI)={vddi_start}

.include $ROOT/netlist/lna_trim.inc

* KLU runs the transients about a third faster than the default solver,
* with the same figures to 0.01 mV. ngspice refuses it for noise analyses,
* so it is set here and not for every bench.
.options klu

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
set vddi_on = "$&vddi_final_v"
ac lin 1 0.7e9 0.7e9
let settled_mv = mag(v(RFOUT)) * 1e3
print settled_mv

* off state: the block's operating point with PWR_N high
alterparam release=1
reset
op
let vddi_off_v = v(xdut.VDDI)
print vddi_off_v
set vddi_off = "$&vddi_off_v"

* Each start is run with EN crossing 0.1 ns before, then 0.1 ns after, a
* clock edge. The re-enables turn the block off at 1 ns, so that EN at the
* edges at 100 ns and 1000 ns comes after 99 ns and 999 ns off.
foreach start vddi0 offop off100n off1u
  set on_until = 0
  set edge = 60
  strcmp differ $start vddi0
  if $differ = 0
    set vddi_start = 0
  end
  strcmp differ $start offop
  if $differ = 0
    set vddi_start = $vddi_off
  end
  strcmp differ $start off100n
  if $differ = 0
    set vddi_start = $vddi_on
    set on_until = 1n
    set edge = 100
  end
  strcmp differ $start off1u
  if $differ = 0
    set vddi_start = $vddi_on
    set on_until = 1n
    set edge = 1000
  end
  foreach phase before after
    strcmp differ $phase before
    if $differ = 0
      let en_at = ($edge - 0.125) * 1e-9
    else
      let en_at = ($edge + 0.075) * 1e-9
    end
    let stop = en_at + 410e-9
    set stop_time = "$&stop"
    alterparam en_at = $&en_at
    alterparam on_until = $on_until
    alterparam vddi_start = $vddi_start
    reset
    tran 10p $stop_time 0 1n
    meas tran temp_tran_c avg v(lna_temp) from=0 to=$stop_time
    wrdata enable_{$start}_{$phase}.txt v(EN) v(RFOUT) v(READY) v(PRE) v(BOOST) v(xdut.PBIAS) v(xdut.VDDI) v(xdut.xbias.ref_s) v(xdut.VCAS)
  end
end
.endc
.end
