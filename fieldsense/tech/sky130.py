import sys
from pathlib import Path

from .. import abstract, magic
from .common import Device, KitError, check_range, kit_root, size_name

NAME = "sky130"
PDK = "sky130A"               # the kit's folder under PDK_ROOT, and the technology of Magic's cells
LIBNAME = "fs"
GRID = 5                      # nm
PLACEMENT_PITCH = 5           # nm

# SPICE
DEVICES = {
    "nhv": Device("sky130_fd_pr__nfet_g5v0d10v5", "sky130::sky130_fd_pr__nfet_g5v0d10v5"),
    "phv": Device("sky130_fd_pr__pfet_g5v0d10v5", "sky130::sky130_fd_pr__pfet_g5v0d10v5"),
    # Magic extracts a 2.85 um wide xhigh_po body as the _2p85 subcircuit, which takes l alone.
    "rpoly": Device("sky130_fd_pr__res_xhigh_po_2p85", "sky130::sky130_fd_pr__res_xhigh_po_2p85", fixed=(("w", 2.85),)),
    "cmim": Device("sky130_fd_pr__cap_mim_m3_1", "sky130::sky130_fd_pr__cap_mim_m3_1"),
    "pnp": Device("sky130_fd_pr__pnp_05v5_W3p40L3p40", "sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40", fixed=(("w", 3.4), ("l", 3.4))),
}
SIZE_SUFFIX = ""              # w and l are written in um without a scale suffix
# The combined models, which signoff simulates, bin lengths to 20.2 um. The discrete files under
# libs.tech/ngspice go to 100 um, but a longer device fails to find its bin in the combined ones.
L_MAX = 20.0                  # um
W_MIN = 0.42
L_MIN = {"nhv": 0.5, "phv": 0.5}   # um, lmin of the kit's generators


def _root():
    return kit_root(PDK)


def spice_models(corner="tt"):
    """The ngspice lines that load the kit's device models at a process corner."""
    return [f".lib {_root()}/combined/sky130.lib.spice {corner}"]


def resistor_models(corner="typ"):
    """None: every process corner of sky130.lib.spice loads the typical resistors with the devices."""
    if corner != "typ":
        raise ValueError(f"no resistor corner '{corner}' apart from the process corner: the corner is typ")
    return []


def cap_models(corner="tt"):
    """The ngspice lines that load the MIM model; the process corner's library holds it."""
    return spice_models(corner)


# MATCHING AND HAND MODEL
# Threshold mismatch per device (V um) from the statistical models, and EKV constants fitted to ngspice
# at 50 nA, tt, 27 C (the fit is logged in doc/design.rst).
AVT = {"nhv": 8.2e-3, "phv": 12.0e-3}
SLOPE_FACTOR = {"nhv": 1.41, "phv": 1.35}
SPECIFIC_CURRENT = {"nhv": 192e-9, "phv": 80e-9}
# Threshold (V) at ss, -40 C that the EKV constants above give the kit's diode-connected 10/20 um devices at 70 nA
# and 1 uA, within 30 mV.
VT_COLD = {"nhv": 0.88, "phv": 1.19}
# sky130_fd_pr__pnp_05v5_W3p40L3p40 (models_bjt.spice) at tt: saturation current (A) of one device, forward
# emission coefficient, current gain, and the temperature constants of Is and beta about TNOM (C).
PNP = {"is": 7.152e-18, "nf": 1.0009, "bf": 18.74, "xti": 5.0, "eg": 1.125, "xtb": 1.692, "tnom": 30.0, "area": False,
       "size": (3.4, 3.4)}
# Body TC of res_xhigh_po (models_resistors.spice: tc1, tc2 and tnom). The body's value is an expression, so ngspice
# leaves the TC out (design review, L6), and the hand analysis carries it.
RPOLY_TC = (-2.47e-3, 2.7e-6, 25.0)
RPOLY_TC_SIMULATED = False
# Body mismatch of res_xhigh_po (relative, per um of sqrt(w l)) from models_global.spice. The heads' own mismatch
# moves a 100 kOhm unit by about 0.002 %, so it is left out. The kit models no width or length mismatch.
RESISTOR_MISMATCH = {"sheet": 4.64e-2, "width": 0.0, "length": 0.0}

