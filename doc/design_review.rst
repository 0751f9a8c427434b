===================================
Design review of the wake-up LNA
===================================

1. Findings
===========

The plan of the wake-up LNA was reviewed once before any design work, by
three reviewers who each hunted one kind of failure (ordinary operation,
limits and mode changes, budgets). Their findings and the fixes made to
the plan are kept in the table below, most serious first. The last column
names the test or run that covers each finding, or the build step that
will add it where it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A constant-gm reference makes every current follow T/R, so the
       supply current at ff_hot lies well above tt while ss_hot stays
       near tt.
     - high
     - ff_hot is taken as the likely highest-current corner. The sizing
       study holds the supply current there, with 2 sigma of mismatch,
       together with NF at ss_hot, and chooses the kind of reference.
     - Sizing study (``doc/sizing.rst``, sections 3 and 7): ff_hot is the
       highest corner, at 2.453 mA predicted with half a trim step, and
       the constant-gm reference with a 6-bit trim is chosen. The supply
       bench on the schematic gives 2.432 mA at ff_hot and 2.313 mA at
       ss_hot with the code held (``doc/sizing.rst``, section 8).
   * - R2
     - A schematic sized for 3.8 dB at tt lands near 5.4 dB at ss_hot.
     - high
     - The NF target is set at ss_hot, 4.5 dB on the schematic, leaving
       0.5 dB for extraction.
     - Sizing study: 4.72 dB predicted at ss_hot and 4.75 dB at ff_hot,
       so the 4.5 dB schematic budget is not met (``doc/sizing.rst``,
       section 7). The noise bench on the schematic gives 4.74 dB at
       ss_hot and 4.80 dB at ff_hot (section 8); the extracted block
       follows in step 5.
   * - R3
     - With the header's driver and n-well on VDDI, the header gate only
       reaches VDDI, and the block draws microamperes when off.
     - high
     - A VDD domain holds the header, its n-well with a ring on VDD, and
       the inverter chain.
     - Supply bench on the schematic, header and driver on VDD: after 1 us
       off from VDDI at 0 V, 0.056 nA and 2.7 uV at tt, 2.95 nA and 89 uV
       at ff_hot (``sizing/switch.py`` sized the header; the figures are
       from the sign-off run of ``doc/sizing.rst``, section 8).
   * - R4
     - The library had no pfet_01v8_hvt for the header and no
       standard-threshold devices for its driver.
     - medium
     - A pfet generator (hvt, standard, lvt, own n-well) and a
       standard-threshold option of the nfet generator.
     - Library sign-off (commit 3dca426): tc_nfet_std_min for the
       nfet_01v8 option, tc_pfet_header (pfet_01v8_hvt, 1 mm) and
       tc_pfet_std_min for the header's driver. Block LVS with the header
       drawn by the generator follows in step 5.
   * - R5
     - With EN just before a clock edge at ss_hot, the pre-charge was too
       short for the reference branch to slew the filter capacitor, and
       the gain settled after 1.5 to 3.4 us.
     - medium
     - PRE ends on the fifth clock edge after the first edge that sees EN,
       and a replica diode at ten times the reference current drives the
       filter node during PRE.
     - Enable bench (``benches/enable.sp``) on the schematic at every corner,
       at 27 or 70 C and again at -20 C, with EN 0.1 ns before and 0.1 ns
       after a clock edge, in the whole sign-off run of commit 7c8a9a2 on this machine
       (``doc/enable.rst``, section 3.1): PRE lasts 100.1 and 119.9 ns,
       the filter node lies within 1.9 mV of its final value (against
       VDDI) when PRE falls, and the gain is within 1 dB after at most
       67.1 ns (ss_hot at -20 C). The bench first found the node 105 mV
       high at ff and -20 C with PRE at 1.20 V, and the RB switch's pfet
       was changed to lvt (section 4.1).
   * - R6
     - With PRE stuck low the envelope settles only after 5 to 8 us, so a
       bench that fails its measure voids the run and the fault is not
       counted as caught.
     - medium
     - The enable bench runs a fixed 1 us window, takes the settled
       amplitude from the AC gain, and prints the window's length when
       the envelope never settles.
     - The stuck_precharge fault is caught by t_enable/schematic in
       the whole sign-off run of commit 7c8a9a2 on this machine, with t_on_ns of 1000 ns printed at all
       four corners. The AC-based settled amplitude lies 0.016 dB below
       the mean envelope of a 10 us transient at tt, and t_on is 45.7 ns
       against either (``benches/enable_long.py``, ``doc/enable.rst``,
       section 3.2).
   * - R7
     - A planted fault's copy keeps the clean views in build/, so no fault
       would be caught.
     - medium
     - Build-only make targets (layout, netlist, later cosim and build),
       make check depending on build, and a build line in every fault
       entry.
     - Build-only targets ``layout``, ``netlist`` and ``cosim``, with
       ``build`` making all three and ``make check`` depending on it.
       halved_input (``make netlist``) and stuck_precharge (``make
       cosim``) are each caught by their named check in the whole sign-off run of commit 7c8a9a2 on this machine; the layout faults follow in step 5.
   * - R8
     - Halving M1 lowers gm by only 7 to 29 %, so a design with margin may
       pass both rows with M1 halved.
     - medium
     - The sizing study prints S21 and NF with M1 halved at every corner,
       and the fault entry names the row that breaks, or the miss is
       listed.
     - Sizing study, section 6: with M1 halved the nf row breaks at ss_hot
       only (5.01 dB), and S21 keeps 7 dB of margin, so the fault names
       nf. The fault entry halved_input of ``signoff/lna.toml`` runs the
       noise bench on the patched schematic and must fail nf/schematic.
   * - R9
     - READY after 12 clock cycles rises before the gain is within 1 dB
       where t_on lies between 240 and 300 ns.
     - low
     - N_READY is 16, and the enable bench prints t_ready_ns.
     - READY rises 320.2 ns after EN before a clock edge and 340.0 ns after
       EN just after one, at every corner, and at least 253 ns after the
       later phase's t_on_ns (the whole sign-off run of commit 7c8a9a2 on this machine, own row
       ready_after_gain, ``doc/enable.rst``, section 3.1).
   * - R10
     - A 38:1 mirror from a small reference device has 5 to 6.5 % current
       sigma, against a 5 % allowance.
     - medium
     - The reference device is sized for 2 % or less one-sigma mismatch.
     - Not built yet (step 7): idd_on_mismatch row and the study's
       Pelgrom estimate against the 20 samples.
   * - R11
     - The extracted header in narrow fingers has hundreds of devices, and
       the enable benches could take over an hour on one core.
     - medium
     - The header uses the widest fingers the rules allow, the enable
       window is 1 us, and CI is budgeted at 30 minutes on 8 cores.
     - tc_pfet_header in the library sign-off of commit e9bf381: 1.03 mm
       of pfet_01v8_hvt in 27.09 um fingers, the widest that latch-up
       reach allows (``doc/library.rst``, section 2.6), extracts to 40
       devices (38 fingers and 2 dummies). The block's header is now 134
       fingers of 27.09 um (3.63 mm) in its schematic; the whole schematic
       sign-off of the block with them took 14.3 minutes of wall time on
       8 cores (``signoff run signoff/lna.toml -v`` on the study branch,
       faults included). The run on 2 cores follows in step 5d.

