.. ==============================================================
.. spec.rst  uglift datasheet and specification
.. ==============================================================

===========================================
uglift slice library for IHP SG13G2
===========================================

1 Design
========

uglift is a library of level-shifter and isolation slices for IHP SG13G2.
A slice carries one channel between a 1.2 V core (VDDL) and a column of 3.3 V
MEMS-actuator drivers (VDDH). Every slice of a column has the same width, the
pitch, and slices abut along x without mirroring, so N slices form a column
with no routing between them. The core lies above the slice column and the
driver column below it. VSS is the common ground.

Every slice draws only leakage in a held input state. The limits that the
sign-off applies are those of the locked specification
(``spec/uglift.limits.toml``), which this datasheet restates in section 9.

2 Pitch
=======

The pitch is p = k x 0.48 um, the Metal2 track pitch and CoreSite width of the
kit. The generator accepts any k from a cell's minimum upward and refuses a
smaller one with a message that gives the minimum. Two reference pitches are
built and signed off for every cell.

.. table:: Reference pitches

   ====== ===== =========
   Name   k     p (um)
   ====== ===== =========
   dense  10    4.80
   wide   20    9.60
   ====== ===== =========

The dense pitch is close to the width of the kit's sg13g2_LevelUp (4.75 um),
so the two can be compared at one pitch.

3 Slice frame
=============

A slice is drawn in a frame, which fixes everything that a neighbour shares:
the height, the Metal1 rails, the well and oxide bands, the tap rows and the
VDDH strap. The height belongs to the frame and not to the cell. Every frame
of the shifter class, in both rail orders, is 10.92 um tall (26 rows of
0.42 um) at every pitch, and the generator offers no way to change it for one
cell. Positions are given in um from the slice origin at its lower left corner.

3.1 Shifter frame
-----------------

lsup and lsdn slices use the shifter frame, whose bands are the same at every
pitch. Two shifter slices of one pitch therefore abut along x whatever their
cells, and their rails, wells, oxide band and VDDH strap run through.

.. table:: Shifter frame

   ================= ============== ================== =====================================
   Net or layer      Layer          y (um)             Notes
   ================= ============== ================== =====================================
   Height            prBoundary     0 to 10.92         26 rows of 0.42 um
   VSS rail          Metal1         0 to 0.48          full width, ptap1 row under it
   ThickGateOx band  ThickGateOx    0.66 to 6.86       full width
   VDDH NWell band   NWell          3.62 to 6.86       full width, holds every VDDH PMOS
   VDDH strap        Metal3         4.90 to 5.70       0.80 um wide, 4.90 um from the bottom
                                                       edge and 5.22 um from the top edge
   VDDL NWell band   NWell          8.66 to 10.92      full width, holds every VDDL PMOS
   VDDL zone         ThickGateOx    8.78 to 10.62      x from 1.02 to 2.74 at k = 10, drawn
                                                       only by a cell that uses it
   VDDL rail         Metal1         10.44 to 10.92     full width, ntap1 beside the PMOS
   ================= ============== ================== =====================================

The two NWell bands are 1.80 um apart (NW.b1). VDDH never reaches an edge, so
a block abutted above or below shares VSS or VDDL but never VDDH.

Shapes other than the frame's full-width bands keep the insets below from the
left and right edges. A slice is then clean on its own, where every band ends
at its side edges, and beside any other slice of its frame, including one that
no signed-off array places beside it. ThickGateOx other than the band also lies
inside the band or the VDDL zone. The generator checks every shifter cell
against these insets at every pitch before it writes the cell, and a shape that
falls short stops the build with the cell, the layer, the shape and the inset.

.. table:: Shifter frame edge insets

   ======================================== ========== ==============================
   Shape                                    Inset (um) Rules
   ======================================== ========== ==============================
   Activ outside NWell                      0.27       half of Act.b, TGO.a, TGO.b
   N+ Activ in an NWell (tie)               0.27       NW.e, and as above
   P+ Activ in an NWell                     0.31       NW.c
   N+ Activ in an NWell under ThickGateOx   0.62       NW.e1
   P+ Activ in an NWell under ThickGateOx   0.62       NW.c1
   ThickGateOx other than the band          0.43       half of TGO.e, TGO.b, TGO.d
   NWell other than the two bands           0.90       half of NW.b1, NW.d1
   ======================================== ========== ==============================

The VDDL zone takes a thick-oxide PMOS whose source and body are on VDDL,
such as the input PMOS of the first lsdn_x1. No cell of this release draws a
device in it, and the frame keeps it for the cells to come. It lies 1.02 um inside the left edge, 2.06 um inside the
right edge and 0.30 um under the top edge, so a neighbour's thin devices keep
their ThickGateOx spacing (TGO.b, TGO.d) and two zones of neighbours keep
TGO.e. A wider pitch moves the zone with the cell's contents (section 3.3).

3.2 Iso frame
-------------

iso slices use the iso frame, which is nine rows of the kit's CoreSite
(3.78 um) high at every pitch. Its VDDL rail is at the bottom and its VSS rail
at the top, so an iso slice placed above a shifter slice shares the shifter's
VDDL rail and NWell, and a core row placed above it shares VSS. It holds only
sg13_lv devices on VDDL and has no ThickGateOx, no VDDH NWell, no VDDH strap
and no VDDH pin.

.. table:: Iso frame

   ================= ============== ================== =====================================
   Net or layer      Layer          y (um)             Notes
   ================= ============== ================== =====================================
   Height            prBoundary     0 to 3.78          nine rows of 0.42 um
   VDDL rail         Metal1         0 to 0.48          full width
   VDDL NWell band   NWell          0 to 2.07          full width, holds every PMOS
   ptap1 row         Activ          3.45 to 3.75       0.27 um inside both edges
   VSS rail          Metal1         3.30 to 3.78       full width
   ================= ============== ================== =====================================

Each cell places its own ntap1 on the VDDL rail. Activ stays at least
0.31 um inside the side edges for PMOS (NW.c), 0.24 um for the ntap1 (NW.e)
and 0.105 um for other Activ (half of Act.b), and NWell other than the band
stays 0.90 um inside them (half of NW.b1). The generator checks every iso cell
against these insets as it does shifter cells, and refuses any ThickGateOx, so
any two iso frames abut clean.

3.3 Pin tracks
--------------

Signal pins are on Metal2, centred on one of the kit's Metal2 tracks, whose
pitch is 0.48 um at offset 0, so track t lies at x = t x 0.48 um from the
slice origin. A slice whose origin is on the CoreSite grid therefore has every
pin on a routing track.
A VDDL-domain input enters at the top edge, where the core is, and its output
leaves at the bottom edge. In the shifters both lie on one track, so an iso
slice placed above meets the shifter's A on one track. lsdn runs the other
way. iso_lo_x1 takes A on a track of its own, away from its X track, because
A's wire over the NAND's inner node coupled 0.36 fF into it in the first
floor plan of the iso frame and the ss stress row missed (1.265 V). A wider pitch
moves a cell's contents by (k - 10) / 2 whole tracks, rounded down, so its pins
stay on tracks at any k.

.. table:: Pin tracks

   =========== ====== ====== ============ =======================
   Cell        Pitch  Track  x (um)       Pins
   =========== ====== ====== ============ =======================
   lsup_x1     dense  8      3.84         A (top), X (bottom)
   lsup_x1     wide   13     6.24         A (top), X (bottom)
   lsdn_x1     dense  8      3.84         A (bottom), X (top)
   lsdn_x1     wide   13     6.24         A (bottom), X (top)
   iso_lo_x1   dense  1      0.48         A (top)
   iso_lo_x1   dense  5      2.40         ISO (top)
   iso_lo_x1   dense  8      3.84         X (bottom)
   iso_lo_x1   wide   6      2.88         A (top)
   iso_lo_x1   wide   10     4.80         ISO (top)
   iso_lo_x1   wide   13     6.24         X (bottom)
   lsstk_n2    dense  8      3.84         A (top), XH (bottom)
   lsstk_n2    wide   13     6.24         A (top), XH (bottom)
   =========== ====== ====== ============ =======================

