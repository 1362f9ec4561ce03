# benches

The benches that `signoff run` executes as `[[bench]]` entries are commands,
`python -m uglift.benches stress CELL` and `python -m uglift.benches static
CELL`, which write their decks into the run folder from `uglift/benches/deck.py`
and read $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Nothing in this folder is run.

| Bench | Figure | Deck |
|---|---|---|
| stress_CELL | lv_max_v, hv_max_v | every input through both edges in every state of the others, held 10 us, through sg13g2_buf_2 (VDDL inputs) or a thick inverter (VDDH inputs), outputs loaded with 10 fF per drive unit |
| static_CELL | idd_max_na | every input state, and the clamped state with the data inputs at VDDL / 2, from ideal sources, held 10 us and averaged over the last 1 us |

The stack stress, swing and bias benches of the lsstk cells are not built yet
and stand on `signoff/pending`.
