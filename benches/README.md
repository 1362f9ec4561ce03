# benches

The benches that `signoff run` executes as `[[bench]]` entries are commands,
`python -m uglift.benches stress CELL` and `python -m uglift.benches static
CELL`, which write their decks into the run folder from `uglift/benches/deck.py`
and read $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Nothing in this folder is run.

| Bench | Figure | Deck |
|---|---|---|
| stress_CELL | lv_max_v, hv_max_v | every input through both edges in every state of the others, held 10 us, through sg13g2_buf_2 (VDDL inputs) or a thick inverter (VDDH inputs), outputs loaded with 10 fF per drive unit |
| static_CELL | idd_max_na | every input state, and the clamped state with the data inputs at VDDL / 2, from ideal sources, held 10 us (lsstk_n2: 100 us) and averaged over the last 1 us |
| stress_lsstk_n2_col8 | stack_max_v, tap_kick_mv | every channel through both edges at once, the taps from the column's own bias slice, after VDDH ramps from 0 V in 100 ns and in 1 us (two runs, the worst kept) |
| stress_lsstk_bias_n2 | lv_max_v | one 10 us hold after the same two VDDH ramps |
| swing_lsstk_n2 | swing_frac | A low, high and low from ideal sources, held 10 us each; the least distance of a low XH below VDDH, as a share of VDDH / 3 |
| bias_lsstk_bias_n2 | idd_na | the bias slice alone, held 10 us; its current from VDDH over the last 1 us |

A slice of lsstk_n2 on its own takes its taps at their shares of VDDH from
ideal sources.
