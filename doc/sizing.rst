=======================================
Sizing study of the wake-up LNA
=======================================

1. Method
=========

1.1 Device model
----------------

The core is sized on an inversion-coefficient (EKV) model of
nfet_01v8_lvt and pfet_01v8_lvt, after "Synthesis methods for CMOS
low-noise RF amplifiers (dissertation abstract)", chapter 2. The drain
current fixes the inversion coefficient IC through the specific current of
each finger, and gm/Id follows

    gm/Id = 1 / (n UT (1/2 + sqrt(1/4 + IC (1 + IC/IC_crit))))

where IC_crit holds the velocity saturation of the short devices. Vgs is
the integral of the same expression. The model's parameters are fitted to
ngspice DC, operating-point and noise sweeps of single fingers of the kit's
models at every corner (``sizing/sweeps.py``, ``sizing/fit_ekv.py``), at
finger widths of 1 to 8 um, lengths of 0.15 to 0.5 um (nfet) and 0.35 to
1.0 um (pfet) and |Vds| of 0.1 to 0.9 V. Low-order polynomials in
ln IC correct gm, Vgs, gds, the gate capacitances and the channel noise
factor at each |Vds|. The fitted values are in ``sizing/ekv_params.toml``
and the residuals in ``sizing/ekv_residuals.txt`` (section 2). The shape
of the law (n, IC_crit and the specific current) is fitted at |Vds| of
0.6 V (nfet) and 0.75 V (pfet); the sweeps reach 0.9 V so that M2 at the
cold corners, where VCAS is low, stays inside the fit.

The kit's nfet_01v8_lvt gives a channel noise factor of 1.3 even in weak
inversion and 1.7 to 1.9 at the core's bias, well above the long-channel
value, so the input device's noise dominates the noise figure at every
size.

M2's source sits above the substrate, and its Vgs rises by 0.11 V for every
volt of source voltage (0.09 to 0.12 over the corners in ngspice), which
the model uses for the DC level of the cascode node and for gmb.

1.2 Core model
--------------

The core is the common-source cascode with resistive shunt feedback of
chapter 4 of the dissertation abstract (figure 3a): the 50 ohm source, the
coupling capacitor Cc, M1, the cascode M2 with its gate at AC ground, the
load M3 as a mirror output with its gate at AC ground (the bias filter),
RF from RFOUT to M1's gate, and 200 fF on RFOUT. RF carries no DC current,
so RFOUT sits at Vgs of M1, and VDDI lies 20 mV below VDD (the header's
drop).

VCAS comes from a replica of M2 (section 1.3), so M1's drain sits near the
replica's drop at every corner instead of following the supply. The model
solves the replica as drawn: its current is two copies of the reference's
output unit, less what its uncascoded feed loses at VCAS's headroom (the
feed law of ``sizing/feed.py``, measured on the reference at every
corner), its finger is one nfet_01v8_lvt finger at M2's length and at
M2's current density at tt, and its drop follows that current and the
corner's resistor factor. M1's drain is then VCAS less M2's own Vgs and
body effect at the branch current.

The small-signal model is a nodal analysis of four nodes (RFIN, M1's gate,
the cascode node and RFOUT). It gives Zin, S11, S21 = 2 V(RFOUT)/V(source)
and the noise factor

    F = 1 + sum(S_k |Z_out,k|^2) / (4 k T0 / RS |Z_out,in|^2)

with the drain noise of M1, M2 and M3 (4 k T gamma gm each) and the thermal
noise of RF at the corner's temperature, and T0 = 290 K. Gate resistance
is not in the model.

The layout adds capacitance to ground at each node (``sizing/layout_caps.py``):

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Node
     - Source
     - How the model takes it
   * - RFIN
     - Cc's bottom plate
     - the mim_cap generator's metal 3 plate (``rfcells::mim_plate``) at
       Magic's metal 3 coefficients of the first ngspice extraction style
       (12.37 aF/um2, 40.99 aF/um)
   * - M1's gate
     - M1's gate row, route, MIM shunt
     - the library's wiring table (``rfcells::finger_wiring``), 30 fF of
       route, and the shunt's units at the corner's MIM factor
   * - cascode node
     - M1's drains, M2's sources
     - junctions of the library's finger geometry at the node's voltage,
       and the table's drain and source wiring
   * - RFOUT
     - M2's and M3's drains, route
     - junctions at each device's reverse bias, the table's drain wiring,
       and 40 fF of route

Every finger of M1, M2 and M3 lies between two others, because each row
has two dummies at each end, so each drain or source side is half an inner
region: ad = 0.14 um x W and pd = W + 0.28 um, as ``rfcells::finger_geometry``
gives it and Magic extracts it. The junction of each side comes from the fit
of section 2.3 at the node's reverse bias and the corner. The wiring table
gives each terminal's capacitance to every other net of the row, which the
model takes as AC ground. The route allowances stand until the extracted
block gives its own.

1.3 Currents and the trim
-------------------------

