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
(``spec/uglift.limits.toml``), which this datasheet restates in section 7.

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

3.1 Shifter frame
-----------------

Every shifter slice uses one frame, whose height and bands are the same at
every pitch. Two shifter slices of one pitch therefore abut along x whatever
their cells, and their rails, wells, oxide bands and VDDH strap run through.
Positions are given in um from the slice origin at its lower left corner.

.. table:: Shifter frame

   ================ ============== ================== =====================================
   Net or layer     Layer          y (um)             Notes
   ================ ============== ================== =====================================
   Height           prBoundary     0 to 10.92         26 rows of 0.42 um
   VSS rail         Metal1         0 to 0.48          full width, ptap1 row under it
   ThickGateOx band ThickGateOx    0.66 to 6.86       full width
   VDDH NWell band  NWell          3.62 to 6.86       full width, holds every VDDH PMOS
   VDDH strap       Metal3         4.90 to 5.70       0.80 um wide, 4.90 um from the bottom
                                                      edge and 5.22 um from the top edge
   VDDL NWell band  NWell          8.66 to 10.92      full width, holds every VDDL PMOS
   VDDL rail        Metal1         10.44 to 10.92     full width, ntap1 beside the PMOS
   ================ ============== ================== =====================================

The two NWell bands are 1.80 um apart (NW.b1). VDDH never reaches an edge, so
a block abutted above or below shares VSS or VDDL but never VDDH. Activ stays
at least 0.27 um inside the left and right edges (0.62 um for P+ Activ in the
VDDH band), so any two frames abut clean.

3.2 Pin tracks
--------------

Signal pins are on Metal2, on a track whose centre is at (t + 0.5) x 0.48 um.
A enters at the top edge, where the core is, and X leaves at the bottom edge on
the same track, so an iso slice placed above meets the shifter's A on one
track.

.. table:: Pin tracks of lsup_x1

   ====== ====== ============ ===================
   Pitch  Track  x (um)       Pins
   ====== ====== ============ ===================
   dense  7      3.60         A (top), X (bottom)
   wide   12     6.00         A (top), X (bottom)
   ====== ====== ============ ===================

A wider pitch moves a cell's contents by whole tracks, so its pins stay on
tracks.

3.3 Mixed columns
-----------------

A column may mix shifter slices of different cells along x, because they share
one frame. An iso slice draws its rails swapped (VDDL at the bottom edge) so
that it can sit above a shifter slice. Placed beside a shifter slice along x,
that frame would join its VDDL rail to the shifter's VSS rail, so an iso slice
placed within a shifter column must use its variant with the shifter rail
order. That variant, and a mixed column signed off as a cell, are not built
yet and stand on the pending list (``unbuilt:mixed_col``).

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

The devices below come from the cell table and are drawn by the generator. The
latch PMOS are narrow and the pull-downs wide, because at ss the pull-down
gate overdrive is below 0.4 V.

.. table:: lsup_x1 devices

   ====== ============= ========= ========= ============================
   Name   Model         W (um)    L (um)    Role
   ====== ============= ========= ========= ============================
   MNI    sg13_lv_nmos  0.50      0.13      input inverter
   MPI    sg13_lv_pmos  1.00      0.13      input inverter
   MN1    sg13_hv_nmos  2.00      0.45      pull-down, gate A
   MN2    sg13_hv_nmos  2.00      0.45      pull-down, gate A inverted
   MP1    sg13_hv_pmos  0.30      0.50      latch
   MP2    sg13_hv_pmos  0.30      0.50      latch
   MNO    sg13_hv_nmos  1.00      0.60      output inverter
   MPO    sg13_hv_pmos  2.00      0.50      output inverter
   ====== ============= ========= ========= ============================

The area below is the figure lsup_x1.area_um2 of the sign-off runs
``signoff run signoff/uglift.toml`` and ``signoff run signoff/uglift.toml -D
k=20``. The kit's sg13g2_LevelUp, measured on its GDS, is given for
comparison.

.. table:: lsup_x1 area

   ================ ============= ============== ===========
   Cell             Width (um)    Height (um)    Area (um2)
   ================ ============= ============== ===========
   lsup_x1, k = 10  4.80          10.92          52.42
   lsup_x1, k = 20  9.60          10.92          104.83
   sg13g2_LevelUp   4.75          20.04          95.19
   ================ ============= ============== ===========

7 Sign-off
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
(``unbuilt:settled_stress``).

Every item that is not met yet, and every cell, array, bench, view and fault
that is not built yet, stands on ``signoff/pending`` with its reason.
