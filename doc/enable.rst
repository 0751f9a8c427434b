=========================================
Enable sequencer and enable time
=========================================

1. Sequencer
============

The sequencer (``rtl/sequencer.v``) turns the block on from the wake-up
timer's EN. It drives the header through PWR_N at once, holds the bias
pre-charge PRE for a counted number of clock edges, with BOOST over its
first part, and raises READY when the gain is there. Its ports are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 50 MHz clock of the receiver's timing domain
   * - RST_N
     - input
     - asynchronous reset, active low; holds PWR_N high and PRE, BOOST
       and READY low
   * - EN
     - input
     - enable, asynchronous to CLK
   * - PWR_N
     - output
     - low while EN and RST_N are high, without a clock edge
   * - PRE
     - output
     - high from the rising edge of EN to the N_PRE-th clock edge after
       the first edge that sees EN high
   * - BOOST
     - output
     - first phase of the pre-charge, high from the rising edge of EN to
       the N_BOOST-th clock edge after the first edge that sees EN high,
       never after PRE falls
   * - READY
     - output
     - high from the N_READY-th clock edge after the first edge that sees
       EN high

The parameters are N_PRE = 5, N_BOOST = 3 and N_READY = 16, so PRE lasts
100 to 120 ns, BOOST 60 to 80 ns, and READY rises 320 to 340 ns after EN,
depending on where EN falls in the clock period. A falling EN, or RST_N
going low, raises PWR_N and clears PRE, BOOST and READY at once. An EN
pulse shorter than the pre-charge therefore ends the pre-charge with it,
and the next enable starts from a cleared count. BOOST is gated with PRE,
so it cannot outlast it. N_BOOST must lie from 1 to N_PRE - 1, and any
other value stops elaboration with an error in both Icarus Verilog and
Verilator.

EN clears the counter through the flops' asynchronous reset, and the
outputs are gated with EN and RST_N as well, so that they are defined
before the first clock edge. EN is not synchronised. An edge that comes
within the flops' recovery time of EN's rise either counts as the first
edge or leaves that to the next one, and both cases lie in the two phases
that the enable bench runs. The model is synthesizable, and Verilator
lints it without warnings.

1.1 Testbench
-------------

``rtl/tb/sequencer_tb.v`` runs under Icarus Verilog and exits non-zero on
any mismatch. It checks the outputs just before and just after each
expected edge for EN 0.1 ns before and 0.1 ns after a clock edge, an
enable repeated after a disable, EN pulses of 5 ns and of N_BOOST,
N_PRE - 2 and N_PRE periods, reset held over N_READY edges with EN high,
reset applied during PRE and during READY, and the number of PRE and BOOST
pulses. In each enable it also checks that BOOST lasted N_BOOST to
N_BOOST + 1 periods (60 to 80 ns) and fell no later than PRE.
``tests/test_sequencer.py`` runs it with the default parameters and with
N_PRE = 3 and N_READY = 7 at N_BOOST = 2 and 1, and applies the
stuck_precharge patch to a copy to show that the bench fails on it. The
same test elaborates the sequencer with N_BOOST of 0, 5 and 6, which
Icarus Verilog and Verilator must refuse, and of 1 and 4, which they must
accept. ``rtl/tb/sequencer_start_tb.v`` starts the sequencer with EN low
and RST_N high and no edge of either, lets four clock edges pass, then
raises EN half a period before an edge, and checks that PRE and BOOST rise
at once and end N_PRE and N_BOOST edges after the first edge that sees EN,
and that READY stays low until its count. The same test runs it with the
same parameter sets and on the stuck_precharge patch. ``make rtltest`` runs the
default case of both testbenches.

2. Enable bench
===============

2.1 Set-up
----------

``benches/enable.sp`` holds the block with 200 fF on RFOUT and a 50 ohm
source of a -40 dBm tone at 0.7 GHz. The sequencer runs in ngspice's
d_cosim from the Verilator library that ``make cosim`` builds, with a
50 MHz clock made by a digital oscillator. A clock from an analog pulse
source through an adc_bridge stopped the transient at one of its edges
(timestep too small), so the clock stays in the digital domain. The
sequencer's outputs switch between 0 and the corner's VDD, because its
logic is supplied from the same rail. The sequencer's PWR_N, PRE and
BOOST drive the block's ports of the same names.

