.. ==============================================================
.. study_lsdn_kick.rst  Input kick of lsdn_x1 and its fix
.. ==============================================================

=========================
Input kick of lsdn_x1
=========================

1 Cause
=======

The first lsdn_x1 took A on a thick-oxide inverter on VDDL (MNH 0.5 um /
0.6 um, MPH 1.0 um / 0.5 um) whose output an drove a thin inverter. At 1.08 V
the thick inverter has a dead band: while its gate passes from about 0.3 V to
1.0 V at ss neither MNH nor MPH holds an. Whatever A couples into an during
that band stays there, through the extracted A-to-an wiring (0.49 fF), the
overlap of both thick devices and the channel charge that MNH gives up as it
turns off. As A falls 3.0 V at ss, an reaches -0.474 V (-0.513 V at tt), and
the thin output PMOS MPO sees \|Vgs\| 1.554 V (1.714 V at tt) against the
1.2 V rating of sg13_lv.

Moving the A-to-an wire to VSS alone takes the kick to -0.295 V at ss, so a
third of it comes from the layout and the rest from the devices. A wider MNH
adds overlap and channel charge as fast as it adds drive, so 4 um still leaves
-0.381 V.

2 Candidates
============

Every candidate was run on an edited copy of the netlist that ``signoff
extract`` writes for the first lsdn_x1 at k = 10 (commit 6b69c10), through
the project's stress bench (the bench's thick driver on A with 100 ps edges,
10 fF on X, three holds of 10 us). The delays and the energy per cycle from
VDDL come from a deck of the study, driven by the same thick driver into
10 fF, from 50 % of A to 50 % of X. An added device is drawn in the edit with
contact columns of 0.34 um and no wiring. New inner nets carry an assumed
0.2 fF to 0.6 fF to VSS. Added resistors and capacitors are ideal elements.
"X follows A" tells whether X reaches its level at the end of every bench hold
and of both deck holds. "bench only" marks a candidate that holds its levels
in the bench but misses an edge of the 5 ns deck. For the pass family the node
that drives the thin stage is b, and the second column gives its minimum.

The table below is printed by ``study/lsdn_kick.py`` with ``python
study/lsdn_kick.py --netlist build/k10/extracted/lsdn_x1.spice --out
build/study/lsdn_kick --jobs 3``, run on the extraction of commit 6b69c10, in
175 s for its 324 simulations. Sizes are W in um at the default L (0.13 um
thin, 0.6 um thick NMOS, 0.5 um thick PMOS), or W/L.