2. Second review
================

A second reading of the plan raised the two cases below. Both hold for
the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Failing case
     - Rule taken up
     - Test or run
   * - S1
     - Sign-off never runs the enable transient at the slow cold corner.
       A constant-gm reference there gives about three quarters of its
       ss_hot current, so the filter node slews longer than the 100 ns
       pre-charge and the gain settles after READY.
     - The enable time holds at -20 C as well, at every corner (own row
       t_enable_cold of ``signoff/lna.toml``, which includes ss at 1.14 V
       with high resistors and capacitors). The crossings study runs the
       enable bench at every crossing besides the shortest bench.
     - Row t_enable_cold on the schematic at -20 C at every corner, ss at
       1.14 V with high resistors and capacitors among them, from VDDI at
       0 V, from the off operating point and 99 ns and 999 ns after a
       settled enable: t_on_ns at most 61.4 ns, at ss_hot at -20 C
       (``signoff sim signoff/lna.toml enable --schematic`` on commit
       a6d87a9, ``doc/enable.rst``, section 5.2). The crossings study
       follows in step 7.
   * - S2
     - If a trim is added, a search at each corner gives a hot die a code
       of its own, which hides the over-current that the code chosen at
       27 C would give at 70 C.
     - The trim code is searched once per process corner or mismatch
       sample at 27 C and 1.20 V, and held in every bench at every
       temperature and supply, the 85 C rows included.
     - The study adds a 6-bit trim. ``sizing/reference.py`` searches the
       code once per process at 27 C and 1.20 V and holds it at every
       corner of that process (``sizing/reference_results.toml``); the
       study's currents follow the held codes.