The library holds the sequencer inside ``benches/sequencer_cosim.v``,
which adds two bench inputs that force every output high and then low in
the first 0.45 ns of each transient (section 4.3). The block sees the
outputs from 1 ns on. RST_N starts high, falls at 2 ns and rises at 45 ns,
so it is low across the clock edges at 20 and 40 ns before EN rises at
60 ns. A reset held low from time zero would clear nothing, because the
Verilated model takes the first value it evaluates as the previous one
and sees no falling edge (design review L2, ``tests/test_cosim.py``).

The bench runs in four stages.

1. The trim search of ``netlist/lna_trim.inc`` at 27 C and 1.20 V, with
   PWR_N and PRE held low by the bench (the sequencer's outputs are
   multiplied by a parameter that is 0 here). The bench prints the code,
   which must equal the supply bench's at the same process corner
   (review case T3).
2. The operating point and an AC run at 0.7 GHz with the block on and PRE
   low. They give the settled output amplitude and the final values of
   the filter node and of the reference.
3. An operating point with PWR_N high, which gives the off block's own
   VDDI (``vddi_off_v``).
4. Eight transients, from four starting states, each with EN crossing
   0.1 ns before and then 0.1 ns after a clock edge, and PWR_N, PRE and
   BOOST released to the sequencer. Each runs to 410 ns after EN.

The starting states are listed in the table below. A duty-cycled block
is enabled from whatever its off time leaves, and VDDI at 0 V is reached
only at the first power-up. ngspice's ``op`` ignores ``.ic``, so the
operating points of stages 2 and 3 are the block's own, and each transient
holds VDDI at its starting value through ``.ic`` while the initial
operating point is solved.

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Start
     - State before EN
     - EN at the clock edge of
   * - vddi0
     - block off, VDDI held at 0 V
     - 60 ns
   * - offop
     - block off at its own operating point (stage 3)
     - 60 ns
   * - off100n
     - block on and settled (the operating point of stage 2), turned off
       by the sequencer at 1 ns, so 99 ns off
     - 100 ns
   * - off1u
     - the same, 999 ns off
     - 1000 ns

The reference is supplied from VDDI, so it starts up inside each
transient. A re-enable holds PWR_N low until 1 ns through the bench's own
bridge, so that the transient starts from the settled block, and the
sequencer, whose EN is still low, then turns the block off. The deck sets
ngspice's KLU solver, which runs the transients about a third faster with
the same figures to 0.01 mV; ngspice refuses KLU for noise analyses, so
the other benches keep the default solver.

2.2 Measurement
---------------

``benches/enable_post.py`` reads each transient's waveform. It fits an
offset, a slope and the tone to every RF period of the 400 ns window from
EN on, so that the output's DC settling does not read as amplitude. t_on
is the end of the last period whose amplitude lies more than 1 dB from
the AC amplitude, and t_on_ns is the latest over the four starts and two
phases. When the last period of the window is still outside, the run gets
400 ns and the run log says so. READY rises 320 to 340 ns after EN, inside
the window.

The script prints the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - t_on_ns
     - the latest enable time of the eight runs (rows t_enable and
       t_enable_cold)
   * - t_ready_ns
     - READY's earliest rise after EN
   * - ready_margin_ns
     - t_ready_ns minus t_on_ns (own row ready_after_gain, 0 or more)
   * - ref_start_ns
     - the latest time before PRE starts to fall at which the
       reference's resistor node lies more than 2 % from its final value
   * - boost_ns
     - BOOST's longest width (0 when BOOST did not pulse)
   * - vddi_en_v
     - the highest VDDI when EN rises
   * - pre_residue_mv
     - the filter node's largest distance from its final value when PRE
       falls, taken against VDDI (own row precharge, 3 mV)
   * - vcas_residue_mv
     - VCAS's largest distance from its final value when PRE falls
       (stretch row vcas_precharge_target, 3 mV)
   * - \*_START_PHASE_\*
     - each run's own figures, with PRE's and BOOST's widths and its
       VDDI at EN (for example ``t_on_off100n_before_ns``)

