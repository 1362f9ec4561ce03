# tests/faults

Deliberate test bugs. Each is a patch that signoff applies to a copy of the
project through a `[[fault]]` entry, and its first lines say that it is a
deliberate test bug. None is planted yet; the faults of the specification
stand on `signoff/pending` under `unbuilt:`.
