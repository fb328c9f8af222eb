"""sky130 layers and the rules the generators draw to.

Rule names are those of the SkyWater SKY130 PDK documentation, section
"Periphery Rules"; device limits are from its section "Primitive Devices"
(the model ranges of sky130_fd_pr).
"""

GRID = 0.005

# gds layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "li1_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
}

# device limits: the outer edges of the model bins in the kit's tt model files
# magic: the device type that Magic's sky130A technology draws it as
DEVICES = {
    "pfet_01v8_lvt": {"polarity": "p", "magic": "pfetlvt", "l_min": 0.35, "l_max": 100.0, "w_min": 0.42,
                      "w_max": 100.0},
    "nfet_01v8_lvt": {"polarity": "n", "magic": "nfetlvt", "l_min": 0.15, "l_max": 8.0, "w_min": 0.42,
                      "w_max": 100.0},
    "pfet_01v8": {"polarity": "p", "magic": "pfet", "l_min": 0.15, "l_max": 100.0, "w_min": 0.42,
                  "w_max": 100.0},
}

# periphery rules, um
RULES = {
    "difftap.1": 0.15,    # diff and tap width
    "difftap.3": 0.27,    # diff to diff spacing
    "difftap.8": 0.18,    # nwell enclosure of p+ diff
    "difftap.9": 0.34,    # nwell spacing to n+ diff
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "difftap.11": 0.13,   # nwell spacing to p+ tap
    "poly.1a": 0.15,      # poly width
    "poly.2": 0.21,       # poly spacing
    "poly.4": 0.075,      # poly to diff spacing
    "poly.7": 0.25,       # diff extension past poly
    "poly.8": 0.13,       # poly extension past diff (end cap)
    "licon.1": 0.17,      # licon size
    "licon.2": 0.17,      # licon spacing
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.9": 0.11,      # poly licon to diff spacing, over psdm/nsdm
    "licon.11": 0.055,    # diff licon to gate spacing
    "licon.14": 0.19,     # poly licon to diff spacing
    "li.1": 0.17,         # li1 width
    "li.3": 0.17,         # li1 spacing
    "li.5": 0.08,         # li1 enclosure of licon, one direction
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,         # mcon spacing
    "ct.4": 0.0,          # li1 enclosure of mcon
    "m1.1": 0.14,         # met1 width
    "m1.2": 0.14,         # met1 spacing
    "m1.4": 0.03,         # met1 enclosure of mcon
    "m1.5": 0.06,         # met1 enclosure of mcon, one direction
    "via.1a": 0.15,       # via size
    "via.2": 0.17,        # via spacing
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, one direction
    "m2.1": 0.14,         # met2 width
    "m2.2": 0.14,         # met2 spacing
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via, one direction
    "nwell.1": 0.84,      # nwell width
    "nwell.2a": 1.27,     # nwell spacing
    "lvtn.1a": 0.38,      # lvtn width
    "lvtn.4b": 0.18,      # lvtn enclosure of gate
}