The branch current is set by the reference and the load mirror's ratio.
With a trim, the code is searched once per process at 27 C and 1.20 V to
put the supply current at the target, and held. The study therefore
predicts each corner's reference output from its ratio to the current at
the search point of its process, which ngspice gives for the reference
itself (``sizing/reference.py``).

The mirror input is whole fingers of M3's unit. A five-transistor
amplifier holds its drain at a replica of RFOUT (one finger each of M2
and M1 at their current densities, with M1's gate on its own drain as RF
puts it, fed by one copy of the reference's output unit) and drives the
mirror's gate, and the reference sinks its output at the input's drain.
The input therefore sees M3's source-drain voltage at every corner, and
the model takes the mirror's factor as one. With a diode-connected input,
kept in the model for comparison, M3's current moves by its output
conductance times the difference of its source-drain voltage and the
input's Vsg. The amplifier is the equivalent of the series device of the
plan: a series pfet would need its drain below its gate at ff_hot, where
M3's source-drain voltage exceeds its Vsg, and the sink at the mirror's
gate at ss with -20 C.

The supply current adds the mirror input's current, the reference's own
current, the amplifier's tail (10 uA), the RFOUT replica's feed (10 uA)
and the VCAS replica's feed (20 uA), the last three scaled as the
reference's output. The reference's output is a whole number of its
10 uA output units, and the trim's range scales with them.

The code is searched on the supply current, so the load mirror's mismatch
at the search point is trimmed out with the reference's. The highest
corner's current is taken half a trim step and two sigma of the trimmed
current's drift high (one sigma of 0.4 %, a third of the 1.2 % that the
review's probe found for a 3 sigma mirror sample, until the hot-corner
samples of section 9 give their own), and the held-code ratio of ff_hot
over ss_hot a whole step worse. The mirror's one-sigma mismatch
before the trim is estimated by Pelgrom's law from kit mismatch samples of
pfet_01v8_lvt pairs (``sizing/mismatch.py``). The pairs reach from weak
inversion to 150 uA per finger, and the samples, the fit and the sigma of
the reference's own output current at code 32 are kept in
``sizing/mismatch_results.toml``. The trim's range must hold three sigma
of the mirror and the reference together.

1.4 Optimiser
-------------

The objective is the worst noise factor over 0.4 to 0.95 GHz and over the
four corners (ss_hot in the plan, but ff_hot with its low RF is as noisy),
plus a weighted sum of squared-cutoff penalties, the penalty function of
chapter 2 of the dissertation abstract (f(x) = x squared for x above zero,
and zero below). The penalties hold these budgets, all on the
layout-aware estimate of section 1.2:

* |S11| at or below -12 dB at every corner and frequency of the band, so
  RFOUT's whole capacitance is part of the match;
* S21 at or above 14 dB at every corner;
* the supply current at the highest binding corner, half a step and two
  sigma of drift high, at or below 2.45 mA;
* |Vds| at least |Vdsat| plus 50 mV for M1, M2 and M3 at every corner, at
  ss with -20 C and at tt, ss and ff with 85 C, both at the branch current
  and at the highest trimmed current (a sample at the top of its half
  step with 3 sigma of drift); M3 is held 25 mV further, because the
  model's |Vdsat| of M3 reads 14 to 25 mV below the schematic's .op in
  strong inversion (section 8);
* the mirror's one-sigma mismatch at or below 4 %;
* the mirror's gate, the amplifier's output, at or above 0.25 V at every
  corner;
* VCAS at least 0.15 V below VDDI at every corner, where the replica's
  feed keeps about 85 % of its current;
* at each process's search point, 3 sigma of mirror and reference
  together plus one trim step to spare below and above within the trim's
  range;
* at least one mirror input finger.

With the divider VCAS of the lever table (section 4.7), M1's and M2's
headroom at ff_hot must also lie within 10 mV of each other; the replica
holds M1's drain on its drop at every corner, and the headroom penalties
hold both devices.

The held-code ratio of ff_hot over ss_hot branch current is reported
against its budget of 1.05 but carries no penalty. Its purpose, the nf
row at ss_hot held together with the current budget at ff_hot, is the
objective and the current penalty themselves.

The variables are M1's width, finger width and length, M2's width, M3's
width, finger width and length, the mirror ratio, RF, Cc, a MIM shunt from
M1's gate to VSS, M1's drain voltage at tt (the replica's drop), the trim
target and the reference's output units (and VCAS over VDDI for the
divider of the lever table). Each is mapped onto
its range by a logistic function, so the search is unconstrained. The
search is BFGS from SciPy, the quasi-Newton successor of the
Fletcher-Powell method that the dissertation abstract names, started from
five fixed points: the plan's probe region first, the first attempt's
end point second. BFGS's line search stops early where the squared
cutoffs bend, so each run is started again from its end with a fresh
Hessian until it gains less than a millionth of the cost, four times at
most. While it searches, a stack that leaves a device below the fit's
0.1 V is read at the fit's edge and its negative headroom is penalised;
the chosen point is evaluated again with that case an error. The cascode
node is solved to 1e-10 V, because a looser solve made the cost noisy on
the scale of BFGS's finite differences. The best end point is put on the
drawing grid and evaluated again: even finger counts, M3's count kept and
a whole ratio over whole input fingers, the reference's units scaled with
the ratio and made whole, an even number of 29 um MIM units and the shunt
in whole units.
``make sizing`` runs the whole study, and ``sizing/write_params.py``
types the chosen point into ``design/lna_params.tcl``.

