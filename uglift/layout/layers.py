# ==============================================================
# layers.py  Layer map, from ihp-gdsfactory or the own table
# ==============================================================

# Own map, used when ihp-gdsfactory can't be imported.  Names follow
# ihp-gdsfactory's LayerMapIHP (layer name and purpose run together).
OWN = {
    "Activdrawing":       (1, 0),
    "GatPolydrawing":     (5, 0),
    "Contdrawing":        (6, 0),
    "nSDdrawing":         (7, 0),
    "Metal1drawing":      (8, 0),
    "Metal1pin":          (8, 2),
    "Metal1text":         (8, 25),
    "Metal2drawing":      (10, 0),
    "Metal2pin":          (10, 2),
    "Metal2text":         (10, 25),
    "pSDdrawing":         (14, 0),
    "Via1drawing":        (19, 0),
    "Via2drawing":        (29, 0),
    "Metal3drawing":      (30, 0),
    "Metal3pin":          (30, 2),
    "Metal3text":         (30, 25),
    "NWelldrawing":       (31, 0),
    "nBuLaydrawing":      (32, 0),
    "Substratedrawing":   (40, 0),
    "ThickGateOxdrawing": (44, 0),
    "Via3drawing":        (49, 0),
    "Metal4drawing":      (50, 0),
    "Metal4pin":          (50, 2),
    "Metal4text":         (50, 25),
    "TEXTdrawing":        (63, 0),
    "prBoundaryboundary": (189, 4),
}

# short names used by the generator
SHORT = {
    "activ": "Activdrawing",
    "poly": "GatPolydrawing",
    "cont": "Contdrawing",
    "psd": "pSDdrawing",
    "nwell": "NWelldrawing",
    "nbulay": "nBuLaydrawing",
    "tgo": "ThickGateOxdrawing",
    "m1": "Metal1drawing",
    "m1.pin": "Metal1pin",
    "m1.text": "Metal1text",
    "via1": "Via1drawing",
    "m2": "Metal2drawing",
    "m2.pin": "Metal2pin",
    "m2.text": "Metal2text",
    "via2": "Via2drawing",
    "m3": "Metal3drawing",
    "m3.pin": "Metal3pin",
    "m3.text": "Metal3text",
    "via3": "Via3drawing",
    "m4": "Metal4drawing",
    "m4.pin": "Metal4pin",
    "m4.text": "Metal4text",
    "boundary": "prBoundaryboundary",
}


def kit_map():
    """Layer numbers from ihp-gdsfactory, or None when it can't be imported."""
    try:
        from ihp.tech import LAYER
    except Exception:
        return None
    numbers = {}
    for name in OWN:
        layer = getattr(LAYER, name)
        numbers[name] = (int(layer[0]), int(layer[1]))
    return numbers


def layer_map(source="auto"):
    """Return (source, {name: (layer, datatype)}) for source auto, kit or own."""
    if source not in ("auto", "kit", "own"):
        raise ValueError(f"unknown layer source '{source}' (auto, kit or own)")
    if source in ("auto", "kit"):
        numbers = kit_map()
        if numbers is not None:
            return "kit", numbers
        if source == "kit":
            raise RuntimeError("ihp-gdsfactory can't be imported, so its layer map is not available")
    return "own", dict(OWN)


def number(short, numbers):
    """Layer and datatype of a short layer name."""
    return numbers[SHORT[short]]
