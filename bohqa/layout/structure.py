# ---------------------------------------------------------------------------
# structure.py   Dummies, centroid and guard rings of drawn rows
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db

from bohqa.errors import BohqaError

CENTROID_TOLERANCE_NM = 1


# ---------------------------------------------------------------- reading
def _read(path):
    path = Path(path)
    if not path.is_file():
        raise BohqaError(f"layout file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        # KLayout appends the path and the method name to its message
        reason = re.split(r",? in file|: ", str(error))[0]
        raise BohqaError(f"layout file {path} cannot be read by KLayout ({reason})") from None
    tops = layout.top_cells()
    if not tops:
        raise BohqaError(f"layout file {path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise BohqaError(f"layout file {path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


# ---------------------------------------------------------------- flat cell
class FlatCell:
    """Merged layers of the top cell with the net of every gate and source/drain region."""

    def __init__(self, kit, layout, top):
        self.dbu = layout.dbu
        self.wiring = {name for join in (kit.DIFF_CONTACT, kit.TAP_CONTACT, *kit.STACK) for name in join}
        names = self.wiring | {*kit.IMPLANT.values(), *kit.TAP_IMPLANT.values(), *kit.WELL.values()}
        self.layers = {name: self._flat(kit, layout, top, name) for name in names if name}
        self.implants = sorted({name for name in (*kit.IMPLANT.values(), *kit.TAP_IMPLANT.values()) if name})

        # Where taps share the diffusion layer, a tap is diffusion with no gate
        diff_name, tap_name = kit.DIFF_CONTACT[0], kit.TAP_CONTACT[0]
        poly = self.layers[kit.STACK[0][0]]
        self.gates = self.layers[diff_name] & poly
        self.diff = self.layers[diff_name].interacting(self.gates)
        self.tap = self.layers[tap_name].not_interacting(self.gates)
        self.layers[tap_name] = self.tap
        self.sd = self.diff - poly
        self.net = self._extract(kit, top.name, poly)

    def _flat(self, kit, layout, top, name):
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    def _extract(self, kit, top_name, poly):
        extractor = db.LayoutToNetlist(top_name, self.dbu)

        # Keep the whole diffusion out of the netlist, because it runs under
        # the gates and would join every source to its drain.
        conductors = {name: self.layers[name] for name in self.wiring - {kit.DIFF_CONTACT[0]}}
        conductors.update(gates=self.gates, sd=self.sd)
        for name, region in conductors.items():
            extractor.register(region, name)
            extractor.connect(region)

        extractor.connect(self.gates, poly)
        extractor.connect(self.sd, self.layers[kit.DIFF_CONTACT[1]])
        for lower, cut, upper in (kit.TAP_CONTACT, *kit.STACK):
            extractor.connect(conductors[lower], conductors[cut])
            extractor.connect(conductors[cut], conductors[upper])
        extractor.extract_netlist()

        owner = {}
        circuit = extractor.netlist().circuit_by_name(top_name)
        for net in circuit.each_net():
            for region in (self.gates, self.sd):
                for polygon in extractor.shapes_of_net(net, region, True).each():
                    owner[polygon] = net.cluster_id
        return owner

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"


# ---------------------------------------------------------------- rows
class Row:
    """One merged diffusion polygon with its gates in order along it."""

    def __init__(self, cell, polygon):
        self.region = db.Region(polygon)
        self.box = polygon.bbox()
        gates = list(cell.gates.interacting(self.region).each())
        self.vertical = self._vertical(gates)
        self.ends = ("bottom", "top") if self.vertical else ("left", "right")
        self.name = f"row at {cell.um(self.box.center())}"

        self.gates = sorted(gates, key=self.position)
        sd = cell.sd.interacting(self.region)
        self.dummy = []
        for gate in self.gates:
            beside = list(sd.interacting(db.Region(gate)).each())
            nets = {cell.net.get(region) for region in beside}
            self.dummy.append(len(beside) >= 2 and nets == {cell.net.get(gate)})

    def _vertical(self, gates):
        """A row runs the way its gates are spaced, since a row of few wide fingers is taller than long."""
        if len(gates) < 2:
            return self.box.height() > self.box.width()
        centres = [gate.bbox().center() for gate in gates]
        spread_x = max(point.x for point in centres) - min(point.x for point in centres)
        spread_y = max(point.y for point in centres) - min(point.y for point in centres)
        return spread_y > spread_x

    def position(self, polygon):
        centre = polygon.bbox().center()
        return centre.y if self.vertical else centre.x


def _dummies(row):
    return [f"{row.name} has no dummy at its {end} end"
            for end, dummy in zip(row.ends, (row.dummy[0], row.dummy[-1])) if not dummy]


def _centroid(cell, row):
    units = {}
    for gate, dummy in zip(row.gates, row.dummy):
        if not dummy:
            units.setdefault(cell.net.get(gate), []).append(row.position(gate))
    if len(units) < 2:
        return []

    sizes = sorted({len(positions) for positions in units.values()})
    if len(sizes) > 1:
        return [f"{row.name} has pair devices of unequal size ({', '.join(map(str, sizes))} gates)"]
    centroids = sorted(sum(positions) / len(positions) * cell.dbu * 1000 for positions in units.values())
    if centroids[-1] - centroids[0] > CENTROID_TOLERANCE_NM:
        listed = ", ".join(f"{value / 1000:.3f}" for value in centroids)
        return [f"{row.name} is not common-centroid (centroids at {listed} um)"]
    return []


# ---------------------------------------------------------------- body
def _covered(region, layer):
    return (region - layer).is_empty()


def _clear(region, cell, names):
    return all((region & cell.layers[name]).is_empty() for name in names)


def _kind(kit, cell, row):
    """The device type of ROW from its implant, where a kit may leave one type undrawn."""
    for kind, implant in kit.IMPLANT.items():
        if implant and _covered(row.region, cell.layers[implant]):
            return kind
    plain = [kind for kind, implant in kit.IMPLANT.items() if implant is None]
    if plain and _clear(row.region, cell, cell.implants):
        return plain[0]
    return None


def _wells(kit, cell, row, kind):
    if kind is None:
        drawn = " or ".join(sorted(name for name in kit.IMPLANT.values() if name))
        if any(implant is None for implant in kit.IMPLANT.values()):
            return [f"{row.name} is neither wholly under {drawn} nor clear of it"]
        return [f"{row.name} is not under {drawn}"]
    problems = []
    own = kit.WELL[kind]
    if own and not _covered(row.region, cell.layers[own]):
        problems.append(f"{row.name} is outside {own}")
    for other in sorted({name for name in kit.WELL.values() if name and name != own}):
        if not (row.region & cell.layers[other]).is_empty():
            problems.append(f"{row.name} overlaps {other}")
    return problems


# ---------------------------------------------------------------- guard rings
def _rings(cell):
    """Closed tap rings as (ring, hole), innermost first."""
    rings = []
    for polygon in cell.tap.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            rings.append((hole.area(), db.Region(polygon), db.Region(hole)))
    return [(ring, hole) for _, ring, hole in sorted(rings, key=lambda entry: entry[0])]


def _guard(kit, cell, row, kind, rings):
    around = [ring for ring, hole in rings if _covered(row.region, hole)]
    if not around:
        opened = any(row.box.inside(polygon.bbox()) for polygon in cell.tap.each() if not polygon.holes())
        return [f"{row.name} has {'an open' if opened else 'no'} guard ring"]
    if kind is None:
        return []

    implant, well = kit.TAP_IMPLANT[kind], kit.WELL[kind]
    if implant and not _covered(around[0], cell.layers[implant]):
        return [f"{row.name} has a guard ring of the wrong type (not under {implant})"]
    if not implant and not _clear(around[0], cell, cell.implants):
        return [f"{row.name} has a guard ring of the wrong type (under {' or '.join(cell.implants)})"]
    if well and not _covered(around[0], cell.layers[well]):
        return [f"{row.name} has a guard ring outside {well}"]
    return []


# ---------------------------------------------------------------- check
def check(kit, path):
    layout, top = _read(path)
    cell = FlatCell(kit, layout, top)
    rows = [Row(cell, polygon) for polygon in cell.diff.interacting(cell.gates).each()]
    if not rows:
        return ["no transistor found"]

    rings = _rings(cell)
    problems = []
    for row in rows:
        kind = _kind(kit, cell, row)
        problems += _dummies(row)
        problems += _centroid(cell, row)
        problems += _wells(kit, cell, row, kind)
        problems += _guard(kit, cell, row, kind, rings)
    return problems
