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

========================  ========  ========  ========  ========
device                    L min     L max     W min     W max
========================  ========  ========  ========  ========
``pfet_01v8_lvt``         0.35 um   100 um    0.42 um   100 um
``nfet_01v8_lvt``         0.15 um   8 um      0.42 um   100 um
``pfet_01v8``             0.15 um   100 um    0.42 um   100 um
========================  ========  ========  ========  ========

The limits are the outer edges of the model bins in the kit's typical model
files of the devices. Every W and L on the 5 nm grid between them can be
drawn. The standard-threshold ``pfet_01v8`` is drawn in the logic cells, where
the leakage of a short lvt pull-up at 125 C would break the supply budget
(see "Logic cells").

FET row
-------

A FET row is one diffusion strip crossed by vertical gates. Neighbouring
fingers share the source or drain strip between them. Each strip is 0.34 um
wide (wider where a poly head wider than the gate needs poly.2 to its
neighbour) and carries a column of licon, li1, mcon and met1 over the whole
width of the finger. Strip widths are rounded up to a multiple of 10 nm, so
that the strip centres stay on the grid for a gate length that is an odd
multiple of 5 nm. Each gate ends in a poly head with a poly contact, at the
top or the bottom of the row. The head is 0.33 um wide or as wide as the gate.
A head wider than the gate overhangs it on both sides, and where the overhang
is an odd number of grid steps, the right side gets the extra 5 nm.

==============  =============================================  ================
parameter       meaning                                        refused when
==============  =============================================  ================
``device``      ``pfet_01v8_lvt``, ``nfet_01v8_lvt`` or        another name
                ``pfet_01v8``
``w``           width of one finger, um                        outside W min to W max,
                                                               off grid, not a number
``l``           gate length, um                                outside L min to L max,
                                                               off grid, not a number
``fingers``     active fingers                                 under 1, not a whole number
``dummies``     dummy fingers at each end                      negative, not a whole number
==============  =============================================  ================

As a cell of its own (``row_cell``) the row has its strips alternate between
source and drain, starting with a source. A row with an even number of fingers
ends on a source strip, and one with an odd number ends on a drain strip. The
strips of the dummy fingers take the net of the end strip beside them, so the
dummies past the drain end of an odd row have drain and source on D. Every
dummy gate is on S, which holds the dummy off. The dummy fingers have their
heads at the bottom, tied in li1 to the source strip beside them. Past a drain
end the li1 runs under the drain strip to the last active source strip. The
active heads are at the top, joined by an li1 strap that ends in a met1 pad at
the left. Sources run down to a met1 bus below the row and drains up to one
above it. A guard ring of the row's body kind (n+ tap in n-well for a pfet,
p+ tap for an nfet) surrounds it.

The schematic (``fet_row.spice.j2``) holds the active fingers and the dummies
on D. A dummy with drain, gate and source on S drops out of LVS and is left
out. The manifest gives the drain, gate and source net of every finger,
dummies included.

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
drops a via to its unit's line. A line and its via pad need a gate pitch of
0.83 um, so for L under 0.49 um the source and drain strips are widened to
0.83 um - L, rounded up to 10 nm (0.48 um at L = 0.35 um), and every pfet
length of the kit can be drawn. The lines leave the array through the top,
where a met1 track joins the lines of each unit. The li1 gate strap of a row
ends 0.08 um past the poly contact of the last unit gate (li.5). For L under
0.33 um the poly head is wider than the gate and its contact reaches past the
gate's right edge.

==============  ==============================================  ===============================
parameter       meaning                                         refused when
==============  ==============================================  ===============================
``device``      ``pfet_01v8_lvt`` or ``pfet_01v8`` (the ring    an nfet
                is an n-tap ring)
``w``, ``l``    finger size; a segment is two fingers           as the row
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

Drawn cases
-----------

A fixed list of parameter sets is drawn on every build and judged by
``signoff run signoff/drawn_cells.toml`` at DRC, LVS, extraction and a drive
bench, and ``make checks`` runs the guard-ring check on every one and the
centroid check on the arrays. The list holds both device kinds, odd and even
fingers, each with and without dummies, the smallest legal sizes, the longest
nfet, widths and lengths on odd multiples of 5 nm, the pfet arrays at the
shortest gate, and the failing cases of a review that drew generator
parameters at random. Any cell of the list is built with ``python3 -m siacell
NAME --cases tests/cases/drawn/cells.toml``. The file
``tests/cases/drawn/refused.toml`` lists parameter sets outside the kit's
range or the generators' reach. ``tests/test_generators.py`` requires each of
them to be refused with its message, which names the parameter, and no file
to be written.

