"""IHP SG13G2 facts used by the sizing tool, the benches and the layout generators.

Only the standard library is imported here, so that KLayout's own Python can read it too.
"""

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = (NMOS, PMOS)
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
# the rppd PCell's least width and length, in um
RESISTOR_MIN = 0.5

# sizes in um
MIN_L = 0.13
MIN_W = 0.15
GRID = 0.005
FINGER_WIDTHS = (0.15, 0.2, 0.3, 0.5, 1.0, 2.0)

VDD = 1.2

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_LIBRARY = "cornerMOSlv.lib"
# the poly resistors at their typical sheet resistance, as signoff loads them at corners that set no res
RESISTOR_LIBRARY = "cornerRES.lib"
CAPACITOR_LIBRARY = "cornerCAP.lib"

# the MIM capacitor's area and edge terms at cap_typ, in F/um2 and F/um
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18
# least side of a MIM plate in um
MIM_MIN = 1.14


class KitError(ValueError):
    """A kit, device, corner or size that this project cannot use."""


def require(kit):
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; enatune works on {KIT} only")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_root(kit=KIT):
    require(kit)
    root = pdk_root() / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} is missing; set PDK_ROOT")
    return root


def models_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def klayout_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


def section(process, mismatch=False):
    """The cornerMOSlv section of a process corner, such as mos_ss or mos_tt_mismatch."""
    if process not in PROCESSES:
        raise KitError(f"process corner '{process}' is not one of {', '.join(PROCESSES)}")
    return f"mos_{process}" + ("_mismatch" if mismatch else "")


def finger_width(width, fingers):
    """The finger width in um of a device of total width `width` um, if the PCell can draw it."""
    if fingers < 1 or int(fingers) != fingers:
        raise KitError(f"finger count {fingers} is not a whole number of at least 1")
    finger = round(width / fingers, 6)
    if not any(abs(finger - allowed) < 1e-6 for allowed in FINGER_WIDTHS):
        allowed = ", ".join(f"{value:g}" for value in FINGER_WIDTHS)
        raise KitError(f"finger width {finger:g} um (w={width:g} um, ng={fingers}) is not one of the drawable widths {allowed} um")
    return finger


def check_length(length):
    if length < MIN_L - 1e-9:
        raise KitError(f"length {length:g} um is below the kit's minimum of {MIN_L:g} um")
    if abs(length / GRID - round(length / GRID)) > 1e-6:
        raise KitError(f"length {length:g} um is off the {GRID:g} um grid")
    return length


def environment(kit=KIT):
    """The process environment that the kit's .spiceinit expects."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = kit
    require(kit)
    return env


def copy_spiceinit(folder, kit=KIT):
    """Copy the kit's .spiceinit beside a deck, with ngspice held to one thread."""
    source = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    target = Path(folder) / ".spiceinit"
    shutil.copyfile(source, target)
    with open(target, "a") as handle:
        handle.write("\nset num_threads=1\n")
    return target


def deck_header(process="tt", temp=27.0, vdd=VDD, seed=None, mismatch=False, kit=KIT):
    """Model, temperature, supply and seed lines that follow a deck's title line."""
    require(kit)
    library = models_dir(kit) / MODEL_LIBRARY
    resistors = models_dir(kit) / RESISTOR_LIBRARY
    capacitors = models_dir(kit) / CAPACITOR_LIBRARY
    lines = [
        f".lib {library} {section(process, mismatch)}",
        f".lib {resistors} res_typ" + ("_mismatch" if mismatch else ""),
        f".lib {capacitors} cap_typ" + ("_mismatch" if mismatch else ""),
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def mim_capacitance(width, length):
    """Capacitance in F of a MIM plate of `width` by `length` um."""
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)