3. Review of the trim and the three-part split
==============================================

A further reading of the plan before step 3, with two schematic probes,
raised the five cases below. Each is held by the plan, and the last column
names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Failing case
     - Rule taken up
     - Test or run
   * - T1
     - With a coarse code held from 27 C, M3's current still follows
       VDDI through its drain, so ff_hot over ss_hot branch current
       reaches 1.10 to 1.14 and the nf and idd_on rows cannot both hold.
     - The mirror input sees M3's source-drain voltage, or M3 is long
       enough; the trim step is 1.5 % or less; the held-code ratio is a
       budget of 1.05 or less.
     - Sizing study: the largest step is 1.2 %, but the held-code ratio is
       1.067 predicted, so the 1.05 budget is not met (``doc/sizing.rst``,
       sections 4.3 and 7); a replica-stack mirror input is the next step.
       The supply bench gives 1.051 for the whole supply current.
   * - T2
     - ngspice's reset restores the deck's temperature, so a noise run
       can stay at 27 C while its formula takes out the source noise at
       70 C, and read 0.2 dB low.
     - Every bench prints the temperature of each analysis, and the noise
       bench takes T_sim from it.
     - ``tests/test_benches.py``: the search runs at 27 C and the
       measurement at 70 C on a stand-in at ss_hot, and the noise
       formula meets the hand value at tt and ss_hot.
   * - T3
     - With the header off, or PRE high, a code search reads the wrong
       current and lands steps away from the other benches' code.
     - The search runs with PWR_N and PRE held low, and every bench
       prints its code.
     - The enable bench holds PWR_N and PRE low by its own sources during
       the search and prints its code. ``benches/enable_report.py`` fails
       when that code differs from the supply bench's at the same process
       corner; in the whole sign-off run of commit 7c8a9a2 on this machine both read 46, 62 and 23 at
       tt, ss and ff (``doc/enable.rst``, section 3.1). A sweep of all 64
       codes at the three process corners gives the same codes
       (``benches/trim_sweep.py``, section 4.2).
   * - T4
     - Only the top cell had port labels, so no part could be checked on
       its own.
     - Every part cell labels its ports, with names unique across the
       block.
     - The schematic's three parts carry their own ports
       (``netlist/lna.spice``); each part's LVS follows in step 5.
   * - T5
     - A reference supplied from VDDI starts at every enable, and a slow
       one outlasts the pre-charge.
     - Reference start-up from VDDI at 0 V to within 2 % in 50 ns or less
       at every corner and code.
     - ``sizing/reference.py``: the chosen constant-gm reference starts in
       at most 42 ns at every corner and code from an ideal 10 ns VDDI
       ramp; the temperature-flat one takes up to 116 ns and the
       resistor-defined one 68 ns. In the enable bench, counted from EN
       through the header's turn-on, it starts in 37 to 49 ns at the four
       corners and in 53.2 ns at ss_hot at -20 C, which misses the 50 ns
       budget by 3 ns; t_on_ns there is 67.1 ns (the whole sign-off run of commit 7c8a9a2 on this machine).
   * - T6
     - The trim adds a block port.
     - The block has TRIM[5:0] (``TRIM0`` to ``TRIM5``), 6 bits for steps
       of 1.2 % or less over the reference's range of about 1.65.
     - ``doc/sizing.rst``, section 3; the bench include drives and
       searches all six bits.

4. Review of the layout step
============================