The drive bench holds the drain of every row and of every array unit at vdd/2
with every finger fully on (nfet gate at vdd, pfet gate at 0), on the netlist
that Magic extracts with wire resistance (``parasitics = "rc"``). Beside each
cell it places the same fingers as kit devices with no wiring. The row
``drive_current`` prints the cell's current and gates nothing. The row
``wiring_loss`` is 100 (1 - I_cell / I_fingers) and must be at least 0 at
every corner, because wiring can only take current away.
``tests/test_drive.py`` runs the deck on schematics, where the loss is 0, and
on a schematic whose fingers are 1% narrower than the references, where it is
0.98%.

The figures below are from ``signoff run signoff/drawn_cells.toml`` on this
commit. Currents and losses are at tt; an array gives the range over its
units. The last column is the range of the loss over the three corners.

=======================  ====  ===================  =======  =====  ======  ============  =========  ==========
cell                     kind  W/L um, fingers      area     LVS    wiring  current       loss tt    loss, all
                                                    um2      dev    fF      uA, tt        %          corners %
=======================  ====  ===================  =======  =====  ======  ============  =========  ==========
``drawn_row_p_1f``       pfet  3.37/7.04, 1         110.3    1      21.6    6.8           0.19       0.13-0.30
``drawn_row_n_5f``       nfet  2.01/0.15, 5         56.2     5      3.9     1887.5        8.59       6.45-10.79
``drawn_row_n_3f``       nfet  10/0.15, 3           98.0     3      7.8     5947.5        10.08      7.75-12.40
``drawn_row_p_l895``     pfet  0.855/0.895, 1       39.3     1      7.9     14.6          1.92       1.33-2.96
``drawn_row_n_l1675``    nfet  9.48/1.675, 8, 1 d   374.3    8      23.8    2776.3        2.42       1.47-3.49
``drawn_row_n_l155``     nfet  0.42/0.155, 2, 1 d   41.4     2      1.9     140.0         5.41       3.47-7.34
``drawn_row_p_l355``     pfet  0.425/0.355, 6, 2 d  72.1     6      15.7    115.0         7.14       4.75-10.46
``drawn_row_p_min``      pfet  0.42/0.35, 1         33.3     1      6.6     19.7          4.80       3.14-7.08
``drawn_row_n_min``      nfet  0.42/0.15, 1         31.4     1      1.0     70.9          5.74       3.79-7.66
``drawn_row_n_l8``       nfet  1/8, 2, 1 d          252.4    2      16.4    14.5          0.21       0.13-0.37
``drawn_row_ps_min``     pfs   0.42/0.15, 1         32.7     1      6.5     15.3          5.03       3.81-6.81
``drawn_row_ps_4f``      pfs   1.0/0.15, 4, 1 d     54.0     4      11.8    143.9         6.03       4.88-7.24
``drawn_row_n_3f_d1``    nfet  1/0.15, 3, 1 d       48.8     4      2.7     526.2         7.98       5.75-10.12
``drawn_row_p_5f_d2``    pfet  1.505/0.5, 5, 2 d    89.1     7      19.6    239.1         5.15       3.62-7.47
``drawn_row_ps_1f_d1``   pfs   0.42/0.15, 1, 1 d    39.4     2      8.1     15.3          4.86       3.67-6.54
``drawn_array_p_w1005``  pfet  1.005/1, 2 x 2       302.0    4      46.3    60.8          1.92       1.35-2.95
``drawn_array_p_l1005``  pfet  1/1.005, 4 x 2       428.5    8      68.9    59.7-60.2     1.97-2.72  1.39-4.19
``drawn_array_p_min``    pfet  0.42/0.35, 2 x 2     199.9    4      34.2    77.0          6.72       4.46-9.87
``drawn_array_p_l355``   pfet  0.425/0.355, 3 x 4   304.3    12     57.9    150.2-153.9   6.85-9.04  4.56-13.11
``drawn_array_ps_l15``   pfs   0.42/0.15, 2 x 2     203.2    4      34.5    60.0          6.88       5.27-9.29
``drawn_array_ps_l295``  pfs   6.865/0.295, 3 x 2   599.4    6      104.9   228.9-231.4   3.24-4.29  2.82-5.67
=======================  ====  ===================  =======  =====  ======  ============  =========  ==========

