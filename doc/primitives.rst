Primitive reference
===================

Every primitive is a Python generator that validates its parameters, paints
rectangles in Magic's sky130A layer names and has Magic write the ``.mag``,
the GDS and a JSON manifest of what was drawn into ``build/CELL/``. The Tcl
that Magic ran is kept beside them (``CELL.tcl``). Magic's contact types
(``pdc``, ``ndc``, ``nsc``, ``psc``, ``pc``, ``mcon``, ``via1``) are painted as
areas, and Magic's GDS output cuts them into squares. Every coordinate is an
integer number of nanometres on the 5 nm grid. Rule values are those of the
SkyWater SKY130 PDK documentation, section "Periphery Rules", and are named in
``siacell/tech.py``.

A parameter that cannot be drawn raises ``ParameterError`` before anything is
written. The message starts with the parameter, for example
``l = 0.345 um is under the 0.35 um of pfet_01v8_lvt``.

========================  ========  ========
device                    L min     W min
========================  ========  ========
``pfet_01v8_lvt``         0.35 um   0.42 um
``nfet_01v8_lvt``         0.15 um   0.42 um
========================  ========  ========

FET row
-------

A FET row is one diffusion strip crossed by vertical gates. Neighbouring
fingers share the source or drain strip between them. Each strip is 0.34 um
wide (wider where a poly head wider than the gate needs poly.2 to its
neighbour) and carries a column of licon, li1, mcon and met1 over the whole
width of the finger. Each gate ends in a poly head with a poly contact, at the
top or the bottom of the row.

==============  =============================================  ================
parameter       meaning                                        refused when
==============  =============================================  ================
``device``      ``pfet_01v8_lvt`` or ``nfet_01v8_lvt``         another name
``w``           width of one finger, um                        under W min, off grid
``l``           gate length, um                                under L min, off grid
``fingers``     active fingers                                 under 1; odd with dummies
``dummies``     dummy fingers at each end                      negative
==============  =============================================  ================

As a cell of its own (``row_cell``) the row has its strips alternate between
source and drain, starting and ending with a source. The dummy fingers have
their heads at the bottom, tied in li1 to the source strips beside them. The
active heads are at the top, joined by an li1 strap that ends in a met1 pad at
the left. Sources run down to a met1 bus below the row and drains up to one
above it. A guard ring of the row's body kind (n+ tap in n-well for a pfet,
p+ tap for an nfet) surrounds it.

=====  ==============================
port   net
=====  ==============================
D      drain bus, met1
G      gate pad, met1
S      source bus, met1
B      guard ring, met1
=====  ==============================

Guard ring
----------

A guard ring is a closed tap ring around an inner box: ``nsd`` in n-well
(``ntap``) or ``psd`` in the substrate (``ptap``), covered by li1 and met1 all
round. A contact row of licon and mcon runs along the middle of each side and
stops short of the corners, so that the cut grids of two sides never meet. An
``ntap`` ring paints the n-well over the ring and everything inside it, 0.18 um
past the tap (difftap.10). The width is 0.5 um by default, 0.41 um at least.

The project's guard-ring check (``python3 -m siacell.checks.guard_ring GDS
MANIFEST``) reads the GDS, finds every gate (poly over diff), names it by the
primitive of the manifest whose box holds it, and for every primitive that has
a ring requires the gate to lie in a hole of one merged tap polygon of the
ring's kind, with licon and mcon on each of the four sides of that loop. A
primitive of kind ``cc_array`` or one that names a ring, where the manifest
lists no such ring, fails. The ring geometry of the manifest is never used.

Common-centroid array
---------------------

The array places ``units`` x ``segments`` segments of two fingers each about
a shared drain strip, in rows of one diffusion strip. A full ring of dummy
segments (one column at each end of every row, one row above and one below)
surrounds the units. The dummies have their gates, drains and sources on the
supply, so they drop out of LVS. The whole array sits in an n-tap guard ring,
and n-tap strips under the supply buses between the rows keep every p+
diffusion within 15 um of a well tap (LU.3).