3.4 Mixed columns
-----------------

A column may mix shifter slices of different cells along x, because they share
one frame. An iso slice never sits in a shifter row: its frame is shorter and
its rails are swapped, and its X would drive a 1.2 V level into a 3.3 V
driver. A channel clamped inside a shifter row takes lsup_en_x1, which is not
built yet. A down channel under an iso row takes iso_feed, an iso-frame slice
with the frame's rails, ties and NWell and one Metal2 wire on the pin track
from edge to edge, which carries lsdn_x1's X through the iso row to the top
edge. An iso_lo_x1 over lsdn_x1 would join two outputs.

iso_feed has one pin, A, an input, on that wire. A schematic cannot join two
ports without an element, so a pass-through of two pins fails LVS ("the ports
A and X are shorted"). It has no devices, and its Liberty gives A's
capacitance (0.353 fF at k = 10) and no arc. Its static bench stands in for
logic. In a column, the wire becomes the array's output bit of that channel.

mixed_col holds lsup_x1, lsup_x1, lsdn_x1, lsdn_x1 and lsup_x1 in the shifter
row, with iso_lo_x1 over each lsup_x1 and iso_feed over each lsdn_x1, so every
ordered junction of the two core shifters appears once. It is signed off as
a cell at both pitches and replaces lsdn_x1_col8 in the signed-off set. Up
channels keep the pins A, ISO and X, and down channels take A_DN (VDDH input,
bottom edge) and X_DN (VDDL output, top edge), so each bus stays in one domain
and one direction. The bits of a bus count its own channels from the left
(A, ISO and X bits 0 to 2 at positions 0, 1 and 4; A_DN and X_DN bits 0 and 1
at positions 2 and 3), because a Verilog vector can't skip bits. The array's
Verilog lists the position of every bit.

One command builds a column from a channel map of any length at any k, with
its GDS, schematic, LEF and Verilog, and runs the geometry check on it. U
places lsup_x1 and D places lsdn_x1, with iso_lo_x1 or iso_feed above each
when the iso row is asked:

    python -m uglift.cli column --map UUDDU --iso --k 10 --to DIR

A map of 64 channels (``UUUUUUUD`` eight times) with its iso row, 128 slices,
built in 27.7 s at k = 10 on this machine.

3.5 Arrays
----------

The column assembler abuts rows of slices of any length into an array, which
is a cell of its own with its layout, schematic, LEF and Verilog. Slice i sits
at x = i p with no mirroring, and a second row, where there is one, of the
same length, sits directly above the first. An empty row, rows of unequal
length, a slice of another frame in a row, and two outputs or two inputs
meeting across the rows stop it with a message. Signal pins become buses
(A[i], X[i], ISO[i]), and the supplies stay single pins. A pin that meets a pin of the row above becomes an internal net
without a label. The array's schematic is written from the slice schematics,
never from the layout.

The arrays below are signed off as cells. Each shows a junction of slices that
no other signed-off array shows.

.. table:: Signed-off arrays

   ================ ======================== ========================================== ======================================
   Array            Rows, from the bottom    Junctions                                  Pins
   ================ ======================== ========================================== ======================================
   mixed_col        lsup, lsup, lsdn, lsdn,  lsup beside lsdn and lsdn beside lsup,     A[2:0], ISO[2:0], X[2:0], A_DN[1:0],
                    lsup, then iso_lo_x1     lsdn beside lsdn, iso_feed on lsdn,        X_DN[1:0], VDDL, VDDH, VSS
                    over lsup and iso_feed   iso_feed beside iso_lo_x1
                    over lsdn
   chan_col8        eight lsup_x1, then      lsup beside lsup, iso beside iso, the iso  A[7:0], ISO[7:0], X[7:0], VDDL, VDDH, VSS
                    eight iso_lo_x1          row on the shifter row
   lsstk_n2_col8    lsstk_bias_n2, then      the stack frame, the bias slice beside a   A[7:0], XH[7:0], VP1, VN1, VP2, VN2,
                    eight lsstk_n2           shifter, the shared taps                   VDDL, VDDH, VSS
   ================ ======================== ========================================== ======================================

Every build also assembles lsup_x1_col8, lsdn_x1_col8 and iso_lo_x1_col8
into ``build/kK/columns`` and checks their abutment, but they are not
extracted, characterised or signed off, because chan_col8 and mixed_col hold
all of their junctions.

In chan_col8, iso X[i] meets lsup A[i] on one track at the shared VDDL rail,
and X[i] = A[i] & !ISO[i] in the VDDH domain. Its two VSS rails, at the bottom
of the shifter row and the top of the iso row, are separate pieces, which the
block above joins. Its VDDH strap lies in the shifter row only.

Every build reads each array back from its GDS and compares, across every
shared edge between two frames, the net and the span of each Metal1 rail and
Metal3 strap, and the span of each NWell and ThickGateOx band and of any Metal2
that reaches the edge. Across a top or bottom edge it also reads the direction
of each pin that meets another from the slices' LEF, and only an output over
an input, or an input over an output, passes. Two outputs, two inputs, a pin
without a direction or Metal2 at the edge that belongs to no pin fail it, so
iso_lo_x1 placed over lsdn_x1 is refused (``tests/cases/iso_over_lsdn.py``). A rail that changes height at an edge fails the check
even where both sides carry the same net. Frames that fall into two groups
with no shared edge between them, or a prBoundary that is not a rectangle,
stop the check, and a rail without a label is reported once, at the first edge
it reaches.

Arrays are timed as cells with bus pins, because a block that places an
array needs its arcs for timing. Their Liberty has one bus group for each
slice pin, with the arcs of every bit (section 7).

3.6 Abstracts
-------------

The LEF abstract of every cell and array (``lef/kK/CELL.lef``) is written from
the generator's geometry, and a place-and-route tool reads it unedited. Each
signal pin is its Metal2 pin shape on its track. Every piece of supply metal,
from the rails and the VDDH strap down to the Metal1 and Metal2 that join them
to the devices and ties, is written as a shape of its supply's pin, and the
rest of the metal as obstruction. Where the layout keeps two pieces of one
supply apart, the piece nearer the bottom edge is the pin of the supply's own
name and the other is a pin of its own, named with a suffix, that names the
first in MUSTJOIN. In chan_col8 the VSS rail of the iso row (VSS.2) and its
VDDH strap (VDDH.2) are such pins, because the layout does not join them to
the shifter row's VSS rail and VDDH strap. The block that places the array
must join them. OpenROAD reads the MUSTJOIN statement but keeps no relation
from it, so its global connection must name the suffixed pins, for instance
with the pin pattern ``^VSS(\.2)?$``. Its power-grid check then reports a
suffixed piece that the grid does not reach.

Tracks must come from the kit's technology LEF (Metal2 pitch 0.48 um at
offset 0). The ihp-sg13g2 platform of OpenROAD-flow-scripts makes its Metal2
tracks at an x pitch of 0.42 um in ``make_tracks.tcl``, on which most pins of a
slice lie off track.

