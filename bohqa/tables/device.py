# ---------------------------------------------------------------------------
# device.py   Core device tables against V_GS, V_DS and L
# ---------------------------------------------------------------------------

import math

import numpy
import pandas

from bohqa.errors import BohqaError
from bohqa.netlist import device_line
from bohqa.spice import read_columns, read_rows

GATE_POINTS  = 37
DRAIN_POINTS = 19
AC_FREQUENCY = 1e6
NOISE_FREQUENCIES = (1e6, 1e8)

# The SKY130 corner models shift the threshold with the instance's total
# width, so every length is swept at two finger counts
FINGER_COUNTS = (1, 8)

# Row order of every device table, on which the lookup relies
ORDER = ("w", "l", "vds", "vgs")
COLUMNS = ("kind", "w", "l", "vds", "vgs", "id_w", "gm_w", "gds_w", "cgg_w", "cdd_w", "cgd_w", "sid_1meg_w",
           "sid_100meg_w")


def grid(vdd, points):
    return [vdd * index / (points - 1) for index in range(points)]


class Sweep:
    """Each device type at every table length and width, all on one gate and one drain source."""

    name = "device"

    def shapes(self, kit):
        return [(fingers, length) for fingers in FINGER_COUNTS for length in kit.TABLE_LENGTHS]

    def supplies(self, context):
        return {"vdev_supply": context.corner.vdd}

    # ------------------------------------------------------------ netlist
    def circuit(self, context):
        kit = context.kit
        width = kit.TABLE_FINGER
        lines = ["vdev_supply dev_vdd 0 {vdd}",
                 "vdev_gn dev_gn 0 dc 0 ac 0", "vdev_dn dev_dn 0 dc 0 ac 0",
                 "vdev_gp dev_gp dev_vdd dc 0 ac 0", "vdev_dp dev_dp dev_vdd dc 0 ac 0"]
        for kind, rail in (("n", "0"), ("p", "dev_vdd")):
            for index, (fingers, length) in enumerate(self.shapes(kit)):
                tag = f"{kind}{index}"
                lines += [f"vdev_sg{tag} dev_g{kind} dev_g{tag} 0",
                          f"vdev_sd{tag} dev_d{tag} dev_d{kind} 0" if kind == "p" else
                          f"vdev_sd{tag} dev_d{kind} dev_d{tag} 0",
                          device_line(kit, f"dev_{tag}", (f"dev_d{tag}", f"dev_g{tag}", rail, rail), kind,
                                      fingers * width, length, fingers)]
            lines.append(f"hdev_{kind} dev_o{kind} 0 vdev_d{kind} 1")
        return lines

    # ------------------------------------------------------------ control
    def control(self, context):
        kit = context.kit
        vdd = context.corner.vdd
        gates, drains = grid(vdd, GATE_POINTS), grid(vdd, DRAIN_POINTS)
        step_gate, step_drain = gates[1], drains[1]
        count = len(self.shapes(kit))
        lines = []
        for kind in ("n", "p"):
            sign = 1 if kind == "n" else -1
            gate, drain = f"vdev_g{kind}", f"vdev_d{kind}"
            currents = " ".join(f"i(vdev_sd{kind}{index})" for index in range(count))
            # Half a step past the end, so that rounding cannot drop the last point
            stop_gate, stop_drain = sign * (vdd + step_gate / 2), sign * (vdd + step_drain / 2)
            lines += [f"dc {gate} 0 {stop_gate:.6g} {sign * step_gate:.6g} {drain} 0 {stop_drain:.6g} {sign * step_drain:.6g}",
                      f"wrdata dev_{kind}_dc.txt {currents}", "destroy all",
                      "unset wr_vecnames", "set appendwrite"]
            gate_terms = " ".join(f"real(i(vdev_sd{kind}{index})) imag(i(vdev_sg{kind}{index}))" for index in range(count))
            # The gate's current when the drain moves gives C_gd, the Miller term of a stage with gain
            drain_terms = " ".join(f"real(i(vdev_sd{kind}{index})) imag(i(vdev_sd{kind}{index})) "
                                   f"imag(i(vdev_sg{kind}{index}))" for index in range(count))
            noise_terms = " ".join(kit.noise_vector(f"xdev_{kind}{index}", kind) for index in range(count))
            for drain_level in drains:
                lines.append(f"alter {drain} dc = {sign * drain_level:.6g}")
                for gate_level in gates:
                    lines += [f"alter {gate} dc = {sign * gate_level:.6g}",
                              f"alter {gate} ac = 1", f"alter {drain} ac = 0",
                              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                              f"wrdata dev_{kind}_acg.txt {gate_terms}", "destroy all",
                              f"alter {gate} ac = 0", f"alter {drain} ac = 1",
                              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                              f"wrdata dev_{kind}_acd.txt {drain_terms}", "destroy all",
                              f"alter {gate} ac = 1", f"alter {drain} ac = 0"]
                    # One noise run gives every device's share of the summed drain current
                    low, high = NOISE_FREQUENCIES
                    lines += [f"noise v(dev_o{kind}) {gate} lin 2 {low:g} {high:g} 1", "setplot noise1",
                              f"wrdata dev_{kind}_noise.txt {noise_terms}", "destroy all"]
            lines += [f"alter {gate} dc = 0", f"alter {gate} ac = 0", f"alter {drain} dc = 0",
                      "unset appendwrite", "set wr_vecnames"]
        return lines

    # ------------------------------------------------------------ tables
    def read(self, context):
        kit = context.kit
        folder = context.folder
        vdd = context.corner.vdd
        gates, drains = grid(vdd, GATE_POINTS), grid(vdd, DRAIN_POINTS)
        shapes = self.shapes(kit)
        points = len(gates) * len(drains)
        omega = 2 * math.pi * AC_FREQUENCY
        frames = []
        for kind in ("n", "p"):
            sign = 1 if kind == "n" else -1
            direct = read_columns(folder / f"dev_{kind}_dc.txt", shapes, points,
                                  scale=sign * numpy.tile(gates, len(drains)))
            gate = read_rows(folder / f"dev_{kind}_acg.txt", 2 * len(shapes), points)
            drain = read_rows(folder / f"dev_{kind}_acd.txt", 3 * len(shapes), points)
            noise = read_rows(folder / f"dev_{kind}_noise.txt", len(shapes), 2 * points)
            for index, (fingers, length) in enumerate(shapes):
                width = fingers * kit.TABLE_FINGER
                density = noise[:, index].reshape(points, 2)
                vgs = numpy.tile(gates, len(drains))
                vds = numpy.repeat(drains, len(gates))
                frames.append(pandas.DataFrame({
                    "kind": kind, "w": width, "l": length, "vds": vds, "vgs": vgs,
                    "id_w": direct[:, index] / width,
                    "gm_w": sign * gate[:, 2 * index] / width,
                    "gds_w": sign * drain[:, 3 * index] / width,
                    "cgg_w": gate[:, 2 * index + 1] / omega / width,
                    "cdd_w": sign * drain[:, 3 * index + 1] / omega / width,
                    "cgd_w": -drain[:, 3 * index + 2] / omega / width,
                    "sid_1meg_w": density[:, 0] ** 2 / width,
                    "sid_100meg_w": density[:, 1] ** 2 / width,
                }))
        table = pandas.concat(frames, ignore_index=True)
        table = table.sort_values(["kind", *ORDER], kind="stable", ignore_index=True)[list(COLUMNS)]

        # The lookup keeps to the falling part of each curve, so a break only narrows its range
        from bohqa.tables.lookup import breaks
        broken = breaks(table)
        broken["bin"] = [kit.model_bin(kind, kit.TABLE_FINGER, length) for kind, length in zip(broken["kind"], broken["l"])]
        for (kind, width, length, name), rows in broken.groupby(["kind", "w", "l", "bin"], sort=True):
            context.notes.append(f"gm/ID of the {kit.DEVICES[kind]} at w = {width:g} um, l = {length:g} um "
                                 f"({name or 'one model'}) rises above its peak at {len(rows)} drain levels, "
                                 f"by up to {100 * rows['rise'].max():.1f}%")
        return {"device": table, "device_breaks": broken}
