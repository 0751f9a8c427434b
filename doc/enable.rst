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
logic is supplied from the same rail. BOOST drives no port of the block
and is only written to the waveform files beside PRE.

The library holds the sequencer inside ``benches/sequencer_cosim.v``,
which adds two bench inputs that force every output high and then low in
the first 0.45 ns of each transient (section 4.3). The block sees the
outputs from 1 ns on. RST_N starts high, falls at 2 ns and rises at 45 ns,
so it is low across the clock edges at 20 and 40 ns before EN rises at
60 ns. A reset held low from time zero would clear nothing, because the
Verilated model takes the first value it evaluates as the previous one
and sees no falling edge (design review L2, ``tests/test_cosim.py``).

The bench runs in three stages.

1. The trim search of ``netlist/lna_trim.inc`` at 27 C and 1.20 V, with
   PWR_N and PRE held low by the bench (the sequencer's outputs are
   multiplied by a parameter that is 0 here). The bench prints the code,
   which must equal the supply bench's at the same process corner
   (review case T3).
2. The operating point and an AC run at 0.7 GHz with the block on and PRE
   low. They give the settled output amplitude and the final values of
   the filter node and of the reference.
3. Two transients of 1.07 us, with EN crossing 0.1 ns before and then
   0.1 ns after the clock edge at 60 ns, PWR_N and PRE released to the
   sequencer, and VDDI starting at 0 V. The reference is supplied from
   VDDI, so it starts up inside each transient.

2.2 Measurement
---------------

``benches/enable_post.py`` reads each transient's waveform. It fits an
offset, a slope and the tone to every RF period from EN on, so that the
output's DC settling does not read as amplitude. t_on is the end of the
last period whose amplitude lies more than 1 dB from the AC amplitude, and
t_on_ns is the later of the two phases. When the last period of the 1 us
window is still outside, the phase gets 1000 ns and the run log says so.

The script prints the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - t_on_ns
     - the later phase's enable time (rows t_enable and t_enable_cold)
   * - t_ready_ns
     - READY's rise after EN, the earlier phase
   * - ready_margin_ns
     - t_ready_ns minus t_on_ns (own row ready_after_gain, 0 or more)
   * - ref_start_ns
     - last time before PRE falls at which the reference's resistor node
       lies more than 2 % from its final value, the later phase
   * - boost_ns
     - BOOST's width, the longer phase (0 when BOOST did not pulse)
   * - pre_residue_mv
     - the filter node's distance from its final value when PRE falls,
       taken against VDDI, the larger phase (stretch row
       precharge_target, 3 mV)
   * - \*_before_\*, \*_after_\*
     - each phase's own figures, with PRE's and BOOST's widths

The reference's resistor node is judged only up to the end of PRE: the
replica's removal moves the reference by about 3 % for some 15 ns, which
the envelope measure already sees. The filter node is judged against
VDDI, because CB and M3's source sit on VDDI, and VDDI lies a few
millivolts lower during PRE while the replica's 0.5 mA passes through the
header. Taken against ground, the node read 3.1 mV low at tt when PRE fell
(the whole sign-off run of commit 21d9eee), and taken against VDDI it lay
0.06 mV from its final value (the run of section 3.1).

``tests/test_enable_post.py`` checks the script on synthetic waveforms: an
exponential envelope settling at the hand-calculated 2.219 time constants,
a DC ramp that must not read as amplitude, levels of 0.98 dB and 1.02 dB,
two phases with unequal times in both orders, an envelope that never
settles, a late excursion, BOOST widths of 60.1 and 79.9 ns in both
orders, a BOOST that never pulses or never falls, and missing, empty,
garbled, short or sparse waveform files and run logs or a waveform
without the BOOST column, which must fail.

2.3 Time step
-------------

The transient's largest step is 100 ps, 14 points per RF period. Three
runs of the tt deck with the code held at 46 and EN after the clock edge,
at largest steps of 20, 50 and 100 ps, gave the same t_on (60.0 ns) and a
final amplitude of -0.061, -0.054 and -0.081 dB from the AC amplitude.
One transient takes about 3.5 minutes at 100 ps on this machine.

3. Results
==========