.. table:: Candidate fixes of the an kick of lsdn_x1

   ================ ========================================================================================================== ================== ============== ============== ============= ============= ================= ================= =================== =====================
   Candidate        Change                                                                                                     an min tt / ss (V) worst lv tt    worst lv ss    worst hv tt   worst hv ss   rise tt / ss (ps) fall tt / ss (ps) E VDDL tt / ss (fJ) X follows A
   ================ ========================================================================================================== ================== ============== ============== ============= ============= ================= ================= =================== =====================
   base             extracted netlist as is                                                                                    -0.513 / -0.474    MPO Vgs 1.713  MPO Vgs 1.554  MNH Vgd 3.499 MNH Vgd 3.243 115 / 187         600 / 991         27.3 / 22.2         yes
   base_nowire      A-an wire moved to VSS                                                                                     -0.329 / -0.295    MPO Vgs 1.529  MPO Vgs 1.375  MNH Vgd 3.499 MNH Vgd 3.243 100 / 162         480 / 787         25.3 / 20.5         yes
   small_n03_p06    MNH 0.3, MPH 0.6                                                                                           -0.520 / -0.480    MPO Vgs 1.720  MPO Vgs 1.560  MNH Vgd 3.512 MNH Vgd 3.261 135 / 215         820 / 1380        26.8 / 21.7         yes
   small_n03_p03    MNH 0.3, MPH 0.3                                                                                           -0.523 / -0.487    MPO Vgs 1.723  MPO Vgs 1.567  MNH Vgd 3.518 MNH Vgd 3.269 131 / 209         1314 / 2345       27.2 / 21.9         yes
   wide_n1_p1       MNH 1                                                                                                      -0.484 / -0.446    MPO Vgs 1.684  MPO Vgs 1.526  MNH Vgd 3.486 MNH Vgd 3.226 91 / 150          631 / 1046        27.8 / 22.6         yes
   wide_n2_p1       MNH 2                                                                                                      -0.445 / -0.407    MPO Vgs 1.645  MPO Vgs 1.487  MNH Vgd 3.464 MNH Vgd 3.197 76 / 127          694 / 1153        28.8 / 23.4         yes
   wide_n4_p1       MNH 4                                                                                                      -0.432 / -0.381    MPO Vgs 1.632  MPO Vgs 1.461  MNH Vgd 3.432 MNH Vgd 3.156 62 / 108          840 / 1388        31.0 / 25.2         yes
   cap_5f           C an-VSS 5f                                                                                                -0.314 / -0.287    MPO Vgs 1.514  MPO Vgs 1.367  MNH Vgd 3.499 MNH Vgd 3.244 154 / 250         991 / 1639        35.8 / 29.0         yes
   cap_10f          C an-VSS 10f                                                                                               -0.221 / -0.200    MPO Vgs 1.421  MPO Vgs 1.280  MNH Vgd 3.499 MNH Vgd 3.244 188 / 306         1324 / 2184       44.0 / 35.4         yes
   cap_20f          C an-VSS 20f                                                                                               -0.138 / -0.123    MPO Vgs 1.338  MPO Vgs 1.203  MNH Vgd 3.499 MNH Vgd 3.244 250 / 408         1936 / 3189       60.1 / 44.7         yes
   cap_25f          C an-VSS 25f                                                                                               -0.116 / -0.103    MPO Vgs 1.316  MPO Vgs 1.183  MNH Vgd 3.499 MNH Vgd 3.243 279 / 455         2231 / 3672       67.7 / 46.5         yes
   cap_30f          C an-VSS 30f                                                                                               -0.100 / -0.088    MPO Vgs 1.300  MPO Vgs 1.168  MNH Vgd 3.499 MNH Vgd 3.243 307 / 501         2521 / 4148       74.3 / 47.3         tt yes, ss bench only
   rg_5k            R A-g 5k, A-an wire left on A                                                                              -0.412 / -0.412    MPO Vgs 1.612  MPO Vgs 1.492  MNH Vgd 3.454 MNH Vgd 3.203 132 / 205         605 / 992         26.8 / 21.9         yes
   rg_10k           R A-g 10k, A-an wire left on A                                                                             -0.326 / -0.360    MNO Vgs 1.631  MNO Vgs 1.452  MPH Vgs 3.423 MNH Vgd 3.171 146 / 221         619 / 998         26.3 / 21.6         yes
   rg_20k           R A-g 20k, A-an wire left on A                                                                             -0.216 / -0.270    MNO Vgs 1.639  MNO Vgs 1.467  MPH Vgs 3.390 MPH Vgs 3.131 170 / 251         672 / 1028        25.6 / 21.1         yes
   rg_40k           R A-g 40k, A-an wire left on A                                                                             -0.146 / -0.171    MNO Vgs 1.613  MNO Vgs 1.463  MPH Vgs 3.366 MPH Vgs 3.101 210 / 299         825 / 1144        25.0 / 20.6         yes
   rgw_5k           R A-g 5k, every A wire on g                                                                                -0.411 / -0.418    MPO Vgs 1.611  MPO Vgs 1.498  MNH Vgd 3.439 MNH Vgd 3.190 144 / 220         657 / 1048        26.9 / 22.0         yes
   rgw_10k          R A-g 10k, every A wire on g                                                                               -0.329 / -0.360    MPO Vgs 1.529  MPO Vgs 1.440  MNH Vgd 3.404 MNH Vgd 3.151 167 / 250         721 / 1106        26.5 / 21.7         yes
   rgw_20k          R A-g 20k, every A wire on g                                                                               -0.238 / -0.278    MNO Vgs 1.482  MPO Vgs 1.358  MNH Vgd 3.368 MNH Vgd 3.105 205 / 295         862 / 1229        26.0 / 21.3         yes
   rgw_40k          R A-g 40k, every A wire on g                                                                               -0.164 / -0.197    MNO Vgs 1.444  MNO Vgs 1.319  MNH Vgd 3.340 MNH Vgd 3.065 268 / 369         1156 / 1508       25.7 / 21.0         yes
   ran_5k           R m-an 5k                                                                                                  -0.488 / -0.448    MPO Vgs 1.688  MPO Vgs 1.528  MNH Vgd 3.499 MNH Vgd 3.244 143 / 218         663 / 1091        28.4 / 23.1         yes
   ran_20k          R m-an 20k                                                                                                 -0.493 / -0.452    MPO Vgs 1.693  MPO Vgs 1.532  MNH Vgd 3.499 MNH Vgd 3.244 219 / 294         690 / 1117        28.3 / 23.0         yes
   ran_50k          R m-an 50k                                                                                                 -0.494 / -0.454    MPO Vgs 1.694  MPO Vgs 1.534  MNH Vgd 3.499 MNH Vgd 3.244 364 / 447         754 / 1173        28.5 / 23.0         yes
   thickout         hv MNO 0.5, hv MPO 1                                                                                       -0.457 / -0.422    none           none           MNH Vgd 3.499 MNH Vgd 3.244 714 / 1149        1132 / 2061       27.4 / 22.2         yes
   thickout_b       hv MNO 1, hv MPO 2                                                                                         -0.367 / -0.338    none           none           MNH Vgd 3.499 MNH Vgd 3.244 480 / 755         1124 / 1963       32.5 / 26.2         yes
   pass             MNP 1, MPKB 0.3/1, MN1 0.5, MP1 0.3, MNH and MPH removed                                                   b -0.110 / -0.124  MPKB Vds 1.310 MPKB Vds 1.204 MNP Vds 2.801 MNP Vds 2.598 - / -             - / -             28.4 / 8.3          bench only
   pass_a           MNP 1, MPKB 0.3/1, MN1 1, MP1 0.3, MNH and MPH removed                                                     b -0.105 / -0.117  MPKB Vds 1.305 MPKB Vds 1.197 MNP Vds 2.835 MNP Vds 2.625 3007 / -          411 / -           59.0 / 15.0         tt yes, ss bench only
   pass_b           MNP 1, MPKB 0.3/1, MN1 2, MP1 0.3/0.3, MNH and MPH removed                                                 b -0.092 / -0.100  MPKB Vds 1.292 MPKB Vds 1.180 MNP Vds 2.891 MNP Vds 2.675 1746 / 4315       655 / 953         52.7 / 42.4         tt yes, ss bench only
   pass_c           MNP 2, MPKB 0.3/1, MN1 2, MP1 0.3/0.3, MNH and MPH removed                                                 b -0.095 / -0.105  MPKB Vds 1.295 MPKB Vds 1.185 MNP Vds 2.859 MNP Vds 2.642 1203 / 2923       524 / 920         47.7 / 40.5         yes
   pass_d           MNP 0.5, MPKB 0.3/1, MN1 2, MP1 0.3/0.3, MNH and MPH removed                                               b -0.074 / -0.079  MPKB Vds 1.274 MPKB Vds 1.159 MNP Vds 2.923 MNP Vds 2.695 2638 / -          1175 / -          64.4 / 15.3         tt yes, ss bench only
   dcvs             MNH 0.5, MPH removed, MNP 0.5, MPL 0.5, MPB 0.3                                                            -0.497 / -0.463    MPO Vgs 1.697  MPO Vgs 1.543  MNH Vgd 3.516 MNH Vgd 3.266 130 / 220         - / -             104.0 / 50.6        bench only
   dcvs_a           MNH 2, MPH removed, MNP 1, MPL 1, MPB 0.3/1                                                                -0.437 / -0.395    MPO Vgs 1.637  MPO Vgs 1.475  MNH Vgd 3.474 MNH Vgd 3.210 99 / 172          413 / 968         55.5 / 49.5         yes
   dcvs_b           MNH 1, MPH removed, MNP 1, MPL 0.5, MPB 0.3/1                                                              -0.459 / -0.417    MPO Vgs 1.659  MPO Vgs 1.497  MNH Vgd 3.500 MNH Vgd 3.243 111 / 187         445 / 1090        45.0 / 40.3         yes
   casc             thick drains on m, MPC 1, MNK 0.3/1                                                                        -0.163 / -0.161    MPO Vgs 1.363  MPO Vgs 1.241  MNH Vgd 3.499 MNH Vgd 3.243 - / -             - / -             36.6 / 18.8         no
   casc_b           thick drains on m, MPC 1, MNK 0.3/3                                                                        -0.172 / -0.162    MPO Vgs 1.372  MPO Vgs 1.242  MNH Vgd 3.499 MNH Vgd 3.243 - / -             - / -             36.6 / 18.9         no
   kp_03            MPK 0.3                                                                                                    -0.504 / -0.464    MPO Vgs 1.704  MPO Vgs 1.544  MNH Vgd 3.499 MNH Vgd 3.243 150 / 245         621 / 1028        32.9 / 26.7         yes
   kp_03_n1         MNH 1, MPK 0.3                                                                                             -0.478 / -0.440    MPO Vgs 1.678  MPO Vgs 1.520  MNH Vgd 3.486 MNH Vgd 3.226 105 / 174         653 / 1084        31.8 / 25.8         yes
   kpn_03_l1        MPK 0.3, MNK 0.3/1                                                                                         -0.254 / -0.244    MPO Vgs 1.454  MPO Vgs 1.324  MNH Vgd 3.499 MNH Vgd 3.243 - / -             - / -             70.9 / 35.3         no
   kpn_03_l05       MPK 0.3, MNK 0.3/0.5                                                                                       -0.196 / -0.191    MPO Vgs 1.396  MPO Vgs 1.271  MNH Vgd 3.499 MNH Vgd 3.243 - / -             - / -             71.1 / 35.4         no
   kstack_a         MNH 1, MPK 0.3, MNK 0.5, MNKB 1, MNP 0.5                                                                   -0.155 / -0.131    MNO Vgs 1.376  MNO Vgs 1.244  MNH Vgd 3.484 MNH Vgd 3.223 112 / 185         698 / 1170        33.9 / 27.6         yes
   kstack_b         MNH 1, MPK 0.3, MNK 1, MNKB 2, MNP 1                                                                       -0.091 / -0.075    MNO Vgs 1.365  MNO Vgs 1.231  MNH Vgd 3.483 MNH Vgd 3.221 119 / 196         823 / 1374        37.2 / 30.3         yes
   kstack_b_nowire  MNH 1, MPK 0.3, MNK 1, MNKB 2, MNP 1, A-an wire moved to VSS                                               -0.068 / -0.055    MNO Vgs 1.306  MNO Vgs 1.174  MNH Vgd 3.483 MNH Vgd 3.221 111 / 184         770 / 1280        36.6 / 29.7         yes
   latch_a          MNH 1, MPH 1, MPL 0.5, MNL 0.3, MPB 0.3/0.5, MNB 0.5, MNP 1                                                -0.122 / -0.113    MNO Vgs 1.323  MNO Vgs 1.195  MNH Vgd 3.483 MNH Vgd 3.221 123 / 208         387 / 791         43.6 / 37.5         yes
   latch_b          MNH 1, MPH removed, MPL 0.5, MNL 0.3, MPB 0.3/0.5, MNB 0.5, MNP 1                                          -0.132 / -0.122    MPO Vgs 1.332  MPO Vgs 1.202  MNH Vgd 3.499 MNH Vgd 3.242 119 / 200         426 / 1016        43.2 / 38.3         yes
   latch_c          MNH 2, MPH 1, MPL 0.5, MNL 0.3, MPB 0.3/0.5, MNB 0.5, MNP 2                                                -0.127 / -0.116    MNO Vgs 1.331  MNO Vgs 1.198  MNH Vgd 3.459 MNH Vgd 3.190 89 / 154          327 / 599         41.8 / 35.0         yes
   latch_d          MNH 2, MPH removed, MPL 0.5, MNL 0.3, MPB 0.3/0.5, MNB 0.5, MNP 2                                          -0.133 / -0.122    MPO Vgs 1.333  MPO Vgs 1.202  MNH Vgd 3.471 MNH Vgd 3.205 88 / 150          336 / 633         41.2 / 34.6         yes
   latch_e          MNH 2, MPH 1, MPL 0.5, MNL 1, MPB 0.3/1, MNB 0.5, MNP 2                                                    -0.054 / -0.048    MNO Vgs 1.325  MNO Vgs 1.193  MNH Vgd 3.459 MNH Vgd 3.190 96 / 164          361 / 651         48.3 / 40.5         yes
   latch_f          MNH 2, MPH 1, MPL 0.5, MNL 1, MPB 0.3/1, MNB 0.3, MNP 2                                                    -0.054 / -0.048    MNO Vgs 1.332  MNO Vgs 1.198  MNH Vgd 3.459 MNH Vgd 3.190 94 / 162          354 / 637         46.9 / 39.3         yes
   latch_g          MNH 2, MPH 1, MPL 0.5, MNL 1, MPB 0.3/1, MNB 0.5, MNP 1                                                    -0.056 / -0.050    MNO Vgs 1.331  MNO Vgs 1.200  MNH Vgd 3.461 MNH Vgd 3.193 99 / 169          445 / 856         51.6 / 43.9         yes
   latch_h          MNH 2, MPH 1, MPL 0.3, MNL 1, MPB 0.3/1, MNB 0.5, MNP 2                                                    -0.054 / -0.048    MNO Vgs 1.354  MNO Vgs 1.220  MNH Vgd 3.459 MNH Vgd 3.190 91 / 154          405 / 723         44.0 / 36.4         yes
   latch_i          MNH 2, MPH 1, MPL 0.5, MNL 1, MPB 0.3, MNB 0.5, MNP 2                                                      -0.053 / -0.047    MPO Vgs 1.253  MPO Vgs 1.127  MNH Vgd 3.459 MNH Vgd 3.189 - / -             - / -             337.1 / 136.0       no
   latch_j          MNH 3, MPH 1, MPL 1, MNL 1, MPB 0.3, MNB 0.5, MNP 2                                                        -0.056 / -0.050    MNO Vgs 1.294  MPO Vgs 1.130  MNH Vgd 3.442 MNH Vgd 3.168 86 / -            1297 / -          118.5 / 135.2       tt yes, ss no
   latch_k          MNH 2, MPH 1, MPL 0.5, MNL 1, MPB 0.3, MNB 0.5, MNP 2, R A-g 5k                                            -0.039 / -0.040    MPL Vgd 1.239  MPO Vgs 1.120  MNH Vgd 3.397 MNH Vgd 3.134 - / -             - / -             333.8 / 134.6       no
   latch_l          MNH 2, MPH 1, MPL 0.5, MNL 1, MPB 0.3, MNB 0.5, MNP 2, R A-g 10k                                           -0.028 / -0.032    MPL Vgd 1.231  MPO Vgs 1.112  MNH Vgd 3.367 MNH Vgd 3.100 - / -             - / -             330.8 / 133.2       no
   latch2_a         MNH 2, MPH 1, MPL 0.5, MNL 1, MPB 0.3/0.5, MNB 0.3, MNP 2 gated by X                                       -0.053 / -0.048    MPL Vgs 1.342  MPL Vgs 1.207  MNH Vgd 3.459 MNH Vgd 3.189 108 / 186         372 / 686         63.3 / 52.8         yes
   latch2_b         MNH 2, MPH 1, MPL 1, MNL 1, MPB 0.3/0.5, MNB 0.3, MNP 2 gated by X                                         -0.053 / -0.048    MPL Vgs 1.315  MPL Vgs 1.183  MNH Vgd 3.459 MNH Vgd 3.189 143 / 252         339 / 635         93.8 / 80.3         yes
   latch2_c         MNH 3, MPH 1, MPL 1, MNL 1, MPB 0.3/0.5, MNB 0.3, MNP 2 gated by X                                         -0.056 / -0.050    MPL Vgs 1.339  MPL Vgs 1.204  MNH Vgd 3.442 MNH Vgd 3.168 115 / 202         355 / 661         90.2 / 76.7         yes
   latch2_d         MNH 2, MPH removed, MPL 1, MNL 1, MPB 0.3/0.5, MNB 0.3, MNP 2 gated by X                                   -0.057 / -0.051    MPL Vgs 1.319  MPL Vgs 1.187  MNH Vgd 3.471 MNH Vgd 3.205 140 / 246         339 / 644         92.3 / 78.8         yes
   latchr_3k        MNH 1.5, MPH removed, MPL 0.5, MNL 0.5, MPB 0.3/0.5, MNB 0.5, MNP 2, R A-g 3k                              -0.078 / -0.077    MNO Vgs 1.295  MNO Vgs 1.171  MNH Vgd 3.444 MNH Vgd 3.187 121 / 190         363 / 661         42.0 / 35.2         yes
   latchr_6k        MNH 1.5, MPH removed, MPL 0.5, MNL 0.5, MPB 0.3/0.5, MNB 0.5, MNP 2, R A-g 6k                              -0.064 / -0.069    MNO Vgs 1.287  MNO Vgs 1.166  MNH Vgd 3.415 MNH Vgd 3.159 140 / 212         388 / 694         42.4 / 35.4         yes
   latchr_10k       MNH 1.5, MPH removed, MPL 0.5, MNL 0.5, MPB 0.3/0.5, MNB 0.5, MNP 2, R A-g 10k                             -0.050 / -0.059    MNO Vgs 1.277  MNO Vgs 1.159  MNH Vgd 3.389 MNH Vgd 3.130 160 / 238         417 / 732         43.3 / 35.7         yes
   ly_u08_r6k       MNH 1.5, MPH removed, MPL 0.8, MNL 0.5, MPB 0.3/0.5, MNB 0.5, MNP 2, R A-g 6k                              -0.064 / -0.069    MNO Vgs 1.265  MPO Vgs 1.149  MNH Vgd 3.415 MNH Vgd 3.159 153 / 234         359 / 644         48.1 / 40.6         yes
   ly_u1_n25_r6k    MNH 2.5, MPH removed, MPL 1, MNL 0.5, MPB 0.3/0.5, MNB 0.5, MNP 2, R A-g 6k                                -0.057 / -0.063    MNO Vgs 1.264  MPO Vgs 1.143  MNH Vgd 3.391 MNH Vgd 3.128 147 / 221         393 / 688         52.5 / 44.4         yes
   ly_u08_k1_r6k    MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2, R A-g 6k                                -0.041 / -0.043    MNO Vgs 1.265  MNO Vgs 1.144  MNH Vgd 3.415 MNH Vgd 3.159 156 / 240         380 / 690         51.0 / 43.2         yes
   lz_bn03l05       MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.3/0.5, MNP 2                                      -0.055 / -0.049    MNO Vgs 1.289  MNO Vgs 1.159  MNH Vgd 3.483 MNH Vgd 3.220 113 / 194         329 / 630         50.4 / 43.0         yes
   lz_bn03l1        MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.3/1, MNP 2                                        -0.055 / -0.049    MNO Vgs 1.293  MPL Vgs 1.163  MNH Vgd 3.483 MNH Vgd 3.220 120 / 205         345 / 657         53.6 / 45.8         yes
   lz_bn03l05_p1    MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.3/0.5, MNP 1                                      -0.057 / -0.051    MNO Vgs 1.288  MNO Vgs 1.161  MNH Vgd 3.486 MNH Vgd 3.225 120 / 206         470 / 1151        56.3 / 51.1         yes
   lz_bn03          MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.3, MNP 2                                          -0.055 / -0.049    MNO Vgs 1.283  MNO Vgs 1.155  MNH Vgd 3.483 MNH Vgd 3.220 109 / 187         319 / 614         48.3 / 41.2         yes
   l3_a             MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2, series pull-up on b (gates an, X) 0.5   -0.055 / -0.049    MNO Vgs 1.277  MNO Vgs 1.151  MNH Vgd 3.483 MNH Vgd 3.220 114 / 193         361 / 708         50.4 / 42.7         yes
   l3_b             MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2, series pull-up on b (gates an, X) 1     -0.055 / -0.049    MNO Vgs 1.276  MNO Vgs 1.150  MNH Vgd 3.483 MNH Vgd 3.220 116 / 195         392 / 778         52.2 / 44.0         yes
   l3_c             MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/1, MNB 0.5, MNP 2, series pull-up on b (gates an, X) 0.5     -0.055 / -0.049    MNO Vgs 1.276  MNO Vgs 1.150  MNH Vgd 3.483 MNH Vgd 3.220 118 / 200         355 / 663         53.1 / 44.3         yes
   l3_d             MNH 1.5, MPH removed, MPL 0.5, MNL 0.5, MPB 0.3/0.5, MNB 0.5, MNP 2, series pull-up on b (gates an, X) 0.5 -0.093 / -0.085    MNO Vgs 1.300  MNO Vgs 1.173  MNH Vgd 3.483 MNH Vgd 3.220 102 / 171         372 / 718         43.8 / 36.7         yes
   lf_1             MNH 1.5, MPH 1, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2                                                -0.051 / -0.045    MNO Vgs 1.294  MNO Vgs 1.164  MNH Vgd 3.469 MNH Vgd 3.202 115 / 198         325 / 616         51.4 / 44.1         yes
   lf_2             MNH 2, MPH 1, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2                                                  -0.053 / -0.048    MNO Vgs 1.299  MNO Vgs 1.168  MNH Vgd 3.459 MNH Vgd 3.190 101 / 175         333 / 630         51.3 / 44.0         yes
   lf_3             MNH 1.5, MPH 1, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2, MNO 0.75, MPO 1.5                             -0.051 / -0.045    MNO Vgs 1.291  MNO Vgs 1.162  MNH Vgd 3.469 MNH Vgd 3.202 103 / 178         317 / 603         54.0 / 46.2         yes
   lt_u05           MNH 1.5, MPH removed, MPL 0.5, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2                                          -0.055 / -0.049    MNO Vgs 1.300  MNO Vgs 1.174  MNH Vgd 3.483 MNH Vgd 3.220 102 / 172         358 / 683         44.3 / 37.3         yes
   lt_u065          MNH 1.5, MPH removed, MPL 0.65, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2                                         -0.055 / -0.049    MNO Vgs 1.288  MNO Vgs 1.161  MNH Vgd 3.483 MNH Vgd 3.220 107 / 182         338 / 649         47.1 / 39.9         yes
   lt_u1            MNH 1.5, MPH removed, MPL 1, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2                                            -0.055 / -0.049    MNO Vgs 1.268  MNO Vgs 1.142  MNH Vgd 3.483 MNH Vgd 3.220 120 / 207         317 / 614         54.8 / 47.1         yes
   sx_nowire        MNH 1.5, MPH removed, MPL 0.5, MNL 0.5, MPB 0.3/0.5, MNB 0.5, MNP 2, A-an wire moved to VSS                -0.075 / -0.068    MPO Vgs 1.275  MPO Vgs 1.148  MNH Vgd 3.483 MNH Vgd 3.220 94 / 159          325 / 616         41.3 / 34.8         yes
   lsdn_x1_latch    MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2                                          -0.055 / -0.049    MNO Vgs 1.278  MNO Vgs 1.152  MNH Vgd 3.483 MNH Vgd 3.220 112 / 192         326 / 629         50.2 / 42.9         yes
   rec_latch_nowire MNH 1.5, MPH removed, MPL 0.8, MNL 1, MPB 0.3/0.5, MNB 0.5, MNP 2, A-an wire moved to VSS                  -0.044 / -0.039    MNO Vgs 1.246  MNO Vgs 1.120  MNH Vgd 3.483 MNH Vgd 3.220 107 / 184         320 / 618         49.8 / 42.6         yes
   ================ ========================================================================================================== ================== ============== ============== ============= ============= ================= ================= =================== =====================