2. Model against the kit
========================

2.1 Fit residuals
-----------------

The table below gives the rms and worst relative error of the fitted
model against the ngspice sweeps, in percent, over IC of 0.05 to 50 (or
up to the triode edge) at every swept width, length and |Vds|. It is typed
out from ``sizing/ekv_residuals.txt``, which ``sizing/fit_ekv.py`` wrote
in the run of ``make sizing`` that the report's records come from. The
last column is the bare gm/Id expression without its corrections, which
the study does not use.

.. include:: sizing/fit.rst

2.2 Chosen point in ngspice
---------------------------

``sizing/check.py`` holds the chosen sizes in a harness deck at tt and
ss_hot: the core's kit devices finger by finger with the library's drain
and source geometry, RF as the block's parallel res_high_po units, Cc as
MIM units, 200 fF on RFOUT, and ideal sources for the mirror's input
current and for VCAS, at the currents the model predicts. The rows'
wiring, the route allowances and Cc's bottom plate are added to the
harness as capacitors, with the model's values; the junctions come from
the kit's models through the fingers' geometry, so they are a second
computation of the fit of section 2.3. The harness, its capacitors and
its ideal sources belong to the study only, never to the block's netlist. The table below compares the
model with ngspice's operating point and its AC and noise analyses
(``sizing/check.toml``, from the same run). Gate capacitances include the
overlaps in both. The study's own tolerance is 10 % on currents and gm and
0.3 dB on NF; a figure outside it is marked as a miss and stays in the
table.

.. include:: sizing/check.rst

The same harness is run at the step 3 sizes (M1 236 by 4 um, M2 48 by
4 um, M3 152 by 4 um at 0.66 um, RF 555 ohm, Cc 40.8 pF), where the
layout moves S11 most, and the band's greatest S11 of the model is
compared with ngspice's over the three check frequencies
(``sizing/check.toml``, section ``landed``). The model gives -6.78 dB at
tt and -5.21 dB at ss_hot, ngspice -6.40 and -4.95 dB: within 0.37 and
0.26 dB, inside the 0.5 dB that the check allows. At 0.4 GHz and tt,
where S11 is about -17 dB, the two differ by 0.59 dB. The probe of the
step 3 schematic with the same kinds of capacitance read -7.6 dB at tt and
-5.6 dB at ss_hot, against -10.8 dB at ss_hot without them.

2.3 Junction capacitance
------------------------

The drain and source junction of every finger is carried from the
geometry that the layout library gives that finger (ad, as, pd, ps). The
kit's cards for nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, pfet_01v8 and
pfet_01v8_hvt all use perMod = 1, in which pd includes the edge along the
gate. The cards charge that edge over the junction width at the gate-edge
sidewall coefficient (cjswgs), and the rest of pd at the isolation
sidewall coefficient (cjsws). Magic counts pd the same way, so its values
for the library's rows (ad of 0.14 um times W and pd of W + 0.28 um for an
inner finger of width W) go onto the instance unchanged. The cards set
the isolation sidewall to nothing when pd is shorter than the junction
width, so with the kit's default of ad = pd = 0 a finger keeps its gate
edge alone.

The junction of one finger at a reverse bias V is

    C = area ad + perimeter (pd - w + loss) + edge (w - loss)

where area, perimeter and edge each follow Cj0 / (1 + V/PB)^M, and loss is
the junction width short of the drawn width (twice dwc, 0.052 um for
nfet_01v8_lvt and none for the others). ``sizing/junction.py`` returns it
in F as ``junction.capacitance(device, corner, w, ad, pd, v_reverse,
terminal)``, with w, ad and pd in um and um2 as on the instance line and V
from 0 to 1.3 V. A device, corner or terminal that the fit does not hold,
a bias outside that range or a pd shorter than w raises
``JunctionRangeError``. A missing or garbled results file, or one that
does not begin with the generator's first line, raises
``JunctionFileError``.