The reference's resistor node is judged only up to the start of PRE's
fall: that edge couples into the reference's start-up node through the
kick capacitor on PRE (section 5.1), which moves the reference by about
2 % for a fraction of a nanosecond, and the replica's removal moves it by
about 3 % for some 15 ns. The envelope measure sees both. The filter node is judged against
VDDI, because CB and M3's source sit on VDDI, and VDDI lies a few
millivolts lower during PRE while the replica's 0.5 mA passes through the
header. Taken against ground, the node read 3.1 mV low at tt when PRE fell
(the whole sign-off run of commit 21d9eee), and taken against VDDI it lay
0.06 mV from its final value (the run of section 3.1).

``tests/test_enable_post.py`` checks the script on synthetic waveforms: an
exponential envelope settling at the hand-calculated 2.219 time constants,
a DC ramp that must not read as amplitude, levels of 0.98 dB and 1.02 dB,
two phases and two starts with unequal times, READY, reference start-ups,
residues and VDDI at EN in both orders, an envelope that never settles, a
late excursion, a reference dip just before PRE starts to fall (counted)
and during its fall (not counted), BOOST widths of 60.1 and 79.9 ns in
both orders, a BOOST that never pulses or never falls, and missing,
empty, garbled, short or sparse waveform files and run logs, a waveform
without the BOOST column and a missing file of any one start, which must
fail.

2.3 Time step
-------------

The tone starts 10 ns before EN, and so does a 450 MHz source on an RC
of its own (100 ohm, 1 pF). From there on the RC's truncation error holds
the step near 120 ps, at most 250 ps and nine samples or more in every
RF period, while the off time before EN runs at steps of up to 1 ns, the
transient's largest step. A 1 us off time at a largest step of 140 ps
would cost as much as the rest of the deck.

The table below compares the step control with a largest step of 140 ps
over the whole transient, in two runs of the tt deck outside CI on the
netlist of commit 7e3d82d, with the code held at 81 and EN before the
clock edge. Each run took one core.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Start, figure
     - 140 ps
     - RC-held step
     - 140 ps, off1u
     - RC-held step, off1u
   * - t_on (ns)
     - 41.43
     - 41.43
     - 400 (unsettled)
     - 400 (unsettled)
   * - amplitude at the end of the window (dB from AC)
     - 0.107
     - 0.074
     - -9.04
     - -8.91
   * - filter node residue (mV)
     - -3.57
     - -3.63
     - 311.5
     - 312.0
   * - VCAS residue (mV)
     - 30.75
     - 30.49
     - -145.98
     - -146.43
   * - samples in an RF period, least
     - 10
     - 9
     - 10
     - 9

The two transients took 208 s at 140 ps and 148 s with the RC-held step.
In two earlier runs of all eight transients on the same netlist, largest
steps of 100 and 140 ps gave the same t_on in every run, residues within
0.5 mV and end amplitudes within 0.03 dB.

3. Results
==========

3.1 Every corner
----------------

The table below gives each run of the enable bench in a whole sign-off
run, with the code that the bench's search chose, the latest t_on of the
eight transients with its start and phase of EN, the earliest READY, the
latest reference start-up, PRE's least and largest width and the filter
node's largest residue against VDDI when PRE fell. It is written by
``benches/enable_report.py``, which also fails if a code differs from the
supply bench's at the same process corner.

.. include:: enable/corners.rst

Every run meets t_enable and t_enable_cold from every start with more
than 238 ns to spare and the 200 ns design target with more than 138 ns.
READY comes at least 258 ns after the gain. The filter node misses the
3 mV of row precharge, by up to 7.3 mV (section 5.2), and the reference's
start-up, counted from EN through the header's turn-on, misses its 50 ns
design target by 32 to 49 ns. These runs are of the layout-aware
schematic of step 5a, with the header in 134 fingers of 27.09 um.

3.2 Settled amplitude against a long transient
----------------------------------------------

The settled amplitude is taken from the AC run. It is compared once, at
tt and outside CI, with the mean envelope over the last microsecond of a
10 us transient (review case R6, ``benches/enable_long.py``).