A reading of steps 5a to 5d before the layout work, with a probe of the
step 3 schematic given the diffusion that Magic extracts, a Magic
extraction of two library row sections and a one-flop Verilator model in
d_cosim, raised the four cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Failing case
     - Rule taken up
     - Test or run
   * - L1
     - The library's rows extract about 0.6 to 0.8 fF of wiring per
       finger, so M3 and M2 put about 130 fF on RFOUT and M1's gate row
       60 to 80 fF, and the step 3 sizes fall to S11 of -5.6 dB at
       ss_hot, which a diffusion-only check misses until the whole block
       is extracted.
     - The library returns each finger's junction geometry and each
       terminal's wiring per finger from a table of its own extracted
       rows; the sizing model and the study's harness carry both, and
       RFOUT's total capacitance is part of the S11 constraint.
     - ``rfcells::finger_geometry`` and ``rfcells::finger_wiring`` with
       ``layout/row_wiring.tsv`` (``tests/test_row_geometry.py``: three
       test cells against Magic within 1 %, the table against a second
       extraction); the layout-aware estimate at every corner in
       ``doc/sizing.rst``, sections 4.2 and 4.3, and the harness at the
       step 3 sizes within 0.37 dB of the model's S11 (section 2.2,
       ``sizing/check.toml``). Not built yet: step 5b, the extracted core
       against the estimate per net.
   * - L2
     - A reset held low from time zero clears nothing in a Verilated flop
       in d_cosim, because the first evaluated value is taken as the
       previous one, and that does not explain the PRE pulse missing
       once at ff_cold.
     - RST_N starts high, falls at 2 ns and spans two clock edges before
       EN; the bench prints PRE's width; the cause of the missing pulse
       is found and mended (section 5, F1).
     - ``tests/test_cosim.py``: the one-flop case
       (``tests/cases/one_flop.v``) stays set with its clear low from
       time zero and clears when the clear falls at 2 ns.
       ``rtl/tb/sequencer_start_tb.v``: EN raised with RST_N high and no
       edge of either. ``doc/enable.rst``, section 4.3: the enable deck
       at ff_cold run 20 times before and 20 times after the mend.
   * - L3
     - A trim margin of 4 codes is about 1.2 sigma of the mirror alone,
       so a slow part with its mirror 3 sigma low stops short of its
       noise current at ss_hot.
     - At every process corner the search lands with at least 6 % of
       current to spare towards either end, and the range is centred.
     - ``tests/test_trim_room.py``: the block's own search with M3's
       fingers scaled 6.1 % down at ss lands at code 61, and 6.1 % up at
       ff at code 7, both without the end-of-range flag; 14 % down at ss
       it flags the end. The study's trim room per process is in
       ``doc/sizing.rst``, section 4.5 (ss 7.0 % above, ff 11.8 %
       below).
   * - L4
     - M2's headroom is about 0 mV at ff_hot and negative at ff and 85 C,
       but the budget was checked at ss_hot only.
     - Headroom holds at every corner and at 85 C, with VCAS set so that
       M1 and M2 share the margin at ff_hot.
     - ``doc/sizing.rst``, section 4.4: the headroom of M1, M2 and M3 at
       the four corners, at ss with -20 C and at 85 C, with M1 and M2 at
       153 and 141 mV at ff_hot; ``sizing/check.toml`` compares RFOUT and
       the cascode node with ngspice's .op at ff_hot (within 0.3 % and
       2.2 %). Not met: M1 at ss and 85 C is 1.6 mV short.

5. Review of the second sizing attempt
======================================

