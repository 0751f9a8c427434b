=======================================
rfcells layout library
=======================================

1. Description
==============

rfcells is a set of Magic Tcl procedures that draw SKY130 devices for RF
front ends. Every shape is painted with Magic's ``box`` and ``paint``
commands from the rule values in ``layout/rules.tcl``, and no device
generator or cell of the kit is used. Each generator checks all of its
parameters before it makes a cell, writes one cell with its ports
labelled on metal, and returns a dictionary of the bounding box and the
port rectangles in um, so that a caller can place and route without
reading the layout back. A transistor generator also returns the box of
its diffusion strip.

The library is loaded into Magic in batch mode::

    source layout/rfcells.tcl
    set nfet [rfcells::nfet m1 {device nfet_01v8_lvt w 5 l 0.15 nf 24 dummies 2}]
    dict get $nfet ports G    ;# metal1 x0 y0 x1 y1

A parameter outside the kit's rules stops the generator with an error
that names the parameter, and no cell is left behind.

2. Transistor rows
==================

2.1 Construction
----------------

A transistor is drawn as one horizontal diffusion strip with vertical
poly fingers. Every source and drain region carries a contact column on
li and metal 1. Source columns run down to a metal 2 source bar and drain
columns up to a metal 2 drain bar, so the device can be joined from any
side on metal 2. Gates of one net are strapped in poly with a li strap
below the strip, above it, or on both sides, and the straps meet on a li
spine at the end of the row, where a metal 1 pad carries the gate port.
Dummy fingers sit at both ends of the strip. Their gates are strapped
below the gate straps and tied to the source bar, and their diffusion is
on the source net, so each dummy is shorted on all terminals.

2.2 nfet
--------

``rfcells::nfet`` draws one multi-finger nfet_01v8_lvt or nfet_01v8. Its
gate is strapped on both ends. The parameters are listed in the table
below.

=========  ======================================  ===================
Parameter  Meaning                                 Range
=========  ======================================  ===================
device     nfet_01v8_lvt or nfet_01v8              kit names only
w          finger width, um                        0.42 to 27.18
l          gate length, um                         0.15 to 100
nf         number of fingers                       1 or more
dummies    dummy fingers at each end               0 or more
=========  ======================================  ===================

Widths and lengths lie on the 0.005 um grid. The widest finger keeps the
middle of the finger within latch-up reach of the ring (section 2.6).
With dummies, nf must be even, because a dummy beside a drain would be a
live device between drain and source.

The ports are listed in the next table.

=====  ======  ==========================================
Port   Layer   Position
=====  ======  ==========================================
D      met2    bar above the row
G      met1    pad at the left end, half-way up the strip
S      met2    bar below the row
=====  ======  ==========================================

The body is the substrate. It is tied by the guard ring around the
device.

2.3 nfet_pair
-------------

``rfcells::nfet_pair`` draws two matched devices A and B that share the
source, on one strip with shared dummies. A unit is two fingers of one
device around its drain. The units follow the pattern AB, repeated
(interdigitated), or ABBA, repeated (common centroid). The parameters are
those of the nfet, where nf counts the fingers of each device, and the
pattern, as listed in the table below.

=========  ===================================  ===============================
Parameter  Meaning                              Range
=========  ===================================  ===============================
w          finger width, um                     0.42 to 26.72
nf         fingers of each device               2 or more, even for
                                                interdigitated, a multiple of 4
                                                for common centroid
pattern    unit order                           interdigitated or
                                                common_centroid
=========  ===================================  ===============================

The ports are listed in the next table. Gate A is strapped below the
strip and gate B above it.

=====  ======  ==========================================
Port   Layer   Position
=====  ======  ==========================================
DA     met2    lower bar above the row
GA     met1    pad at the left end
DB     met2    upper bar above the row
GB     met1    pad at the right end
S      met2    bar below the row
=====  ======  ==========================================

2.4 pfet
--------

``rfcells::pfet`` draws one multi-finger pfet_01v8_hvt, pfet_01v8 or
pfet_01v8_lvt in its own n-well, inside an n+ guard ring that ties the
well to the net named by ``well`` (VDD for the header and its driver,
VDDI elsewhere). The row is built as in section 2.1 with the gate
strapped on both ends. The parameters are those of the nfet, with the
device names below, and the well net.

