import re

from ..kit import KIT, KitError, kit_root

GRID = 0.005

# design rules in um, keyed by the kit's rule name
RULES = {
    "Gat.c": 0.18,     # GatPoly end cap past Activ
    "Gat.d": 0.07,     # GatPoly space to Activ
    "Cnt.a": 0.16,     # Cont size, square
    "Cnt.b": 0.18,     # Cont space
    "Cnt.c": 0.07,     # Activ enclosure of Cont
    "Cnt.f": 0.11,     # Cont on Activ space to GatPoly
    "M1.b": 0.18,      # Metal1 space
    "M1.c1": 0.05,     # Metal1 end cap over Cont
    "M1.d": 0.09,      # Metal1 area, um2
    "V1.a": 0.19,      # Via1 size, square
    "V1.b": 0.22,      # Via1 space
    "V1.c1": 0.05,     # Metal1 end cap over Via1
    "M2.c1": 0.05,     # Metal2 end cap over Via1
    "Vn.a": 0.19,      # Via2 size, square
    "Mn.c1": 0.05,     # Metal end cap over Via2
    "Mn.d": 0.144,     # Metal2 and Metal3 area, um2
    "pSD.a": 0.31,     # pSD width
    "pSD.c": 0.18,     # pSD enclosure of P+ Activ in NWell
    "pSD.c1": 0.03,    # pSD enclosure of P+ Activ in PWell
    "pSD.d1": 0.03,    # pSD space to N+ Activ in NWell
    "pSD.i": 0.30,     # pSD enclosure of a PFET gate
    "pSD.j": 0.30,     # pSD space to an NFET gate
    "NW.a": 0.62,      # NWell width
    "NW.b1": 1.80,     # PWell width between NWells of different nets
    "NW.c": 0.31,      # NWell enclosure of P+ Activ
    "NW.e": 0.24,      # NWell enclosure of an NWell tie
    "NW.f": 0.24,      # NWell space to a substrate tie
    "NBL.f": 0.50,     # nBuLay space to unrelated P+ Activ
    "nmosi.b": 1.24,   # nBuLay enclosure of isolated-well Activ
    "nmosi.c": 0.39,   # NWell space to isolated-well Activ
    "nmosi.d": 0.62,   # NWell over nBuLay ring width
}

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "nwell": "NWell.drawing",
    "nbulay": "nBuLay.drawing",
    "psd": "pSD.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "metal2_pin": "Metal2.pin",
    "metal2_text": "Metal2.text",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
    "metal3_pin": "Metal3.pin",
    "metal3_text": "Metal3.text",
}


def read_layer_map(kit=KIT):
    lyp = kit_root(kit) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise KitError(f"no layer properties file in kit {kit}")
    text = lyp.read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)</source>", block)
        if name and source:
            found[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise KitError(f"layer {name} is missing from the kit's layer map")
        layers[key] = found[name]
    return layers


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) > 1e-6:
        whole = int(steps) + (1 if steps > 0 else 0)
    return round(whole * GRID, 4)
