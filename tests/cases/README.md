# tests/cases

Test inputs written by the project itself: small netlists, raw files,
Liberty fragments and layout builders that the tests of the project's own
checks read.

| Case | Read by | What it is |
|---|---|---|
| tall_frame.py | tests/test_planted.py | lsup_x1 beside a shifter frame 0.42 um taller, which the abutment check must fail |