``sizing/fit_junction.py`` runs one ngspice deck for each device at each
of the ten corners of ``sizing/corners.py``. Four fingers 0.5 um long have
their drains, sources and gates held by sources, and the bulk carries the
reverse bias and a 1 MHz AC drive, so the current of each hold source is
that terminal's capacitance to the bulk without the gate overlap. The gate
sits 0.3 V past the bulk towards off, and the bias runs from 0 to 1.3 V in
50 mV steps. Area and perimeter are the differences between a base finger
(w 2 um, ad 0, pd 3 um) and fingers that differ from it only in ad (by
4 um2) or only in pd (by 10 um). Edge and loss are taken from the kit's own
junction capacitance (capbd, capbs) of the base finger and of one 6 um
wide, because the AC currents of two widths also differ by the off
channel's own drain-bulk capacitance, up to 8.5 % of the base finger.
In area and perimeter the AC differences and capbd agree within 5e-8, and
the form meets every point within 1e-7, being the cards' own. Drain and
source are fitted apart and come out equal. The fit is in
``sizing/junction_results.toml``, from the run of ``sizing/fit_junction.py``
on commit 4533a54 with ngspice-45, which a second run on that commit
reproduced byte for byte.

The table below gives the fitted parts at tt (27 C) for every device.

.. include:: sizing/junction_form.rst

The table below gives the parts at 0.5 V of reverse bias at every corner
for the core's two devices, from the same run. The other devices' values
are in the results file.

.. include:: sizing/junction_corners.rst

The tt card of nfet_01v8_lvt has cjs of 1.21e-3 F/m2, mjs of 0.422, pbs of
0.748 V, tcj of 7.92e-4 /K and tpb of 1.23e-3 V/K at a tnom of 30 C. At
27 C this gives Cj0 = 1.21 (1 - 3 x 7.92e-4) = 1.207 fF/um2 and
PB = 0.748 + 3 x 1.23e-3 = 0.751 V, and so 0.973 fF/um2 at 0.5 V. The
isolation sidewall (cjsws 0.0323 fF/um, mjsws 0.001) stays flat, and the
gate edge (cjswgs 0.1795 fF/um, mjswgs 0.8, pbswgs 0.796 V) falls to
0.1216 fF/um at 0.5 V. All three are the fitted values, and
``tests/test_junction.py`` repeats the calculation for nfet_01v8_lvt and
pfet_01v8_lvt. A library inner finger of 5 um of nfet_01v8_lvt at tt and
0.5 V carries 0.681 fF of area, 0.011 fF of isolation sidewall and
0.602 fF of gate edge, 1.29 fF in all. The same finger of pfet_01v8_lvt
carries 1.38 fF. Without its geometry either finger keeps the gate edge
alone (0.60 and 0.91 fF).

``sizing/core.py`` does not read these values yet. It carries a fixed
0.14 fF/um (nfet_01v8_lvt) and 0.19 fF/um (pfet_01v8_lvt) of gate width,
which lie close to the gate edge alone between 0.25 and 0.5 V.

2.4 Junction check
------------------

A second deck for each device and corner, not used by the fit, measures
the charge that fingers 5 um wide take over a transient ramp of the
reverse bias from 0.1 to 1.2 V in 100 ns. The fit never saw these
fingers: a plain finger (ad 0, pd 5 um), a library inner finger (ad
0.7 um2, pd 5.28 um) and a strip (ad 0.7 um2, pd 13.28 um). In the on set
the channel conducts at a gate drive of 0.8 V (L 0.15 um for the nfets and
0.5 um for the pfets) while the drains ramp, and the inner finger and the
strip are measured against the plain finger, which tests area and
perimeter. In the off set the gate sits 0.3 V past off while the bulk
ramps, and each finger's whole charge is measured, which adds the gate
edge. The table below gives the worst relative error of the fit against
those charges over the ten corners, from the same run. The generator
writes no fit that misses any of them by more than 1 %.

.. include:: sizing/junction_check.rst

The on set reads up to 0.4 % low at the ff corners, because the kit places
the junction behind the drain series resistance and the channel current
lowers the junction's own bias by a few millivolts. The off set reads up
to 0.64 % high at ff_85 from the off channel's own drain-bulk capacitance.
The check resolves the mistakes that matter. At tt, with nfet_01v8_lvt,
swapping the area and perimeter parts moves the inner finger's on figure
by 133 %, and doubling the area, perimeter or edge part moves the inner
finger's on figure, the strip's on figure or the plain finger's off figure
by 50 %, 22 % and 50 %. ``tests/test_junction.py`` runs the check deck at
tt for both lvt devices and holds each of these cases.

3. Bias reference
=================

Three references were drawn with kit devices in ``sizing/reference/``,
each with its own start-up device and a binary trim of its resistor
(res_high_po segments shorted by nfet_01v8 switches): a constant-gm beta
multiplier with cascoded mirrors (cgm), a temperature-flat reference that
adds a Vgs/R branch to a constant-gm core (tflat), and a resistor-defined
reference, (VDDI - Vgs)/R (rdef). ``sizing/reference.py`` runs each at
every corner, searches its code at 27 C and 1.20 V for each process (tt;
ss with high resistors and capacitors; ff with low ones), holds the code
at every temperature and supply of that process, and runs its start-up
from VDDI at 0 V under codes 0, the highest and the held one. Its
records are in ``sizing/reference_results.toml``.

