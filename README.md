# BOHQA

BOHQA sizes a quantized-analog variable-gain amplifier (QA-VGA) and carries it to a laid-out, extracted and signed-off block on SKY130 at 1.8 V and SG13G2 at 1.2 V. The circuit follows *A Wide Bandwidth, Low Power, Linear Quantized-Analog VGA in 28 nm CMOS Technology and 1.2V Supply* (sections II and III). Every slice of the block is built from one cell, the complementary tailed pair, and that cell is the part drawn and signed off so far, on SKY130 only.

## 1 Commands

The main job builds every netlist and layout from source into `build/KIT/`:

    make all

The tests run pytest on the package and `signoff run` for each kit built so far:

    make test

A clean clone runs both through `bash .ci/run`, which first installs what they use. The test command also runs the pair testbench at every corner on the extracted cells (`make characterise`), and `doc/qa_pair.rst` is the cell's datasheet.

## 2 Sign-off

Sign-off is the command `signoff`, installed on the machine and needed by this project. Each kit has a configuration, `signoff/qavga_KIT.toml`, that includes the locked specification `signoff/qavga_KIT.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item listed in `signoff/pending`, which also lists every cell, bench, view, fault and row of the brief that is not built yet.

## 3 Tools and packages

The table below lists what the flow uses. The Python packages are installed into `.venv/` by `.ci/run`, and the EDA tools must already be on PATH.

| Tool or package | Used for |
|---|---|
| numpy, scipy, pandas | tables, model and sizing |
| klayout (klayout.db) | layout generation and the structure check |
| pytest | tests |
| ngspice, magic, netgen, klayout | simulation, extraction, DRC and LVS, run by `signoff` |
| signoff | DRC, LVS, extraction and the specification table |

Every package that the brief names is served, so no substitute is used.

## 4 Layout

| Path | Contents |
|---|---|
| `bohqa/` | the package: kits, parameters, netlist writer, layout generator and checks |
| `bohqa/kits/` | every layer, rule and device name of a kit |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/cases/` | test inputs written by the project, including the cell parameters |
| `tests/fixtures/` | files taken from elsewhere |
| `tests/faults/` | planted faults as patches |
| `doc/` | design review table and datasheets |