The candidates fall into eight groups:

* Thick inverter sizes (small_*, wide_*) leave the an minimum within 0.09 V of
  the first cell's.
* Capacitance on an (cap_*) dilutes the kick in proportion and passes at ss
  from 25 fF, at 2.4 times the rise and 3.7 times the fall delay at ss.
* A series resistor from A to the thick gates (rg_*, rgw_*) slows the gate
  through the dead band and moves the excess to MNO when an rises, and a
  resistor in an (ran_*) barely moves the kick.
* An all-thick output stage (thickout, thickout_b) leaves no thin device to
  stress, and its rise is 4 to 6 times slower than that of the first cell.
* A thick pass device from A into a thin inverter with a keeper (pass_*)
  holds b within 0.13 V of VSS, but its rise takes 1.2 ns to 4.3 ns at ss or
  misses the deck's edge.
* Cascodes and keepers on an gated by X (casc*, kp*) either lose the edge or
  leave more than 1.2 V at ss. Stacked keepers (kstack*) pass at ss only with
  the A-to-an wire moved, at a fall of 1.28 ns at ss.
* A thin cross-coupled latch on an and b (latch*, lz_*, lf_*, lt_*, l3_*),
  set by MNH and reset through a thick pass device whose gate stays on VDDL,
  holds an in both directions through the dead band. The latches that follow
  A reach 1.120 V to 1.220 V at ss, and those with MPL 0.8 um and MNL 1.0 um
  keep 30 mV to 50 mV of margin.
