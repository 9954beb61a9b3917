# HENMO trim DAC netlist writer

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "circuit" / "henmo_dac.spice"
# The stack benches probe the bit sources by name, so they keep a copy under its own name
# where the drawn DAC stands in for henmo_dac.
STACK_COPY = ROOT / "bench" / "stack_dac.inc"
UNIT = "sg13_lv_pmos w=8u l=2u"
MID_SCALE = 31

# Ring of 52 round the live units, and one beside the centre that pairs the odd mid-scale unit
DUMMIES = 53


def unit(name, drain):
    return f"{name} {drain} VBD VDD VDD {UNIT}"


def netlist(title, name):
    lines = [
        f"* {title}",
        "* Written by circuit/henmo_dac.py",
        f".subckt {name} VDD VBD CS5 CS4 CS3 CS2 CS1 CS0 CSR",
        "",
        "* binary-weighted 1.54 uA PMOS units, W 8u L 2u, one instance a unit so that each has its own mismatch draw",
        "* 16 um2 a unit keeps the unit current sigma near 1%, and W/L of 4 keeps Vdsat near 0.13 V",
    ]

    # Write bit b as 2^b units
    for bit in range(6):
        lines.append("")
        lines.append(f"* bit {bit}, {2 ** bit} unit{'s' if bit else ''}")
        lines += [unit(f"XB{bit}_{index}", f"CS{bit}") for index in range(2 ** bit)]

    # Write the mid-scale source
    lines.append("")
    lines.append(f"* mid-scale source, {MID_SCALE} units, so code 32 is the null")
    lines += [unit(f"XMR_{index}", "CSR") for index in range(MID_SCALE)]

    # Tie off the dummies
    lines.append("")
    lines.append("* dummies of the array, gate, drain and source on VDD")
    lines += [f"XD_{index} VDD VDD VDD VDD {UNIT}" for index in range(DUMMIES)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def merged(title, name):
    # One device a bit, whose m= gives the mismatch of the bit's summed area
    # The stack benches only need each bit's current, and run about 2.6 times faster without
    # the 147 unit devices.
    lines = [
        f"* {title}",
        "* Written by circuit/henmo_dac.py",
        f".subckt {name} VDD VBD CS5 CS4 CS3 CS2 CS1 CS0 CSR",
        "",
        "* each bit and the mid-scale source as one device of its units",
    ]
    lines += [f"XB{bit} CS{bit} VBD VDD VDD {UNIT} m={2 ** bit}" for bit in range(6)]
    lines.append(f"XMR CSR VBD VDD VDD {UNIT} m={MID_SCALE}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    units = sum(2 ** bit for bit in range(6)) + MID_SCALE
    OUTPUT.write_text(netlist("HENMO trim DAC bit sources", "henmo_dac"), encoding="ascii")
    print(f"wrote {OUTPUT}: {units} live units, {DUMMIES} dummies")
    STACK_COPY.write_text(merged("HENMO trim DAC for the stack benches", "stack_dac"), encoding="ascii")
    print(f"wrote {STACK_COPY}: {units} units in 7 devices")


if __name__ == "__main__":
    main()
