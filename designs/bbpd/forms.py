"""Writes the one-stage and direct-sampling front-end forms of the BBPD from its sized netlist,
for the energy floor study. `python designs/bbpd/forms.py` rewrites designs/bbpd/forms/."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = HERE / "bbpd.spice"
FOLDER = HERE / "forms"
SOURCE_NAME = "designs/bbpd/bbpd.spice"
GENERATOR_NAME = "designs/bbpd/forms.py"


class FormError(ValueError):
    """The source netlist lacks a part that a form is built from."""


# parameter groups and instances of the core, which every form keeps as they are
CORE_GROUPS = ("tail", "pair", "latchn", "latchp", "reset", "inverter1", "inverter2", "sr")
TAIL = ("XMT",)
LATCH = ("XM3", "XM4", "XM5", "XM6")
RESET = ("XM7", "XM8", "XM9", "XM10")
OUTPUT = ("XMIA", "XMIB", "XMIC", "XMID", "XMIE", "XMIF", "XMIG", "XMIH")
SR = ("XNA1", "XNA2", "XNA3", "XNA4", "XNB1", "XNB2", "XNB3", "XNB4")
PAIR = ("XM1A", "XM2A", "XM2B", "XM1B")

# the direct form's reference starts from the first layout's devices (the study's static threshold)
REFERENCE_PARAMETERS = "+ w_reference=0.15u l_reference_top=0.5u l_reference_bottom=1u\n+ ng_decouple=6 fw_decouple=1u l_decouple=1u"
REFERENCE = """* reference for the second input: the upper PMOS works in triode and the lower one in
* saturation, so their length ratio sets the level and trims the flip
XMVT VREF VSS VDD VDD sg13_lv_pmos w={w_reference} l={l_reference_top} ng=1
XMVB VSS VSS VREF VDD sg13_lv_pmos w={w_reference} l={l_reference_bottom} ng=1
XMVC VSS VREF VSS VSS sg13_lv_nmos w={ng_decouple*fw_decouple} l={l_decouple} ng={ng_decouple}"""


def read_source(text, where=SOURCE_NAME):
    """The .subckt line, its parameter lines by group and its instance lines by name."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt bbpd ")]
    if len(heads) != 1:
        raise FormError(f"{where} must hold exactly one .subckt bbpd, not {len(heads)}")
    start = heads[0]
    if "=" in lines[start]:
        raise FormError(f"{where}: the .subckt bbpd line must carry its parameters on + lines")

    groups = {}
    index = start + 1
    while index < len(lines) and lines[index].startswith("+"):
        first = lines[index][1:].split()[0].split("=")[0]
        group = first.split("_", 1)[1] if "_" in first else first
        groups[group] = lines[index]
        index += 1

    instances = {}
    for line in lines[index:]:
        words = line.split()
        if words and words[0][0] in "Xx":
            instances[words[0].upper()] = line
        if words and words[0].lower() == ".ends":
            break
    else:
        raise FormError(f"{where}: .subckt bbpd has no .ends")
    return lines[start], groups, instances


def take(table, names, kind):
    missing = [name for name in names if name not in table]
    if missing:
        raise FormError(f"{SOURCE_NAME} has no {kind} {', '.join(missing)}, which a form keeps")
    return [table[name] for name in names]


def rewire(line, nets):
    """An instance line with its drain and gate nets (words 1 and 2) renamed."""
    words = line.split(" ")
    for position, net in nets.items():
        words[position] = net
    return " ".join(words)


def form(text, name):
    head, groups, instances = read_source(text)
    core_groups = take(groups, CORE_GROUPS, "parameter group")
    core = [
        "* tail switch", *take(instances, TAIL, "instance"), "",
        None,
        "", "* cross-coupled latch", *take(instances, LATCH, "instance"),
        "", "* reset switches", *take(instances, RESET, "instance"),
        "", "* two inverters on each output", *take(instances, OUTPUT, "instance"),
        "", "* SR latch, EARLY = nand(SETB, LATE) and LATE = nand(RESETB, EARLY)", *take(instances, SR, "instance"),
    ]
    pair = dict(zip(PAIR, take(instances, PAIR, "instance")))

    if name == "one_stage":
        title = "* bbpd with one inverter on REF and one on CLK (one-stage front end)"
        parameters = take(groups, ("buffer1", "trim"), "parameter group") + core_groups
        front = [
            "* front end: each inverter inverts, so both pair gates fall at the edges",
            rewire(take(instances, ("XBR1N",), "instance")[0], {1: "REFG"}),
            rewire(take(instances, ("XBR1P",), "instance")[0], {1: "REFG"}),
            *take(instances, ("XRC",), "instance"),
            rewire(take(instances, ("XBC1N",), "instance")[0], {1: "VREF"}),
            rewire(take(instances, ("XBC1P",), "instance")[0], {1: "VREF"}),
        ]
        # the sides are swapped, so the REF side's device, whose gate falls first when REF is
        # early, turns off first and EARLY still means REF first
        inputs = ["* input pair, the CLK side's gate on the P side",
                  rewire(pair["XM1A"], {2: "VREF"}), rewire(pair["XM2A"], {2: "REFG"}),
                  rewire(pair["XM2B"], {2: "REFG"}), rewire(pair["XM1B"], {2: "VREF"})]
    elif name == "direct":
        title = "* bbpd sampling REF directly against a static reference (direct front end)"
        parameters = core_groups + REFERENCE_PARAMETERS.splitlines()
        front = REFERENCE.splitlines()
        inputs = ["* input pair, REF on the P side",
                  rewire(pair["XM1A"], {2: "REF"}), pair["XM2A"], pair["XM2B"], rewire(pair["XM1B"], {2: "REF"})]
    else:
        raise FormError(f"no form {name!r}; the forms are {', '.join(FORMS)}")

    position = core.index(None)
    body = front + [""] + core[:position] + inputs + core[position + 1:]
    lines = [f"* generated by {GENERATOR_NAME} from {SOURCE_NAME}", title, "", head, *parameters, "", *body, "", ".ends bbpd"]
    return "\n".join(lines) + "\n"


FORMS = ("one_stage", "direct")


def outputs(text):
    return {FOLDER / f"{name}.spice": form(text, name) for name in FORMS}


def main():
    try:
        text = SOURCE.read_text()
    except OSError as error:
        raise SystemExit(f"{SOURCE} cannot be read: {error}")
    try:
        written = outputs(text)
    except FormError as error:
        raise SystemExit(str(error))
    FOLDER.mkdir(exist_ok=True)
    for path, content in written.items():
        path.write_text(content)
        print(path.relative_to(HERE.parents[1]))


if __name__ == "__main__":
    sys.exit(main())
