# uglift

uglift generates level-shifter and isolation slices for IHP SG13G2. A slice
carries one channel across the boundary between a 1.2 V core and a column of
3.3 V MEMS-actuator drivers. Slices are pitch-matched to the driver column
(k x 0.48 um), so N of them abut into a column with no routing between them,
and they draw only leakage in standby.

Every cell is rebuilt from source on each run: the generator draws its GDS,
xschem netlists its hand-drawn schematic, and the LEF view is written from the
generator's geometry. Each cell is then extracted by `signoff extract` and
characterised in ngspice, one session per corner and pitch, which writes the
Liberty of each corner. The Verilog models take their path delays from the
typical Liberty of the dense pitch. The datasheet of the library is
[doc/spec.rst](doc/spec.rst), the comparison with the kit's own cells is
[doc/comparison_kit.rst](doc/comparison_kit.rst), and the leakage of every
state is in [doc/leakage.rst](doc/leakage.rst).

## Set-up

On a fresh machine with the tools below on PATH and `PDK_ROOT` pointing at the
kits, two commands set up the project and run every check:

    make env
    make test

`make env` builds a Python 3.12 environment in `.venv` with uv and installs
gdsfactory 9.51, gplugins[sax] 2.1, pdk-schema, scikit-rf, pytest, spicelib,
klayout-pex 0.6, ihp-gdsfactory 2.0.1 (with `--no-deps`) and the package
itself, editable. When
no uv runs from PATH and none is given as `UV=`, it first installs uv into
`.tools` with the pip of `python3`.

## Use

    make                 # build and characterise the dense pitch (k = 10) and sign it off
    make test            # every test, and the sign-off at both pitches (k = 10 and 20)
    make characterise    # extract, characterise both pitches, write Liberty and Verilog,
                         # and check Liberty leakage against the leakage table
    make leakage         # rewrite doc/leakage.rst after characterise
    make views           # copy the built LEF, Liberty and Verilog over the committed views
    make compare         # the comparison with sg13g2_LevelUp, sg13g2_LevelDown and sg13g2_and2_1 at k = 10
    make compare-stack   # lsstk_n2 beside lsup_x1 at k = 10, after characterise

`make test` is the test command, and `.ci/run` calls it after installing what
it needs. Generated files land in `build/`. Only small views are committed:
`lef/kK/CELL.lef`, `lib/kK/uglift_kK_CORNER.lib` and `verilog/CELL.v`, each
with a line that names its generator. `make compare` and `make compare-stack`
are not part of `make test`; they rewrite `doc/comparison_kit.rst` and
`doc/comparison_lsstk.rst`.

A column for a driver column of any width is built from its channel map,
one letter a channel from the left edge: U for an up channel (lsup_x1) and D
for a down channel (lsdn_x1). With `--iso`, iso_lo_x1 is placed above each U
and the feed-through iso_feed above each D, which carries the down channel's
X through the iso row to the core. The command writes the column's GDS,
schematic, LEF and Verilog into the folder given, and runs the abutment check
on it, so a column that fails to abut is refused:

    .venv/bin/python -m uglift.cli column --map UUDDU --iso --k 10 --to build/columns

Each bus keeps one domain and one direction, so a column of both kinds names
the up channels' pins A, ISO and X and the down channels' pins A_DN and X_DN.
The bits of a bus count its own channels from the left edge, and the Verilog
model lists the bits that each channel carries. A column of one kind keeps the
cell's own names, with the channel index as the bit. The default cell name is
`col_MAP`, with `_iso` for the iso row, and `--name` gives another. These
columns are not signed off. mixed_col, the map UUDDU with the iso row, is the
signed-off one.

The study of the latch dip of lsup_x1 is
[doc/study_lsup_dip.rst](doc/study_lsup_dip.rst). Its candidate table is
printed by `study/lsup_dip.py`, which edits an extracted netlist of the first
lsup_x1 (commit 826b157) and runs the stress bench and a delay deck on each
edit:

    .venv/bin/python study/lsup_dip.py --netlist NETLIST --out build/study/lsup_dip --jobs 4

The an kick of the first lsdn_x1 is studied in the same way by
`study/lsdn_kick.py`. It edits the extraction of that cell at k = 10 (commit
6b69c10, also kept as `tests/cases/study_lsdn_x1.spice`) into candidate fixes
and runs each through the stress bench and a delay deck driven by the bench's
thick driver, at tt and ss:

    .venv/bin/python study/lsdn_kick.py --netlist NETLIST --out build/study/lsdn_kick --jobs 3

The kick of the inner node of the first iso_lo_x1 is studied by
`study/iso_kick.py` on its extraction at k = 10 (commit 495bece), through the
stress bench, the static bench's clamped state and a delay deck behind the
bench's VDDL driver:

    .venv/bin/python study/iso_kick.py --netlist NETLIST --out build/study/iso_kick --jobs 3

The three studies share their netlist edits, log readers and command line in
`uglift/analysis/edits.py`. Their documents are
[doc/study_lsdn_kick.rst](doc/study_lsdn_kick.rst) and
[doc/study_iso_kick.rst](doc/study_iso_kick.rst) beside the first.

The stress, static-current, swing and bias benches are commands that `signoff
run` calls once for each corner (`python -m uglift.benches
stress|static|swing|bias CELL`). They can be run by hand with `--netlist`,
`--header`, `--dir`, `--vdd` and `--vddh`.

## Sign-off

The library is judged by `signoff`, the sign-off command installed on the
machine, with `signoff run signoff/uglift.toml -D k=K`. The project cannot be
signed off without it. Its last line is the verdict, and only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands on `signoff/pending` with its reason. `spec/uglift.limits.toml` is the
locked specification and is never edited.

A test of the project's own that fails stands on the same list, as a row
`test:NODEID` with its reason. pytest still runs it, as an expected failure
that must fail, and prints the reason in its summary. A row whose test passes
or no longer exists stops the run.

## Tools

| Tool | Used for |
|---|---|
| ngspice | characterisation, the stress, static and leakage benches, the comparison bench, and the sign-off's logic and arcs checks |
| xschem | netlisting the hand-drawn schematics |
| Magic | extraction for LVS and parasitics, inside signoff |
| Netgen | LVS, inside signoff |
| KLayout | the kit's DRC deck, `klayout.db` when ihp-gdsfactory is missing, and the LVS step of klayout-pex |
| spicelib | reading the binary raw files of the stress benches |
| klayout-pex | a second extraction of lsup_x1's wiring capacitance, in the tests |
| signoff | sign-off of every cell at both pitches |

Every Python package that the specification names is served by PyPI.
ihp-gdsfactory 2.0.1 declares a dependency, gdsfactoryplus, that PyPI does not
serve. It is installed with `--no-deps`, as the specification asks, and nothing
stands in for gdsfactoryplus, because uglift uses only the layer map and PDK
object of ihp-gdsfactory.