=========  ==========================================  ===================
Parameter  Meaning                                     Range
=========  ==========================================  ===================
device     pfet_01v8_hvt, pfet_01v8 or pfet_01v8_lvt   kit names only
w          finger width, um                            0.42 to 27.09
l          gate length, um                             0.15 to 100, 0.35
                                                       to 100 for
                                                       pfet_01v8_lvt
nf         number of fingers                           1 or more
dummies    dummy fingers at each end                   0 or more
well       net of the n-well and its ring              a net name other
                                                       than D, G or S
=========  ==========================================  ===================

A large device should use the widest finger, 27.09 um, because the
extracted netlist holds one device per finger. The 1 mm header-class test
cell (38 fingers) has 40 extracted devices, its dummies included.

The ports are D, G and S as for the nfet, and the well net on the ring's
bottom side in metal 1.

2.5 pfet_mirror
---------------

``rfcells::pfet_mirror`` draws the reference and the output of a
pfet_01v8_lvt current mirror on one strip, in an n-well inside an n+
ring. The reference has nf fingers and the output ratio times as many.
Both come in units of two fingers around a drain, and the reference
units are spread evenly among the output units, so a single reference
unit sits at the centre. The gates are kept apart, so that a filter can
be placed between the reference and the output.

=========  ==========================================  ===================
Parameter  Meaning                                     Range
=========  ==========================================  ===================
device     pfet_01v8_lvt                               that name only
w          finger width, um                            0.42 to 26.63
l          gate length, um                             0.35 to 100
nf         reference fingers                           2 or more, even
ratio      output fingers over reference fingers       1 or more
dummies    dummy fingers at each end                   0 or more
well       net of the n-well and its ring              a net name other
                                                       than DR, GR, DO,
                                                       GO or S
=========  ==========================================  ===================

The ports are listed in the next table.

=====  ======  ==========================================
Port   Layer   Position
=====  ======  ==========================================
DR     met2    lower bar above the row
GR     met1    pad at the left end, strapped below
DO     met2    upper bar above the row
GO     met1    pad at the right end, strapped above
S      met2    bar below the row
=====  ======  ==========================================

2.6 Latch-up reach
------------------

The kit's latch-up rules keep every n+ diffusion less than 15 um from the
centre of a p+ tap contact (LU.2), and every p+ diffusion in an n-well
less than 15 um from an n+ tap contact in the same well (LU.3). Magic
checks both by growing the tap contacts by 14.915 um. The kit's KLayout
deck has no latch-up rule. The library keeps the 15 um in
``layout/rules.tcl`` (``lu.tap.dist``) and counts the reach from the
edge of the contact, half a contact (0.085 um) and one grid step short
of the bound, which gives 14.91 um.

The only taps of a row are the contacts of its ring, and they run along
the whole row above and below the strip. The point farthest from them
lies half-way up a finger, and its distance depends neither on the
number of fingers nor on their length. The finger width is therefore
limited so that this point stays within reach of the ring's top and
bottom contacts, w <= 2 x 14.91 - b - t, where b and t are the distances
from the lower and upper edge of the strip to those contacts. Each holds
the bars and gate straps beyond the strip, the ring's clearance of
0.27 um (``tap.diff.space``) and the 0.06 um from the ring's inner edge
to its contacts. The generators compute the limit from the rule values
when they check w, and ``rfcells::finger_max GENERATOR DEVICE`` returns
it, also in tclsh. The limits are listed in the table below.

============  =========================  ======  ======  ===============
Generator     Devices                    b, um   t, um   Widest finger,
                                                         um
============  =========================  ======  ======  ===============
nfet          nfet_01v8_lvt, nfet_01v8   1.32    1.32    27.18
nfet_pair     nfet_01v8_lvt              1.32    1.78    26.72
pfet          all three pfets            1.365   1.365   27.09
pfet_mirror   pfet_01v8_lvt              1.365   1.825   26.63
============  =========================  ======  ======  ===============

The pair and the mirror carry a second drain bar above the row, and a
pfet's gate contacts sit farther from its diffusion (``licon.poly.pdiff``).
Tap strips across the row, between groups of fingers or at mid-finger,
would allow wider fingers. They were not chosen, because they split the
strip into islands with ends of their own, or into two strips, so the
drain and source geometry (ad, as, pd, ps) would differ from finger to
finger, and every island would need its own dummies and bars. A single
strip of identical fingers keeps that geometry the same for every finger
between the ends of the row, and the narrower finger costs only row
length. A 3.7 mm header
in 27.09 um fingers takes 138 fingers, which with two dummies at a
length of 0.15 um form a row about 60 um long.