Inputs carry ANTENNAGATEAREA and outputs ANTENNADIFFAREA, both at the pin's
layer, from the GatPoly over Activ and the diffusion that the generator's
geometry connects to the pin. An input that also reaches diffusion, such as A
of lsup_x1 on the source of MN2 or A of lsdn_x1 on the sources of MNP, carries
its ANTENNADIFFAREA as well. The areas of the slices are given below, and
an array's bits carry the areas of their slices.

.. table:: Antenna areas (um2)

   =========== ====== ================= =================
   Cell        Pin    ANTENNAGATEAREA   ANTENNADIFFAREA
   =========== ====== ================= =================
   lsup_x1     A      0.2600            0.6800
   lsup_x1     X                        1.0200
   lsdn_x1     A      0.9000            0.6800
   lsdn_x1     X                        0.5100
   iso_lo_x1   A      0.2262
   iso_lo_x1   ISO    0.2262
   iso_lo_x1   X                        0.6324
   =========== ====== ================= =================

3.7 Stack frame
---------------

lsstk_n2 and its bias slice lsstk_bias_n2 use the stack frame, which holds
wells that the shifter frame has no room for. Its bands are shared by every
slice of a column, one per segment of the stack, and each is tied to a bias
tap, because a well of its own in every slice cannot be drawn at the dense
pitch: the kit needs 3.2 um of PWell between nBuLay regions of different nets
(NBL.c), and an isolated PWell's nBuLay reaches 1.24 um beyond its Activ
(nmosi.b) in each slice. The frame's bands are given below, with the Metal4
straps of the taps.

.. table:: Stack frame

   ================== ============== ================== =====================================
   Net or layer       Layer          y (um)             Notes
   ================== ============== ================== =====================================
   Height             prBoundary     0 to 75.18         179 rows of 0.42 um
   VSS rail           Metal1         0 to 0.48          full width, ptap1 row under it
   VP1, VN1, VP2, VN2 Metal4         6.00 to 6.48,      full-width straps, labelled as pins
                                     7.44 to 7.92,
                                     8.88 to 9.36,
                                     10.32 to 10.80
   Decoupling oxide   ThickGateOx    4.61 to 45.33      full width, under the thick capacitors
   VDDH NWell band    NWell          24.19 to 56.00     0.24 um past both side edges
   VDDH strap         Metal3         40.00 to 40.80     0.80 um wide
   Segment-1 ring     nBuLay, NWell  59.20 to 66.41     NWell on VP2, closed inside each slice
   Isolated PWell     PWell          60.00 to 63.79     on VN1, 0.80 um inside both side edges
   VDDL NWell band    NWell          73.50 to 75.18     holds the input PMOS
   VDDL rail          Metal1         74.70 to 75.18     full width
   ================== ============== ================== =====================================

The VDDH band runs 0.24 um past both side edges, as the kit's standard cells'
NWell does, because a thick PMOS capacitor 3.0 um long needs 4.92 um of NWell
across (NW.c1). A block that places a stack column must keep other NWell that
far from its left and right edges. The thick capacitors share one ThickGateOx
zone that reaches both side edges, because two zones inset from the edges
would face each other closer than TGO.e allows. A stack column never mixes
with shifter slices along x, and the generator's edge inset check does not
apply to the stack frame. The bias slice carries the oxide zone, the VDDH
band and the ring as strips at its right edge, so that the first shifter beside
it abuts clean, and stacks the private wells of its diodes against its left
edge.

4 Supplies and corners
======================

The sign-off runs at the two corners below. They match the typical and slow
corners of the kit's sg13g2_io Liberty files.

.. table:: Corners

   ======= ====== ====== ======= =================================== ===========
   Corner  VDDL   VDDH   Temp.   Process                             RC
   ======= ====== ====== ======= =================================== ===========
   tt      1.20 V 3.30 V 25 C    mos_tt (cornerMOSlv, cornerMOShv)   typical
   ss      1.08 V 3.00 V 125 C   mos_ss                              res and cap wcs
   ======= ====== ====== ======= =================================== ===========

5 Device classes
================

Every transistor belongs to one of two classes. The least channel length
depends on whether the gate can see more than 1.2 V, following the SG13G2
Process Specification (sections 2.4 and 2.5). The generator refuses a shorter
device.

.. table:: Device classes

   ====== ================================ ============ ======================= ===================
   Class  Devices                          Rating       L, gate above 1.2 V     L otherwise
   ====== ================================ ============ ======================= ===================
   lv     sg13_lv_nmos, sg13_lv_pmos       1.2 V        not allowed             0.13 um
   hv     sg13_hv_nmos                     3.3 V        0.60 um                 0.45 um
   hv     sg13_hv_pmos                     3.3 V        0.50 um                 0.40 um
   ====== ================================ ============ ======================= ===================

The rating applies to \|Vgs\|, \|Vds\| and \|Vgd\| over a whole transient, and
\|Vgb\| of thin-oxide devices is reported with them.

6 Cells
=======

6.1 lsup_x1
-----------

lsup_x1 is the conventional cross-coupled up-shifter of A Low Voltage to High
Voltage Level Shifter Circuit for MEMS Application (Section III, Fig. 3),
rebuilt with sg13_hv devices, which hold 3.3 V without the bias devices of
that figure. X follows A.

.. table:: lsup_x1 pins

   ===== ========= ======= ======================== ==================
   Pin   Direction Domain  Layer                    Edge
   ===== ========= ======= ======================== ==================
   A     input     VDDL    Metal2                   top
   X     output    VDDH    Metal2                   bottom
   VDDL  supply            Metal1 rail              top
   VDDH  supply            Metal3 strap             none
   VSS   ground            Metal1 rail              bottom
   ===== ========= ======= ======================== ==================

The pull-downs are driven at their sources. Their gates are tied to VDDL, MN1
takes its source from an and MN2 from A, so an input edge moves no gate and
couples no gate-drain charge into the latch (Latch dip of lsup_x1, sections 1
and 2, give the cause and the fixes tried). A therefore sinks the discharge
of q on its falling edge, and its fall capacitance in the Liberty includes that
charge. The latch PMOS are narrow and the pull-downs wide, because at ss the
pull-down overdrive is below 0.4 V. MCA loads an against the Miller kick of the
input inverter.

The devices below come from the cell table and are drawn by the generator.

.. table:: lsup_x1 devices

   ====== ============= ========= ========= =================================
   Name   Model         W (um)    L (um)    Role
   ====== ============= ========= ========= =================================
   MNI    sg13_lv_nmos  1.00      0.13      input inverter, two fingers
   MPI    sg13_lv_pmos  1.00      0.13      input inverter
   MCA    sg13_lv_nmos  1.00      0.50      capacitor on an, two fingers
   MN1    sg13_hv_nmos  2.00      0.45      pull-down of qn, gate VDDL, source an
   MN2    sg13_hv_nmos  2.00      0.45      pull-down of q, gate VDDL, source A
   MP1    sg13_hv_pmos  0.30      0.50      latch
   MP2    sg13_hv_pmos  0.30      0.50      latch
   MNO    sg13_hv_nmos  1.00      0.60      output inverter
   MPO    sg13_hv_pmos  2.00      0.50      output inverter
   ====== ============= ========= ========= =================================

6.2 lsdn_x1
-----------

lsdn_x1 takes a VDDH-domain input down to VDDL. A reaches only thick oxide:
the gate of the sg13_hv NMOS MNH and the source of the sg13_hv pass device
MNP, whose gate stays on VDDL. They set and reset a thin cross-coupled latch
on VDDL. MNH pulls an low as A rises, and MNP pulls b low once A falls below
about VDDL less a threshold, which also keeps b from following A above VDDL.
An sg13_lv inverter on an drives X, so X follows A. Each latch node is held by
a thin device in both states, so the 3.3 V edge of A, coupled into an through
MNH, meets a held node. The first lsdn_x1, a thick inverter on VDDL, let that
edge drive an to -0.474 V at ss (Input kick of lsdn_x1, section 1).