The default pattern (``mirror``) places every unit once in each row, in
forward order in rows 0 and 3 of each group of four and reversed in rows 1 and
2, so every unit's centroid lies on the array centre. Any even number of
segments can be placed. An explicit pattern must give every unit the same
number of segments.

Sources join met1 buses between the rows, which join the guard ring. The
active gates are strapped in li1 along the top of each row to a met2 gate line
at the left. Each column carries one met2 drain line for each unit that it
holds, midway between the drain strip and a source strip, and every segment
drops a via to its unit's line. The lines leave the array through the top,
where a met1 track joins the lines of each unit.

==============  ==============================================  ===============================
parameter       meaning                                         refused when
==============  ==============================================  ===============================
``device``      ``pfet_01v8_lvt`` (the ring is an n-tap ring)   an nfet
``w``, ``l``    finger size; a segment is two fingers           as the row; gates too short
                                                                for the drain lines (L + 0.34
                                                                um under 0.83 um)
``units``       unit count                                      under 2
``segments``    segments per unit                               odd or under 2 (mirror pattern)
``pattern``     rows of unit numbers, optional                  unequal counts, unknown units
==============  ==============================================  ===============================

The centroid check (``python3 -m siacell.checks.centroid MANIFEST``) takes the
area-weighted centroid of the gates of every unit from the manifest and
requires it to lie within one grid step (the manifest's ``grid_um``, 5 nm) of
the centre of the box of all unit gates, in x and in y. ``make checks`` runs it
on every array, and the guard-ring check on every cell.

========  ==========================================================
port      net
========  ==========================================================
VDDA      sources, dummies, n-well; the guard ring's met1
VBP       gates; the met2 gate line, below the ring
D0 ...    each unit's drain; the met2 drain line above the ring
========  ==========================================================

Gallery
-------

Each cell below is built by ``make`` and judged by ``signoff run
signoff/primitives.toml`` at the kit's DRC (KLayout and Magic), LVS and
extraction. The figures are from that run, with the layout of this commit.

=================  ==========================================  =========  ======  ========
cell               parameters                                  area um2   LVS     wiring
=================  ==========================================  =========  ======  ========
``row_p_small``    pfet, w 1.0, l 0.35, 4 fingers, 1 dummy     59.8       4 dev   12.9 fF
``row_p_large``    pfet, w 5.0, l 2.0, 2 fingers, 1 dummy      151.3      2 dev   30.0 fF
``row_n_small``    nfet, w 0.42, l 0.15, 6 fingers, 1 dummy    54.4       6 dev   3.3 fF
``row_n_large``    nfet, w 4.0, l 1.0, 4 fingers, 2 dummies    147.7      4 dev   8.6 fF
``array_p_small``  pfet, w 1.0, l 0.5, 4 units x 2 segments    308.5      8 dev   57.4 fF
``dac9_array``     pfet, w 5.0, l 5.0, 8 units x 4 segments    5862.1     32 dev  822.6 fF
=================  ==========================================  =========  ======  ========

The matched pair, the cascoded mirror cell and the nfet array are listed in
the configuration but not drawn yet, and the primitives have no
characterisation bench yet. Each of these is a row of ``signoff/pending``.

dac9_array
----------

``dac9_array`` holds the eight unit current sources of dac9: four segments of
two 5/5 um fingers per unit (40/5 um a unit, sized in the unit sizing record),
in the mirror pattern, 10 columns by 6 rows with the dummies, 112.3 um by 52.2 um.
Column ``j`` of the pattern holds units ``j`` and ``7 - j``, each in two rows.
In ``signoff run signoff/dac9.toml`` the array is clean in both DRC decks,
LVS matches 32 devices and 10 ports, and extraction adds 822.6 fF of wiring
capacitance. The guard-ring fault ``missing_guard_ring`` leaves the ring out
and keeps the taps between the rows: LVS of the patched array still matches,
and the guard-ring check fails it.