* Latches with a series resistor (latchr_*, ly_*) trade 40 ps to 50 ps of rise
  for 10 mV to 25 mV at tt.

3 Choice
========

lsdn_x1_latch was kept. MNH (1.5 um / 0.6 um) sets the latch from A, and the
pass device MNP (2.0 um / 0.6 um, gate on VDDL) resets it by pulling b down
from A once A falls below about VDDL less a threshold. MPH is removed. It
holds an on a thin device in both states, it needs no resistor, capacitor or
thick PMOS, and its fall is faster than that of the first cell (629 ps against
991 ps at ss), because a thin PMOS now pulls an up. MPL (0.8 um) sets the
trade between the margin at ss and the energy: 0.5 um gives 1.174 V and
44.3 fJ at tt, 1.0 um 1.142 V and 54.8 fJ. A wider MPL or a series resistor
lowers the tt figure by up to 14 mV (lt_u1, ly_u1_n25_r6k), for more energy
or a slower rise and a resistor in the frame. No candidate that passes at ss
reaches the rise of sg13g2_LevelDown (section 5).

The study showed, in rec_latch_nowire, that the A-to-an wire still costs
32 mV at ss, so the drawn cell keeps A on Metal1 inside the thick row, under
MNH and MNP, where only VSS crosses it.