The frame's VDDL ThickGateOx zone holds no device of lsdn_x1. The thin PMOS
beside it are drawn with their gates along x, in the 1.52 um that the zone
leaves at k = 10.

.. table:: lsdn_x1 pins

   ===== ========= ======= ======================== ==================
   Pin   Direction Domain  Layer                    Edge
   ===== ========= ======= ======================== ==================
   A     input     VDDH    Metal2                   bottom
   X     output    VDDL    Metal2                   top
   VDDL  supply            Metal1 rail              top
   VDDH  supply            Metal3 strap             none
   VSS   ground            Metal1 rail              bottom
   ===== ========= ======= ======================== ==================

VDDH supplies no device of lsdn_x1. It ties the VDDH NWell band of the frame
and runs through on its strap.

.. table:: lsdn_x1 devices

   ====== ============= ========= ========= ============================
   Name   Model         W (um)    L (um)    Role
   ====== ============= ========= ========= ============================
   MNH    sg13_hv_nmos  1.50      0.60      sets the latch, gate A
   MNP    sg13_hv_nmos  2.00      0.60      resets the latch, source A,
                                            gate VDDL, two fingers
   MPL    sg13_lv_pmos  0.80      0.13      latch, an, gate b
   MNL    sg13_lv_nmos  1.00      0.13      latch, an, gate b, two fingers
   MPB    sg13_lv_pmos  0.30      0.50      latch, b, gate an
   MNB    sg13_lv_nmos  0.50      0.13      latch, b, gate an
   MNO    sg13_lv_nmos  0.50      0.13      output inverter
   MPO    sg13_lv_pmos  1.00      0.13      output inverter
   ====== ============= ========= ========= ============================

MPB is long, so that MNP wins over it when A falls at ss.

6.3 iso_lo_x1
-------------

iso_lo_x1 clamps a VDDL-domain channel low. An sg13_lv NAND2 of A and the
complement of ISO, followed by an inverter, gives X = A & !ISO, so ISO high
clamps X low. With ISO high no path from VDDL to VSS passes through a device
whose gate is A, so A may float at any level while clamped. The NAND's inner
node ns floats with ISO high and A low, and the fall of A kicks it under VSS
(Inner-node kick of iso_lo_x1), as does a fall of ISO soon after, through the
ISO wire. Two thin-oxide capacitors on one gate hold it: MNC to VSS, the full
0.74 um of the NMOS row at the least pitch, and MPC to VDDL under it in the
PMOS row, 1.12 um wide as the output PMOS. The ISO inverter's NMOS MNI is 0.5
um wide, so that isob falls more slowly as ISO rises with A high and kicks the
NAND's output y less far under VSS. The cell has no VDDH pin in any view. A
Metal3 plate on VDDL shields ns from a VDDH strap beside it in a column, whose
coupling otherwise carried 0.6 pA into VDDH in chan_col8 while ns settled.

.. table:: iso_lo_x1 pins

   ===== ========= ======= ======================== ==================
   Pin   Direction Domain  Layer                    Edge
   ===== ========= ======= ======================== ==================
   A     input     VDDL    Metal2                   top
   ISO   input     VDDL    Metal2                   top
   X     output    VDDL    Metal2                   bottom
   VDDL  supply            Metal1 rail              bottom
   VSS   ground            Metal1 rail              top
   ===== ========= ======= ======================== ==================

.. table:: iso_lo_x1 devices

   ====== ============= ========= ========= ============================
   Name   Model         W (um)    L (um)    Role
   ====== ============= ========= ========= ============================
   MNI    sg13_lv_nmos  0.50      0.13      ISO inverter
   MPI    sg13_lv_pmos  1.00      0.13      ISO inverter
   MNA    sg13_lv_nmos  0.74      0.13      NAND2, gate A, at VSS
   MNB    sg13_lv_nmos  0.74      0.13      NAND2, gate ISO inverted
   MPA    sg13_lv_pmos  1.00      0.13      NAND2, gate A
   MPB    sg13_lv_pmos  1.00      0.13      NAND2, gate ISO inverted
   MNC    sg13_lv_nmos  0.74      0.50      capacitor on ns, to VSS
   MPC    sg13_lv_pmos  1.12      0.50      capacitor on ns, to VDDL
   MNO    sg13_lv_nmos  0.74      0.13      output inverter
   MPO    sg13_lv_pmos  1.12      0.13      output inverter
   ====== ============= ========= ========= ============================

6.4 lsstk_n2
------------

lsstk_n2 is the non-high-swing shifter of A Low Voltage to High Voltage Level
Shifter Circuit for MEMS Application (Section IV, Fig. 6), rebuilt with sg13_lv
devices only. Each of two branches runs from an input NMOS through two
drain-connected pairs to a cross-coupled latch on VDDH, so the stack spans
three segments of VDDH / 3. Pair i takes the taps of its own segment, VN(i)
for its NMOS and VP(i) for its PMOS, a threshold either side of the segment
boundary. XH follows A and swings between VDDH and about a segment below it,
to drive the gate of a high-side PMOS. Branch B takes AN from the cell's input
inverter and drives XH, and branch A takes A and drives XHB. A diode-connected
PMOS from VN2 keeps each low output from sinking under the lowest safe level
while a state lasts, and each slice decouples its taps to both rails in the
ratio of their share of VDDH, so that a VDDH ramp leaves them where the bias
slice puts them.

The isolated PWell of MN2 is tied to VN1 and the NWell of MP1, which rings
it, to VP2, as bands shared by the whole column (section 3.7). No placement of
the four taps holds every device within 1.2 V at 3.3 V or at 3.0 V, and the
cell's stress rows stand on the pending list with their figures (section 8.5).
The generator prints its own estimate of the worst stacked device when it
builds the cell, (VDDH + N x 0.5 V) / (N + 1), 1.43 V for N = 2 at 3.3 V, and
the least N that holds, 3. It refuses N below 1 and a VDDH whose segments
fall under the 0.6 V that the latch needs to switch.

.. table:: lsstk_n2 pins

   ===== ========= ======= ======================== ==================
   Pin   Direction Domain  Layer                    Edge
   ===== ========= ======= ======================== ==================
   A     input     VDDL    Metal2                   top
   XH    output    VDDH    Metal2                   bottom
   VP1,  bias              Metal4 straps            none
   VN1,
   VP2,
   VN2
   VDDL  supply            Metal1 rail              top
   VDDH  supply            Metal3 strap             none
   VSS   ground            Metal1 rail              bottom
   ===== ========= ======= ======================== ==================

A slice on its own takes its taps at the shares of VDDH where the bias slice
puts them, as below. In a column the bias slice makes them.

.. table:: Taps

   ====== ================ ============ ============
   Tap    Share of VDDH    tt (V)       ss (V)
   ====== ================ ============ ============
   VP1    0.290            0.957        0.870
   VN1    0.403            1.330        1.209
   VP2    0.626            2.066        1.878
   VN2    0.714            2.356        2.142
   ====== ================ ============ ============