.. include:: enable/long_run.rst

3.3 Stuck pre-charge
--------------------

The stuck_precharge fault (``tests/faults/stuck_precharge.patch``) holds
PRE and BOOST low in the sequencer, and its entry rebuilds the d_cosim
library with ``make cosim``. Without the replica the filter node settles
through RB CB alone. In the sign-off run of section 3.1 the fault was
caught by t_enable/schematic with t_on_ns of 400 ns, the window, at all
four corners.

4. Changes made from the bench
==============================

4.1 Switch across RB
--------------------

The first enable runs drove PRE to 1.20 V at every corner. At ff and
-20 C the filter node was still 105 mV above its final value when PRE
fell, and the envelope was 1.5 to 1.9 dB low at the end of the window, so
t_on_ns was 1000 ns. The node sits near 0.58 V there, where the RB switch's
standard pfet does not conduct and its nfet has about 0.1 V of overdrive.
With PRE at the corner's 1.26 V the node came within 2 mV, so the design
stood on 60 mV of gate drive. These runs were made with the sign-off
command's enable decks at ff_cold and at ff_hot at -20 C, and with the
ff_cold deck run again with the code held at 23.

The RB switch's pfet is now pfet_01v8_lvt, two fingers of 5 by 0.35 um.
With it, and PRE still at 1.20 V, the filter node at ff and -20 C lay
within 0.5 mV of its final value when PRE fell (the same held-code deck).
The bias study (``sizing/bias.py``, ``sizing/bias_results.toml``) meets
every one of its budgets at every corner with this switch, including M3's
current at 100 ns at ff and 85 C, which was 1.10 % against 1 % before and
is 0.91 % now. An lvt pfet in the replica switch as well also pre-charged
the node, but leaked 0.56 mV into PBIAS at ff_hot against the study's
0.5 mV budget, so that switch keeps its standard pfet. The bench now
drives PRE and PWR_N to the corner's VDD.

4.2 Trim search
---------------

Each bench's search used to read all 64 codes, about 64 operating points
of the whole block, which took 3 to 5 minutes of every run. The enable
bench adds 12 runs to a sign-off (the four corners for t_enable, again at
-20 C for t_enable_cold, and again for the stuck_precharge fault), each
with two transients, so the search in ``netlist/lna_trim.inc``
is now successive approximation from the top bit, followed by a reading of
the code it ends on and of the one above, of which the nearer is kept.
It costs 8 operating points. It relies on a supply current that rises
with the code, and the neighbour check recovers from a single step of
the wrong sign at the top bit (``tests/test_benches.py``: a 10-step drop
and a 10-step jump at code 32 on the stand-in). A whole sign-off run of
the block now takes about 20 minutes on this machine, faults included.

The table below compares the search with a sweep of all 64 codes of the
block at the three process corners (``benches/trim_sweep.py``, outside
CI). Every step of the supply current rises with the code, and the nearest
code equals the bench's.

.. include:: enable/trim_sweep.rst

4.3 Lost edges of the d_cosim outputs
-------------------------------------

In one clean-clone CI run of commit 5c5ff62 the enable run at ff_cold
lost its PRE pulse: EN rose at 60.1 ns, PRE stayed at 0 V for the whole
window, t_on_ns was 1000 ns, and the same deck at -20 C in the same run
and in three later runs passed. The sequencer alone in d_cosim pulsed PRE
in 80 of 80 transients.

Cause. ngspice's d_cosim code model keeps each output's last value in
XSPICE event memory, which it asks for with ``cm_event_alloc`` in its
first call and never writes before its first comparison. On each call it
compares the Verilated model's outputs with that memory and sends only
those that differ. Event memory comes from ``realloc``, so it holds
whatever the heap held before. When the bytes of an output's slot happen
to read as state one with strong strength, the first rise of that output
is taken for no change and never reaches the analog side; later changes
compare against a value that is then right, so only the first edge is
lost. PRE rises once per transient, so one lost edge is one missing pulse.
Whether the slot holds such bytes depends on what the run allocated and
freed before, which is why the miss came and went between runs of the
same deck.

Runs that showed it, all on this machine outside CI:

