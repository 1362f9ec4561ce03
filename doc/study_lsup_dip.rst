.. ==============================================================
.. study_lsup_dip.rst  Latch dip of lsup_x1 and its fix
.. ==============================================================

=========================
Latch dip of lsup_x1
=========================

1 Cause
=======

In the first lsup_x1 the pull-downs were gated: MN1 by A and MN2 by an, with
both sources on VSS. When A rises, an falls in about 30 ps and MN2 turns off.
q was held low by MN2 alone, and the falling gate pushes charge through MN2's
gate-drain capacitance into q, which only the small gate of MP1 loads. q is
driven to -0.416 V at tt and -0.356 V at ss before MN1 has pulled qn down far
enough to turn MP2 on, so MP2 sees \|Vds\| 3.716 V at tt and 3.356 V at ss
against the 3.3 V rating of sg13_hv. The kit's sg13g2_LevelUp shows the same
dip on the same bench (3.420 V at ss, Comparison with the kit's cells,
section 7).

The fix keeps both pull-down gates still. Their gates are tied to VDDL and the
cell drives their sources instead: MN1 from an and MN2 from A. A pull-down
conducts when its source is low and is off with its source at VDDL, so the
latch sees the same logic, and an input edge no longer couples into q or qn.

2 Candidates
============

Every candidate was run on an edited copy of the netlist that ``signoff
extract`` writes for the first lsup_x1 at k = 10 (commit 826b157), through the
project's stress bench (sg13g2_buf_2 on A with 100 ps edges, 10 fF on X, three
holds of 10 us). The delays come from a deck of the study with ideal 100 ps
ramps on A into 10 fF, from 50 % of A to 50 % of X. The last column tells
whether X still follows A at ss with VDDH at 3.0 V and VDDL lowered to 0.95 V
and to 0.90 V, with holds of 10 ns. An added device is drawn in the edit as a
single finger with unshared contact columns of 0.34 um.

The table below is printed by ``study/lsup_dip.py`` with ``python
study/lsup_dip.py --netlist build/k10/extracted/lsup_x1.spice --out
build/study/lsup_dip --jobs 4``, run on the extraction of commit 826b157, in
176 s for its 204 simulations.