.. table:: lsstk_n2 devices

   ====== ============= ========= ========= ================================
   Name   Model         W (um)    L (um)    Role
   ====== ============= ========= ========= ================================
   MPI    sg13_lv_pmos  0.60      0.13      input inverter
   MNI    sg13_lv_nmos  0.30      0.13      input inverter
   MCAN   sg13_lv_nmos  1.00      1.00      load on AN
   MNRA   sg13_lv_nmos  0.30      2.00      input current limit, branch A
   MN0A   sg13_lv_nmos  0.30      0.13      input, gate A
   MN1A   sg13_lv_nmos  2.00      0.13      pair 1 NMOS, gate VN1
   MP1A   sg13_lv_pmos  2.00      0.13      pair 1 PMOS, gate VP1
   MN2A   sg13_lv_nmos  2.00      0.13      pair 2 NMOS, gate VN2
   MP2A   sg13_lv_pmos  2.00      0.13      pair 2 PMOS, gate VP2
   MPLA   sg13_lv_pmos  0.30      2.00      latch, in series with MPLC
   MPLC   sg13_lv_pmos  0.30      2.00      latch, gate XH
   MPKA   sg13_lv_pmos  0.30      0.13      keeper of XHB, from VN2
   MNRB   sg13_lv_nmos  0.30      2.00      input current limit, branch B
   MN0B   sg13_lv_nmos  0.30      0.13      input, gate AN
   MN1B   sg13_lv_nmos  2.00      0.13      pair 1 NMOS, gate VN1
   MP1B   sg13_lv_pmos  2.00      0.13      pair 1 PMOS, gate VP1
   MN2B   sg13_lv_nmos  2.00      0.13      pair 2 NMOS, gate VN2
   MP2B   sg13_lv_pmos  2.00      0.13      pair 2 PMOS, gate VP2
   MPLB   sg13_lv_pmos  0.30      2.00      latch, in series with MPLD
   MPLD   sg13_lv_pmos  0.30      2.00      latch, gate XHB
   MPKB   sg13_lv_pmos  0.30      0.13      keeper of XH, from VN2
   MCP1S  sg13_lv_nmos  2.28      3.00      VP1 to VSS
   MCP1H  sg13_hv_pmos  2.67      3.00      VP1 to VDDH
   MCN1S  sg13_hv_nmos  9.50      3.00      VN1 to VSS
   MCN1H  sg13_hv_pmos  5.53      3.00      VN1 to VDDH
   MCP2S  sg13_hv_nmos  4.51      3.00      VP2 to VSS
   MCP2H  sg13_hv_pmos  9.77      3.00      VP2 to VDDH
   MCN2S  sg13_hv_nmos  2.67      3.00      VN2 to VSS
   MCN2H  sg13_lv_pmos  2.89      3.00      VN2 to VDDH
   ====== ============= ========= ========= ================================

6.5 lsstk_bias_n2
-----------------

lsstk_bias_n2 makes the taps of a column from VDDH with a chain of ten
diode-connected sg13_lv PMOS, each in an NWell of its own tied to its source,
and spans each segment of the chain with a PMOS capacitor in the NWell of its
upper node. Its current is the standby current of the column's taps. It has
no signal pins and stands first in a column, at x = 0.

.. table:: lsstk_bias_n2 devices

   ====== ============= ========= ========= ================================
   Name   Model         W (um)    L (um)    Role
   ====== ============= ========= ========= ================================
   MD1    sg13_lv_pmos  2.72      1.00      diode
   MD2    sg13_lv_pmos  2.72      1.00      diode
   MD3    sg13_lv_pmos  2.72      1.00      diode
   MD4    sg13_lv_pmos  0.78      1.00      diode
   MD5    sg13_lv_pmos  0.87      1.00      diode
   MD6    sg13_lv_pmos  0.87      1.00      diode
   MD7    sg13_lv_pmos  5.68      1.00      diode
   MD8    sg13_lv_pmos  3.04      1.00      diode
   MD9    sg13_lv_pmos  3.04      1.00      diode
   MD10   sg13_lv_pmos  3.04      1.00      diode
   MC1    sg13_lv_pmos  1.00      2.50      VSS to VP1
   MC2    sg13_lv_pmos  2.00      3.00      VP1 to VN1
   MC3    sg13_lv_pmos  1.30      2.50      VN1 to VP2
   MC4    sg13_lv_pmos  3.33      3.00      VP2 to VN2
   MC5    sg13_lv_pmos  1.00      2.50      VN2 to VDDH
   ====== ============= ========= ========= ================================

6.6 Areas
---------

The areas below are the figures CELL.area_um2 of the sign-off runs ``signoff
run signoff/uglift.toml -D k=10`` and ``signoff run signoff/uglift.toml -D
k=20``, but for the cells of the stack frame, whose boundary is given. Their
figure in the sign-off runs includes the VDDH NWell that overhangs both side
edges (397.48, 378.91 and 3270.16 um2 at k = 10 for lsstk_n2, lsstk_bias_n2
and lsstk_n2_col8). The kit's sg13g2_LevelUp and sg13g2_LevelDown, measured on
their GDS, are given for comparison.

.. table:: Areas

   ================ ====== ============= ============== ===========
   Cell             k      Width (um)    Height (um)    Area (um2)
   ================ ====== ============= ============== ===========
   lsup_x1          10     4.80          10.92          52.42
   lsdn_x1          10     4.80          10.92          52.42
   iso_lo_x1        10     4.80          3.78           18.14
   mixed_col        10     24.00         14.70          352.80
   chan_col8        10     38.40         14.70          564.48
   lsup_x1          20     9.60          10.92          104.83
   lsdn_x1          20     9.60          10.92          104.83
   iso_lo_x1        20     9.60          3.78           36.29
   mixed_col        20     48.00         14.70          705.60
   iso_feed         10     4.80          3.78           18.14
   iso_feed         20     9.60          3.78           36.29
   chan_col8        20     76.80         14.70          1128.96
   lsstk_n2         10     4.80          75.18          360.86
   lsstk_bias_n2    10     4.80          75.18          360.86
   lsstk_n2_col8    10     43.20         75.18          3247.78
   lsstk_n2         20     9.60          75.18          721.73
   lsstk_bias_n2    20     9.60          75.18          721.73
   lsstk_n2_col8    20     86.40         75.18          6495.55
   sg13g2_LevelUp          4.75          20.04          95.19
   sg13g2_LevelDown        7.97          27.78          221.41
   ================ ====== ============= ============== ===========

7 Timing and power views
========================

Every cell and signed-off array is characterised on the netlist that ``signoff
extract`` writes from its layout (Magic, capacitance only), which is the
netlist the sign-off simulates. One ngspice session runs for each corner and
pitch, with one thread, and holds every cell of the library in one circuit with
supplies, inputs and loads of its own, so the kit's models are loaded once. The
four sessions run in parallel. ``make characterise`` runs the extraction, the
sessions and the Verilog writer.

Each input is a straight ramp between its rails, with the input transition
taken from 20 % to 80 % of the swing. Delays run from 50 % of the input's
swing to 50 % of the output's, and output transitions from 20 % to 80 %, as in
the kit's standard-cell Liberty. Each arc is measured in its sensitising side
state, for instance ISO low for A to X of iso_lo_x1. The transient runs with
``reltol=1e-4 trtol=1 chgtol=1e-15``, because ngspice's defaults moved a delay
by 2 % and a fast output edge after a slow input read 7 % slow.

.. table:: Characterisation grid

   ======================== ====================================
   Index                    Points
   ======================== ====================================
   Input transition         0.02, 0.1, 0.4, 1.0 ns
   Output load              0.001, 0.01, 0.04, 0.1 pF
   ======================== ====================================

The figures of one grid point are defined as follows.

