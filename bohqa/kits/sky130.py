# ---------------------------------------------------------------------------
# sky130.py   SKY130 layers, rules and devices
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

NAME = "sky130"
VDD = 1.8
DBU = 0.001

# ---------------------------------------------------------------- devices
DEVICES = {
    "n": "sky130_fd_pr__nfet_01v8",
    "p": "sky130_fd_pr__pfet_01v8",
}
L_MIN = {"n": 0.15, "p": 0.15}
W_MIN = {"n": 0.42, "p": 0.42}
W_MAX = 100.0
MODEL_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# Sizes in the netlist are in um, as the models are scaled
SIZE_UNIT = ""
SIZE_KEYS = ("W", "L")
FINGER_KEY = "nf"

# ---------------------------------------------------------------- layers
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "li":     (67, 20),
    "li_pin": (67, 16),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "boundary": (235, 4),
}

# Conductors bottom to top, with the cut that joins each to the next
STACK = [
    ("poly", "licon", "li"),
    ("li", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
]
DIFF_CONTACT = ("diff", "licon", "li")
TAP_CONTACT = ("tap", "licon", "li")

# Implant over the source and drain, and over the tap of the body
IMPLANT = {"n": "nsdm", "p": "psdm"}
TAP_IMPLANT = {"n": "psdm", "p": "nsdm"}
WELL = {"n": None, "p": "nwell"}

# ---------------------------------------------------------------- rules (um)
RULES = {
    # diffusion and gate
    "diff_space":          0.27,
    "gate_ext":            0.13,
    "sd_end":              0.31,
    "sd_inner":            0.33,
    "poly_space":          0.21,
    # contacts
    "licon":               0.17,
    "licon_space":         0.17,
    "licon_diff_enc":      0.06,
    "licon_pitch":         0.34,
    "poly_pad":            0.33,
    "poly_pad_gap":        0.155,
    "poly_licon_enc":      0.08,
    "npc_enc":             0.10,
    "li_width":            0.17,
    "li_space":            0.17,
    "li_licon_end":        0.08,
    "mcon":                0.17,
    "mcon_space":          0.19,
    "met1_mcon_enc":       0.03,
    "met1_mcon_end":       0.06,
    # metals and vias
    "met1_width":          0.26,
    "met1_space":          0.14,
    "via":                 0.15,
    "via_space":           0.17,
    "met1_via_enc":        0.055,
    "met1_via_end":        0.085,
    "met2_width":          0.32,
    "met2_space":          0.14,
    "met2_via_end":        0.085,
    "via2":                0.20,
    "via2_space":          0.20,
    "met2_via2_enc":       0.04,
    "met2_via2_end":       0.085,
    "met3_width":          0.34,
    "met3_space":          0.30,
    "met3_via2_enc":       0.07,
    # implants, wells and taps
    "implant_enc":         0.125,
    "nwell_enc_diff":      0.18,
    "nwell_enc_tap":       0.18,
    "nwell_space_ndiff":   0.34,
    "tap_width":           0.29,
    "ring_to_device":      0.40,
    "well_gap":            0.70,
    # wiring pitches of the row generator
    "riser_pitch":         0.48,
}

# ---------------------------------------------------------------- simulation
# Device tables: one finger of this width at each length
TABLE_FINGER  = 1.0
TABLE_LENGTHS = (0.15, 0.25, 0.5, 1.0)
# Each slice-table tail stands on this voltage, as in the pair bench
SLICE_TAIL_VOLTAGE = 0.25
# DC levels of the ladder taps that the pass-gate study covers
LADDER_LEVELS = (0.45, 0.60, 0.75, 0.90, 1.05)
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
MODEL_SECTIONS = {"tt", "ss", "ff", "sf", "fs"}
PASSIVE_SETTINGS = {"res": ("typ", "low", "high"), "cap": ("typ", "low", "high")}


def _section(path, name):
    text = Path(path).read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise FileNotFoundError(f"no section {name} in {path}")
    for line in found[1].split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            yield from _section(Path(path).parent / words[1].strip("\"'"), words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1].strip(chr(34) + chr(39))}"
        elif line.startswith("."):
            yield line


def model_lines(corner):
    """Model cards of one corner, the passive corner swapped in as sign-off does."""
    library = os.path.expandvars(MODEL_LIB)
    lines = list(_section(library, corner.process))

    # The kit pairs its passive corners with typical devices only
    if corner.res != "typ":
        swapped = []
        for line in lines:
            line = line.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
            swapped.append(line.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}"))
        lines = swapped
    return lines


# A noise run's share of one MOS instance, by lower-case instance name
NOISE_VECTOR = "onoise.m.{instance}.m{model}"


def noise_vector(instance, kind):
    return NOISE_VECTOR.format(instance=instance, model=DEVICES[kind])


def spice_init():
    return list(SPICE_INIT)


_BINS = {}


def model_bin(kind, w, l):
    """The binned model that the kit picks for one finger of w by l um."""
    if kind not in _BINS:
        library = Path(os.path.expandvars(MODEL_LIB)).parent / "continuous" / "models_fet.spice"
        text = library.read_text()
        body = re.search(rf"^\.subckt\s+{DEVICES[kind]}\s.*?^\.ends", text, re.S | re.M)[0]
        bins = []
        for name, card in re.findall(r"^\.model\s+(\S+)\s+[np]mos(.*?)(?=^\.model|\Z)", body, re.S | re.M):
            limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-\d.eE+]+)", card))
            bins.append((name, *(float(limits[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))))
        _BINS[kind] = bins
    for name, lmin, lmax, wmin, wmax in _BINS[kind]:
        if lmin <= l < lmax and wmin <= w < wmax:
            return name
    return ""


# ---------------------------------------------------------------- passive devices
# Resistors take r0 r1 body and the capacitor its top and bottom plates.
# Sizes are in um, as the models are scaled.
RESISTORS = {
    "res_high_po":  "sky130_fd_pr__res_high_po",
    "res_xhigh_po": "sky130_fd_pr__res_xhigh_po",
}
RESISTOR_WIDTHS = (0.35, 0.69, 1.41)
CAPACITORS = {
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


# R_int and R_out, and the high-value gate bias resistors
LOAD_RESISTOR = "res_high_po"
BIAS_RESISTOR = "res_xhigh_po"

# Spacing of the area estimate: precision poly resistor to resistor and MIM
# to MIM (capm.2a), from the kit's Magic technology file
RESISTOR_SPACE = 0.21
MIM_SPACE      = 0.84


def resistor_line(name, nets, kind, w, l):
    return f"X{name} {' '.join(nets)} {RESISTORS[kind]} w={w:.6g} l={l:.6g}"


def capacitor_line(name, nets, kind, w, l):
    return f"X{name} {' '.join(nets)} {CAPACITORS[kind]} w={w:.6g} l={l:.6g}"