4 The drawn cell
================

The generator draws MNH and MNP side by side in the thick row, with A on one
Metal1 wire under them that reaches the pin, MNH's gate and both outer
columns of MNP, and that only VSS crosses. an and b rise on tracks of their
own, with VSS and VDDL between them and A. The thin NMOS of the latch and of
the output sit between the two NWells, and the thin PMOS sit beside the VDDL
ThickGateOx zone, turned so that their gates run along x. The extracted
wiring from A to an is 0.034 fF, against 0.494 fF in the first cell, and
0.100 fF from A to b. The pitch, the frame and both pin tracks are unchanged.

The stress rows of lsdn_x1 before and after the change are given below. The
figures come from the stress benches of ``signoff run`` at k = 10 on the
extracted netlists, and were the same at k = 20 to 0.1 mV. At k = 20 the
thin-oxide figure is reported on MPB \|Vgd\|, whose terminals span the same
two nets at the same instant.

.. table:: Stress rows of lsdn_x1

   ==================== ================================ ================================
   Row                  Before                           After
   ==================== ================================ ================================
   stress_lv_tt_lsdn_x1 1.714 V, MPO \|Vgs\|             1.254 V, MPO \|Vgs\|
   stress_lv_ss_lsdn_x1 1.554 V, MPO \|Vgs\|             1.129 V, MPO \|Vgs\|
   stress_hv_tt_lsdn_x1 3.499 V, MNH \|Vgd\|             3.493 V, MNH \|Vgd\|
   stress_hv_ss_lsdn_x1 3.243 V, MNH \|Vgd\|             3.234 V, MNH \|Vgd\|
   ==================== ================================ ================================