3.1 Every corner
----------------

The table below gives each run of the enable bench in a whole sign-off
run, with the code that the bench's search chose, each phase's t_on, the
earlier READY, the later reference start-up, PRE's width in each phase
and the filter node's residue against VDDI when PRE fell. It is written
by ``benches/enable_report.py``, which also fails if a code differs from
the supply bench's at the same process corner.

.. include:: enable/corners.rst

Every run meets t_enable and t_enable_cold with more than 230 ns to spare,
the 200 ns design target with more than 130 ns, and the 3 mV pre-charge
target. READY comes at least 264 ns after the gain. The reference's
start-up, counted from EN through the header's turn-on, misses its 50 ns
design target at ss_hot at -20 C by 2.3 ns, and the enable time there is
still 68.6 ns. These runs are of the layout-aware schematic of step 5a,
with the header in 134 fingers of 27.09 um.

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
through RB CB alone. The runs of this section were made before BOOST was
added, when the patch held PRE alone. In the sign-off run of section 3.1
the fault was caught by t_enable/schematic with t_on_ns of 1000 ns at all
four corners. In an earlier run of the tt deck with the patched library,
the envelope was still 22.9 dB below its settled value at the end of the
window.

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

5. Pre-charge in two phases
===========================

The bias path pre-charges its two slow nodes in two phases. While BOOST is
high, a replica of ten times the mirror input at ten times its current
drives the filter node through the closed switch across RB, and a VCAS
replica at four times the current on a quarter of the drop drives VCAS
through the closed switch across the VCAS filter. BOOST then falls while
PRE stays high: the replicas let go, and for the remaining 40 ns the
mirror input (held at M3's source-drain voltage by its amplifier) and the
VCAS replica itself settle the nodes through the same switches, so that
the replicas' own error does not stay on the nodes when PRE falls. The
enable bench prints, for each phase of EN, the filter node's distance
from its final value (against VDDI) and VCAS's distance from its final
value when PRE falls; the final values come from the operating point of
the enabled block in the same run.

The table below gives the figures of the schematic from the sign-off run
of the merge of the pre-charge step on this machine
(``build/signoff/lna/spec/enable``, the post script's output of each
corner). Residues are in mV, before and after naming the phase of EN.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_on, ns
     - BOOST, ns
     - Filter node, before / after
     - VCAS, before / after
     - Reference start, ns
   * - tt
     - 41.4
     - 79.9
     - -3.6 / 8.9
     - 30.7 / 13.4
     - 82.7
   * - ss_hot
     - 62.9
     - 79.9
     - -17.5 / 3.3
     - -16.9 / -5.9
     - 83.6
   * - ff_cold
     - 42.9
     - 79.9
     - 0.7 / 9.8
     - 31.8 / 9.5
     - 82.2
   * - ff_hot
     - 40.0
     - 79.9
     - 1.6 / 14.3
     - 31.5 / 9.7
     - 98.8
   * - ss at -20 C
     - 68.6
     - 79.9
     - -20.5 / -0.3
     - -23.9 / -4.5
     - not within 2 % by the end of PRE

The enable rows hold at every corner: t_on_ns is 68.6 ns at worst (ss at
-20 C), where the single-phase pre-charge of the second sizing attempt's
bias path gave 380 ns, because the replica's diode sat up to 80 mV away
from the mirror input's own gate voltage and the node then settled
through RB CB. The filter node still misses its 3 mV (row ``precharge``,
on ``signoff/pending``): the reference, whose mirror gate now also feeds
the RFOUT and VCAS replicas and the VCAS pre-charge, takes 82 to 99 ns to
come within 2 % of its final current, so the mirror input is still
moving when BOOST falls. A faster reference start-up, or feeds of the
replicas that do not load its mirror gate, are the levers left. The
mismatch samples of the residues at ss_hot and at ss with -20 C, with two
phases and with BOOST held for the whole of PRE, have not been run, and
neither has the noise at 100 kHz without the VCAS filter; the noise bench
prints the output noise density at 100 kHz at every corner
(``out_noise_100k_nv``, 33.8 to 41.1 nV per root hertz over the four
corners in ``signoff sim signoff/lna.toml noise --schematic``).

