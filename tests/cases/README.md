# tests/cases

Test inputs written by the project itself: small netlists, raw files and
Liberty fragments that the tests of the project's own checks read.