.. table:: Measured figures

   ==================== ==========================================================
   Figure               Definition
   ==================== ==========================================================
   Internal energy      energy drawn from VDDL and VDDH over the edge's slot, less
                        their leakage over the slot and, on an output rise, less
                        the load's C V\ :sup:`2`
   Pin capacitance      charge through the input over its edge, divided by the
                        swing, at 0.1 ns and 0.01 pF, rise and fall apart
   Leakage              power drawn from VDDL and from VDDH at the operating point
                        of each input state, at the corner's temperature, with
                        the power that a high input draws from its driver
                        counted on the supply of the input's domain
   ==================== ==========================================================

The charge through every source is read from a capacitor that a copy of its
current fills, because ``meas integ`` drops the first time point of its
window and read up to 47 % high where an input edge began there.

In an array, the like arcs of all eight bits share one edge, and each bit's
delay and transition are its own. A bit that moves alone also drives the
coupling to its neighbours, so a second transient at 0.1 ns and 0.01 pF moves
the even bits and then the odd bits, and the difference of each bit's energy
from its share of the shared edge is added to that bit's energy at every grid
point. A third transient at 1.0 ns and 0.1 pF must then agree with the shared
run plus that offset, within 1 % or 1 ps of delay and 5 % of the drawn energy,
or the characterisation fails. An array's leakage is tabled for each input
bus held all low or all high.

The stacked shifter settles slowly. XH falls past VN2 within nanoseconds
but rises through its weak latch for tens of nanoseconds, and for hundreds
into the largest load, so its cells take a session of their own whose slots
settle for 2000 ns instead of 4 ns. That session's largest time step is
2 ns, a thousandth of the settling time. Against a session at 0.25 ns, the
run of lsstk_n2 at tt and k = 10 gave every delay, transition and energy
within 0.22 %, in a fifth of the time. XH is a reduced swing, and its low
rail for timing is VN2: delays are taken at the middle of VN2 to VDDH and
transitions between 20 % and 80 % of it. After its fall XH creeps on towards
VP2 for microseconds, so a low XH counts as settled anywhere from VP2 up to
VN2, within 10 % of the swing either side.

lsstk_n2_col8 has no Liberty of its own. Its channels share the taps, and a
channel that rises alone is 1.9 % slower than when all eight rise together,
at 1.0 ns and 0.1 pF at tt, against the 1 % within which the characteriser
holds a bit with still neighbours to the shared run. lsstk_n2 gives a
channel's timing, and in the sign-off the column's stress bench stands in
for its logic and arcs (``signoff/pending``).

7.1 Liberty
-----------

``lib/kK/uglift_kK_CORNER.lib`` holds every cell and signed-off array of pitch
k at one corner, in the kit's units (ns, pF, V, uA, pW, and pJ for internal
energy), with voltage_map and pg_pin groups for VDDL, VDDH and VSS. Every
signal pin names its related_power_pin and related_ground_pin, and every output
its power_down_function. leakage_power is given for each input state and each
of VDDL and VDDH as related_pg_pin, and cell_leakage_power is the mean over the
states. The cell attributes follow the domains of the pins. The taps of
lsstk_n2 are pg_pins of their own with a voltage_map at their share of VDDH:
VN2, the low rail of XH and its related_ground_pin, is an internal_ground,
and VP1, VN1 and VP2 are internal_power. lsstk_bias_n2 has pg_pins and
leakage only.

.. table:: Liberty attributes

   ================ ============================================ =============================================
   Cell             Cell attributes                              Pin attributes
   ================ ============================================ =============================================
   lsup_x1          is_level_shifter, level_shifter_type LH,     A: level_shifter_data_pin
                    input and output voltage ranges
   lsdn_x1          is_level_shifter, level_shifter_type HL      A: level_shifter_data_pin
   iso_lo_x1        is_isolation_cell                            A: isolation_cell_data_pin,
                                                                 ISO: isolation_cell_enable_pin
   chan_col8        is_level_shifter, level_shifter_type LH      A[i]: level_shifter_data_pin,
                                                                 ISO[i]: level_shifter_enable_pin
   ================ ============================================ =============================================

The arrays take the attributes of their slices, with one bus group for each
slice pin.

7.2 Verilog
-----------

Each model in ``verilog/CELL.v`` carries a specify block with one path for
every arc. Its rise and fall delays are cell_rise and cell_fall of
``lib/k10/uglift_k10_tt.lib`` at an input transition of 0.1 ns and a load of
0.01 pF, and the block names that entry.

7.3 Cross-checks
----------------

Each kind of figure that the sign-off does not judge exactly is compared once
with a hand calculation or a second simulation, in the tests below, on the
build of the test run.

.. table:: Cross-checks

   ============================= ================================================== =================
   Figure                        Compared with                                      Band
   ============================= ================================================== =================
   Pin capacitance (iso_lo_x1    gate area times the kit's oxide capacitance, plus  0.7 to 1.2
   A and ISO, lsup_x1 A)         the extracted wiring of the net
   Leakage (lsup_x1, A high)     an operating point in a deck of the test's own     2 %
   Energy (lsup_x1 A rise,       at least the C V\ :sup:`2` of the load and of the  lower bound,
   iso_lo_x1 ISO fall)           rising nodes; a deck of the test's own             and 3 %
   Delay (lsup_x1 A to X fall,   a deck of the test's own                           1 % or 1 ps
   iso_lo_x1 ISO to X fall)
   Wiring capacitance (lsup_x1)  klayout-pex, 2.5D engine, per signal net           0.55 to 1.05
   ============================= ================================================== =================

The tests are ``tests/test_crosscheck.py`` and ``tests/test_wiring.py``.
Two cases of lsup_x1 miss since its pull-downs are driven at their sources.
A reaches the source of MN2, so its charge holds junction and channel charge
that the hand estimate leaves out (10.86 fF on the rising edge against
7.53 fF of gate and wiring), and the falling edge carries the discharge of q
as well. The rise and fall delays at this grid point lie 2.5 ps apart, inside
the 1 % band, so the delay test can't tell a swapped edge of this arc. Both
cases still run, as expected failures that must fail, and stand on the
pending list under ``test:`` with their figures. The pin capacitance of
lsup_x1 A is held on both edges by the second simulation, and the iso_lo_x1
case still parts its edges.
In the run of ``tests/test_wiring.py`` on the build of ``make test``,
klayout-pex read 0.65 to 0.82 of Magic's wiring capacitance on every signal
net of lsup_x1 at k = 10, and its band is centred there.

7.4 Typical figures
-------------------

The delays below are cell_rise and cell_fall at an input transition of 0.1 ns
and a load of 0.01 pF, read from the Liberty files that ``python -m
uglift.characterise --k 10 20`` wrote and that are committed under ``lib/``.
The output edge names the column.

.. table:: Delays at 0.1 ns and 0.01 pF (ps)

   ============ === ========== ======== ======== ======== ========
   Cell         k   Arc        tt rise  tt fall  ss rise  ss fall
   ============ === ========== ======== ======== ======== ========
   lsup_x1      10  A to X     510      508      1069     922
   lsdn_x1      10  A to X     123      351      195      626
   iso_lo_x1    10  A to X     175      144      258      205
   iso_lo_x1    10  ISO to X   161      152      242      224
   lsup_x1      20  A to X     510      508      1069     922
   lsdn_x1      20  A to X     123      351      195      626
   iso_lo_x1    20  A to X     175      144      258      205
   iso_lo_x1    20  ISO to X   161      152      242      224
   lsstk_n2     10  A to XH    67626    1563     118640   3065
   lsstk_n2     20  A to XH    67641    1564     118670   3066
   ============ === ========== ======== ======== ======== ========