Rows without "d" have no dummies. Arrays are units x segments. "pfs" is the
standard-threshold ``pfet_01v8`` of the logic cells. The LVS count of an odd
row with dummies includes its dummies on D. The loss is
largest where a short, fully-on gate carries a large current per contact, and
it is a stress condition. A unit of dac9 carries 9.6 uA (tran at tt, in the
dac9 datasheet), about 600 times less than ``drawn_row_n_3f``.

The fault ``odd_row_source_end`` of ``signoff/drawn_cells.toml`` puts back
the fault that the review found: the last active strip of an odd row goes to
the source bus. DRC and the guard-ring check pass such a row, and LVS
of ``drawn_row_n_3f`` fails it ("nfet_01v8_lvt: 2 in the layout, 1 in the
schematic").

Logic cells
-----------

A logic cell is drawn from its SPICE subcircuit and a device order
(``siacell.logic_cell.LogicCell``). The subcircuit is the one that the cell's
Jinja2 template renders from its parameter set, so the layout and the
schematic come from the same parameters. The order is a list of columns, each
a pfet over an nfet (either may be missing). The pfets stand in one row in an
n-well with an n-tap rail on the logic supply (VDDD) along its top. The nfets
stand in a row below, over the substrate. A closed p+ guard ring on VSS
surrounds the whole cell, and its bottom side is the VSS rail. Where the two
devices of a column share their gate net, one poly line runs through both rows
with a single contact between them. Otherwise each gate has its own contact
next to its row.

Strips and gates lie on a grid of 0.4 um, so that two met1 pads of 0.26 um
(the width of Magic's via1 area) keep met1.2 between any two neighbouring
columns. Neighbouring devices of a row share the strip between them where
their terminal nets agree. A shared strip is as high as the narrower of its
two devices. The wider device's diffusion reaches 0.25 um past its gate over
its whole width (poly.7): for a gate of 0.35 um that is 25 nm past the strip's
centre, beside the narrower device's end cap, which keeps poly.4 from it. Two
devices whose gates are too long for both are refused. Each device can be
flipped, and the orientation of every column is chosen by dynamic programming
for the fewest diffusion breaks; a break costs one empty column. Strips on a
rail run straight to it in met1. Every other net with pins in more than one
place, and every port, gets a met2 track at one of the levels of a 0.48 um
lattice that covers the cell from the VSS rail to the VDDD rail. Each pin (a
strip or a gate contact) reaches its net's track through a vertical met1 bar
and a via1. The levels are chosen by a search over the nets, fewest choices
first, that keeps bars of different nets in one column 0.14 um apart and
tracks on one level 0.14 um apart end to end. A net whose pins cannot all
reach one level past the strips and contacts of other nets (two nets that
cross between the rows, as the master latch's transmission gates do) takes two
levels, joined through one of its own bars. The channel between the rows
starts at 0.68 um (1.21 um where a column has two gate contacts) and grows,
with levels above and below the rows, until the search succeeds within 3000
steps.

Bars and tracks are drawn at the minimum width of their metal (0.14 um) and
widen to 0.26 um only at their vias, and where two pads of one net come closer
than the metal's spacing, so that no notch is left. Between pads, a bar then
stands 0.26 um from the bars of the next columns rather than 0.14 um, and a
track 0.34 um from the next level. The track that carries a port's label is
drawn full width, because the level above may drop a via anywhere along it.
On ``dac9_cell`` the thin wiring took the VDDD charge per period at ff_cold
from 27.43 to 25.76 fC (``signoff sim signoff/dac9.toml cell --corner
ff_cold``, with the ideal clock the cell bench had then).

Any order of the devices is accepted, including one that crosses inputs. Where
the gate of A stands over the gate of B in one column and under it in another,
A lies above B in the first column and below it in the second, so neither can
keep one level, and a gate contact's bar cannot pass the other row's contact
in its own column. Such a net changes level at a column where it has no pin:
a strip column, the empty column of a break, or the column just past either
end of the rows, where nothing but the rails stands. These jogs are tried at a
size of the channel only after the search without them has failed at that
size. ``dac9_cell`` and ``dac9_clock`` take none. Three gates can cross in a ring
(B over A1, A1 over A2, A2 over B) without any two of them crossing alone.
When no size up to 12 levels routes, the message names every set of crossed
inputs and the order columns where they change rows, counted from 1, for
example "B, A1 and A2 cross between order columns 1 (PB, NA1), 2 (PA1, NA2)
and 3 (PA2, NB)".

``tests/cases/logic/cells.toml`` holds five cells of minimum width in crossed
orders, as ``[[logic]]`` cases of a name, an ``order`` of ``[pfet, nfet]``
names (``""`` for an empty place) and the ``schematic``. Each is built with
``python3 -m siacell NAME --cases tests/cases/logic/cells.toml`` and judged by
``signoff run signoff/drawn_cells.toml``, where they are listed as ``[[cell]]``
entries after the drawn cases and have no drive figure. In netlist order the
same cells route as well, and only the nand3 takes a jog there (its output, at
the edge of the cell, which saves one channel level).

====================  ==========================  ===================  =======  ======  ============
cell                  order                       pfet W/L um          area     wiring  extra levels
                                                                       um2      fF      (channel)
====================  ==========================  ===================  =======  ======  ============
``crossed_nand2``     PB/NA, PA/NB                pfet_01v8 0.42/0.15  23.2     4.78    0
``crossed_nor2``      PA/NB, PB/NA                pfet_01v8 0.42/0.15  23.2     4.78    0
``crossed_nor2_lvt``  PB/NA, PA/NB                pfet_01v8_lvt        23.2     4.81    0
                                                  0.42/0.35
``crossed_nand3``     PC/NA, PB/NB, PA/NC         pfet_01v8 0.42/0.15  27.1     5.99    0
``crossed_aoi21``     PB/NA1, PA1/NA2, PA2/NB     pfet_01v8 0.42/0.15  28.4     6.47    2
====================  ==========================  ===================  =======  ======  ============

The nfets are ``nfet_01v8_lvt`` 0.42/0.15 um. The figures are from ``signoff
run signoff/drawn_cells.toml`` on this commit, where each cell is clean in
both DRC decks and matches in LVS.

=============  ====================================================  ==============================
input          meaning                                               refused when
=============  ====================================================  ==============================
schematic      the rendered subcircuit, kit devices with w= and l=   another line, another device,
                                                                     off-grid sizes
order          (pfet, nfet) pairs of device names                    a device of the wrong kind,
                                                                     named twice or not in the
                                                                     subcircuit, an empty column,
                                                                     a device beside a narrower one
                                                                     with gates too long for poly.7
                                                                     and poly.4
bodies         pfet bodies on VDDD, nfet bodies on VSS               any other body net
gates          no gate on a rail                                     a tied gate
=============  ====================================================  ==============================

``tests/test_logic_cell.py`` checks the netlist reader and its refusals, the
sharing of strips and the breaks, the height of a strip between devices of
unequal width in both orders, that the diffusion reaches 0.25 um past every
gate along the row over the gate's width (on the two inverters and the latch's
gates of the test, ``dac9_cell``, ``dac9_clock``, the crossed cases, and two
inverters of 0.35 um lvt pfets of unequal width in both orders; the kit's
KLayout deck that signoff runs, ``sky130A_mr.drc``, has no such rule), that
gates too long beside a narrower device are refused, that every pin of every
routed net has its via on a track piece and that bars and tracks of different
nets keep their spacing (on a latch's crossed transmission gates, on
``dac9_cell`` and on the crossed cases), that crossed nets take a second
level, that crossed inputs route only with a jog and are named when too few
levels are allowed, and that too few levels are refused. It pins the wire cost
(met1 bar heights and met2 piece lengths) and the levels of the test cells, of
``dac9_cell`` (115500 nm, 3 extra channel levels) and of ``dac9_clock`` (12890
nm, none). DRC, LVS and extraction of ``dac9_cell`` and ``dac9_clock`` are in
the dac9 datasheet.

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