After the first layout-aware sizing missed the nf row, one reviewer with
no part in the plan reviewed the second attempt (the mirror budget against
the trim, M3 and the mirror input free, VCAS from a replica of M2's
finger) by hand and with short ngspice probes of one bias point. The
findings, the fixes made to the plan and the runs that now cover them are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A diode-connected mirror input runs at its own Vsg while M3 sees
       VDDI less RFOUT, so the held-code ratio of ff_hot over ss_hot is
       1.06 from the mirror alone.
     - high
     - The mirror input sees M3's source-drain voltage. It is built as a
       five-transistor amplifier that holds the input's drain at a replica
       of RFOUT and drives the mirror's gate (``sizing/bias.py``); a
       passive series device cannot, because at ff_hot M3's source-drain
       voltage exceeds its Vsg. The study computes the branch currents with
       the code held.
     - ``doc/sizing.rst``, section 4.6: held-code ratio 1.020 with the
       block's input and 1.083 with a diode input at the same point
       (``sizing/result.toml``); the supply and noise benches at ss_hot
       and ff_hot with the held code in section 8.
   * - S2
     - The pre-charge replica and the mirror input are separate devices,
       so the node that the replica leaves when PRE falls is off by tens of
       millivolts and settles through RB CB.
     - medium
     - Two phases: the replica drives the node while BOOST is high, and the
       switch across RB stays closed until PRE falls, so the mirror input
       sets the final value. BOOST is a port of the block.
     - ``doc/enable.rst``, section 5: the enable bench's residues per
       corner from the sign-off run named there, and the own row
       ``precharge`` of ``signoff/lna.toml``. Not run: the mismatch
       samples at ss_hot and ss with -20 C (listed on
       ``signoff/pending``).
   * - S3
     - The probe's point missed three design targets (NF of 4.5 dB at
       ss_hot, S11 of -12 dB, 2.45 mA at ff_hot with half a step and
       drift), and the core preview's 0.3 dB tolerance exceeds the margin
       left to the nf row.
     - medium
     - The study reports each target with its figure; the trim target is
       set so that the supply-current target holds.
     - ``doc/sizing.rst``, sections 4.6 and 7: NF 5.07 dB at ss_hot and
       5.42 dB at ff_hot, S11 -11.7 dB, supply 2.45005 mA at ff_hot, each
       marked met or not. The core preview belongs to step 5b.
   * - S4
     - M3 had negative headroom at ss and 85 C and for a trimmed sample at
       the top of its half step.
     - medium
     - The headroom penalty holds at every corner, at 85 C and at the
       highest trimmed current, M3 25 mV further for the model's Vdsat
       error.
     - ``doc/sizing.rst``, section 4.4, and ``sizing/opcheck.toml`` (the
       schematic's .op at every corner and at 85 C): M3 at 23 mV at ss and
       85 C on the schematic, every device positive; the schematic lies
       within 10 mV of the model at tt, ff_cold, tt_85 and ff_85 and up to
       15 mV off at the ss corners.
   * - S5
     - The trim's room was sized for a 2 % mirror and a 1 % reference.
     - medium
     - The room is 3 sigma of mirror and reference together plus a step.
       The reference's measured sigma is 7.4 %, so the trim is 7 bits.
     - ``tests/test_trim_room.py``: the block's search with M3 scaled by
       that 3 sigma (23.1 %) lands at code 121 of 127 at ss and 27 at ff
       without its end flag, and flags the end 30 % down at ss.
   * - S6
     - VCAS reaches RFOUT through M1's output conductance below a few
       megahertz, where RB CB does not filter.
     - low
     - VCAS is filtered by a resistor between its replica and its bypass,
       shorted while PRE is high.
     - The noise bench prints the output noise at 100 kHz
       (``out_noise_100k_nv``) at every corner. Not run: the comparison
       without the VCAS filter (listed on ``signoff/pending``).

6. Repairs
==========

Five faults were found in the landed project: one by a clean-clone CI
run, one by a seeded random draw of library cells and three by runs of
the enable and the bias path reported with issues 28, 29 and 33. None
changed a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Failing case
     - Mend
     - Test or run
   * - F1
     - The enable run at ff_cold lost its PRE pulse in one clean-clone
       CI run of commit 5c5ff62 (t_on_ns 1000 ns) and passed in the same
       run at -20 C and in three later runs.
     - ngspice's d_cosim drops the first change of an output that its
       unwritten event memory happens to match. The bench's wrapper
       ``benches/sequencer_cosim.v`` drives every output high, then low,
       before the block reads it (``doc/enable.rst``, section 4.3).
     - ``tests/test_cosim.py``: with realloc's new memory filled with
       64-bit ones, the old bridges lose first edges and the mended ones
       keep every edge. ``doc/enable.rst``, section 4.3: repeated runs
       before and after the mend, with and without that fill.
   * - F2
     - Wide, long nfet rows break the kit's latch-up rule LU.2, and an n+
       ring with a tiny inner box breaks six rules.
     - Every transistor generator limits its finger width so that the
       middle of a finger stays within 14.91 um of the ring's top and
       bottom contacts for any row length (27.18 um for the nfet,
       26.72 um for the pair, 27.09 um for the pfet and 26.63 um for the
       mirror, ``doc/library.rst``, section 2.6). A ring pushed out by a
       via stack is refused, and so is a guard-ring box under 0.27 um a
       side or 0.14 um2.
     - ``tests/cases/generator_cases.tcl``: a case at each new limit that
       draws, one a grid step past it that is refused with its named
       error, and the six cells of the draw, refused.
       ``tc_nfet_edge`` (27.18 by 100 um, two fingers and a dummy each
       side, about 401 um long) in the library sign-off, SIGNOFF PASS on
       commit e9bf381 and in CI.
   * - F3
     - After 99 or 999 ns off, VDDI began at 0.3 to 0.5 V and the gain
       stayed over 1 dB low.
     - VDDI discharged when off, start-up kicked from PRE, replica ratio
       mended.
     - Enable bench, four starts (``doc/enable.rst``, section 5).
   * - F4
     - After PRE, the mirror input's amplifier loop oscillated near
       270 MHz at tt and ff (margin -7 to +3 degrees).
     - A 76 fF Miller capacitor and 4.9 kohm zero resistor across the
       mirror input.
     - Row loop_decay (``doc/sizing.rst``, section 10).
   * - F5
     - PRE rising 1 ns or more before PWR_N fell lost the start-up kick
       at ss and -20 C.
     - README section 3 states the order at the block's ports.
     - The runs reported with issue 33; no project bench drives the two
       apart.
