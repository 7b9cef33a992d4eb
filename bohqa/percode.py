# ---------------------------------------------------------------------------
# percode.py   Per-code prediction study against the schematic
# ---------------------------------------------------------------------------

import math
from collections import Counter
from pathlib import Path

import numpy
import pandas

from bohqa import kits, path, pathcheck, qamodel, smallsignal, tables
from bohqa.errors import BohqaError
from bohqa.output import fresh, read_json
from bohqa.tables.datasheet import grid, heading

# Tail-node share of the peaking study, and the code whose peaking it takes
TAIL_SHARES  = (1.0, 0.5, 0.0)
PEAKING_CODE = qamodel.CODES - 1

# Runs of the block's benches per kit, against which the measured run times project
BLOCK_BENCHES = ("ac", "thd")

COST_KEYS = (("thd_seconds_mean", float), ("thd_runs", int), ("ac_seconds_mean", float), ("ac_runs", int),
             ("workers", int), ("wall_seconds", float))


# ---------------------------------------------------------------- inputs
def check_frame(folder, source, corners=None):
    """The comparison of the path check in FOLDER, refused where it or its run times are older than SOURCE, or
    where it lacks, repeats or adds a point of the check at CORNERS (the kit's corners, read from the tables
    folder's kit when not given)."""
    check = Path(folder) / "pathcheck" / "pathcheck.csv"
    fresh(check.with_name("cost.json"), "make pathcheck", source)
    frame = tables.read_table(fresh(check, "make pathcheck", source), pathcheck.COLUMNS,
                              ("code", "predicted", "schematic"))
    if not (frame["code"] == frame["code"].round()).all():
        raise BohqaError(f"{check}, column code: holds a code that is no whole number")
    frame["code"] = frame["code"].astype(int)
    if corners is not None:
        expected = {(corner, code, figure) for corner in corners for code in pathcheck.AC_CODES
                    for figure, _, _, _ in pathcheck.FIGURES if figure != "thd"}
        expected |= {(corner, code, "thd") for corner in corners for code in pathcheck.THD_CODES}
        found = list(zip(frame["corner"], frame["code"], frame["figure"]))
        repeated = {key for key, count in Counter(found).items() if count > 1}
        missing, stray = expected - set(found), set(found) - expected
        for words, keys in (("repeats", repeated), ("lacks", missing), ("holds a stray", stray)):
            if keys:
                corner, code, figure = sorted(keys)[0]
                raise BohqaError(f"{check} {words} {figure} at {corner} code {code}"
                                 f"{f' and {len(keys) - 1} more' if len(keys) > 1 else ''}, so run make "
                                 "pathcheck again")
    if frame["judged"].dtype != bool:
        raise BohqaError(f"{check}, column judged: holds a value that is neither True nor False")
    differences = pandas.to_numeric(frame["difference"], errors="coerce")
    judged = frame["judged"].to_numpy()
    if not numpy.isfinite(differences[judged]).all():
        raise BohqaError(f"{check}, column difference: a judged figure's difference is not a finite number")
    frame["difference"] = differences
    return frame


def cost(path_or_folder, kit):
    """Run times of one path check and their projection on the block's ac and thd benches."""
    target = Path(path_or_folder)
    target = target / "pathcheck" / "cost.json" if target.is_dir() else target
    found = read_json(target, "run-time file", f"no run times in {target}, so run make pathcheck first")
    if isinstance(found, dict) and set(found) - {key for key, _ in COST_KEYS}:
        raise BohqaError(f"{target} holds keys {', '.join(sorted(set(found) - {key for key, _ in COST_KEYS}))} "
                         "that no path check writes")
    values = {}
    for key, kind in COST_KEYS:
        value = found.get(key) if isinstance(found, dict) else None
        if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or value <= 0 or (kind is int and value != int(value))):
            raise BohqaError(f"{target} gives no usable {key}: {value!r}")
        values[key] = kind(value)
    corners = len(tables.corners(kit))
    runs = qamodel.CODES * corners
    for key, count in (("ac_runs", runs), ("thd_runs", len(pathcheck.THD_CODES) * corners)):
        if values[key] != count:
            raise BohqaError(f"{target} gives {key} = {values[key]}, not the {count} of a whole path check")
    values["block_runs"] = runs
    values["block_minutes"] = ((values["ac_seconds_mean"] + values["thd_seconds_mean"]) * runs
                               / values["workers"] / 60)
    return values