The table below sets each reference under the chosen core, with the trim
target moved until the highest binding corner draws the supply-current
budget (2.45 mA with half a trim step), and gives the branch current and
noise figure that follow at every corner (``sizing/result.toml``, section
``candidates``). Untrimmed, the design's ratio sets the current at tt
instead.

.. include:: sizing/candidates.rst

Untrimmed, every reference spreads the branch current by 1.45 to 1.96
between ss_hot and ff_hot, because the res_high_po corners alone differ by
1.34, so the current budget at ff_hot leaves ss_hot far short of its
noise current. A trim of 1.5 % steps or less, searched at 27 C and held,
takes the process out, and what remains is each reference's own change
with temperature and supply. The resistor-defined reference follows VDDI
(22.6 % from 1.12 to 1.24 V), which no trim corrects. The constant-gm and
temperature-flat references hold the ratio of ff_hot over ss_hot branch
current near 1.05 with the code held, and give the same noise figure. The
constant-gm reference is chosen: its supply change is 1.0 % against 2.5 %,
it starts within 42 ns at every corner and code against 116 ns, and its
current rises with temperature at both hot corners alike, which the held
code does not mind. Its own held-code ratio of ff_hot over ss_hot is
1.020.
The reference's own output current has a one-sigma mismatch of 7.4 %
before the trim (200 fixed seeds of the kit's mismatch models at tt and
code 64, ``sizing/mismatch.py``, recorded in
``sizing/mismatch_results.toml``), far above the 1 % that the plan's room
estimate assumed. Most of it comes from the lvt pfet mirror of the core,
which cannot grow without slowing the start-up past its 45 ns design limit;
the nfet core and the output mirror are standard-threshold devices, which
match better at the same area. The trim must then hold, at every process's
search point, 3 sigma of mirror and reference together plus one step to
either side, about 26 % each way, so it is 7 bits: 139 ohm steps from
30.5 kohm at code 0 to 12.8 kohm at code 127, each step 1.32 % of current
or less, and the block's port is TRIM[6:0] (``TRIM0`` to ``TRIM6`` in the
netlist). The reference's own held-code ratio of ff_hot over ss_hot is
1.021 and its worst start-up 41.9 ns (``sizing/reference_results.toml``
from the run of ``sizing/reference.py`` on the merged commit of the
reference change).

4. Chosen point
===============

All figures of this section come from the run of ``make sizing`` on the
layout-aware model of the second attempt (``sizing/study.py``,
``sizing/check.py``, ``sizing/estimate.py``) whose records are committed in
``sizing/`` (``result.toml``, ``check.toml``, ``estimate.toml``), with the
reference of section 3 and the mismatch fit of 200 seeds. Starts 0 to 3
ended at costs of 3.89, 3.60, 3.47 and 3.44; start 4 lay outside the
model's range at its first point (cost 1e6) and did not move. Start 3 was
chosen.

4.1 Sizes
---------

The sizes below are the best end point of the five starts, put on the
drawing grid (``sizing/result.toml``, sections ``variables`` and
``sizes``); ``design/lna_params.tcl`` holds them in the library's terms.
The search ended with no MIM shunt at M1's gate. M3 is 60 fingers of
3.19 by 0.39 um, in strong inversion, and its input two of the same
fingers, so the ratio is 30 and the reference's output about 70 uA from 7
units.

.. include:: sizing/sizes.rst

4.2 Layout-aware estimate per corner
------------------------------------

The table below gives the model's predictions at the chosen point, at the
four binding corners and at the three corners of the 85 C stretch rows,
with every capacitance of section 1.2. Headroom is |Vds| less |Vdsat|
less 50 mV, and the mirror gate is the amplifier's output.

.. include:: sizing/corners.rst

Against the rows, S11 is -11.7 dB at ss_hot (row -10 dB, met), S21 is
17.5 dB or more (row 12 dB, met), and NF is 5.07 dB at ss_hot and
5.42 dB at ff_hot (row 5 dB, **not met** by 0.07 and 0.42 dB). ff_hot is
the noisiest corner, because it is also the highest-current corner: its
branch current is held by the supply budget, and RF is at its low corner
there. Against the section 4 targets, NF misses 4.5 dB at ss_hot and
S11 misses -12 dB at ss_hot by 0.3 dB; S21 meets 14 dB.

4.3 Capacitance by source
-------------------------

The table below splits the capacitance at each node of the core by source
(``sizing/estimate.toml``), in fF. RFOUT carries 418 fF at tt and 431 fF
at ss_hot, against 684 and 715 fF in the first attempt; the junctions of
M2 and M3 are 99 and 112 fF and the rows' wiring 79 fF.

.. include:: sizing/capacitance.rst

4.4 Headroom
------------

