# tests/cases

Test inputs written by the project itself: small netlists, raw files,
Liberty fragments and layout builders that the tests of the project's own
checks read.

| Case | Read by | What it is |
|---|---|---|
| tall_frame.py | tests/test_planted.py | lsup_x1 beside a shifter frame 0.42 um taller, which the abutment check must fail |
| iso_over_lsdn.py | tests/test_planted.py | iso_lo_x1 directly above lsdn_x1, two outputs on one track, which the abutment check must fail; with lsup_x1 below instead, the pair that passes; with iso_feed above, over lsdn_x1 (passes) and over lsup_x1 (two inputs, fails) |
| activ_inside_inset.py | tests/test_planted.py | a copy of lsup_x1 at k = 10 with its output PMOS Activ 0.60 um from the right edge, inside the 0.62 um of P+ Activ in the VDDH band, which the edge inset check must fail; at 0.62 um it passes |
| input_slice.py | tests/test_planted.py | an iso-frame slice with a hand-written LEF whose one input enters at the bottom edge on track 8, placed over lsdn_x1 (passes) and lsup_x1 (two inputs, fails) |
| stress_devices.spice | tests/test_stress.py | single sg13_lv and sg13_hv transistors and pairs, in both netlist orders and with drain and source named either way, whose ports the tests drive from ideal sources |
| stress_unknown.spice | tests/test_stress.py | a transistor of a model no class knows, and a diode line, which the stress checker must refuse |
| study_lsdn_x1.spice | tests/test_study_lsdn.py | the first lsdn_x1 as `signoff extract` writes it at k = 10, which the an kick study edits |
| study_iso_lo_x1.spice | tests/test_study_iso.py | iso_lo_x1 as `signoff extract` writes it at k = 10 (commit 495bece), which the ns kick study edits |
| study_worst.spice | tests/test_study_lsdn.py, tests/test_study_iso.py | two thin and two thick NMOS gates on ports of their own, a cell of thick gates only and one of thin gates only, for the worst device of each class |