Both ss rows pass, with 71 mV and 66 mV of margin. Both tt rows still miss,
because the tt supplies equal the ratings. The thin-oxide excess at tt is
54 mV, from an pulled to -0.054 V as A falls, which the drawn wiring brings
24 mV under the study's figure for the edited netlist. The thick-oxide excess
is 193 mV, from A itself, which the bench's thick driver takes 0.193 V over
VDDH as it rises. Any gate on A sees that overshoot, and a series resistor
in front of MNH's gate (latchr_*, ly_*) would take 68 mV of it for 28 ps to
44 ps of rise at tt.

The largest static current is 0.101 nA at tt and 0.599 nA at ss (VDDL, A
low), against 0.053 nA and 0.393 nA before and the 10 nA limit of
static_lsdn_x1. The latch adds its gate and junction leakage in both states.

5 Against sg13g2_LevelDown
==========================

The goal is lsdn_x1 no slower on either edge than sg13g2_LevelDown, at no
more than 0.6 times its energy per cycle from VDDL and its area, and within
the rating. Both cells are driven by the stress bench's thick driver into
10 fF on the bench of Comparison with the kit's cells. sg13g2_LevelDown is
taken from the IO library's SPICE netlist with its secondary protection, not
extracted, for the reasons given in that document, section 9. The figures
below come from that document, generated after this change by ``python -m
uglift.characterise.compare --k 10 --jobs 3``.