* valgrind's memcheck on a deck with the sequencer alone in d_cosim
  reported conditional jumps on uninitialised values in the compare loop
  of d_cosim's output routine, with the values' origin in the
  ``realloc`` of d_cosim's first call.
* ``tests/cases/fill_realloc.c``, loaded with ``LD_PRELOAD``, fills every
  block that ``realloc`` newly hands out with 64-bit ones, the bytes of
  state one. With it the unmended enable deck at ff_cold lost PRE, READY
  and PWR_N's first edges in 5 of 5 runs (t_on_ns 1000 ns), and the
  one-flop and sequencer cases of ``tests/test_cosim.py`` lose first
  edges in the same way.
* Without the fill, the unmended deck ran 20 times in folders of
  different name lengths, and twice more at CI-like paths with an empty
  HOME, gave no miss and one set of figures. The natural miss was not
  seen again here, so its rate is not known; the fill makes the same
  loss happen in every run.

The Verilator shim that ngspice builds with ``vlnggen`` also keeps its
previous outputs in static memory across a ``reset`` and frees its
Verilator context at the end of set-up. Neither explains the miss, and
neither is touched.

Mend. The mend is in the way the sequencer is simulated, not in the RTL
or the post script. The bench no longer loads ``rtl/sequencer.v`` alone
but ``benches/sequencer_cosim.v``, a wrapper with two bench inputs,
FORCE_HIGH and FORCE_LOW, that drive every output of the sequencer to 1
for the first 0.2 ns and to 0 until 0.45 ns of each transient, and then
pass the sequencer's own outputs. Whatever the event memory holds, one
of these two forced values differs from it, so d_cosim writes the memory
and from then on compares against the real last value. The bridges that
feed the block are held at 0 V until 1 ns, so the forced pulse never
reaches the block. RST_N now starts high, falls at 2 ns and rises at
45 ns, across the clock edges at 20 and 40 ns, before EN rises at 60 ns.
The other ways out that were read and not taken: initialising the memory
needs a change to ngspice's code model, which is the kit's tool, not the
project's; an analog PRE from a pulse source would take the sequencer
out of the bench that the stuck_precharge fault guards.

Runs after the mend:

* The mended deck at ff_cold, run 20 times in folders of different name
  lengths, gave no miss and one set of figures: t_on_ns of 34.29 ns in
  both phases and PRE widths of 100.10 and 119.90 ns.
* The same deck with the fill loaded, run 5 times, gave no miss and the
  same figures, where the unmended deck had missed in 5 of 5.

The mended deck's PRE widths are 5 ps shorter than the unmended deck's,
because the forced pulse at the start moves the digital time steps.

.. include:: enable/repeat_unmended.rst

.. include:: enable/repeat_unmended_filled.rst

.. include:: enable/repeat_mended.rst

.. include:: enable/repeat_mended_filled.rst

``tests/test_cosim.py`` keeps the hazard and the mend in CI: with the fill
loaded, the one-flop case without the forcing loses its first edge, and
the sequencer bridge case without it loses edges while the mended one
keeps every edge.

5. Start-up and pre-charge
==========================

5.1 Start from any off state
----------------------------

The reference is supplied from VDDI and starts at every enable. Its
start-up node is lifted by a capacitor from VDDI, so the kick is only as
large as VDDI's step, and an off time leaves VDDI and the bias nodes
wherever the block's leakage takes them. Three parts make the start the
same from every state that an off time leaves.

* The power switch holds VDDI at 0 V while the block is off. A discharge
  nfet (two fingers of 5 by 0.15 um, nfet_01v8) shares the header's gate
  HG. VDDI is at most 10 mV above 0 V 99 ns after the block is turned off at
  every corner (``vddi_en_v`` of the off100n runs), and the off current is
  unchanged (``sizing/switch_results.toml``).
* A second start-up capacitor runs from PRE to the start-up node. PRE steps
  from 0 V to the full logic level at every enable, whatever VDDI holds.
* An nfet on PWR_N holds the start-up node at ground while the block is
  off, so that the charge that VDDI's fall couples onto it is cleared.