# MIM CAPACITOR MODEL
# sky130_fd_pr__cap_mim_m3_1 in the combined models at tt: sw_cap_mim_ca on (w + sw_cap_mim_dw)(l + sw_cap_mim_dw).
CMIM_AREA = 2.0e-15           # F/um2
CMIM_PERIMETER = 0.0          # F/um
CMIM_GROW = 0.15              # um added to w and to l
CMIM_RANGE = (2.0, 30.0)      # um, wmin and wmax of the generator, for w and l alike

# GDS LAYERS
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20)}
LAYERS["resistor"] = (66, 13)                    # poly.res, the body of a poly resistor
LAYERS.update({"met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)})
TERMINAL_CHAIN = [("licon", "li"), ("mcon", "met1")]
TERMINAL_LAYER = "metal1"

# DRAWING (Magic paint types, sizes in nm)
METALS = ["metal1", "metal2", "metal3"]
WIRE = {"metal1": 230, "metal2": 300, "metal3": 400}
VIAS = {
    ("metal1", "metal2"): [("via1", 130), ("metal1", 160), ("metal2", 160)],
    ("metal2", "metal3"): [("via2", 140), ("metal2", 200), ("metal3", 200)],
}
TAP_WIDTH = 600
TAP = {"p": ("mvpsubdiff", "mvpsubdiffcont"), "n": ("mvnsubdiff", "mvnsubdiffcont")}
NWELL = "nwell"
NWELL_ENCLOSURE = 600         # of an n tap ring
DEVICE_SPACE = 600            # between diffusions of separate devices
RING_SPACE = 1000             # from a device to the inner edge of its tap ring
TAP_REACH = 15000             # LU.2 and LU.3: diffusion to the nearest tap

# RESISTOR
# Hand model of res_xhigh_po at tt (models_resistors.spice of the combined models): 2000 ohm/sq over
# leff = l - 0.0592 and weff = w - 0.056, and each head 188.2/(weff + 1.41) ohm, for w from 0.69 um.
RPOLY_W = 2.85                # um, the width drawn
RPOLY_W_MIN = 0.69            # um; narrower bodies crowd the current, which the hand model leaves out
RPOLY_L_MIN = 0.5             # um, the generator's lmin
RPOLY_SHEET = 2000.0          # ohm/sq
RPOLY_DL = -0.0592            # um, leff - l
RPOLY_DW = -0.056             # um, weff - w
RPOLY_HEAD = (188.2, 1.354)   # ohm um and um: each head is 188.2/(w + 1.354)
# The generator centres the body on its origin, so l must be a whole number of 10 nm for both ends to lie on the grid.
RPOLY_GRID = 0.01             # um
RPOLY_SPACE = 480             # nm between bodies, the generator's own res_spacing

# MIM ARRAY
# GDS layers of the unit that abstract.read_cmim reads (the generator writes its MIM contacts on via3), and the
# metals of its plates. The unit brings its bottom plate up to metal4 in a via3 column on its right.
CMIM_LAYERS = {"cap": LAYERS["capm"], "top": LAYERS["met4"], "bottom": LAYERS["met3"], "cut": LAYERS["via3"]}
CMIM_METALS = {"top": "metal4", "bottom": "metal3"}
CAP_GAP = (1200, 1200)        # nm between unit outlines, the generator's own array spacing (capm.2b)
CAP_BUS = (1000, 400)         # width of the TOP bus on metal4 and its space to the units (m4.5ab)
CAP_TIE = None                # dummies tie their top plates to the bottom plate's metal4 column

# RULES (nm)
LICON = 170                   # licon.1
MCON = 170                    # mcon.1
TAP_LI = 370                  # our choice, 100 each side of the contacts (li.5 asks 80)

# RING CHECK
# Straps from the tap up, each with the margin (nm) at the ring's edges that it may leave bare. The li of
# tap_bar is inset on the tap, so its margin is that inset (115 nm) itself.
RING_CHECK = {"tap": LAYERS["tap"], "diff": LAYERS["diff"], "poly": LAYERS["poly"], "cuts": [LAYERS["licon"], LAYERS["mcon"]],
              "straps": [(LAYERS["li"], (TAP_WIDTH - TAP_LI) // 2), (LAYERS["met1"], 100)],
              "labels": [LAYERS["met1.label"], LAYERS["met1.pin"]],
              "implant": {"p": LAYERS["psdm"], "n": LAYERS["nsdm"]}, "nwell": LAYERS["nwell"]}


def tap_bar(canvas, box, kind):
    """A straight tap of TAP_WIDTH, contacted along its middle and strapped on metal1."""
    diffusion, contact = TAP[kind]
    x0, y0, x1, y1 = box
    along_x = x1 - x0 >= y1 - y0
    if (y1 - y0 if along_x else x1 - x0) != TAP_WIDTH:
        raise ValueError(f"tap bar {box} is not {TAP_WIDTH} nm wide")
    for inset, layer in ((0, diffusion), ((TAP_WIDTH - LICON) // 2, contact), ((TAP_WIDTH - TAP_LI) // 2, "locali"),
                         ((TAP_WIDTH - MCON) // 2, "viali"), (0, "metal1")):
        canvas.rect(layer, (x0, y0 + inset, x1, y1 - inset) if along_x else (x0 + inset, y0, x1 - inset, y1))


# DEVICES

def _magicrc():
    return _root() / "magic" / f"{PDK}.magicrc"


DEVICE_PROC = """
proc fs_device {name gencell args} {
    cellname create fs_scratch
    load fs_scratch
    box 0 0 0 0
    magic::gencell $gencell dev {*}$args
    select top cell
    flatten $name
    load $name
    cellname delete fs_scratch
    save $name
    gds write $name.gds
}
"""


def device_cell(kind, w, l):
    return f"{LIBNAME}_{kind}_w{size_name(w)}_l{size_name(l)}"


def _mos_arguments(kind, w, l):
    check_range(sys.modules[__name__], kind, w, l)
    return f"w {w:g} l {l:g} nf 1 guard 0 topc 1 botc 0 full_metal 1"


def _rpoly_arguments(kind, w, l):
    if w != RPOLY_W:
        raise KitError(f"{NAME} draws {kind} {RPOLY_W} um wide only, not {w} um")
    return f"w {w:g} l {l:g} m 1 nx 1 guard 0 vias 1"


ARGUMENTS = {"nhv": _mos_arguments, "phv": _mos_arguments}   # of the generator, for each kind drawn
ARGUMENTS["rpoly"] = _rpoly_arguments


def _cmim_arguments(kind, w, l):
    low, high = CMIM_RANGE
    if not (low <= w <= high and low <= l <= high):
        raise ValueError(f"{kind} {w}/{l} lies outside the generator's range ({low} to {high} um)")
    return f"w {w:g} l {l:g} nx 1 ny 1"


ARGUMENTS["cmim"] = _cmim_arguments


def generate_devices(requests, folder):
    """Generate each (kind, w, l) with Magic's generator; returns {(kind, w, l): Abstract}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [DEVICE_PROC]
    for kind, w, l in sorted(set(requests)):
        if kind not in ARGUMENTS:
            raise KitError(f"{NAME} draws no {kind} device yet")
        lines.append(f"fs_device {device_cell(kind, w, l)} {DEVICES[kind].generator} {ARGUMENTS[kind](kind, w, l)}")
    magic.run(_magicrc(), "\n".join(lines), folder, "devices")
    return {(kind, w, l): abstract.read(sys.modules[__name__], kind, folder / f"{device_cell(kind, w, l)}.gds",
                                        device_cell(kind, w, l))
            for kind, w, l in set(requests)}


def write_layout(canvas, folder, devices_folder):
    """Export the canvas through laygo2's Magic interface and stream it out; returns the GDS path."""
    return magic.export(canvas, _magicrc(), Path(folder), Path(devices_folder))