.. table:: Candidate fixes of the q dip of lsup_x1

   ================= ======================================================================================================= ================= ============= ============= ============= ============= =================== =================== =========== ==================================
   Candidate         Change                                                                                                  q min tt / ss (V) worst hv tt   worst hv ss   worst lv tt   worst lv ss   rise / fall tt (ps) rise / fall ss (ps) X follows A X switches, ss, VDDL 0.95 / 0.90 V
   ================= ======================================================================================================= ================= ============= ============= ============= ============= =================== =================== =========== ==================================
   base              extracted netlist as is                                                                                 -0.416 / -0.356   MP2 Vds 3.716 MP2 Vds 3.356 MPI Vds 1.274 MPI Vds 1.152 411 / 607           964 / 1164          yes         yes / no edge
   a_mni_w03         MNI 0.3/0.13                                                                                            -0.360 / -0.319   MP2 Vds 3.660 MP2 Vds 3.319 MPI Vds 1.278 MPI Vds 1.155 407 / 606           949 / 1162          yes         yes / no edge
   a_mni_l05         MNI 0.3/0.5                                                                                             -0.244 / -0.240   MP2 Vgs 3.560 MP2 Vds 3.240 MPI Vds 1.349 MPI Vds 1.217 398 / 608           921 / 1165          yes         yes / no edge
   a_mni_l10         MNI 0.3/1.0                                                                                             -0.076 / -0.107   MP2 Vgs 3.563 MP2 Vgs 3.229 MPI Vds 1.441 MPI Vds 1.293 389 / 612           888 / 1171          yes         yes / no edge
   a_mni_l20         MNI 0.3/2.0                                                                                             -0.018 / -0.017   MN2 Vgs 3.620 MN2 Vgs 3.277 MPI Vds 1.576 MPI Vds 1.406 392 / 620           882 / 1182          yes         yes / no edge
   a_inv_l05         MNI 0.3/0.5, MPI 0.5/0.5                                                                                -0.237 / -0.238   MP2 Vds 3.537 MP2 Vds 3.238 MPI Vds 1.461 MPI Vds 1.304 398 / 907           920 / 1703          yes         yes / no edge
   b_mn2_w10         MN2 1.0/0.45                                                                                            -0.411 / -0.344   MP2 Vds 3.711 MP2 Vds 3.344 MNI Vds 1.284 MNI Vds 1.161 405 / 1184          931 / 5988          yes         no edge / no edge
   b_pair_w10        MN1, MN2 1.0/0.45                                                                                       -0.387 / -0.316   MP2 Vds 3.687 MP2 Vds 3.316 MNI Vds 1.288 MPI Vds 1.164 1202 / 1095         4347 / 5172         yes         no edge / no edge
   b_pair_w10_mp     MN1, MN2 1.0/0.45, MP1, MP2 0.3/1.0                                                                     -0.469 / -0.380   MP2 Vds 3.769 MP2 Vds 3.380 MNI Vds 1.289 MPI Vds 1.164 796 / 1081          2091 / 2240         yes         yes / no edge
   b_pair_w06_mp     MN1, MN2 0.6/0.45, MP1, MP2 0.3/1.0                                                                     -0.406 / -0.315   MP2 Vds 3.706 MP2 Vds 3.315 MNI Vds 1.299 MNI Vds 1.174 2027 / 1803         6874 / 7031         yes         no edge / no edge
   b_pair_w05_mp     MN1, MN2 0.5/0.45, MP1, MP2 0.3/1.5                                                                     -0.453 / -0.350   MP2 Vds 3.753 MP2 Vds 3.350 MNI Vds 1.303 MNI Vds 1.177 2075 / 2133         6273 / 5870         yes         no edge / no edge
   c_pcap_05         PMOS caps 0.5/0.5 from q and qn to VDDH                                                                 -0.348 / -0.299   MP2 Vds 3.648 MP2 Vds 3.299 MPI Vds 1.274 MPI Vds 1.152 433 / 663           1022 / 1286         yes         yes / no edge
   c_pcap_10         PMOS caps 1.0/0.5 from q and qn to VDDH                                                                 -0.300 / -0.258   MP2 Vds 3.600 MP2 Vds 3.258 MPI Vds 1.274 MPI Vds 1.152 452 / 715           1072 / 1399         yes         yes / no
   c_pcap_10l10      PMOS caps 1.0/1.0 from q and qn to VDDH                                                                 -0.219 / -0.187   MP2 Vds 3.519 MP2 Vds 3.187 MPI Vds 1.273 MPI Vds 1.152 502 / 849           1199 / 1691         yes         yes / no edge
   c_ncap_10         NMOS caps 1.0/0.6 from q and qn to VSS                                                                  -0.317 / -0.266   MP2 Vds 3.617 MP2 Vds 3.266 MPI Vds 1.273 MPI Vds 1.152 491 / 768           1160 / 1522         yes         yes / no
   d_diode           NMOS diodes 0.3/0.45 from VSS to q and qn, gate on VSS                                                  -0.400 / -0.341   MP2 Vds 3.700 MP2 Vds 3.341 MPI Vds 1.274 MPI Vds 1.152 415 / 617           975 / 1187          yes         yes / no edge
   d_keep_q          NMOS clamp 0.3/0.6 on q gated by qn                                                                     -0.171 / -0.133   MP2 Vgs 3.544 MP2 Vgs 3.212 MPI Vds 1.274 MPI Vds 1.152 418 / 639           980 / 1226          yes         no edge / no edge
   d_keep_03         NMOS clamps 0.3/0.6 on q gated by qn and on qn gated by q                                               -0.165 / -0.127   MP2 Vds 3.465 MP2 Vds 3.127 MPI Vds 1.274 MPI Vds 1.152 423 / 659           995 / 1277          yes         no edge / no edge
   d_keep_06         NMOS clamps 0.6/0.6 on q gated by qn and on qn gated by q                                               -0.121 / -0.093   MP2 Vds 3.421 MP2 Vds 3.093 MPI Vds 1.274 MPI Vds 1.152 455 / 722           1087 / 1438         yes         no edge / no edge
   e_src_mn2         MN2 gate on VDDL, source on A                                                                           -0.031 / -0.031   MP2 Vgd 3.504 MP2 Vgd 3.167 MNI Vds 1.294 MNI Vds 1.171 351 / 562           750 / 1079          yes         yes / no edge
   e_src_both        MN1 and MN2 gates on VDDL, sources on an and A                                                          -0.033 / -0.034   MP2 Vgs 3.352 MP2 Vgs 3.043 MNI Vds 1.295 MNI Vds 1.169 615 / 481           1338 / 893          yes         yes / no edge
   e_src_mni10       MN1 and MN2 gates on VDDL, sources on an and A, MNI 1.0/0.13                                            -0.033 / -0.033   MP2 Vgs 3.352 MP2 Vgs 3.043 MNI Vds 1.293 MNI Vds 1.166 462 / 482           992 / 894           yes         yes / yes
   e_src_mni10_mpi05 MN1 and MN2 gates on VDDL, sources on an and A, MNI 1.0/0.13, MPI 0.5/0.13                              -0.033 / -0.034   MP2 Vgs 3.353 MP2 Vgs 3.044 MNI Vds 1.301 MNI Vds 1.174 460 / 488           990 / 901           yes         yes / yes
   e_src_mni15       MN1 and MN2 gates on VDDL, sources on an and A, MNI 1.5/0.13                                            -0.032 / -0.033   MP2 Vgs 3.351 MP2 Vgs 3.043 MNI Vds 1.295 MNI Vds 1.167 418 / 482           898 / 895           yes         yes / yes
   e_src_inv05       MN1 and MN2 gates on VDDL, sources on an and A, MPI 0.5/0.13                                            -0.034 / -0.035   MP2 Vgs 3.352 MP2 Vgs 3.043 MNI Vds 1.299 MNI Vds 1.172 613 / 487           1334 / 900          yes         yes / no edge
   e_src_can         MN1 and MN2 gates on VDDL, sources on an and A, MNI 1.0/0.13, thin NMOS cap 0.5/0.5 from an to VSS      -0.033 / -0.033   MP2 Vgs 3.351 MP2 Vgs 3.043 MNI Vds 1.270 MNI Vgs 1.151 470 / 482           1003 / 895          yes         yes / yes
   e_src_cap         MN1 and MN2 gates on VDDL, sources on an and A, MNI 1.0/0.13, thin PMOS cap 0.5/0.5 from an to VDDL     -0.033 / -0.033   MP2 Vgs 3.350 MP2 Vgs 3.041 MNI Vds 1.286 MNI Vds 1.159 468 / 483           1002 / 896          yes         yes / yes
   e_src_cap2        MN1 and MN2 gates on VDDL, sources on an and A, MNI 1.0/0.13, thin caps 0.5/0.5 from an to VSS and VDDL -0.033 / -0.033   MP2 Vgs 3.349 MP2 Vgs 3.040 MNI Vds 1.265 MNI Vgs 1.151 476 / 484           1014 / 897          yes         yes / yes
   e_src_can74       MN1 and MN2 gates on VDDL, sources on an and A, MNI 0.74/0.13, thin NMOS cap 0.5/0.5 from an to VSS     -0.033 / -0.034   MP2 Vgs 3.351 MP2 Vgs 3.043 MNI Vds 1.269 MNI Vgs 1.153 522 / 482           1118 / 895          yes         yes / yes
   e_src_can03       MN1 and MN2 gates on VDDL, sources on an and A, MNI 1.0/0.13, thin NMOS cap 0.3/0.5 from an to VSS      -0.033 / -0.033   MP2 Vgs 3.352 MP2 Vgs 3.043 MNI Vds 1.278 MNI Vds 1.152 467 / 482           999 / 895           yes         yes / yes
   e_src_can10       MN1 and MN2 gates on VDDL, sources on an and A, MNI 1.0/0.13, thin NMOS cap 1.0/0.5 from an to VSS      -0.033 / -0.033   MP2 Vgs 3.351 MP2 Vgs 3.042 MNI Vgs 1.265 MNI Vgs 1.151 477 / 483           1015 / 896          yes         yes / yes
   d_keep_10         NMOS clamps 1.0/0.6 on q gated by qn and on qn gated by q                                               -0.090 / -0.068   MP2 Vds 3.390 MP2 Vds 3.068 MPI Vds 1.273 MPI Vds 1.151 493 / 808           1192 / 1662         yes         no edge / no edge
   d_keep_pcap       NMOS clamps 0.6/0.6 and PMOS caps 0.5/0.5 to VDDH on q and qn                                           -0.115 / -0.088   MP2 Vds 3.415 MP2 Vds 3.088 MPI Vds 1.273 MPI Vds 1.152 476 / 778           1142 / 1566         yes         no edge / no edge
   h_src_keep        MN2 gate on VDDL, source on A; NMOS clamp 0.6/0.6 on qn gated by q                                      -0.030 / -0.029   MP2 Vgd 3.385 MP2 Vgd 3.070 MNI Vds 1.294 MNI Vds 1.170 361 / 620           777 / 1241          yes         no edge / no edge
   ================= ======================================================================================================= ================= ============= ============= ============= ============= =================== =================== =========== ==================================