The table below gives each device's headroom past |Vdsat| plus 50 mV at
every corner and at 85 C (``sizing/estimate.toml``), at the branch
current and, in the last three columns, at the highest trimmed current
(a sample at the top of its half step with 3 sigma of drift). M3 is the
device on the edge, at 34 mV at ss and 85 C and 30 mV at the highest
trimmed current there, which the penalty of section 1.4 holds at 25 mV or
more. The schematic's .op at every corner is set beside these in
section 8.

.. include:: sizing/headroom.rst

4.5 Trim room
-------------

The table below gives, for each process at its search point, the
reference output to spare below and above the current that the search must
find, within the 7-bit trim's range, as a fraction and in steps of the
largest step (1.32 %). The room needed is 3 sigma of the mirror (2.26 %)
and the reference (7.37 %) together plus one step, 24.4 %. ff keeps
28.5 % below and ss 37.7 % above.

.. include:: sizing/room.rst

``tests/test_trim_room.py`` runs the block's own search
(``netlist/lna_trim.inc``, ``benches/trim_room.py``) with M3's fingers
scaled so that the mirror ratio moves by that 3 sigma (23.1 %), down at
ss and up at ff, and requires the search to land without its
end-of-range flag; with the ratio halved at ss it must stop at the top
code with the flag. The codes are in section 8.

4.6 Budgets
-----------

The table below holds the chosen point against the budgets of the
architecture's section 4, on the layout-aware estimate. The supply
current at ff_hot lies 0.05 uA above its 2.45 mA budget, where the search
stopped; it is reported as missed.

.. include:: sizing/budgets.rst

The ff_hot over ss_hot branch current with the code held, from the same
model at the chosen point, is given below for the block's input and for a
diode-connected input of the same fingers.

.. include:: sizing/held.rst

4.7 Levers
----------

Each change of the second attempt was put alone on the first attempt's
choices (the 2 % mirror budget with 6 % of trim room, an input of at least
two fingers, the reference's output held at 45 to 55 uA from five units,
the divider VCAS and a diode-connected input), and the search run again
from the first attempt's end point, the plan's probe region and the
chosen point, with every budget of section 1.4. The table below gives the
best end of each, put on the grid. The last row is not a lever of the
plan: it is every change with the match penalty at the s11 row's -10 dB
instead of the -12 dB design target, to show what the target costs.

.. include:: sizing/levers.rst

The VCAS replica is the one change that moves the noise figure alone, by
1.0 dB at ss_hot: the divider's VCAS, set by the supply, left M1 at its
headroom edge at ss and forced a wide M2 onto RFOUT. Each mirror change
alone gains little, because the diode input's held-code ratio (1.083 at
the chosen point) still costs ss_hot its current, and the input at M3's
source-drain voltage alone cannot remove the area that the 2 % budget
puts on RFOUT. Together they give 5.07 dB at ss_hot. The -12 dB target
of S11 costs 0.17 dB at ss_hot and 0.23 dB at ff_hot; with the match
penalty at the row the point still misses the nf row at ff_hot
(5.19 dB).

5. Noise figure against branch current
======================================

For the table below the branch current at ss_hot was fixed and every
other variable searched again from the chosen point, with the same
budgets. The highest corner's supply current follows from the fixed
current; where it breaks its budget, the search trades the other
penalties against it.

.. include:: sizing/sweep.rst

6. Input device halved
======================

The table below gives the chosen point with M1's fingers halved at the same
trim target, at every corner, and the rows of the specification (S21 of
12 dB or more, S11 of -10 dB or less, NF of 5 dB or less) that each corner
misses before and after. Halving M1 raises NF by 0.24 to 0.30 dB and
lowers S21 by 0.6 to 1.1 dB, but breaks no row that the full design meets:
the nf row is already missed at ss_hot and ff_hot, and tt (4.87 dB) and
ff_cold (4.47 dB) stay within it. The halved_input fault therefore names
no row that it can break, and stays with its miss on
``signoff/pending``.

.. include:: sizing/halved.rst

7. Findings
===========

* **Attempt 2 of the out-of-reach record for the nf row.** The best point
  of the second attempt gives NF of 5.07 dB at ss_hot and 5.42 dB at
  ff_hot on the layout-aware estimate (the first attempt: 6.64 and
  6.52 dB), with S11 of -11.7 dB at ss_hot and every other row met. The
  schematic, without the wiring, routes and bottom plate, reads the
  figures of section 8.
* What holds it is the current at ff_hot. ff_hot is both the
  highest-current corner and the noisiest: the supply budget of 2.45 mA,
  with half a trim step and 2 sigma of drift, caps its branch current at
  2.25 mA, and its M1 and RF (at the low resistor corner) put F - 1
  near 2.4. The held-code ratio is 1.020 with the input at M3's
  source-drain voltage, the reference's own, so no more current can be
  moved from ff_hot to ss_hot by the mirror.