# ---------------------------------------------------------------- tables
def counts(frame):
    """Per judged figure: predictions within the tolerance, all of them, and the largest difference with its
    point, the lowest corner and code on a tie as the path check picks it."""
    found = {}
    for figure in pathcheck.JUDGED:
        rows = frame[frame["figure"] == figure]
        if rows.empty:
            raise BohqaError(f"the path check holds no {figure} rows")
        inside = int((rows["difference"].abs() <= pathcheck.TOLERANCE).sum())
        found[figure] = (inside, len(rows), pathcheck.worst(rows))
    return found


def worst_corner(frame):
    """Corner of the largest judged difference, the lowest corner, code and figure on a tie."""
    judged = frame[frame["figure"].isin(pathcheck.JUDGED)]
    return str(pathcheck.worst(judged)["corner"])


def loudest_corner(frame):
    """Corner of the greatest predicted code-0 noise, the lowest corner name on a tie."""
    rows = frame[(frame["figure"] == "noise") & (frame["code"] == 0)].sort_values("corner", kind="stable")
    if rows.empty:
        raise BohqaError("the path check holds no code-0 noise")
    return str(rows.loc[rows["predicted"].idxmax(), "corner"])


def by_code(frame, corner):
    """One row per code at CORNER: model and schematic of gain, bandwidth, peaking and noise."""
    rows = []
    chosen = frame[frame["corner"] == corner]
    for code in range(qamodel.CODES):
        entry = chosen[chosen["code"] == code].set_index("figure")
        missing = {"gain", "bandwidth", "peaking", "noise"} - set(entry.index)
        if missing:
            raise BohqaError(f"the path check has no {', '.join(sorted(missing))} at {corner} code {code}")
        row = [str(code)]
        for figure, form in (("gain", "{:.2f}"), ("bandwidth", "{:.2f}"), ("peaking", "{:.2f}"), ("noise", "{:.2f}")):
            predicted, measured = entry.at[figure, "predicted"], entry.at[figure, "schematic"]
            mark = "*" if entry.at[figure, "judged"] and abs(entry.at[figure, "difference"]) > pathcheck.TOLERANCE else ""
            row += [form.format(predicted), form.format(measured) + mark]
        rows.append(row)
    return rows


def thd_rows(frame):
    """THD at each code of the thd bench, model / schematic at every corner."""
    rows = frame[frame["figure"] == "thd"]
    corners = list(dict.fromkeys(rows["corner"]))
    found = []
    for code in sorted(set(rows["code"])):
        line = [str(code)]
        for corner in corners:
            entry = rows[(rows["corner"] == corner) & (rows["code"] == code)]
            if len(entry) != 1:
                raise BohqaError(f"the path check has no THD at {corner} code {code}")
            line.append(f"{entry['predicted'].iat[0]:.2f} / {entry['schematic'].iat[0]:.2f}")
        found.append(line)
    return corners, found


# ---------------------------------------------------------------- model studies
def model(kit, source, corner_name, tables_root, **knobs):
    sizing = path.load(source)
    corner = tables.corner(kit, corner_name)
    return smallsignal.Model(sizing, smallsignal.Corner.from_tables(kit, corner, tables_root), **knobs)


