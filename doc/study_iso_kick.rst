.. ==============================================================
.. study_iso_kick.rst  Inner-node kick of iso_lo_x1 and its fix
.. ==============================================================

=============================
Inner-node kick of iso_lo_x1
=============================

1 Cause
=======

iso_lo_x1 is a NAND2 of A and isob (the complement of ISO), followed by an
inverter. The NAND's NMOS stack puts MNB (gate isob) on the output node y and
MNA (gate A) under it, with the inner node ns between them. With ISO high,
isob is low and MNB is off, so ns is held by nothing once MNA turns off. When
A falls, its edge couples through MNA's gate-drain capacitance into ns, which
is kicked to -0.188 V at ss (-0.217 V at tt), and MNB, whose drain y sits at
VDDL, sees \|Vds\| 1.268 V at ss (1.417 V at tt) against the 1.2 V rating
of sg13_lv.

Swapping the stack moves the floating node to the ISO edge and leaves the
figure (1.269 V at ss). Only charge on ns, or a device that holds it, lowers
the kick.

2 Candidates
============

Every candidate was run on an edited copy of the netlist that ``signoff
extract`` writes for the first iso_lo_x1 at k = 10 (commit 495bece), through
the project's stress bench (every input through the kit's sg13g2_buf_2 with
100 ps edges, 10 fF on X, nine holds of 10 us), its static bench with the
clamped state (ISO high, A at VDDL / 2), and a delay deck of the study with
the same drivers into 10 fF. An added device is drawn in the edit with
contact columns of 0.34 um and no wiring. "clamp holds" tells whether X stays
low in the clamped state with the largest supply current under the 10 nA of
static_iso_lo_x1.

The table below is printed by ``study/iso_kick.py`` with ``python
study/iso_kick.py --netlist build/k10/extracted/iso_lo_x1.spice --out
build/study/iso_kick --jobs 3``, run on the extraction of commit 495bece, in
123 s for its 96 simulations. Sizes are W/L in um.