* The levers left: a reference whose current falls with temperature at
  the ff corners (the constant-gm reference rises 11.5 % from 27 to 70 C
  at ff, which the held code cannot take out, so the trim target is set
  for ff_hot's current); the -12 dB design target of S11 (0.23 dB at
  ff_hot, section 4.7); and less of the bias path's own current (the
  reference, the amplifier and the replicas draw 0.16 mA with the mirror
  input at ff_hot, 7 % of the budget). Section 5 puts the step at about
  0.3 dB of worst NF for 0.2 mA of branch current at ss_hot.
* Met against the first attempt: the held-code ratio (1.020 against
  1.05), the mirror's one-sigma mismatch (2.26 % against 4 %), S21
  (17.5 dB against the 14 dB target), the headroom of every device at
  every corner, at 85 C and at the highest trimmed current, and the trim
  room at every process (24.4 % needed).
* Not met: NF at ss_hot against 4.5 dB (5.07 dB), S11 against -12 dB
  (-11.7 dB), and the supply current at ff_hot (2.45005 mA against
  2.45 mA).
* The model agrees with ngspice at the chosen point within 1.7 % on the
  currents and gm and within 0.05 dB on NF (section 2.2,
  ``sizing/check.toml``). At the step 3 sizes it gives S11 within 0.38 dB
  at tt and 0.27 dB at ss_hot of the harness, and 0.56 dB at ff_hot, a
  miss of the check's 0.5 dB that the study keeps.

8. Schematic against the study
==============================

The block's schematic (``netlist/lna.spice``, typed out by
``netlist/lna.tcl`` from ``design/lna_params.tcl``) holds the chosen core
with the library's drain and source geometry on every finger, the
constant-gm reference with its 7-bit trim, the bias path of
``sizing/bias.py`` (the mirror input with its amplifier and RFOUT replica,
the VCAS replica with its drop, filter and bypass, the two-phase
pre-charge) and the power switch of ``sizing/switch.py``, all kit devices.
It holds no wiring, route or bottom-plate capacitance, because the layout
draws none of it as a device, so its benches read S11 and NF without
those parts of the estimate. The table below sets the sparam, noise and
supply benches on it beside the study's layout-aware estimate. The bench
figures are the schematic items of ``signoff run signoff/lna.toml -v`` on
the merge of the pre-charge step on this machine, with the noise bench
run again by ``signoff sim signoff/lna.toml noise --schematic`` after its
100 kHz analysis was mended. The supply current is the whole block's,
with the code held from its search at 27 C and 1.20 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Supply, mA, bench / study
     - S21 min, dB, bench / study
     - S11 max, dB, bench / study
     - NF max, dB, bench / study
   * - tt
     - 81
     - 2.156 / 2.161
     - 18.84 / 18.80
     - -18.64 / -14.91
     - 4.47 / 4.63
   * - ss_hot
     - 98
     - 2.370 / 2.358
     - 19.25 / 18.97
     - -15.33 / -11.73
     - 4.87 / 5.07
   * - ff_cold
     - 58
     - 1.935 / 1.943
     - 17.56 / 17.64
     - -16.64 / -17.14
     - 4.06 / 4.23
   * - ff_hot
     - 58
     - 2.416 / 2.415
     - 17.47 / 17.49
     - -19.11 / -17.38
     - 5.24 / 5.42

The supply currents agree within 0.5 %. S11 at ss_hot is 3.6 dB better on
the schematic than on the estimate, and NF 0.2 dB better, which is what
the wiring, routes and bottom plate of section 4.3 cost. The nf row is
**missed** on the schematic at ff_hot (5.24 dB) and met at the other
corners; the s21, s11, idd_on, idd_off, t_enable, t_enable_cold and
mismatch rows are met. The codes lie 58 to 98 of 127. At 85 C the supply
current reaches 2.511 mA at ff_cold, so the stretch row idd_on_85c is
missed, and so is nf_85c (5.39 dB).

The schematic's operating point at every corner and at 85 C is set beside
the model by ``sizing/opcheck.py`` (``sizing/opcheck.toml``, from the
netlist of the chosen point). VCAS, M1's drain, RFOUT and each device's
headroom lie within 10 mV of the model at tt, ff_cold, ff_hot (except M3,
10.1 mV), tt_85 and ff_85. At the ss corners the schematic's VCAS lies
11 to 12 mV above the model and M2's and M3's headroom 11 to 15 mV below
it (**missed** against the 10 mV of the plan); every device keeps
positive headroom on the schematic, M3 the least with 23 mV at ss and
85 C.

9. Mismatch at the hot corners
==============================