def peaking_study(kit, source, corner_name, tables_root):
    """Peaking and bandwidth of the low-gain codes with the first-stage tail nodes and C_gd scaled: table rows,
    and the code's peaking by case name."""
    rows, peaks = [], {}
    for name, knobs in ([(f"tail nodes at {share:.0%}", {"tail_node": share}) for share in TAIL_SHARES]
                        + [("no first-stage C_gd", {"gate_drain": 0.0}),
                           ("first-stage C_gs to ground", {"gate_source": 0.0})]):
        found = model(kit, source, corner_name, tables_root, **knobs)
        low = found.figures(PEAKING_CODE, noise=False)[0]
        middle = found.figures(PEAKING_CODE // 2 + 1, noise=False)[0]
        high = found.figures(0, noise=False)[0]
        peaks[name] = low["peaking_db"]
        rows.append([name, f"{low['peaking_db']:.2f}", f"{low['bw_ghz']:.2f}", f"{middle['peaking_db']:.2f}",
                     f"{middle['bw_ghz']:.2f}", f"{high['bw_ghz']:.3f}"])
    return rows, peaks


def noise_rows(kit, source, corner_name, tables_root):
    shares = model(kit, source, corner_name, tables_root).noise_shares(0)
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    rows = [[role, f"{value:.2f}", f"{100 * value ** 2 / total ** 2:.0f}"]
            for role, value in sorted(shares.items(), key=lambda item: -item[1])]
    return rows + [["total", f"{total:.2f}", "100"]]


# ---------------------------------------------------------------- sections
def sections(number, first, name, folder, source, shown):
    """The per-code sections of one kit's study, numbered NUMBER.FIRST onwards, and the run times of its check."""
    kit = kits.load(name)
    frame = check_frame(folder, source, [corner.name for corner in tables.corners(kit)])
    found = counts(frame)
    corner = worst_corner(frame)
    tables_root = Path(folder) / "tables"
    run = f"``make pathcheck`` (``python -m bohqa path-check --kit {name} --sizing {shown}``)"
    summary = [[figure, f"{inside} of {total}", f"{100 * worst['difference']:+.1f}%",
                f"{worst['corner']} code {int(worst['code'])}"] for figure, (inside, total, worst) in found.items()]
    text = [*heading(f"{number}.{first + 0}  Prediction against the schematic"),
            f"The path check runs the ac bench with ``.noise`` at every code and corner and the thd bench at codes "
            f"{', '.join(str(code) for code in pathcheck.THD_CODES)}, on the schematic of the sized path with the "
            f"kit's devices, resistors and MIM capacitors, from {run}. The bench drives the ladder taps, gate levels "
            "and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it "
            "adds the reserve as capacitors. The table below counts the raw predictions of sizing.json that lie "
            f"within {pathcheck.TOLERANCE:.0%} of the schematic and gives the largest difference of each figure, "
            "as the prediction's ratio to the schematic less one (the gain's in amplitude). Each miss stands in "
            "tests/cases/misses.csv.", "",
            grid(["Figure", "Within", "Largest", "At"], summary), ""]

    text += [*heading(f"{number}.{first + 1}  Every code at {corner}"),
             f"The table below gives every code at {corner}, the corner of the largest difference, from the same "
             "run: the 10 MHz gain in dB, the bandwidth in GHz, the peaking above the 10 MHz gain in dB and the "
             "input noise in nV/rtHz averaged over 1 MHz to 1 GHz, each as model then schematic. A star marks a "
             "figure outside the tolerance.", "",
             grid(["Code", "Gain", "Sch", "BW", "Sch", "Peak", "Sch", "Noise", "Sch"], by_code(frame, corner)), ""]

    corners, rows = thd_rows(frame)
    text += [*heading(f"{number}.{first + 2}  THD"),
             "The table below gives the THD in percent at each code of the thd bench, as model / schematic, from "
             "the same run. The model drives each first-stage gate by its charge, so that a gate whose slice "
             "clips loses its Miller load and takes more of the input, and it takes the recombination stage "
             "from the slice tables. The requirements hold only gain, bandwidth and noise to the 20%, so THD is "
             "printed without a tolerance, and the schematic's figure alone is judged against the limit.", "",
             grid(["Code", *corners], rows), ""]

    rows, peaks = peaking_study(kit, source, corner, tables_root)
    text += [*heading(f"{number}.{first + 3}  Peaking"),
             f"The low-gain codes peak above their 10 MHz gain. The table below gives the nodal model at {corner} "
             f"for code {PEAKING_CODE} and code {PEAKING_CODE // 2 + 1} (peaking in dB and bandwidth in GHz) and "
             "the code-0 bandwidth in GHz, with the capacitance from each first-stage tail node to ground "
             "(the tail's drain and the pair's source junctions) scaled, and with the first stage's C_gd left "
             f"out, from ``bohqa.percode.peaking_study`` on the sizing and tables of {run}.", "",
             grid(["First stage", f"Peak {PEAKING_CODE}", f"BW {PEAKING_CODE}", f"Peak {PEAKING_CODE // 2 + 1}",
                   f"BW {PEAKING_CODE // 2 + 1}", "BW 0"], rows), "",
             PEAKING.format(code=PEAKING_CODE, drawn=peaks[f"tail nodes at {TAIL_SHARES[0]:.0%}"],
                            bare=peaks[f"tail nodes at {TAIL_SHARES[-1]:.0%}"], open=peaks["no first-stage C_gd"],
                            grounded=peaks["first-stage C_gs to ground"],
                            schematic=float(frame[(frame["corner"] == corner) & (frame["code"] == PEAKING_CODE)
                                                  & (frame["figure"] == "peaking")]["schematic"].iat[0])),
             ""]

    noise_corner = loudest_corner(frame)
    text += [*heading(f"{number}.{first + 4}  Noise"),
             f"The table below splits the code-0 input noise of the nodal model at {noise_corner}, the corner of "
             "the greatest predicted noise, by source, each averaged over linear frequency as the total is, in "
             "nV/rtHz and in percent of the total power.", "",
             grid(["Source", "Noise", "Share"], noise_rows(kit, source, noise_corner, tables_root)), ""]

    timed = cost(folder, kit)
    text += [*heading(f"{number}.{first + 5}  Run time"),
             f"The path check took {timed['wall_seconds']:.0f} s of wall time on {timed['workers']} workers, one "
             f"ngspice thread each, for {timed['ac_runs']} ac runs with ``.noise`` ({timed['ac_seconds_mean']:.1f} s "
             f"each on average) and {timed['thd_runs']} thd runs ({timed['thd_seconds_mean']:.1f} s each). The "
             f"block's ac and thd benches take every code at every corner, {timed['block_runs']} runs of each, "
             f"which at these times project to {timed['block_minutes']:.1f} minutes on {timed['workers']} cores "
             "before the bias core, ladders and extraction add to the deck.", ""]
    return text, timed


PEAKING = """A clipped slice's first-stage tail node carries the capacitance of its 1 um tail and of the pair's
source junctions. Above g_m/(2 pi C) of the conducting device that capacitance holds the tail node still, so the
conducting device drives its middle node again and the clipped slices add gain that rises with frequency. Without
that capacitance the peaking of code {code} falls from {drawn:.1f} to {bare:.1f} dB, and without the first stage's C_gd
it grows to {open:.1f} dB, because the gate-drain feed-through is against the gain path. The tables hold no C_gb
apart from C_gs, so the model puts all of C_gg less C_gd of each first-stage device between its gate and the tail
node. With that capacitance to ground instead the peaking reads {grounded:.1f} dB, against {schematic:.1f} dB on the
schematic, so the split of the gate capacitance sets the model's peaking as much as the tail node does. Halving the tail-node capacitance would need a shorter or narrower
tail, and the tails are 1 um long at low density because a tail that gives way as the tail node rises with the
input leaves the clipped slices more residual gain (T-6 of doc/design_review.rst), which costs the gain range at
code 31. The peaking raises the bandwidth of the low-gain codes far above the bandwidth row, which code 0 sets, so
no binding row gains from reducing it."""
