# tests/faults

Deliberate test bugs. Each is a patch whose first lines say that it is a
deliberate test bug. A test or a `[[fault]]` entry of signoff applies it to a
copy of the project, never to the project itself.

| Patch | Applied by | Must fail |
|---|---|---|
| iso_rails_unswapped.patch | tests/test_planted.py | the abutment check of chan_col8 |

The faults of the specification are not planted yet and stand on
`signoff/pending` under `unbuilt:`.
