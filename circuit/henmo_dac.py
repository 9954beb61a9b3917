# HENMO trim DAC netlist writer

from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "henmo_dac.spice"
UNIT = "sg13_lv_pmos w=8u l=2u"
MID_SCALE = 31

# Ring of 52 round the live units, and one beside the centre that pairs the odd mid-scale unit
DUMMIES = 53


def unit(name, drain):
    return f"{name} {drain} VBD VDD VDD {UNIT}"


def main():
    lines = [
        "* HENMO trim DAC bit sources",
        "* Written by circuit/henmo_dac.py",
        ".subckt henmo_dac VDD VBD CS5 CS4 CS3 CS2 CS1 CS0 CSR",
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
    lines.append(".ends henmo_dac")

    OUTPUT.write_text("\n".join(lines) + "\n", encoding="ascii")
    units = sum(2 ** bit for bit in range(6)) + MID_SCALE
    print(f"wrote {OUTPUT}: {units} live units, {DUMMIES} dummies")


if __name__ == "__main__":
    main()
