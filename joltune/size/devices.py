import re
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from ..kit import KIT
from ..spice import models
from ..model import fit
from ..model.device import AllRegion, saturation_voltage

EPSILON_OXIDE = 3.9 * 8.854e-12     # F/m


class SizeError(Exception):
    pass


def oxide_capacitance(kit=KIT):
    """Gate oxide capacitance in F/um2 from the thickness in the kit's lv nmos model card."""
    text = (models(kit) / "sg13g2_moslv_parm.lib").read_text()
    match = re.search(r"toxo\s*=\s*'?([0-9.eE+-]+)", text)
    if not match:
        raise SizeError(f"the kit {kit} gives no toxo for its lv devices")
    return EPSILON_OXIDE / float(match.group(1)) * 1e-12


def overlap_length(kit=KIT):
    """Gate overlap of the source and drain in um, from the kit's lv nmos model card."""
    text = (models(kit) / "sg13g2_moslv_parm.lib").read_text()
    match = re.search(r"\blov\s*=\s*'?([0-9.eE+-]+)", text)
    if not match:
        raise SizeError(f"the kit {kit} gives no lov for its lv devices")
    return float(match.group(1)) * 1e6


def mim_capacitance(kit=KIT):
    """(F/um2, F/um) of the kit's MIM capacitor at its typical corner."""
    area = re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)", (models(kit) / "cornerCAP.lib").read_text())
    edge = re.search(r"CJSW=([0-9.eE+-]+)", (models(kit) / "capacitors_mod.lib").read_text())
    if not area or not edge:
        raise SizeError(f"the kit {kit} gives no MIM capacitance")
    return float(area.group(1)), float(edge.group(1))


class Devices:
    """The all-region fits of one corner, for devices of any fitted W and L in series and parallel."""

    def __init__(self, result, name):
        self.result = result
        self.name = name
        self.ut = result["thermal_voltage"]
        self.range = result["range"]

    def model(self, device, size):
        key = f"{size.type}_w{size.w:g}_l{size.l:g}"
        if key not in self.result["devices"]:
            raise SizeError(f"{device}: W {size.w:g} um, L {size.l:g} um is not a fitted {size.type} geometry")
        single = fit.models(self.result, key)[1]
        # a stack of equal devices sharing one gate acts as one device of the summed length
        return replace(single, specific_current=single.specific_current * size.parallel / size.series,
                       dibl=single.dibl / size.series, leakage=tuple(g * size.parallel for g in single.leakage))

    def gate_capacitance(self, device, size, cox, overlap):
        """Gate capacitance in weak inversion: the depletion share (n - 1)/n of the oxide over the
        channel, and the overlap at each end of every instance."""
        n = self.model(device, size).n
        instances = size.series * size.parallel
        return cox * (size.area * (n - 1) / n + 2 * overlap * size.w * instances)

    def inside(self, device, vds, vbs):
        low, high = self.range["vbs"]
        if not low - 1e-9 <= vbs <= high + 1e-9:
            raise SizeError(f"{device} at {self.name}: Vbs {vbs:.3f} V lies outside the fitted {low} to {high} V")
        if vds < self.range["vds"][0]:
            raise SizeError(f"{device} at {self.name}: Vds {1e3 * vds:.1f} mV lies below the fitted range")

    def current(self, device, size, vgs, vds, vbs):
        self.inside(device, vds, vbs)
        return float(self.model(device, size).current(vgs, vds, vbs, self.ut))

    def gate(self, device, size, current, vds, vbs):
        """Vgs at which the device carries current, refused above the fitted inversion coefficient."""
        self.inside(device, vds, vbs)
        model = self.model(device, size)
        try:
            vgs = brentq(lambda v: np.log(model.current(v, vds, vbs, self.ut) / current), -0.5, 1.5, xtol=1e-7)
        except ValueError:
            raise SizeError(f"{device} at {self.name}: no gate voltage carries {current:.3g} A") from None
        level = float(model.inversion(vgs, vds, vbs, self.ut))
        if level > self.range["inversion"][1]:
            raise SizeError(f"{device} at {self.name}: IC {level:.1f} lies above the fitted range")
        self.above_floor(device, level)
        return float(vgs)

    def above_floor(self, device, level):
        if level < self.range["inversion"][0]:
            raise SizeError(f"{device} at {self.name}: IC {level:.2g} lies below the fitted range, "
                            f"{self.range['inversion'][0]:g}")

    def point(self, device, size, vgs, vds, vbs):
        """Current, gm, gmb, gds, inversion coefficient and Vds,sat at one bias."""
        self.inside(device, vds, vbs)
        model = self.model(device, size)
        current = float(model.current(vgs, vds, vbs, self.ut))
        gm_id, gmb_id, gds_id = (float(v) for v in model.small_signal(vgs, vds, vbs, self.ut))
        level = float(model.inversion(vgs, vds, vbs, self.ut))
        self.above_floor(device, level)
        return {"id": current, "gm": gm_id * current, "gmb": gmb_id * current, "gds": gds_id * current,
                "ic": level, "vdsat": float(saturation_voltage(level, self.ut, model.n, model.dibl))}