The parts are drawn in the bias path's copy of the reference
(``sizing/bias.py``), with PWR_N a port of the bias part, and the
discharge nfet in the power switch (``sizing/switch.py``).

5.2 Pre-charge in two phases
----------------------------

The bias path pre-charges its two slow nodes in two phases. While BOOST is
high, a replica of ten times the mirror input at ten times its current
drives the filter node through the closed switch across RB, and a VCAS
replica at four times the current on a quarter of the drop drives VCAS
through the closed switch across the VCAS filter. BOOST then falls while
PRE stays high: the replicas let go, and for the remaining 40 ns the
mirror input (held at M3's source-drain voltage by its amplifier) and the
VCAS replica itself settle the nodes through the same switches, so that
the replicas' own error does not stay on the nodes when PRE falls.

The replica's current comes from a mirror of its own, fed by four copies
of the reference's 10 uA branch into four diode units, with 70 output
units, so ten times the seven output units of the reference. Its units
are 8 by 0.15 um, so that the copies' 40 uA charge its gates within some
10 ns of the reference's start-up. The VCAS replica's pre-charge current
comes from four fingers of the mirror input's unit on the replica's gate,
so that it does not load the reference's mirror gate. That feed sits 0.16
to 0.3 V below VDDI and runs in triode at ss, so VCAS lands further from
its final value there than at ff.

The table below gives the figures of the schematic from the whole
sign-off run of section 3.1 (the post script's output of each corner),
with the worst start and phase of EN of each. Residues are in mV, against
the final values from the enabled block's operating point in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_on, ns
     - Filter node
     - VCAS
     - Reference start, ns
   * - tt
     - 35.7 (off100n, after)
     - 7.4 (off100n, after)
     - 17.7 (off1u, before)
     - 96.8
   * - ss_hot
     - 50.0 (vddi0, before)
     - 9.3 (off100n, after)
     - -27.9 (vddi0, before)
     - 97.9
   * - ff_cold
     - 40.0 (vddi0, before)
     - 4.5 (off100n, after)
     - 26.7 (offop, before)
     - 93.7
   * - ff_hot
     - 45.7 (vddi0, before)
     - 10.3 (off100n, after)
     - 36.0 (vddi0, before)
     - 98.5
   * - tt at -20 C
     - 31.4 (vddi0, before)
     - 5.0 (off100n, after)
     - 14.2 (off1u, before)
     - 93.9
   * - ss at -20 C
     - 61.4 (offop, before)
     - 4.5 (off100n, before)
     - -60.0 (offop, before)
     - 81.8

The enable rows hold at every corner and start, 61.4 ns at worst (ss at
-20 C), and READY comes at least 258 ns after the gain. The filter node
still misses its 3 mV (row ``precharge``, on ``signoff/pending``). An
operating point of the block with PRE and BOOST held high (a probe of the
netlist of commit a6d87a9 outside CI, code held) puts the filter node 4 to
35 mV from the enabled block's value, because the replica is a diode while
the mirror input sees M3's source-drain voltage, and the amplifier's 10 uA
tail slews CB, M3's gates and the Miller multiple of the loop's
compensation capacitor (``doc/sizing.rst``, section 10) too slowly to take
all of it in the 40 ns after BOOST. The reference comes within 2 % of its
final current 82 to 99 ns after EN, later than its 50 ns design target; in
the EN-after phase BOOST's fall at 80 ns moves it by more than 2 % for
some 15 ns.

5.3 Limits
----------

An off time shorter than about 10 ns at ss and -20 C leaves VDDI above
0.4 V and the reference partly started, and the pre-charge then misses
the filter node by more than 100 mV (a start-up probe outside CI with
ideal PWR_N, PRE and BOOST edges). The enable bench runs no off time
shorter than 99 ns. The mismatch samples of the residues at ss_hot and at
ss with -20 C, with two phases and with BOOST held for the whole of PRE,
have not been run, and neither has the noise at 100 kHz without the VCAS
filter; the noise bench prints the output noise density at 100 kHz at
every corner (``out_noise_100k_nv``, 33.8 to 41.1 nV per root hertz over
the four corners in ``signoff sim signoff/lna.toml noise --schematic``).