.. table:: lsdn_x1 and sg13g2_LevelDown at 10 fF

   ============================= ============ ============== ============ ==============
   Figure                        lsdn_x1 tt   LevelDown tt   lsdn_x1 ss   LevelDown ss
   ============================= ============ ============== ============ ==============
   Area (um2)                    52.42        221.41         52.42        221.41
   Rise delay (ps)               120.6        62.4           206.2        103.2
   Fall delay (ps)               424.5        491.0          842.9        749.5
   Energy, VDDL (fJ)             64.20        63.13          55.34        49.96
   Energy, driver on VDDH (fJ)   137.60       239.06         104.28       191.90
   Input capacitance, rise (fF)  8.92         18.14          8.10         17.63
   Input capacitance, fall (fF)  10.81        18.14          10.77        17.63
   Worst thin device (V)         1.254        1.458          1.129        1.311
   Worst thick device (V)        3.493        3.411          3.234        3.134
   ============================= ============ ============== ============ ==============

lsdn_x1 meets the goal in area (0.24 times) and in the rating at ss, where
sg13g2_LevelDown misses the thin-oxide rating by 111 mV. It misses the goal
on three counts:

* Rise: 120.6 ps against 62.4 ps at tt and 206.2 ps against 103.2 ps at ss,
  1.9 and 2.0 times. No candidate of section 2 that passes at ss reaches the
  rise of sg13g2_LevelDown.
