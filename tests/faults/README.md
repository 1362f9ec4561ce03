# tests/faults

Deliberate test bugs. Each is a patch whose first lines say that it is a
deliberate test bug. A test or a `[[fault]]` entry of signoff applies it to a
copy of the project, never to the project itself.

| Patch | Applied by | Must fail |
|---|---|---|
| iso_rails_unswapped.patch | tests/test_planted.py | the abutment check of chan_col8 |
| latch_gate.patch | `[[fault]]` latch_gate | spec row static_lsup_x1 |
| vddh_merged.patch | `[[fault]]` vddh_merged | lvs of lsup_x1 |
| leakage_copied.patch | `[[fault]]` leakage_copied | arcs item lsup_x1/tt/leakage/A |

The ladder-tap and enable-swap faults of the specification need cells that
are not built yet, and stand on `signoff/pending` under `unbuilt:`.