Pin capacitance and leakage at k = 10 are given below, from the same run.
Leakage is the total over VDDL, VDDH and the input's driver, for the lowest
and highest input state.

.. table:: Pin capacitance and leakage at k = 10

   ============ ================== =================== ===================
   Cell         Pin capacitance    Leakage at tt       Leakage at ss
   ============ ================== =================== ===================
   lsup_x1      A 19.32 fF         78.2 to 379 pW      354 to 462 pW
   lsdn_x1      A 10.07 fF         115 to 122 pW       498 to 647 pW
   iso_lo_x1    A 3.16 fF,         186 to 267 pW       692 to 1076 pW
                ISO 2.94 fF
   lsstk_n2     A 4.34 fF          2305 to 2892 pW     4135 to 4201 pW
   ============ ================== =================== ===================

8 Stress, static current and leakage
====================================

8.1 Benches
-----------

The stress bench of a slice runs once from each source of its VDDL-domain
inputs, given below, and keeps the worst device of each class over the runs;
the report names the source of each worst. Every VDDH-domain input is driven
through a thick-oxide inverter on VDDH (PMOS 2 um / 0.5 um, NMOS 1 um /
0.6 um) fed with a 100 ps ramp, in every run. Every output is loaded with the
load of its drive class, given below. The inputs go through both edges of
each input in every state of the others, starting and ending with all inputs
low, and each state is held for 10 us (lsup_x1 and lsdn_x1 take three holds,
iso_lo_x1 nine). A slice with a clamp (iso_lo_x1) then releases the clamp
soon after its data input falls under it: A rises with ISO low, ISO rises, A
falls, and ISO falls 20 ns later; the same follows with 200 ns. This adds
eight holds, six of 10 us, one of 20 ns and one of 200 ns, and catches the
inner node ns before it has settled from the fall of A.

.. table:: Sources of a VDDL-domain input

   ======== ================================================================
   Source   Gates on VDDL, from an ideal ramp to the pin
   ======== ================================================================
   buffer   sg13g2_buf_2, fed with a 100 ps ramp
   chain    sg13g2_inv_1, sg13g2_inv_1 and sg13g2_buf_2, fed with a 100 ps
            ramp, as the core drives the pin
   ramp     none: a ramp of 0.033 ns from 0 % to 100 %, the fastest input
            transition of the Liberty tables (0.02 ns from 20 % to 80 %)
   ======== ================================================================

A slice whose inputs are all in the VDDH domain (lsdn_x1) runs the buffer
source alone, since its inputs take the same inverter from any source. The
stress bench of an array (lsstk_n2_col8) runs the buffer source alone: its
slices are run from every source by their own benches, and each further
source would add a run of the whole column at each VDDH ramp.

.. table:: Load of each drive class

   ============ ========
   Drive        Load
   ============ ========
   x1           10 fF
   x2           20 fF
   x4           40 fF
   ============ ========

The transient uses Gear integration at reltol 1e-4 and steps of at most
100 ns, with a breakpoint every 5 ps for 4 ns after each input edge. With the default step control, peaks
came out up to 20 mV low against a run of lsup_x1 at tt with 1 ps steps
throughout, and breakpoints every 2 ps for 5 ns brought them within 0.3 mV of
it. The settings in use give the figures of all three slices at tt and ss
within 0.8 mV of breakpoints every 1 ps for 5 ns, in a third of the time.
From the ramp source, whose edges are three times faster, the figures of
iso_lo_x1 at tt and ss and of lsup_x1 at tt came within 0.7 mV of such a run
(a script outside the repository, on the extractions of commit f8dd65d at
k = 10). With the releases of the clamp, iso_lo_x1 with MPC gave 1.1843 V at ss
and 1.3125 V at tt from the ramp source with 1 ps breakpoints, against the
bench's 1.1841 V and 1.3123 V (the same script, on its extraction at k = 10).

The stress checker (``uglift.analysis.stress``) reads the binary raw file,
classes every transistor of the extracted netlist by its model, and takes
\|Vgs\|, \|Vds\| and \|Vgd\| of every device over the whole run, with
\|Vgb\| of the thin-oxide devices. Both source-side voltages are taken, so a
device whose source and drain trade places is judged the same either way. It
prints the worst device of each class, by its extracted and schematic names,
with the time and the voltage of every terminal, then lv_max_v and hv_max_v.
A device of an unknown model, a node missing from the raw file, or a raw file
that is short, long or unreadable stops the bench.

The static bench sets every input state from ideal sources, and iso_lo_x1
adds the clamped state (ISO high, A at VDDL / 2). Each state is held for
10 us, or longer where a node settles slowly: 300 us for iso_lo_x1, whose ns
floats on its two capacitors with ISO high and A low, and 100 us for lsstk_n2
(section 8.5); an array holds as its slowest slice. The transient takes
steps of at most 100 ns, or of a hundredth of a longer hold up to 0.5 us. The
current of every supply pin is averaged over the last microsecond of each
hold. idd_max_na is the largest of these currents.

8.2 Device stress
-----------------

The worst device of each class is given below, from ``python -m
uglift.benches stress CELL`` on the netlists of ``signoff extract``, which is
the command of the stress benches of both sign-off runs, with the source of
each worst (section 8.1). The figures at k = 20 are those at k = 10 within
0.5 mV. They are rounded to 1 mV.

.. table:: Worst device per class at k = 10

   ============ ====== =========== ====== =========================================
   Cell         Corner Figure      Class  Worst device and cause
   ============ ====== =========== ====== =========================================
   lsup_x1      tt     1.273 V     lv     MNI \|Vgd\|, A 73 mV above VDDL from
                                          the chain source's buffer as it
                                          starts to fall
   lsup_x1      tt     3.346 V     hv     MP2 \|Vgd\|, qn dips to -0.046 V just
                                          after A falls, ramp source
   lsup_x1      ss     1.153 V     lv     MPI \|Vds\|, within the rating,
                                          ramp source
   lsup_x1      ss     3.048 V     hv     MP2 \|Vgd\|, within the rating,
                                          ramp source
   lsdn_x1      tt     1.254 V     lv     MPO \|Vgs\|, an pulled to -0.054 V as A
                                          falls
   lsdn_x1      tt     3.493 V     hv     MNH \|Vgd\|, A overshoots VDDH by
                                          0.193 V from the bench's driver
   lsdn_x1      ss     1.129 V     lv     MPO \|Vgs\|, within the rating
   lsdn_x1      ss     3.234 V     hv     MNH \|Vgd\|, within the rating
   iso_lo_x1    tt     1.312 V     lv     MNB \|Vds\|, ns at -0.063 V and y at
                                          1.250 V as ISO falls 20 ns after A
                                          fell under the clamp, ramp source
   iso_lo_x1    ss     1.184 V     lv     MNB \|Vds\|, within the rating, ns at
                                          -0.057 V as ISO falls 20 ns after A
                                          fell, ramp source
   ============ ====== =========== ====== =========================================

Every ss row holds (stress_lv_ss_lsup_x1, stress_hv_ss_lsup_x1,
stress_lv_ss_lsdn_x1, stress_hv_ss_lsdn_x1 and stress_lv_ss_iso_lo_x1), that
of iso_lo_x1 by 15.9 mV. Every tt row misses, as design-review finding 3
expects, and stands on ``signoff/pending`` with its figure. Each excess at ss
came from a node that an input edge coupled below its rail while nothing held
it. lsup_x1 drives its pull-downs at their sources (section 6.1), which
removed the dip of q that made its thick-oxide figure 3.356 V at ss and
3.716 V at tt. lsdn_x1 holds an in a thin latch (section 6.2), which removed
the kick that took its thin-oxide figure to 1.554 V at ss and 1.714 V at tt.
iso_lo_x1 holds its NAND's inner node with two capacitors (section 6.3);
without either the figure was 1.268 V at ss from the buffer source (Inner-node
kick of iso_lo_x1, section 2). The thin-oxide figure of
lsup_x1 at tt and the thick-oxide figure of lsdn_x1 at tt are now set by the
bench's drivers, whose outputs overshoot their rails.