``sizing/hot_mismatch.py`` runs the sparam, noise and supply benches with
20 mismatch samples at ss_hot and at ff_hot through ``signoff sim``
(``--samples 20``, seeds 1 to 20), each sample searching its own code at
27 C and 1.20 V and holding it, and reports NF, S11 and the supply current
per sample and the drift of the trimmed current against the 2 % budget
(``sizing/hot_mismatch.toml``, from its run on this machine on the commit
of the pre-charge step). It is not part of CI, because 120 more bench runs
would take the two-core CI run past its 55 minutes. The table below gives
the worst sample at each corner beside the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - NF max, dB
     - S11 max, dB
     - S21 min, dB
     - Supply max, mA
     - Drift, one sigma / largest
   * - ss_hot, nominal
     - 98
     - 4.87
     - -15.33
     - 19.25
     - 2.370
     -
   * - ss_hot, 20 samples
     - 74 to 112
     - 4.91
     - -15.00
     - 19.14
     - 2.407
     - 0.69 / 1.48 %
   * - ff_hot, nominal
     - 58
     - 5.24
     - -19.11
     - 17.47
     - 2.416
     -
   * - ff_hot, 20 samples
     - 27 to 75
     - 5.32
     - -18.47
     - 17.33
     - 2.442
     - 0.80 / 1.83 %

Every sample's trimmed current stays within the 2 % drift budget, and the
search lands inside the range with codes spread by up to 48 steps, as the
reference's 7.4 % sigma needs. The drift's one sigma of 0.69 and 0.80 %
is about twice the 0.4 % that the study assumed (section 1.3), so the
highest corner's current is taken 0.8 % too low by the study; the largest
sample at ff_hot draws 2.442 mA, inside the 2.45 mA target and the 2.5 mA
row. NF misses the row at ff_hot in every sample (5.16 to 5.32 dB), as it
does without mismatch.

10. Amplifier loop
==================

The amplifier that holds the mirror input's drain at the RFOUT replica
(section 1.3) closes a loop through the input: mg, the amplifier's output
and the input's gate, and md, the input's drain. While PRE is high the
switch across RB puts CB on mg, which makes mg the loop's dominant pole.
Once PRE falls both nodes are high-impedance, and two poles lie below the
loop's crossing. A Miller capacitor across the input, from md to mg
through a zero resistor, splits them: a 6 by 6 um cap_mim_m3_1 (76 fF at
tt) and a res_high_po of 0.35 by 4 um (4.9 kohm at tt), in the bias part
of ``sizing/bias.py``. While PRE is high the capacitor adds its Miller
multiple to CB and slows the pre-charge's second phase, so it is the least
that leaves about 55 degrees of margin; a 10 by 10 um capacitor with
3 kohm gave 70 to 75 degrees and a filter-node residue of 12.1 mV at
ff_hot (a whole sign-off run on this machine of that netlist, which was
not committed) against 9.5 mV without compensation.

``sizing/loop_margin.py`` cuts the loop at the amplifier's output (the
drains of its nfet and pfet on mg), injects a voltage and then a current
there, and computes the loop gain from both (Middlebrook's double
injection), with the code held from the supply bench's search. Its test
matches a two-pole loop of known gain to 0.2 degree. The table below gives
its runs on this machine before the compensation (the netlist of commit
0762529) and with it (the netlist of commit d8bb781).

.. list-table::
   :header-rows: 1

   * - Case
     - Loop gain at DC
     - Crossing, MHz, before / with
     - Phase margin, degrees, before / with
   * - tt
     - 266
     - 313.6 / 104.6
     - -4.4 / 61.4
   * - ss_hot
     - 142
     - 274.7 / 86.5
     - 2.8 / 65.6
   * - ff_cold
     - 336
     - 348.0 / 120.7
     - -7.1 / 58.4
   * - ff_hot
     - 282
     - 298.9 / 105.4
     - -7.3 / 57.3
   * - ss at -20 C
     - 156
     - 315.4 / 97.7
     - 1.8 / 66.6
   * - ss_hot at 1.26 V
     - 272
     - 294.6 / 94.1
     - -4.1 / 64.3
   * - tt, PRE high
     - 268
     - 22.3 / 18.5
     - 70.2 / 64.5

The loop bench (``benches/loop.sp``, own row loop_decay) starts the
enabled block with mg 1 mV above its operating point and compares the
swing of mg 200 to 300 ns later with its swing in the first 4 ns; the
ratio must be 0.1 or less. Before the compensation it was 10.0 at tt,
7.7 at ff_cold and 11.5 at ff_hot, with mg swinging 152 to 200 mV p-p,
and 0.0008 at ss_hot (``signoff sim signoff/lna.toml loop --schematic`` on
commit 0762529). With it the row holds at every corner, at 0.00035 to
0.00067 (the whole sign-off run of commit d8bb781 on this machine).

11. CI time
===========

The whole CI run pinned to two cores (``taskset -c 0,1 bash .ci/run`` on a
clean clone of commit efea7d7 on this machine, with nothing else on those
two cores) took 45.7 minutes, against the 55-minute budget and the
60-minute limit, and ended with 824 tests passed and none failed. The
lna sign-off took 41.4 minutes of it: 26.2 for the rows (the enable
bench's eight decks of eight transients each the largest part) and 15.2
for the two faults, of which stuck_precharge runs the enable bench at the
four corners. The netlist holds 915 lines. On 8 cores a clean clone of
commit 6a0c9be took 18.7 minutes, against the 30-minute budget.
