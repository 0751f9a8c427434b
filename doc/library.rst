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

10. Finger geometry and wiring
==============================

The schematic of a block holds one transistor per finger, as the
extraction does, and every finger carries the drain and source area and
perimeter (ad, as, pd, ps) of its place in the row. Two procedures give
a netlist writer or a sizing model what a row holds as its generator
draws it. Both take a transistor generator's name (nfet, nfet_pair,
pfet or pfet_mirror) and its parameter dictionary, run the generator's
own parameter checks, and work in plain tclsh as well as in Magic::

    source layout/rfcells.tcl
    rfcells::finger_geometry nfet {device nfet_01v8_lvt w 4 l 0.15 nf 236 dummies 2}
    rfcells::finger_wiring pfet_mirror {device pfet_01v8_lvt w 4 l 0.66 nf 4 ratio 38 dummies 2 well VDDI}

10.1 Drain and source geometry
------------------------------

``rfcells::finger_geometry GENERATOR PARAMS`` returns one dictionary for
every finger of the row, dummies included, from left to right. Its keys
are listed in the table below.

=========  ============================================================
Key        Value
=========  ============================================================
gate       gate net, the source net for a dummy
drain      drain net, for a dummy the region on its right
source     source net
dummy      1 for a dummy finger, 0 otherwise
ad, pd     area (um2) and perimeter (um) of the finger's drain side
as, ps     area (um2) and perimeter (um) of the finger's source side
=========  ============================================================

The strip is cut into regions of two widths, each holding one contact
column (section 2.1). A region between two fingers is 0.28 um wide
(``licon.size`` plus twice ``licon.gate.space``), and a region at an end
of the strip 0.265 um (``licon.gate.space``, ``licon.size`` and
``licon.diff.encl``, at least ``diff.gate.ext``). An end region belongs
to its one finger. Magic splits a region between two fingers into equal
halves of its area and of its whole perimeter, the edges along both
gates included, which the extractions of tc_pair_inter, tc_mirror_min
and tc_pfet_header showed finger by finger. A finger of width w
therefore gets the shares in the next table on each side.

=======================  ============  ===============
Region                   Area, um2     Perimeter, um
=======================  ============  ===============
between two fingers      0.14 w        w + 0.28
end of the strip         0.265 w       2 w + 0.53
=======================  ============  ===============

Only the end fingers of a row without dummies have an end region. The
active finger next to a dummy shares the region between them, so it has
the same geometry as every finger inside the row (0.56 um2 and 4.28 um
on each side at w = 4 um), and the end regions fall to the dummies.

A finger wider than ``finger_max`` (section 2.6) is accepted up to the
device's own bin limit of 100 um and gets the geometry of the same
plan, because the widths of the strip's regions do not depend on the
latch-up limit. The generators refuse to draw such a finger, and
``finger_wiring`` refuses it as well. The block's header is now 134
fingers of 27.09 um (``sizing/switch.py``), within ``finger_max``, and
every finger lies between two others, so each side has 3.79 um2 and
27.37 um.

10.2 Netlists
-------------

``netlist/devices.tcl`` writes every active finger of a generator's row
as one device, drain first, with its ad, as, pd and ps, and leaves the
dummies out as before. ``netlist/testcells.tcl`` uses it for every test
cell, and ``netlist/lna.tcl`` for the RF core and the power switch. The
bias part's transistors are listed one finger each in
``design/lna_params.tcl``, and no row is drawn for them yet. Until the
bias layout draws them, each takes the geometry of a one-finger library
row drawn alone, with an end region on either side (ad = as = 0.265 w
and pd = ps = 2 w + 0.53). The netlists hold no capacitor that the
layout does not draw.

Signoff's LVS compares every transistor's W and L within 1 %, but not
ad, as, pd or ps. A trial run of ``signoff run signoff/rfcells.toml
--only lvs`` with ad = 999 um2 in tc_nfet_min's netlist passed, so the
geometry is held by the unit tests of section 10.5 alone.

10.3 Wiring capacitance
-----------------------

``rfcells::finger_wiring GENERATOR PARAMS ?TABLE?`` returns a dictionary
with one entry for every terminal of the row (D, G and S, or DA, GA,
DB, GB and S, or DR, GR, DO, GO and S). Each entry holds ``row``, the
whole row's wiring capacitance in fF, and ``finger``, that value over
the active fingers on the terminal. Those are nf for every terminal of
an nfet or pfet and for a pair's drains and gates, 2 nf for a pair's
source, nf for a mirror's reference drain and gate, nf x ratio for its
output, and all active fingers for its source. TABLE defaults to
``layout/row_wiring.tsv``.