The nfet and nfet_pair draw no ring, and their limit holds for a ring at
the least clearance around their bounding box (``rfcells::ring_box``
with 0.27 um). A caller that draws the ring farther out, or around
several devices, checks the reach with ``rfcells::check_reach``, which
takes the diffusion box from the generator's result and the ring's inner
box. The test-cell build does so. It keeps the ring 0.28 um
(``met1.wide.space``) from a via stack only where the stack lies, so a
stack no taller than the row leaves the limit unchanged.

Note that Magic's tech file names a second, closer tap distance of 6 um
for the parts of a chip outside the low-tap-density marker
(``areaid.lowTapDensity``, 81/14), which Magic writes over the whole chip
except a band of 250 um along its edge for the pads. A row placed within
that band is held to the closer distance, which these limits do not
cover and the library's checks do not test.

3. Guard ring
=============

``rfcells::guard_ring`` draws a closed tap ring around an inner box, with
contacts, li and metal 1 on every side. Type p is a p+ tap on the
substrate. Type n is an n+ tap inside an n-well that also covers the
inner box, which is how the pfet generators draw their wells. The net
that the ring is tied to is its only port, labelled on the bottom side in
metal 1. The ring is 0.29 um wide, a contact of 0.17 um with 0.06 um of
tap on each side.

=========  ======================================  ===================
Parameter  Meaning                                 Range
=========  ======================================  ===================
type       p or n                                  p, n
net        net the ring is tied to                 a net name
box        inner box x0 y0 x1 y1, um               each side 0.27 or
                                                   more, 0.14 um2 or
                                                   more
=========  ======================================  ===================

The inner box is the space between the ring's taps on opposite sides,
which must be 0.27 um or more (``tap.space``, difftap.3), and the hole
in its metal 1 must hold 0.14 um2 (``met1.hole.area``, met1.7). The li,
contacts and metal 1 across the box need less. The least box with a
side of 0.27 um is therefore 0.27 um by 0.52 um, and the least square
box is 0.375 um on each side.

A caller keeps every shape of the enclosed devices 0.27 um inside the
inner box (``tap.diff.space``), which also clears the li and metal 1
rules. Metal wider than 3 um needs 0.28 um (``met1.wide.space``).

4. Via stack
============

``rfcells::via_stack`` draws one rectangle on every layer from the bottom
layer to the top one, with the contact or via array of each pair of
layers inside it. Each via array keeps its upper and lower metal's
enclosure on all four sides. The least side follows from the layers in
the stack, for example 0.29 um from li to metal 1, 0.32 um to metal 2,
and 2 um to metal 5, where the metal 5 area of 4 um2 sets it.

=========  ======================================  ===================
Parameter  Meaning                                 Range
=========  ======================================  ===================
bottom     lowest layer                            li, met1 to met4
top        highest layer                           met1 to met5, above
                                                   bottom
w, h       size, um                                the stack's least
                                                   side, and every
                                                   metal's least area
net        label of the stack                      a net name
=========  ======================================  ===================

The only port is the net, labelled on the top metal.

5. Resistor array
=================

``rfcells::res_array`` draws res_high_po units side by side in a p+ guard
ring on the body net. Each unit is a body of p+ poly resistor with a
contact head at each end, and the heads carry li, contacts and metal 1.
Metal 1 straps join the heads, one after the other for series connection
(a serpentine through the straps), or all bottom heads and all top heads
for parallel connection. Dummy units at both ends have both heads tied to
the ring. The ring keeps 0.48 um from the resistors (``rpo.diff.space``).

The length is the model's length, which counts 0.08 um of each head, so
the drawn body is 0.16 um shorter. The least length, 0.51 um, leaves a
body of 0.35 um, because P+ poly.1a holds in both directions.

=========  ==========================================  ========================
Parameter  Meaning                                     Range
=========  ==========================================  ========================
w          unit width, um                              0.35, 0.69, 1.41, 2.85
                                                       or 5.73
l          unit length (model), um                     0.51 to 1000
units      active units                                1 or more
connect    series or parallel                          series, parallel
dummies    dummy units at each end                     0 or more
body       net of the ring and the resistor bodies     a net name other than
                                                       A or B
=========  ==========================================  ========================

The ports are listed in the next table.

=====  ======  ================================================
Port   Layer   Position
=====  ======  ================================================
A      met1    bottom head of the first unit (bottom strap in
               parallel)
B      met1    free head of the last unit (top strap in
               parallel)