.. table:: Candidate fixes of the ns kick of iso_lo_x1

   =========== ================================================ ================== ============= ============= ===================== ===================== ======================= ======================= =================== ==================== ========= ===========
   Candidate   Change                                           ns min tt / ss (V) worst lv tt   worst lv ss   A-X rise tt / ss (ps) A-X fall tt / ss (ps) ISO-X rise tt / ss (ps) ISO-X fall tt / ss (ps) E VDDL tt / ss (fJ) clamp I tt / ss (nA) X follows clamp holds
   =========== ================================================ ================== ============= ============= ===================== ===================== ======================= ======================= =================== ==================== ========= ===========
   base        extracted netlist as is                          -0.217 / -0.188    MNB Vds 1.417 MNB Vds 1.268 110 / 178             90 / 145              142 / 228               116 / 189               32.9 / 26.6         0.157 / 0.955        yes       yes
   swap        MNA at y, MNB at VSS                             -0.220 / -0.190    MNA Vds 1.420 MNA Vds 1.269 104 / 167             86 / 139              145 / 234               121 / 195               31.6 / 25.6         0.145 / 0.909        yes       yes
   mnc_03      MNC 0.3/0.5 from ns to VSS                       -0.172 / -0.150    MNB Vds 1.372 MNB Vds 1.230 115 / 187             93 / 149              142 / 228               116 / 189               34.1 / 27.5         0.157 / 0.955        yes       yes
   mnc_05      MNC 0.5/0.5 from ns to VSS                       -0.152 / -0.133    MNB Vds 1.352 MNB Vds 1.213 119 / 192             95 / 152              142 / 228               116 / 189               34.8 / 28.0         0.157 / 0.955        yes       yes
   mnc_10      MNC 1/0.5 from ns to VSS                         -0.119 / -0.104    MNB Vds 1.319 MNB Vds 1.184 127 / 205             99 / 157              142 / 228               116 / 188               36.6 / 29.3         0.157 / 0.955        yes       yes
   mnc_15      MNC 1.5/0.5 from ns to VSS                       -0.100 / -0.087    MPB Vds 1.304 MPB Vds 1.175 134 / 218             102 / 162             142 / 228               116 / 188               38.4 / 30.6         0.157 / 0.955        yes       yes
   mnc_20      MNC 2/0.5 from ns to VSS                         -0.086 / -0.075    MPB Vds 1.303 MPB Vds 1.175 142 / 230             105 / 167             142 / 228               116 / 188               40.1 / 31.8         0.157 / 0.955        yes       yes
   mnc_05_swap MNC 0.5/0.5 from ns to VSS, MNA at y, MNB at VSS -0.154 / -0.134    MNA Vds 1.354 MNA Vds 1.214 103 / 167             86 / 139              152 / 245               125 / 201               31.6 / 25.6         0.144 / 0.848        yes       yes
   mnc_10_swap MNC 1/0.5 from ns to VSS, MNA at y, MNB at VSS   -0.121 / -0.105    MNO Vgd 1.326 MNO Vgd 1.194 103 / 167             86 / 139              158 / 254               129 / 207               31.6 / 25.6         0.143 / 0.844        yes       yes
   mnb_15      MNB 1.5/0.13                                     -0.165 / -0.142    MNB Vds 1.364 MNB Vds 1.222 105 / 169             97 / 156              136 / 217               126 / 204               34.7 / 28.1         0.180 / 1.142        yes       yes
   mnb_30      MNB 3/0.13                                       -0.114 / -0.099    MPB Vds 1.333 MPB Vds 1.197 109 / 177             110 / 176             143 / 228               144 / 233               38.4 / 31.1         0.240 / 1.611        yes       yes
   mpc_03      MPC 0.3/0.5 from ns to VDDL                      -0.120 / -0.107    MPC Vgs 1.320 MPC Vgs 1.187 115 / 186             95 / 152              142 / 228               116 / 188               34.6 / 27.9         0.167 / 0.958        yes       yes
   mpc_05      MPC 0.5/0.5 from ns to VDDL                      -0.094 / -0.084    MPB Vds 1.303 MPB Vds 1.175 119 / 192             98 / 157              142 / 228               116 / 188               35.8 / 28.8         0.176 / 0.961        yes       yes
   mnd_05      MND 0.5/0.13 from VSS to ns, gate on VSS         -0.174 / -0.150    MNB Vds 1.374 MNB Vds 1.230 112 / 181             91 / 147              142 / 228               116 / 189               33.3 / 27.0         0.157 / 0.955        yes       yes
   mna_l026    MNA 0.74/0.26                                    -0.275 / -0.238    MNB Vds 1.473 MNB Vds 1.316 119 / 197             92 / 148              150 / 246               116 / 189               33.2 / 26.8         0.158 / 0.956        yes       yes
   mna_l05     MNA 0.74/0.5                                     -0.378 / -0.346    MNB Vds 1.570 MNB Vds 1.419 145 / 248             97 / 155              166 / 280               117 / 189               34.0 / 27.5         0.161 / 0.956        yes       yes
   =========== ================================================ ================== ============= ============= ===================== ===================== ======================= ======================= =================== ==================== ========= ===========

The candidates fall into four groups:

* A capacitor on ns, an NMOS to VSS (mnc_*) or a PMOS to VDDL (mpc_*),
  dilutes the kick. The 0.5 um / 0.5 um NMOS leaves 1.213 V at ss. From
  1.0 um up the figure passes at ss, and from 1.5 um (or a 0.5 um PMOS) it
  is set by MPB instead, at 1.175 V, by y kicked under VSS as ISO rises with
  A high. Each capacitor costs 8 ps to 52 ps on the rise of X from A at ss.
* A wider MNB holds ns harder but draws more in the clamped state (1.61 nA
  at ss for 3 um).
* A diode from VSS to ns (mnd_05) only clips the kick at its forward drop.
* A longer MNA makes the kick worse, because its gate overlap grows.

3 Choice
========

