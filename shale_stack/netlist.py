# ngspice joins a node named GND (any case) to node 0, even as a subcircuit port,
# so the ground port is VSS and a bench can put its own source in the return.
HBT_STACK_PORTS = ["OUT", "MID", "IN", "B1", "B2", "VCC", "VSS"]
STACK_PA_PORTS = ["RFIN", "RFOUT", "VCC", "VDD_LV", "TRAP", "B1", "MID", "B2", "VSS"]


def microns(value):
    return f"{value * 1e6:.6g}u"


def npn(name, collector, base, emitter, array):
    return f"X{name} {collector} {base} {emitter} VSS npn13G2 Nx={array.nx}"


def cmim(name, top, bottom, cap):
    return f"X{name} {top} {bottom} cap_cmim w={microns(cap.w)} l={microns(cap.l)}"


def rppd(name, first, second, resistor):
    return (f"X{name} {first} {second} VSS rppd w={microns(resistor.w)} "
            f"l={microns(resistor.l)} b={resistor.bends}")


def q1_base(index):
    return f"b1_{index}"


def q2_base(index):
    return f"b2_{index}"


def hbt_stack(design):
    lines = [f".subckt hbt_stack {' '.join(HBT_STACK_PORTS)}"]

    lines.append("* Q1: driven switch, own input cap and dc ballast per instance")
    for index in range(design.q1.instances):
        base = q1_base(index)
        lines.append(npn(f"Q1_{index}", "MID", base, "VSS", design.q1))
        lines.append(cmim(f"CIN_{index}", "IN", base, design.q1_coupling))
        lines.append(rppd(f"RB1_{index}", base, "B1", design.q1_ballast))

    lines.append("* Q2: stacked switch, own CB and dc ballast per instance")
    for index in range(design.q2.instances):
        base = q2_base(index)
        lines.append(npn(f"Q2_{index}", "OUT", base, "MID", design.q2))
        lines.append(cmim(f"CB_{index}", "VSS", base, design.cb))
        lines.append(rppd(f"RB2_{index}", base, "B2", design.q2_ballast))

    lines.append("* off-state divider")
    lines.append(cmim("C12", "OUT", "MID", design.c12))
    lines.append(cmim("CMID", "VSS", "MID", design.cmid))

    lines.append("* Q2 base bias")
    lines.append(rppd("RDIV_TOP", "VCC", "B2", design.divider_top))
    lines.append(rppd("RDIV_BOTTOM", "B2", "VSS", design.divider_bottom))

    lines.append(".ends hbt_stack")
    return "\n".join(lines) + "\n"


def stack_pa(design):
    lines = [f".subckt stack_pa {' '.join(STACK_PA_PORTS)}"]
    lines.append("* VDD_LV feeds the bias cell, which is not drawn yet")
    lines.append("Xcore RFOUT MID RFIN B1 B2 VCC VSS hbt_stack")
    lines.append("* half-harmonic trap, bottom plate to the external inductor")
    lines.append(cmim("CTRAP", "RFIN", "TRAP", design.trap))
    lines.append(".ends stack_pa")
    return "\n".join(lines) + "\n"


CELLS = {"hbt_stack": hbt_stack, "stack_pa": stack_pa}


def write(design, cell, path):
    with open(path, "w") as handle:
        handle.write(f"* {cell}, written by shale-stack emit from design/stack_pa.toml\n")
        handle.write(CELLS[cell](design))