body   met1    ring, bottom side
=====  ======  ================================================

6. MIM capacitor
================

``rfcells::mim_cap`` draws an array of cap_mim_m3_1 units in rows and
columns, 0.84 um apart (capm.2a). One metal 3 sheet is the bottom plate
of every unit and reaches 0.14 um past them (capm.3), with a 1 um tab
below the array for the bottom-plate port. Each unit's top plate is
contacted over its whole area, 0.08 um inside its edge, and one metal 4
sheet joins the top plates. A unit is 2 to 30 um on each side, the range
of the kit's own device.

=========  ======================================  ===================
Parameter  Meaning                                 Range
=========  ======================================  ===================
w, l       unit size, um                           2 to 30
rows       rows of units                           1 or more
columns    columns of units                        1 or more
=========  ======================================  ===================

The ports are TOP on metal 4, over the array, and BOT on metal 3, on the
tab.

7. Guard-ring rule
==================

The project's own layout rule (``rules/guard_ring.py``, KLayout's Python
module) checks that every nfet diffusion lies inside a closed p+ tap ring
and every pfet diffusion inside a closed n+ tap ring in its own n-well.
It flattens the single top cell of a GDS file and forms the regions in
the table below from the kit's layers.

==================  ==================================================
Region              Formed from
==================  ==================================================
transistor          diffusion that touches a gate (diffusion and poly)
nfet diffusion      transistor outside the n-well, under nsdm
pfet diffusion      transistor inside an n-well, under psdm
p+ tap              tap under psdm, outside the n-well
n+ tap              tap under nsdm, inside an n-well
closed ring         merged tap with a hole, the device wholly in it
==================  ==================================================

A gap in a ring opens it, however narrow, since a legal gap is at least
the tap spacing of 0.27 um. A transistor that fits neither kind is
reported too. The net that a ring is tied to is left to LVS, through the
bulk terminals of the devices inside it. The rule prints each offending
cell and diffusion centre and exits 1 on any finding. A missing,
unreadable or empty file, or one with no single top cell or no
transistor, exits 2 and counts as a failure. ``make ringrule`` runs it on
every test cell that holds a transistor, and ``make check`` includes it.

8. Test cells
=============

The nfet test cells sit inside a p+ guard ring on VSS, and the pfet and
mirror cells inside their own n+ ring. The resistor arrays draw their own
p+ ring, and the capacitors need none. A via stack is tested on the gate
pad of a small nfet, joined to it by a metal 1 bridge, because a cell
without a device leaves nothing for LVS to compare. A stack whose bottom
layer lies above metal 1 is placed on a second via stack of the same
size, drawn by ``via_stack`` from metal 1 up to that bottom layer, so the
bridge reaches it. The ring keeps 0.27 um from the device and 0.28 um
from the stack. The cells are listed in ``layout/cells/testcells.tcl``,
drawn by ``layout/cells/build.tcl``, and their schematic netlists are
typed out by ``netlist/testcells.tcl`` from the same list.

tc_nfet_edge holds the widest nfet finger at the longest gate. Its row
is about 401 um long, so the middle of its fingers lies far beyond the
reach of the ring's ends, and only the ring's top and bottom contacts
keep it within LU.2.

The areas and wiring capacitances below come from the sign-off run of
commit adf90d8 on 2026-12-23 (``signoff run signoff/rfcells.toml``,
signoff 1.6c), which passed drc, lvs and pex on every cell. The row of
tc_via_met2_met4 comes from a later run of the same command on the tree
after commit 219768d, with that cell added. The rows of tc_nfet_edge,
tc_pfet_header and the four via-stack cells come from a run of the same
command on commit e9bf381 on 2026-12-24, with the limits of section 2.6.
Both later runs passed the same checks and gave the same figures for
every other cell.

==================  ==============================================  =========  ==========
Cell                Device                                          Area, um2  Wiring, fF
==================  ==============================================  =========  ==========
tc_nfet_min         nfet_01v8_lvt, 0.42/0.15, 1 finger              9.39       1.28
tc_nfet_std_min     nfet_01v8, 0.42/0.15, 2 fingers, 1 dummy        14.23      2.48
tc_nfet_large       nfet_01v8_lvt, 5/0.15, 24 fingers, 2 dummies    117.69     36.92
tc_nfet_edge        nfet_01v8_lvt, 27.18/100, 2 fingers, 1 dummy    12308.93   282.31
tc_pair_inter       nfet_01v8_lvt pair, 1/0.5, 4 fingers each,      49.49      8.99
                    interdigitated, 1 dummy
