# benches

SPICE testbenches that `signoff run` executes as `[[bench]]` entries, one
deck or command per bench. The stress, static-current, swing and bias benches
of the specification are not built yet and stand on `signoff/pending`.
