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

3. Guard ring
=============

``rfcells::guard_ring`` draws a closed tap ring around an inner box, with
contacts, li and metal 1 on every side. Type p is a p+ tap on the
substrate. Type n is an n+ tap inside an n-well that also covers the
inner box. The net that the ring is tied to is its only port, labelled on
the bottom side in metal 1. The ring is 0.29 um wide, a contact of
0.17 um with 0.06 um of tap on each side.

=========  ======================================  ===================
Parameter  Meaning                                 Range
=========  ======================================  ===================
type       p or n                                  p, n
net        net the ring is tied to                 a net name
box        inner box x0 y0 x1 y1, um               not empty
=========  ======================================  ===================

A caller keeps every shape of the enclosed devices 0.27 um inside the
inner box (``tap.diff.space``), which also clears the li and metal 1
rules.

4. Test cells
=============

Each test cell is a device inside a p+ guard ring on VSS. The cells are
listed in ``layout/cells/testcells.tcl``, drawn by
``layout/cells/build.tcl``, and their schematic netlists are typed out by
``netlist/testcells.tcl`` from the same list. The sizes and areas below
come from the sign-off run of commit abe3944 on 2026-12-23
(``signoff run signoff/rfcells.toml``, signoff 1.6c), which passed drc,
lvs and pex on every cell.

================  =========================================  ============  ==========
Cell              Device                                     Area, um2     Wiring, fF
================  =========================================  ============  ==========
tc_nfet_min       nfet_01v8_lvt, 0.42/0.15, 1 finger         9.39          1.28
tc_nfet_std_min   nfet_01v8, 0.42/0.15, 2 fingers, 1 dummy   14.23         2.48
tc_nfet_large     nfet_01v8_lvt, 5/0.15, 24 fingers,         117.69        36.92
                  2 dummies (120 um)
tc_pair_inter     pair of nfet_01v8_lvt, 1/0.5, 4 fingers    49.49         8.99
                  each, interdigitated, 1 dummy
tc_pair_cc        pair of nfet_01v8_lvt, 2/1, 8 fingers      163.20        27.42
                  each, common centroid, 2 dummies
================  =========================================  ============  ==========

The library's own rows are listed in the next table, from the same run.

===============  ==============================================  ==========  ========================
Row              Figure                                          Limit       Result
===============  ==============================================  ==========  ========================
nfet_large_area  area of tc_nfet_large with its ring             120 um2     117.69 um2
nfet_large_ft    fT of the extracted tc_nfet_large at 2 mA       20 GHz      27.3 GHz at ss_hot
===============  ==============================================  ==========  ========================

The fT bench (``benches/nfet_ft.sp``) gave 29.5 GHz on the schematic at
ss_hot in the same session (``signoff sim ... --schematic``), so the
layout's wiring lowers fT by about 8 %.