* Fall at ss: 842.9 ps against 749.5 ps (1.12 times). At tt the fall is
  faster (424.5 ps against 491.0 ps). MNP resets the latch only once A has
  fallen below about VDDL less a threshold, which the bench's driver reaches
  late in its edge at ss.
* Energy from VDDL: 64.20 fJ at tt and 55.34 fJ at ss, 1.02 and 1.11 times
  that of sg13g2_LevelDown against the goal of 0.6 times (37.9 fJ and
  30.0 fJ). The first lsdn_x1 drew 27.1 fJ and 22.1 fJ. Part of the increase
  is the current of MPL while MNH pulls an down, which lasts until MPB has
  raised b, because a narrower MPL takes 7.5 fJ off (below). The drawn b
  carries 3.0 fF of wiring, against the 0.6 fF that the study assumed for it,
  and the drawn cell takes 14 fJ more than the study's figure for the edited
  netlist (50.2 fJ).

Three sizings were tried on edited copies of the new extraction at k = 10,
through the study's delay deck and the stress bench, by a scratch script that
is not kept, to see how far energy can be traded. MPL at 0.5 um gives 56.6 fJ and 48.4 fJ (0.90
and 0.97 times) for a fall of 470 ps and 928 ps and 1.133 V at ss. MNH at
2.0 um speeds the rise to 106.5 ps and 182.0 ps and leaves the energy. A
wider MPB slows the fall to 1211 ps at ss and raises the energy. None
reaches the goal, and the drawn sizes were kept. The input driver takes 0.58
times the energy of that of sg13g2_LevelDown, because A sees about half the
capacitance.

6 Limits
========

The candidates were run on edited netlists of the first layout, not on layouts
of their own, and only the chosen one was drawn and extracted. An added
device carries an estimated diffusion and no wiring. Only tt and ss were
simulated. No candidate was run at k = 20.