A terminal's wiring capacitance is all the capacitance that Magic
extracts between its net and every other net of the row, which are the
other terminals, the guard ring, the n-well and the substrate. A model
takes it to AC ground. The diffusion is not part of it, because the
kit's Magic tech file has no area or perimeter capacitance for source
and drain diffusion and puts that diffusion in the devices' ad, as, pd
and ps instead. The gate's value holds the poly beyond the gates, the
straps, the li spine and the pad, and the drain's and source's hold the
contact columns and the metal 2 bars.

A row's value is fixed + finger x nf. Both coefficients are taken from
the table for the row's generator, device, number of dummies and
variant, and interpolated bilinearly in w and l between the four table
points around the row, so a row at a table point gets its extracted
coefficients exactly. The variant is the parity of nf for an nfet or
pfet, because an odd row has one drain column more than the even trend,
and the pattern for a pair. A mirror has a variant for every nf,
because its reference gate strap runs from the end of the row to the
farthest reference unit, and its value is fixed + output x nf x ratio.

The procedure never extrapolates in w or l. In the finger count the
model is linear by construction, which holds to 0.17 % at 236 fingers
(section 10.5). The errors that it raises are listed in the table
below. The parameter checks are the generator's own, so
an unknown device, a width above ``finger_max`` or any other value that
the generator refuses is refused with the generator's message.

========================================  ====================================================
Condition                                 Error message contains
========================================  ====================================================
table missing or unreadable               the wiring table FILE cannot be read
no header line                            has no header line of generator, device, ...
field that is no number                   holds 'VALUE' where a number belongs
row with the wrong number of fields       has N fields, not 10
incomplete grid                           lacks w W l L TERMINAL for KEY
generator not in the library              generator 'NAME' is not nfet, nfet_pair, pfet or
                                          pfet_mirror
device, dummies or variant not in table   has no rows for GENERATOR DEVICE with N dummies
                                          (VARIANT)
w or l outside the table                  w = W um lies outside the table's range A to B um
========================================  ====================================================

10.4 Wiring table
-----------------

``layout/row_wiring.tsv`` is written by ``layout/wiring_table.tcl``
(``make wiring``, 18 minutes of Magic on one core) and committed with
it. The script draws every row with its generator, an nfet or pair row
inside a p+ ring at the least clearance as the test cells are drawn,
writes the row to GDS, reads it back and flattens it, and extracts it
with signoff's own commands (``extract do local``, no resistance,
``ext2spice cthresh 0``). The GDS round trip is needed, because a row
extracted straight from the drawing gave tc_nfet_large's drain 1.305 fF
to VSS where signoff's pex gives 1.387 fF. After the round trip the
capacitors of tc_nfet_large and tc_mirror_load equal those of
``signoff extract`` in every printed digit. Each row is drawn at two
finger counts, and the two coefficients of every terminal are solved
from them. The grid is listed in the table below.

============  =====================  ===========================  ==========================  ========  ==============================
Generator     Devices                w, um                        l, um                       Dummies   Variants (rows drawn)
============  =====================  ===========================  ==========================  ========  ==============================
nfet          nfet_01v8_lvt,         0.42, 1, 2, 3, 4, 5, 6, 8,   0.15, 0.18, 0.25, 0.35,     0, 1, 2   even (nf 2, 12), odd (nf 1,
              nfet_01v8              12, 16, 20, 27.18            0.42, 0.5, 0.58, 0.66,                11, no dummies)
                                                                  0.8, 1
pfet          pfet_01v8_lvt,         as nfet, to 27.09            as nfet, from 0.35 for      0, 1, 2   as nfet
              pfet_01v8,                                          pfet_01v8_lvt
              pfet_01v8_hvt
nfet_pair     nfet_01v8_lvt          0.42, 1, 2, 4, 8, 16, 26.72  0.15, 0.25, 0.5, 1          0, 1, 2   interdigitated (nf 2, 10),
                                                                                                        common centroid (nf 4, 12)
pfet_mirror   pfet_01v8_lvt          as nfet, to 26.63            0.35 to 1, as nfet          0, 1, 2   nf 2, 4, 6 and 8 (ratio 4,
                                                                                                        16)
============  =====================  ===========================  ==========================  ========  ==============================

The table is tab-separated. Its first lines say that it is generated and
by which script, and name the extraction and the finger counts. The
columns are listed in the next table.