8.3 Static current
------------------

The largest supply current in any held state, from ``python -m uglift.benches
static CELL``, is given below. It is the same at k = 10 and k = 20 to the
digits shown, and every slice meets the limit of 10 nA.

.. table:: Static current

   ============ ============ ============ =============================
   Cell         tt           ss           Largest at ss
   ============ ============ ============ =============================
   lsup_x1      0.315 nA     0.406 nA     VSS, A high
   lsdn_x1      0.101 nA     0.599 nA     VDDL, A low
   iso_lo_x1    0.214 nA     0.992 nA     VDDL, A high and ISO low
   ============ ============ ============ =============================

The largest current of lsup_x1 at tt, 315 pA from VDDL with A low, is the
gate current of its thin capacitor MCA, whose gate an sits at VDDL in that
state.

In the clamped state of iso_lo_x1 (ISO high, A at VDDL / 2) VDDL draws 966 pA
at ss, within 0.4 pA of the state with A and ISO high, because the NAND's ISO
side holds its output high and its A side has no path. With A high or at VDDL / 2, ns sits
at VSS and MPC's gate current flows from VDDL into ns and on to VSS: at tt
VDDL and VSS each carry 45.6 pA more than the cell before MPC on the same
bench (the extraction of commit b1b7f91), and the largest current at tt is
214 pA into VSS with A and ISO high.

8.4 Leakage table
-----------------

The uglift leakage table gives the leakage power of every cell and signed-off
array in each state and supply at the typical corner, at 25 C and 125 C. The
same command checks every leakage_power of the typical Liberty against its 25 C
column within 2 % or 0.01 pW, and the characterisation stage of CI runs that
check. The Liberty takes leakage from an operating point and the table from the
end of a hold of the static bench (section 8.1), so the check is also a second
simulation of the static current. In the run that wrote the committed table,
the largest difference was 0.2 %, for lsdn_x1 with A high, on VDDH at k = 20.
With A low and ISO high the NAND node of iso_lo_x1 floats on its two
capacitors; at the end of a 10 us hold its VDDL figure was 6.0 % over the
operating point at 25 C (the leakage command, at both pitches), at 100 us
1.6 %, and at the 300 us of its hold within 0.1 % (a script outside the
repository, at k = 10).

8.5 Stacked cells
-----------------

The stress bench of lsstk_n2 holds its taps at their shares of VDDH (section
6.4) and drives A from every source, as for every slice (section 8.1). The
bench of lsstk_bias_n2 and that of the column lsstk_n2_col8 hold no tap: each
runs twice, with VDDH ramped from 0 V in 100 ns and in 1 us while A is held
low, and keeps the worst of the two runs. In the column all eight channels
take the same input edges, and stack_max_v is the worst of the stacked
devices (the pairs, the latches, the keepers and the bias diodes). The static
bench of lsstk_n2 holds each state for 100 us, because after A rises its
inner nodes take tens of microseconds to reach their DC levels: at the end of
10 us, VDDH still drew 1474 pW against 1324 pW in the DC state. The swing
bench takes A low, high and low again from ideal sources with 10 us holds,
and swing_frac is the least distance of a low XH below VDDH, as a share of
VDDH / 3. The bias bench gives the current that the bias slice draws from
VDDH.

The figures of the sign-off run at k = 10 are given below. At k = 20 those of
the slices agree within 1 mV, 0.1 nA and 0.001 of a segment, and the column's
worst stacked device is 1.435 V at tt and 1.305 V at ss. The bias slice's
worst device sees 1.097 V at tt and 0.990 V at ss, within its rating.

.. table:: Stacked cells at k = 10

   =================================== ============== ============== ===========
   Figure                              tt             ss             Limit
   =================================== ============== ============== ===========
   lsstk_n2, worst thin device         1.428 V, MN1A  1.291 V, MN2B  1.2 V
   lsstk_n2_col8, worst stacked device 1.440 V, MPKB  1.331 V, MPKB  1.2 V
   lsstk_n2, static current            2.40 nA        1.95 nA        10 nA
   lsstk_n2, swing                     0.971          0.997          at least 0.8
   lsstk_bias_n2, current from VDDH    108.6 nA       126.5 nA       500 nA
   lsstk_n2_col8, largest tap move     57.9 mV, VN2   52.9 mV, VN2
   =================================== ============== ============== ===========

Every stress figure misses its rating, as design-review finding 2 expects of
N = 2 at these supplies, and stands on the pending list. On the slice, MN1A
carries N1A pulled half a volt under VN1 while M1A still sits at the level of
the high state just after A rises. In the column, the keeper of channel 7 sees
1.44 V from gate to body at the end of the 100 ns ramp, because XH still lags
VDDH there. The taps move by 58 mV when all eight channels switch, against
the 20 mV that the design aims at: each slice carries half the decoupling that
a schematic study found for 20 mV, to keep the frame at 75.18 um. The
comparison of lsstk_n2 with lsup_x1 is in doc/comparison_lsstk.rst.

9 Sign-off
==========

Each pitch is signed off by ``signoff run signoff/uglift.toml -D k=K``. The
specification's rows are judged on extracted netlists at the corners of
section 4.

.. table:: Specification rows

   ============================== ============================ ================ ==============
   Row                            Figure                       Limit            Corners
   ============================== ============================ ================ ==============
   stress_lv_CORNER_CELL          stress_CELL.lv_max_v         at most 1.2 V    one each
   stress_hv_CORNER_CELL          stress_CELL.hv_max_v         at most 3.3 V    one each
   stress_stack_CORNER_CELL       stress_CELL.stack_max_v      at most 1.2 V    one each
   static_CELL                    static_CELL.idd_max_na       at most 10 nA    tt and ss
   swing_CELL                     swing_CELL.swing_frac        at least 0.8     tt and ss
   bias_CELL                      bias_CELL.idd_na             at most 500 nA   tt and ss
   ============================== ============================ ================ ==============

The stress benches will also report a settled figure: the largest device
voltage at the DC operating point of every held input state at tt, with the
real bias taps of the stacked cells. It is judged against the class ratings in
a row of its own, apart from the overshoot rows, because an actuator channel
holds a state far longer than any transient bench. The bench is not built yet
(``unbuilt:settled_stress``). The built lsstk_n2 and lsstk_n2_col8 already
fail it at tt: the pair-1 NMOS holds VN1 across its oxide in every held
state.

Each fault below is a patch under ``tests/faults`` that the sign-off applies
to a copy of the project, and the check named must turn from pass to fail.

.. table:: Faults

   ================ ============================================== ==============================
   Fault            Patch                                          Caught by
   ================ ============================================== ==============================
   latch_gate       MP1 of lsup_x1 gated by its own drain, in the  spec row static_lsup_x1
                    cell table, schematic and generator
   vddh_merged      a via stack joins lsup_x1's VDDH strap to the  lvs of lsup_x1
                    VDDL rail in the generator
   leakage_copied   lsup_x1's Liberty gives A high the leakage of  arcs item
                    A low                                          lsup_x1/tt/leakage/A
   ================ ============================================== ==============================

Every item that is not met yet, and every cell, array, bench, view and fault
that is not built yet, stands on ``signoff/pending`` with its reason.