The candidates fall into five groups:

* A slower an edge (a_*) reduces the kick in proportion. Lengthening MNI to
  2 um brings q to -0.017 V, but MPI then sees 1.406 V at ss and MN2 3.277 V.
* Smaller pull-downs (b_*) hardly move the dip, slow the cell by up to five
  times at ss, and four of the five lose the output at VDDL 0.95 V.
* Capacitance on q and qn (c_*) dilutes the kick in proportion to its size,
  and at 1.0 um / 1.0 um still leaves -0.187 V at ss at a cost of 45 % in the
  fall delay.
* NMOS diodes from VSS (d_diode) barely move the dip. Cross-coupled NMOS
  clamps (d_keep_*) hold q nearer VSS, but a pull-down must then overpower a
  full latch, and none of them switches at VDDL 0.95 V.
* Source-driven pull-downs (e_*, h_*) remove the cause, and q stays within
  35 mV of VSS at both corners. With both pull-downs driven at their sources
  the hv figure falls to 3.35 V at tt and 3.04 V at ss.

3 Choice
========

e_src_can10 was kept. Both pull-downs are driven at their sources, MNI is
widened to 1.0 um because it now sinks the discharge of qn, and a thin NMOS
capacitor of 1.0 um / 0.5 um (MCA) on an takes the Miller kick of the input
inverter, which has lost the gate of MN2 as its load. Among the candidates it
shares the lowest thin-oxide figure at tt, and that figure is the overshoot of A
itself from the bench's sg13g2_buf_2 (\|Vgs\| of MNI), a kick of the driver
and not of the cell. It switches at VDDL 0.90 V at ss, where the first cell
gives no output edge.