=========  ==========================================================
Column     Content
=========  ==========================================================
generator  nfet, pfet, nfet_pair or pfet_mirror
device     kit device name
dummies    dummy fingers at each end
variant    even or odd, the pair's pattern, or nf2 to nf8 for a mirror
w, l       finger width and gate length, um
terminal   port of the generator's cell
fixed_ff   the row's constant, fF
finger_ff  slope per finger (nf), fF, 0 for a mirror
output_ff  slope per output finger (nf x ratio), fF, 0 but for a mirror
=========  ==========================================================

The table gives the block's present rows the values below, each as the
whole row's value with the value per finger in parentheses. The load is
listed as ``netlist/lna.tcl`` types it, a pfet row of 152 fingers, and
as the mirror that ``design/lna_params.tcl`` describes, whose output
drain and gate are given.

=========================================================  =============  =============  =============
Row                                                        Drain, fF      Gate, fF       Source, fF
=========================================================  =============  =============  =============
M1, nfet_01v8_lvt 4/0.15, 236 fingers, 2 dummies           204.8 (0.868)  88.06 (0.373)  207.5 (0.879)
M2, nfet_01v8_lvt 4/0.15, 48 fingers, 2 dummies            41.92 (0.873)  18.81 (0.392)  44.32 (0.923)
M3 as a pfet row, pfet_01v8_lvt 4/0.66, 152 fingers        105.7 (0.696)  133.0 (0.875)  109.5 (0.721)
M3 as a mirror, nf 4, ratio 38, output drain and gate      124.1 (0.817)  109.7 (0.722)  110.0 (0.705)
=========================================================  =============  =============  =============

10.5 Measured agreement
-----------------------

The figures below come from the tree of commit be75e60. The unit tests
(``tests/test_row_geometry.py``) draw their cells with ``make layout``
and run the extraction themselves.

The geometry was compared with Magic's extraction of tc_nfet_large,
tc_mirror_min and tc_pfet_header (``tests/row_extract.tcl``, signoff's
commands on the flattened GDS). Every active finger's ad, as, pd and ps,
in the row's order, and every net's whole diffusion area and perimeter
were equal to the extraction. The net totals carry the dummies' shares,
which Magic does not give finger by finger, because it merges the two
terminals of a shorted dummy into one. The tests hold 0.1 %.

The table was compared with ``signoff extract signoff/rfcells.toml
tc_nfet_large tc_mirror_load``, whose finger counts (24, and 2 with 40)
are not among those the table was filled from. The results are listed
in the table below, and the tests hold 3 %.

===============  ========  ===========  ===============  ===========
Cell             Terminal  Table, fF    Extracted, fF    Difference
===============  ========  ===========  ===============  ===========
tc_nfet_large    D         25.62        25.62            0.01 %
tc_nfet_large    G         10.78        10.77            0.05 %
tc_nfet_large    S         28.26        28.24            0.07 %
tc_mirror_load   DR        7.646        7.647            -0.01 %
tc_mirror_load   GR        3.487        3.486            0.02 %
tc_mirror_load   DO        22.28        22.28            -0.01 %
tc_mirror_load   GO        18.13        18.13            0.01 %
tc_mirror_load   S         19.81        19.81            -0.01 %
===============  ========  ===========  ===============  ===========

``make wiringcheck`` extracts 13 rows that lie between the table's
points or at the block's finger counts and compares each terminal with
the table (``build/wiring/check.tsv``). The nfet and pfet rows between
points are 3.5/0.2, 1.5/0.3, 10/0.9, 5.5/0.4 and 4/0.2, the header-class
row is pfet_01v8_hvt 24/0.15 with 36 fingers, and the mirrors are
4/0.66 with nf 4 and ratio 38, 2.5/0.37 with nf 2 and ratio 20, and
7.5/0.9 with nf 4 and ratio 6. The largest differences are listed in
the table below.

==================================================  ==========  ==========
Rows                                                Terminals   Largest
                                                                difference
==================================================  ==========  ==========
M1 and M2 as drawn, 236 and 48 fingers at 4/0.15    D, G, S     0.17 %
M3 as a pfet row, 152 fingers at 4/0.66             D, G, S     0.15 %
nfet and pfet rows between points, header class     D, G, S     0.63 %
mirrors                                             all five    0.77 %
common-centroid pair 3/0.3, 8 fingers each          all five    1.11 %
==================================================  ==========  ==========

The pair's grid is coarser than the others, because the block uses no
pair yet.
