# ---------------------------------------------------------------------------
# sg13g2.py   SG13G2 layers, rules, devices and PCells
# ---------------------------------------------------------------------------

import glob
import os

NAME = "sg13g2"
VDD = 1.2
DBU = 0.001

# ---------------------------------------------------------------- devices
DEVICES = {
    "n": "sg13_lv_nmos",
    "p": "sg13_lv_pmos",
}
L_MIN = {"n": 0.13, "p": 0.13}
W_MIN = {"n": 0.15, "p": 0.15}
W_MAX = 100.0

# The PCells place no contacts on a finger under 0.3 um off the 10 nm grid
NARROW_FINGER = 0.3
NARROW_FINGER_GRID = 0.01

# Sizes in the netlist are in metres, with the model's own finger count
SIZE_UNIT = "u"
SIZE_KEYS = ("w", "l")
FINGER_KEY = "ng"
MODEL_LIB = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

# ---------------------------------------------------------------- PCells
PCELL_LIBRARY = "SG13_dev"
PCELL_TECHNOLOGY = "sg13g2"
PCELL_PATH = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"
PCELLS = {"n": "nmos", "p": "pmos"}

# PCell pins and labels, dropped after flattening, because Magic reads the
# Substrate pin of a PMOS as a substrate cut
PCELL_DROP = ("text", "metal1_pin", "poly_pin", "nwell_pin", "substrate")

# ---------------------------------------------------------------- layers
# Source, drain and tap share Activ, so taps are told apart by having no gate.
LAYERS = {
    "nwell":      (31, 0),
    "nwell_pin":  (31, 2),
    "diff":       (1, 0),
    "tap":        (1, 0),
    "poly":       (5, 0),
    "poly_pin":   (5, 2),
    "cont":       (6, 0),
    "psd":        (14, 0),
    "met1":       (8, 0),
    "metal1_pin": (8, 2),
    "via":        (19, 0),
    "met2":       (10, 0),
    "via2":       (29, 0),
    "met3":       (30, 0),
    "met2_label": (10, 25),
    "text":       (63, 0),
    "substrate":  (40, 0),
    "boundary":   (189, 4),
}

# Conductors bottom to top, with the cut that joins each to the next
STACK = [
    ("poly", "cont", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
]
DIFF_CONTACT = ("diff", "cont", "met1")
TAP_CONTACT = ("tap", "cont", "met1")

# N+ is the default doping, so only p+ is drawn
IMPLANT = {"n": None, "p": "psd"}
TAP_IMPLANT = {"n": "psd", "p": None}
WELL = {"n": None, "p": "nwell"}

# ---------------------------------------------------------------- rules (um)
RULES = {
    # gate and contacts
    "gate_ext":            0.18,
    "poly_space":          0.18,
    "poly_diff_space":     0.07,
    "cont":                0.16,
    "cont_space":          0.18,
    "cont_pitch":          0.36,
    "cont_diff_enc":       0.07,
    "cont_poly_enc":       0.07,
    "poly_cont_to_diff":   0.14,
    "met1_cont_end":       0.05,
    # metals and vias
    "met1_width":          0.16,
    "met1_space":          0.22,
    "met1_area":           0.09,
    "via":                 0.19,
    "via_space":           0.22,
    "met1_via_enc":        0.01,
    "met1_via_end":        0.05,
    "met2_width":          0.30,
    "met2_space":          0.21,
    "met2_via_end":        0.05,
    "met2_area":           0.144,
    "via2":                0.19,
    "via2_space":          0.22,
    "met2_via2_enc":       0.05,
    "met3_width":          0.30,
    "met3_space":          0.21,
    "met3_via2_enc":       0.05,
    # implants, wells and taps
    "implant_enc":         0.18,
    "nwell_enc_diff":      0.31,
    "nwell_enc_tap":       0.24,
    "nwell_space_ndiff":   0.31,
    "tap_width":           0.50,
    "ring_to_device":      0.50,
    "well_gap":            1.00,
    # wiring pitches of the row generator
    "riser_pitch":         0.50,
}

# ---------------------------------------------------------------- simulation
# Device tables: one finger of this width at each length
TABLE_FINGER  = 1.0
TABLE_LENGTHS = (0.13, 0.25, 0.5, 1.0)
# Lower than the pair bench's 0.325 V, because the wide slice-table tails
# need less headroom and the pair devices at ss_hot need more
SLICE_TAIL_VOLTAGE = 0.275
# DC levels of the ladder taps that the pass-gate study covers
LADDER_LEVELS = (0.30, 0.40, 0.50, 0.60, 0.70)
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
OSDI_PATH = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
MODEL_PATH = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
MODEL_SECTIONS = {"tt", "ss", "ff", "sf", "fs"}
PASSIVE_SETTINGS = {"res": ("typ", "bcs", "wcs"), "cap": ("typ", "bcs", "wcs")}


def model_lines(corner):
    """Model sections of one corner, as the sign-off runs load them."""
    folder = os.path.expandvars(MODEL_PATH)
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def model_bin(kind, w, l):
    """PSP is one scalable model, so no bin edge lies inside the tables."""
    return ""


# A noise run's share of one MOS instance, by lower-case instance name
NOISE_VECTOR = "onoise_n.{instance}.n{model}"


def noise_vector(instance, kind):
    return NOISE_VECTOR.format(instance=instance, model=DEVICES[kind])


def spice_init():
    return SPICE_INIT + [f"osdi {path}" for path in sorted(glob.glob(os.path.join(os.path.expandvars(OSDI_PATH), "*.osdi")))]


# ---------------------------------------------------------------- passive devices
# Resistors take r0 r1 body and the capacitor its top and bottom plates.
# Sizes are given in um and written in metres.
RESISTORS = {
    "rppd":  "rppd",
    "rhigh": "rhigh",
}
RESISTOR_WIDTHS = (0.5, 1.0, 2.0)
CAPACITORS = {
    "mim": "cap_cmim",
}


# R_int and R_out, and the high-value gate bias resistors
LOAD_RESISTOR = "rppd"
BIAS_RESISTOR = "rhigh"

# Spacing of the area estimate: GatPoly to GatPoly (Gat.b) between resistor
# bodies and MIM to MIM (MIM.b), from the kit's KLayout rule deck
RESISTOR_SPACE = 0.18
MIM_SPACE      = 0.60


def resistor_line(name, nets, kind, w, l):
    """One straight body, b counting the bends of the drawn resistor."""
    return f"X{name} {' '.join(nets)} {RESISTORS[kind]} w={w:.6g}u l={l:.6g}u b=0 m=1"


def capacitor_line(name, nets, kind, w, l):
    return f"X{name} {' '.join(nets)} {CAPACITORS[kind]} w={w:.6g}u l={l:.6g}u"
