# BOHQA

BOHQA sizes a quantized-analog variable-gain amplifier (QA-VGA) and carries it to a laid-out, extracted and signed-off block on SKY130 at 1.8 V and SG13G2 at 1.2 V. The circuit follows *A Wide Bandwidth, Low Power, Linear Quantized-Analog VGA in 28 nm CMOS Technology and 1.2V Supply* (sections II and III). Every slice of the block is built from one cell, the complementary tailed pair, and that cell is the part drawn and signed off so far, on both kits. DRC, LVS and extraction with wire resistance pass on SKY130 and on SG13G2 for its two variants and for nine size cells per kit (sizes that once failed a check and the edges of what the parameter reader takes). The rows of the specification stay open in `signoff/pending` until the block exists.

The ladder departs from the requirements, which short five binary-weighted segments of every ladder resistor with CMOS pass gates, and this design instead keeps fixed ladder resistors and sets the ladder current from a 5-bit binary-weighted current DAC, with every code switch beside a rail. The reason is the pass-gate dead zone. In the transistor-level study of the architecture document (*BOHQA architecture*, sections 1.4 and 2.5), a pass gate of W_n = 10 um and W_p = 20 um measured 78 kohm at 0.90 V on SKY130 at ss_cold and 17 kohm at 0.60 V on SG13G2 at ss_cold, which is where the ladder taps sit, and an SG13G2 pass gate leaked 1.5 to 2.5 nA per terminal at ff_hot. No switch width meets both the on-resistance and the leakage conditions at a tap on SG13G2. The binary-weighted code, the resistive ladder and the symmetric offsets around a fixed centre slice are kept.

## 1 Commands

The main job works on a fresh clone. It first makes the Python environment `.venv/` from `pyproject.toml` (the stamp `.venv/installed` marks it done), then builds every netlist and layout from source, the kit tables of every corner and the sizing of both kits:

    make all

It leaves the files below in `build/KIT/` for each kit (KIT is sky130 or sg13g2).

| Path | Contents |
|---|---|
| `CELL.spice`, `CELL.gds` | netlist and layout of both pair variants and of every size cell |
| `built` | stamp of the netlist and layout step |
| `tables/CORNER/*.csv` | device, slice, headroom, pass-gate and passive tables of each corner |
| `sizing.json` | the sized design with its predictions and margins, or `sizing.refused.json` for a listed refusal |
| `sizing.misses.csv` | the refusal that the sizing gate found, if any |
| `sizing.rounds/` | the sizing file of each schematic round (`roundN.json`) and one folder per ngspice run of that round |

`make pathcheck` adds `build/KIT/pathcheck/` (the comparison `pathcheck.csv`, the misses found in `misses.csv`, the run times in `cost.json`, the two second runs in `checks.json`, and one folder per ngspice run under `runs/` and `window/`, each ac run with its noise spectrum in `noise.dat`).

The tables come from one ngspice run per kit and corner (`python -m bohqa tables --kit KIT --corner CORNER --out build/KIT/tables`), which loads the same models and corner settings as the sign-off runs. `make tables` runs them in parallel on `TABLE_WORKERS` workers (8 by default) and prints their wall time. Their datasheet, `doc/tables.rst`, is written from them by `python -m bohqa tables-datasheet --out doc/tables.rst`.

The QA gain model (`bohqa/qamodel.py`) is checked against a bench of 15 table slices on one shared load at tt, ss_cold and ff_hot on both kits by `make qamodel`, which prints its wall time. Its datasheet, `doc/qamodel.rst`, is written by `python -m bohqa qamodel-datasheet --out doc/qamodel.rst`.

`make ladder` prints, for each kit and first-stage density of the tables, the window of dV_31/V_R that gives the specified gain range and a least step of 0.05 dB at every corner, and the least margin of the ladder span. `doc/ladder.rst` is written by `python -m bohqa ladder-datasheet --out doc/ladder.rst`.