tc_pair_cc          nfet_01v8_lvt pair, 2/1, 8 fingers each,        163.20     27.42
                    common centroid, 2 dummies
tc_pfet_hvt_min     pfet_01v8_hvt, 0.42/0.15, 1 finger, well VDD    10.32      3.35
tc_pfet_header      pfet_01v8_hvt, 27.09/0.15, 38 fingers           593.34     317.96
                    (1.03 mm), 1 dummy, well VDD
tc_pfet_std_min     pfet_01v8, 0.42/0.15, 1 finger, well VDD        10.32      3.35
tc_pfet_lvt_min     pfet_01v8_lvt, 0.42/0.35, 2 fingers, 1 dummy    18.60      6.27
tc_mirror_min       mirror 1:1, 0.42/0.35, 2 fingers each           22.68      7.42
tc_mirror_load      mirror 1:20, 2/0.5, 2 and 40 fingers, 1 dummy   221.89     77.76
tc_via_met2_min     li to metal 2, 0.37 um square, on an nfet       12.40      1.41
tc_via_met5_min     li to metal 5, 2 um square, on an nfet          18.55      3.50
tc_via_met5_large   metal 1 to metal 5, 10 by 6 um, on an nfet      95.48      11.37
tc_via_met2_met4    metal 2 to metal 4, 0.49 um square, on an nfet  12.86      1.58
tc_res_min          res_high_po 0.35/0.51, 1 unit                   13.82      1.51
tc_res_bias         res_high_po 0.35/9.2, 20 units in series,       296.49     15.74
                    1 dummy
tc_res_feedback     res_high_po 1.41/3.3, 2 units in parallel,      82.05      3.06
                    1 dummy
tc_mim_min          cap_mim_m3_1, one 2 by 2 um unit                7.48       1.33
tc_mim_coupling     cap_mim_m3_1, 3 by 4 units of 29 by 29 um       10687.25   1055.87
==================  ==============================================  =========  ==========

9. Library rows
===============

The library's own rows are listed in the table below, from the same run.

=======================  ================================================  ===========  ==================
Row                      Figure                                            Limit        Result
=======================  ================================================  ===========  ==================
nfet_large_area          area of tc_nfet_large with its ring               120 um2      117.69 um2
nfet_large_ft            fT of the extracted tc_nfet_large at 2 mA         20 GHz       27.3 GHz, ss_hot
mirror_load_ratio_low    current ratio of the extracted tc_mirror_load     19 or more   20.0 at every corner
mirror_load_ratio_high   the same ratio                                    21 or less   20.0 at every corner
mirror_load_sigma        sigma over mean of that ratio, 20 samples at tt   0.02         0.032, stretch
res_bias_low             resistance of the extracted tc_res_bias           170 kohm     175.2 kohm, ff_cold
res_bias_high            the same resistance                               235 kohm     227.8 kohm, ss_hot
res_feedback_low         resistance of the extracted tc_res_feedback       430 ohm      440.8 ohm, ff_cold
res_feedback_high        the same resistance                               610 ohm      596.0 ohm, ss_hot
mim_coupling_nominal     capacitance of the extracted tc_mim_coupling      19.5 pF      21.29 pF, tt only
=======================  ================================================  ===========  ==================

The fT bench (``benches/nfet_ft.sp``) gave 29.5 GHz on the schematic at
ss_hot (``signoff sim signoff/rfcells.toml nfet_ft --corner ss_hot
--schematic``), so the layout's wiring lowers fT by about 8 %. The
mirror bench holds both drains at one voltage, so its nominal ratio is
exactly 20 and shows that every unit is wired. The mismatch row is a
stretch row because the test cell's reference (2 um2 of gate) is smaller
than the block's load mirror will need for its 2 % budget.

The passives bench (``benches/passives.sp``) reads each value from a
current. For the coupling capacitor, the kit's area and fringe
coefficients (2 fF/um2 and 0.19 fF/um) give 12 x (2 x 841 + 0.19 x 116) =
20.45 pF by hand, against 20.39 pF simulated on the schematic at tt
(``signoff sim signoff/rfcells.toml passives --schematic``). The
extracted 21.29 pF adds the fringe of the metal 4 sheet and the tab. The
capacitor row is held at tt only, because the block's budget for it is a
nominal value and the low MIM corner (18.9 pF extracted) is counted in
the S11 budget.