The fix has three costs:

* A is no longer a pure gate load. On the falling edge of A, q discharges
  through MN2 into A, 31.8 fC with a peak of 218 uA at tt in the study's
  delay deck. The Liberty gives A a fall capacitance that includes this
  charge.
* MCA draws gate leakage while an is high (A low): 315 pA at tt in that
  state, against 33 pA without it (section 4).
* The rise of X now passes through the input inverter before the latch, so it
  is slower by about 80 ps at tt, while the fall no longer passes through it.

4 The drawn cell
================

The generator draws MN2 and MN1 on Activ of their own, with A and an landing on
their source columns from Metal2 tracks 3 and 6. A poly strip joins both gates
to a VDDL track. MNI and MCA share a VSS column in the thin NMOS row. The pitch,
the frame and both pin tracks are unchanged.

The stress rows of lsup_x1 before and after the change are given below. The
figures come from the stress benches of ``signoff run`` at k = 10 on the
extracted netlists, and were the same at k = 20 within 1 mV.

.. table:: Stress rows of lsup_x1

   ==================== ================================ ================================
   Row                  Before (826b157)                 After
   ==================== ================================ ================================
   stress_lv_tt_lsup_x1 1.274 V, MPI \|Vds\|             1.262 V, MNI \|Vgd\|
   stress_lv_ss_lsup_x1 1.152 V, MPI \|Vds\|             1.147 V, MNI \|Vgd\|
   stress_hv_tt_lsup_x1 3.716 V, MP2 \|Vds\|             3.343 V, MP2 \|Vgd\|
   stress_hv_ss_lsup_x1 3.356 V, MP2 \|Vds\|             3.039 V, MP2 \|Vgd\|
   ==================== ================================ ================================