The sizing step (`python -m bohqa size --kit KIT --out build/KIT/sizing.json`, run for both kits by `make sizing`) sizes both stages of the slices, R_int, R_out, the coupling networks and the ladder law from the tables, and predicts every binding row at every code and corner. The gain range and steps come from the QA model. The bandwidth, peaking and noise of every code come from a nodal model of the whole path (`bohqa/smallsignal.py`), in which every first-stage device sits at its own operating point for the code, found from the device tables, and every resistor carries its body. The tables start at V_GS = 0, so an off device of a clipped slice, whose gate sits below its source, takes its current, g_m, g_ds and noise along their subthreshold slope below that point and its capacitances from it, and a bias above the tables or outside their V_DS is refused. The THD comes from both stages in the time domain (`bohqa/largesignal.py`), each first-stage gate driven by its charge so that its share of the input follows the slope of its slice. `sizing.json` keeps these raw figures, and nothing measured on a schematic enters them. The sizing places each ladder's centre taps inside the headroom windows of the first-stage tails, writes the ladder law (step resistance and unit current at every corner) and the area of each item against the stretch row.

The search holds the ladder room as a constraint, because only the first-stage density and the ladder ratio move it, and raises the least margin of every other row, each next least row at a tenth of the weight of the one before, so that it keeps improving every row that its variables move. It prints which rows each variable moves. R_int tapers from the centre slice outwards, R_int,i = R_int·(1 - t·|i|/7), and the taper t is chosen from -1.0 to 0.3 in steps of 0.1 by the same score at every code. This departs from the plan (section 1.3), which tapers the gain down from the centre so that it falls more evenly in dB across the codes. In the sizing study such a taper narrows the spread of the gain steps by about 0.03 dB per 0.1 of taper and costs about 0.35 dB of range and 3 to 6 points of THD margin, while a negative taper, with the outer slices at the higher gain, buys range and THD at the cost of bandwidth and evenness. SKY130 takes -1.0 (the end of the range tried, where its range and bandwidth margins meet) and SG13G2 -0.8 (`doc/sizing.rst`, finding R-3 of `doc/design_review.rst`). The sizing then checks its design on the schematic in rounds. Each round runs the schematic at the three least predicted margins of every row and at codes 0 and 31 at ss_hot, ff_hot and ss_cold, and accepts the design when every row meets its limit at every point run, THD and bandwidth with 5% of their limit to spare. Where the schematic gives less margin than the raw prediction, the next round searches again with the acceptance margin of that row, corner and code corrected by their ratio. At the cap of 3 rounds (`--rounds`) the kit is refused with the row, corner and code that fail, and the best design's figures go to `sizing.refused.json` instead. Every round is recorded in the sizing file, but the corrections never enter its predictions, which stay the raw model output that the path check reads. A kit that the model alone shows missing is refused before any schematic run. Both kits are accepted in the first round, in 462 s (SKY130) and 501 s (SG13G2) with both kits side by side on 8 cores (`make pathcheck`, as `make sizing` prints them).

`make pathcheck` writes the sized signal path as a schematic with the kit's resistor and MIM models (cells in `bohqa/netlist.py`, benches in `bohqa/benches.py`), with sources standing in for the ladders, DACs and bias core, which are not drawn yet. At every corner it runs the ac bench with `.noise` at all 32 codes and the thd bench at codes 0, 1, 2, 4, 8, 16, 24 and 31, on 8 workers. It sets every predicted gain, bandwidth and noise figure against the schematic with the 20% of the requirements, prints THD and peaking beside the schematic without a tolerance, and judges the schematic against the gain_range, gain_monotonic, bandwidth, thd and noise rows. It prints per kit how many of the 672 gain, bandwidth and noise predictions lie within 20% (642 on SKY130 and 672 on SG13G2 in the run of `doc/sizing.rst`). On the schematic both kits meet every judged row at every point, with at least 18.98 dB of range, 1.32 GHz and at most 1.03% THD on SKY130, and at least 17.96 dB, 1.19 GHz and at most 2.22% THD on SG13G2. Two second runs check what the sizing's rounds report. Every correction ratio of the last round at a point that the check also ran is recomputed from the check's own run and the raw prediction, within 0.1%, and the worst THD is run again with a window of two periods, within 0.1 percentage point. `doc/sizing.rst` is written from both by `python -m bohqa sizing-datasheet --out doc/sizing.rst`.

