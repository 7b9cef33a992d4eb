# ---------------------------------------------------------------------------
# passive.py   Resistor sheet, end and body terms, MIM capacitance
# ---------------------------------------------------------------------------

import math

import pandas

from bohqa.errors import BohqaError
from bohqa.spice import read_columns

# Two bodies per width, so that the ends drop out of the difference
LENGTHS = (10.0, 30.0)

# Two square capacitors, so that the area and perimeter terms separate
SIDES = (10.0, 30.0)

# Well below the corner of a megohm body, so the admittance is a bare R or C
FREQUENCY = 1e3

COLUMNS = ("device", "kind", "w", "sheet", "end", "cap_area", "cap_end", "cap_perimeter")


def _tag(*parts):
    return "_".join(f"{part:g}".replace(".", "p") if isinstance(part, float) else str(part) for part in parts)


class Sweep:
    """Resistor and MIM bodies on one AC drive, read in a single low-frequency point.

    Each resistor body is built twice. One copy is driven at r0 with r1 on a
    sense source, whose real current gives the resistance. The other has both
    ends on the drive and its body terminal on a sense source, whose imaginary
    current gives the capacitance to the substrate. Per-area terms are per um²
    of the drawn body at its width, edges included.
    """

    name = "passive"

    def bodies(self, kit):
        return [(kind, width, length) for kind in kit.RESISTORS for width in kit.RESISTOR_WIDTHS for length in LENGTHS]

    def plates(self, kit):
        return [(kind, side) for kind in kit.CAPACITORS for side in SIDES]

    # ------------------------------------------------------------ netlist
    def circuit(self, context):
        kit = context.kit
        lines = ["vpas_drive pas_drive 0 dc 0 ac 0"]
        for kind, width, length in self.bodies(kit):
            tag = _tag(kind, width, length)
            lines += [kit.resistor_line(f"pas_r_{tag}", ("pas_drive", f"pas_r_{tag}", "0"), kind, width, length),
                      f"vpas_r_{tag} pas_r_{tag} 0 0",
                      kit.resistor_line(f"pas_c_{tag}", ("pas_drive", "pas_drive", f"pas_c_{tag}"), kind, width, length),
                      f"vpas_c_{tag} pas_c_{tag} 0 0"]
        for kind, side in self.plates(kit):
            tag = _tag(kind, side)
            lines += [kit.capacitor_line(f"pas_m_{tag}", ("pas_drive", f"pas_m_{tag}"), kind, side, side),
                      f"vpas_m_{tag} pas_m_{tag} 0 0"]
        return lines

    # ------------------------------------------------------------ control
    def control(self, context):
        kit = context.kit
        terms = []
        for kind, width, length in self.bodies(kit):
            tag = _tag(kind, width, length)
            terms += [f"real(i(vpas_r_{tag}))", f"imag(i(vpas_c_{tag}))"]
        terms += [f"imag(i(vpas_m_{_tag(kind, side)}))" for kind, side in self.plates(kit)]
        return ["alter vpas_drive ac = 1",
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"wrdata pas_ac.txt {' '.join(terms)}",
                "destroy all",
                "alter vpas_drive ac = 0"]

    # ------------------------------------------------------------ tables
    def read(self, context):
        kit = context.kit
        path = context.folder / "pas_ac.txt"
        bodies, plates = self.bodies(kit), self.plates(kit)
        values = read_columns(path, range(2 * len(bodies) + len(plates)), 1)[0]
        if (values <= 0).any():
            raise BohqaError(f"{path} holds a resistance or capacitance that is not positive")
        omega = 2 * math.pi * FREQUENCY
        resistance = {body: 1 / values[2 * index] for index, body in enumerate(bodies)}
        body_cap = {body: values[2 * index + 1] / omega for index, body in enumerate(bodies)}
        plate_cap = {plate: values[2 * len(bodies) + index] / omega for index, plate in enumerate(plates)}
        rows = []

        # resistors, R = sheet * l / w + end
        short, long = LENGTHS
        for kind in kit.RESISTORS:
            for width in kit.RESISTOR_WIDTHS:
                sheet = (resistance[kind, width, long] - resistance[kind, width, short]) * width / (long - short)
                cap_area = (body_cap[kind, width, long] - body_cap[kind, width, short]) / (width * (long - short))
                rows.append({"device": kind, "kind": "resistor", "w": width, "sheet": sheet,
                             "end": resistance[kind, width, short] - sheet * short / width,
                             "cap_area": cap_area, "cap_end": body_cap[kind, width, short] - cap_area * width * short})

        # capacitors, C = cap_area * s^2 + cap_perimeter * 4 s for a square of side s
        small, large = SIDES
        determinant = 4 * small * large * (small - large)
        for kind in kit.CAPACITORS:
            c_small, c_large = plate_cap[kind, small], plate_cap[kind, large]
            rows.append({"device": kind, "kind": "capacitor",
                         "cap_area": 4 * (large * c_small - small * c_large) / determinant,
                         "cap_perimeter": (small ** 2 * c_large - large ** 2 * c_small) / determinant})

        table = pandas.DataFrame(rows, columns=list(COLUMNS))
        if (table[["sheet", "cap_area"]].fillna(1) <= 0).any().any():
            raise BohqaError(f"the passive terms of {kit.NAME} {context.corner.name} hold a sheet resistance or "
                             f"a capacitance per area that is not positive (from {path})")
        return {"passive": table}