Both ss rows pass. Both tt rows still miss, because the tt supplies equal the
ratings and every overshoot of a rail exceeds them. The remaining tt excess
is 62 mV on A (the driver's overshoot) and 43 mV on MP2, whose gate qn dips
to -0.043 V just after A falls.

MCA was also weighed against standby leakage on the new extraction, by
removing its two fingers from the netlist or by replacing them with thin PMOS
fingers of the same size from an to VDDL, through the same stress and static
benches. The figures are given below.

.. table:: Capacitor on an, new extraction at k = 10

   ================= ========== ========== ================= =================
   Variant           lv tt (V)  lv ss (V)  Leakage A=0, tt   Leakage A=1, tt
   ================= ========== ========== ================= =================
   MCA, NMOS to VSS  1.262      1.147      315 pA            65 pA
   MCA halved        1.275      1.152      174 pA            65 pA
   PMOS to VDDL      1.285      1.160      33 pA             103 pA
   no capacitor      1.297      1.172      33 pA             65 pA
   ================= ========== ========== ================= =================

The NMOS capacitor was kept, because it is the only variant that brings the tt
figure down to the driver's own overshoot, and its largest static current
(0.32 nA) stays far inside the 10 nA limit of static_lsup_x1. Note that A low
is the state that the isolation clamp of iso_lo_x1 holds in standby.

5 Against sg13g2_LevelUp
========================

The goal is lsup_x1 no larger, no slower on either edge and drawing no more
energy per cycle than sg13g2_LevelUp on the bench of Comparison with the
kit's cells, at 10 fF. The figures below come from that document, generated
after this change.

.. table:: lsup_x1 and sg13g2_LevelUp at 10 fF

   ======================== ============ ============== ============ ==============
   Figure                   lsup_x1 tt   LevelUp tt     lsup_x1 ss   LevelUp ss
   ======================== ============ ============== ============ ==============
   Area (um2)               52.42        95.19          52.42        95.19
   Rise delay (ps)          485.8        556.0          1055.0       1398.0
   Fall delay (ps)          500.9        618.5          982.7        1291.5
   Energy, VDDL (fJ)        22.72        20.48          17.63        16.59
   Energy, VDDH (fJ)        400.55       759.23         359.16       723.84
   Energy, driver (fJ)      32.80        45.29          25.84        35.66
   Energy, total (fJ)       456.07       825.00         402.63       776.09
   ======================== ============ ============== ============ ==============

lsup_x1 meets the goal in area, in both delays and in total energy. It misses
it in the energy from VDDL alone, by 2.24 fJ (11 %) at tt and 1.04 fJ (6 %)
at ss, mostly the charge of MCA and of the wider MNI. At 100 fF, which is
outside the x1 drive class, lsup_x1 is slower than sg13g2_LevelUp at tt (rise
900.0 ps against 770.3 ps, fall 906.4 ps against 844.1 ps), as the first
lsup_x1 was.

6 Limits
========

The candidates were run on edited netlists of the first layout, not on layouts
of their own, and only the chosen one was drawn and extracted. An added
device carries an estimated diffusion and no wiring. Only tt and ss were
simulated, and the margin at low VDDL only at ss. The capacitor variants of
section 4 are edits of the new extraction in the same way.