The sizing and path-check gates read the misses that they expect from `tests/cases/misses.csv`, one line per kit, kind, figure, corner and code with the figure measured. A gain, bandwidth or noise prediction more than 20% off the schematic, a schematic figure past its row's limit, a second run past its tolerance, and a sizing refusal are each such a miss. A refusal listed at a row that the sizing does not know is refused as a bad input. A gate passes only when the misses that it finds are exactly the listed ones, each with its measured figure and its prediction within 2% of the listed ones (a gain in dB within 2% as a ratio), so a new miss, a listed one that has gone and one that has moved all fail. After a design change that is meant, `make -k pathcheck` runs the checks of both kits even where one fails, `python -m bohqa path-check --kit KIT --sizing build/KIT/sizing.refused.json --out build/KIT/pathcheck` checks a kit whose sizing was refused, and `python -m bohqa misses --out tests/cases/misses.csv` then writes the list again from those runs. The rows `bohqa:pathcheck:KIT` of `signoff/pending` give its summary.

The bench conditions that the limits file states in the text of its rows (100 fF on each output, the 10 MHz reference, 100 MHz at 400 mVppd within 2% with harmonics 2 to 9, and the noise band of 1 MHz to 1 GHz) are held once in `bohqa/conditions.py`, which the sizing and the path benches read. The sizing refuses a limits file whose text states other values. The pair testbench decks under `benches/` are plain SPICE and state their own 100 fF load and 10 MHz point, because no row of the specification reads them.

The commands use the exit statuses below. An uncaught error ends in Python's own status 1, which is none of them, and no make rule forgives any status.

| Status | Meaning |
|---|---|
| 0 | passed |
| 2 | refused: a bad input, a missing or garbled file, or a failed simulation |
| 3 | the sizing refused a kit at a row, corner or code that is not listed |
| 4 | a check missed: misses other than the listed ones, a QA model miss, a structure failure or an empty ladder window |

The tests run pytest on the package, the layout structure check, the table runs, the QA model check, the ladder window, the sizing and path-check gates, and `signoff run` for both kits. The table, QA model, pytest, sizing, path-check and sign-off steps print their wall time, and `.ci/run` runs the steps two at a time:

    make test

A clean clone runs both through `bash .ci/run`, which first installs what they use. The test command also runs the pair testbench of each kit at every corner on the extracted cells (`make characterise`). The cell's datasheets are `doc/qa_pair.rst` (SKY130) and `doc/qa_pair_sg13g2.rst` (SG13G2).

## 2 Sign-off

Sign-off is the command `signoff`, installed on the machine and needed by this project. Each kit has a configuration, `signoff/qavga_KIT.toml` (KIT is sky130 or sg13g2), that includes the locked specification `signoff/qavga_KIT.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item listed in `signoff/pending`, which also lists every cell, bench, view, check, fault and design-review finding of the specification and the plan that is not built yet.

## 3 Tools and packages

The table below lists what the flow uses. The Python packages are installed into `.venv/` by `.ci/run`, and the EDA tools must already be on PATH.

| Tool or package | Used for |
|---|---|
| numpy, scipy, pandas | tables, model and sizing |
| klayout (klayout.db) | layout generation and the structure check |
| klayout (`klayout -zz`) | the SG13G2 layout step, which runs inside KLayout with KLAYOUT_PATH set to the kit's KLayout folder so that the SG13_dev PCells load |
| pytest | tests |
| ngspice, magic, netgen, klayout | simulation, extraction, DRC and LVS, run by `signoff` |
| signoff | DRC, LVS, extraction and the specification table |

Every package that the requirements name is served, so no substitute is used.

## 4 Layout

| Path | Contents |
|---|---|
| `bohqa/` | the package: kits, parameters, netlist writer, layout generator and checks |
| `bohqa/kits/` | every layer, rule, device name and PCell of a kit |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/cases/` | test inputs written by the project, including the cell parameters |
| `tests/fixtures/` | files taken from elsewhere |
| `tests/faults/` | planted faults as patches |
| `doc/` | design review table and datasheets, including the kit tables |