A thin NMOS capacitor MNC from ns to VSS was drawn, with the stack order
kept. The cell now draws it 0.74 um wide and 0.5 um long, the full height of
the NMOS row at the least pitch, where no longer device fits; mnc_05 and
mnc_10 above bracket it. The first floor plan of the iso frame ran A's wire
over ns and coupled 0.36 fF into it, which took the figure of mnc_05 from
1.213 V to 1.265 V at ss. The drawn cell takes A on a track of its own, which
brings that coupling to 0.055 fF. The swapped stack with a capacitor speeds
the A arc and slows the ISO arc by as much.

With ns held, the next node in line is the NAND's output y, which the fall of
isob kicks under VSS as ISO rises with A high, so that the output PMOS MPO
sees VDDL less y between gate and source. The ISO inverter's NMOS MNI is
drawn 0.5 um wide, which slows that fall.

4 The drawn cell
================

iso_lo_x1 is drawn in the iso frame, 3.78 um high, with its PMOS row over the
VDDL rail and its NMOS row, MNC at its end, under the VSS rail. Under MNC, on
the same gate, lies a thin PMOS capacitor MPC to VDDL, 1.12 um / 0.5 um, which
holds ns when ISO falls soon after A, a sequence that the candidates of
section 2 did not run (the uglift slice library datasheet, section 6.3). A
enters on a track of its own, away from ns, ISO on another, and X leaves on
the track of lsup_x1's A. A Metal3 plate on VDDL lies between ns and the VDDH
strap of a shifter below it in a column. Without it, about 12 aF from ns to
that strap carried 0.6 pA into VDDH in chan_col8 while ns settled with ISO
high and A low, and the leakage table missed the Liberty by 2 pW in that
state. The plate moves the stress figure by 0.6 mV.

The stress rows of the drawn cell, from every input source of the stress
bench, are given in the uglift slice library datasheet, section 8.2, and its
static currents, with the clamped state, in section 8.3.

5 Against sg13g2_and2_1
=======================

The goal is iso_lo_x1 at k = 10 within 2.0 times the area of sg13g2_and2_1,
and within 1.2 times its delay and its energy on each arc. The figures below
come from Comparison with the kit's cells, generated after MPC was drawn by
``python -m uglift.characterise.compare --k 10 --jobs 5``. Both cells are
driven through sg13g2_buf_2 into 10 fF, and B of sg13g2_and2_1 takes the
complement of ISO.

.. table:: iso_lo_x1 and sg13g2_and2_1 at 10 fF

   ============================= ============ ============== ============ ==============
   Figure                        iso_lo_x1 tt and2_1 tt      iso_lo_x1 ss and2_1 ss
   ============================= ============ ============== ============ ==============
   Area (um2)                    18.14        9.07           18.14        9.07
   A to X, rise (ps)             141.3        90.9           228.5        146.5
   A to X, fall (ps)             111.0        75.8           174.6        121.8
   ISO to X, rise (ps)           132.1        96.0           213.4        154.9
   ISO to X, fall (ps)           119.8        81.0           194.8        129.6
   Energy, A arc, VDDL (fJ)      41.85        26.44          33.36        21.40
   Energy, ISO arc, VDDL (fJ)    39.55        27.73          32.02        22.44
   ============================= ============ ============== ============ ==============

iso_lo_x1 meets the area goal at exactly 2.0 times, against 5.8 times in the
shifter frame. It misses the delay and energy goals on every arc. The A arc is
1.43 to 1.56 times slower and draws 1.56 to 1.58 times the energy. The ISO arc
is 1.38 to 1.50 times slower and draws 1.43 times the energy, because ISO
passes through an inverter of its own before the NAND, where sg13g2_and2_1
takes the complement of ISO from outside, and that inverter's NMOS is 0.5 um
wide (section 3). The capacitors on ns cost the A arc: MPC added 18 ps to
29 ps to the rise of X from A and 4.9 fJ to 6.5 fJ to the A arc's energy
against the cell with MNC alone (the same command on commit f8dd65d); MNC
added 9 ps to 14 ps at 0.5 um wide and 17 ps to 27 ps at 1.0 um, by the
candidates of section 2.

6 Limits
========

The candidates were run on edited netlists of the first layout, in the
shifter frame, and only the chosen one was drawn, in the iso frame, and
extracted. An added device carries an estimated diffusion and no wiring. Only
tt and ss were simulated. No candidate was run at k = 20.
