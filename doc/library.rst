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
reading the layout back.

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
w          finger width, um                        0.42 to 100
l          gate length, um                         0.15 to 100
nf         number of fingers                       1 or more
dummies    dummy fingers at each end               0 or more
=========  ======================================  ===================

Widths and lengths lie on the 0.005 um grid. With dummies, nf must be
even, because a dummy beside a drain would be a live device between
drain and source.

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
w          finger width, um                            0.42 to 100
l          gate length, um                             0.15 to 100, 0.35
                                                       to 100 for
                                                       pfet_01v8_lvt
nf         number of fingers                           1 or more
dummies    dummy fingers at each end                   0 or more
well       net of the n-well and its ring              a net name other
                                                       than D, G or S
=========  ==========================================  ===================

The widest finger that the models bin is 100 um, and a large device
should use it, because the extracted netlist then holds one device per
finger. The 1 mm header-class test cell has 12 extracted devices (10
fingers and 2 dummies).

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
w          finger width, um                            0.42 to 100
l          gate length, um                             0.35 to 100
nf         reference fingers                           2 or more, even
ratio      output fingers over reference fingers       1 or more
dummies    dummy fingers at each end                   0 or more
well       net of the n-well and its ring              a net name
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
box        inner box x0 y0 x1 y1, um               not empty
=========  ======================================  ===================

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

5. Test cells
=============

The nfet test cells sit inside a p+ guard ring on VSS, and the pfet and
mirror cells inside their own n+ ring. A via stack is tested on the gate
pad of a small nfet, joined to it by a metal 1 bridge, because a cell
without a device leaves nothing for LVS to compare. The cells are listed
in ``layout/cells/testcells.tcl``, drawn by ``layout/cells/build.tcl``,
and their schematic netlists are typed out by ``netlist/testcells.tcl``
from the same list. The areas and wiring capacitances below come from
the sign-off run of commit 3dca426 on 2026-12-23
(``signoff run signoff/rfcells.toml``, signoff 1.6c), which passed drc,
lvs and pex on every cell.

==================  ==============================================  =========  ==========
Cell                Device                                          Area, um2  Wiring, fF
==================  ==============================================  =========  ==========
tc_nfet_min         nfet_01v8_lvt, 0.42/0.15, 1 finger              9.39       1.28
tc_nfet_std_min     nfet_01v8, 0.42/0.15, 2 fingers, 1 dummy        14.23      2.48
tc_nfet_large       nfet_01v8_lvt, 5/0.15, 24 fingers, 2 dummies    117.69     36.92
tc_pair_inter       nfet_01v8_lvt pair, 1/0.5, 4 fingers each,      49.49      8.99
                    interdigitated, 1 dummy
tc_pair_cc          nfet_01v8_lvt pair, 2/1, 8 fingers each,        163.20     27.42
                    common centroid, 2 dummies
tc_pfet_hvt_min     pfet_01v8_hvt, 0.42/0.15, 1 finger, well VDD    10.32      3.35
tc_pfet_header      pfet_01v8_hvt, 100/0.15, 10 fingers (1 mm),     758.50     357.59
                    1 dummy, well VDD
tc_pfet_std_min     pfet_01v8, 0.42/0.15, 1 finger, well VDD        10.32      3.35
tc_pfet_lvt_min     pfet_01v8_lvt, 0.42/0.35, 2 fingers, 1 dummy    18.60      6.27
tc_mirror_min       mirror 1:1, 0.42/0.35, 2 fingers each           22.68      7.42
tc_mirror_load      mirror 1:20, 2/0.5, 2 and 40 fingers, 1 dummy   221.89     77.76
tc_via_met2_min     li to metal 2, 0.37 um square, on an nfet       12.51      1.41
tc_via_met5_min     li to metal 5, 2 um square, on an nfet          18.69      3.49
tc_via_met5_large   metal 1 to metal 5, 10 by 6 um, on an nfet      95.55      11.36
==================  ==============================================  =========  ==========

6. Library rows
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
=======================  ================================================  ===========  ==================

The fT bench (``benches/nfet_ft.sp``) gave 29.5 GHz on the schematic at
ss_hot (``signoff sim signoff/rfcells.toml nfet_ft --corner ss_hot
--schematic``), so the layout's wiring lowers fT by about 8 %. The
mirror bench holds both drains at one voltage, so its nominal ratio is
exactly 20 and shows that every unit is wired. The mismatch row is a
stretch row because the test cell's reference (2 um2 of gate) is smaller
than the block's load mirror will need for its 2 % budget.
