#!/usr/bin/env python3
"""Lay out the trim DAC netlist"""
import sys

SWITCH_W = {0: "0.5u", 1: "0.5u", 2: "0.5u", 3: "0.5u", 4: "2u", 5: "4u", 6: "8u"}


def cascode(name, drain, source, units):
    width = 1.0 * units                      # 1 um of W per unit, as in the DAC master
    fingers = max(1, -(-int(width) // 9))     # fingers of at most 9 um
    ng = f" ng={fingers}" if fingers > 1 else ""
    return f"{name} {drain} VBDC {source} VDD sg13_lv_pmos w={width:g}u l=0.5u{ng}"


def main(path):
    out = []
    add = out.append
    add("* lasrc trim DAC")
    add("* typed out by spice/gen_lasrc_dac.py: change the script, not this file")
    add("")
    add(".subckt lasrc_dac VDD VSS EN VBD VBDC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ICH")
    add("")
    add("* enable")
    add("XIEP enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u")
    add("XIEN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    add("")
    add("* base, 180 units")
    add("* W1/L2 m=72: about 180 units of W2/L10 at typical (176 at slow_cold), a tenth of")
    add("* their gate; W1/L2 tracks W2/L10 over temperature within the drift budget")
    add("XB db VBD VDD VDD sg13_lv_pmos w=1u l=2u m=72")
    add(cascode("XBC", "sb", "db", 180))
    add("* always-on steering switch, so the base stack sees the same drops as a bit")
    add("XBS ICH enb sb VDD sg13_lv_pmos w=32u l=0.13u ng=4")
    add("")
    add("* bits: one W2/L10 instance per unit, so each draws its own width and threshold")
    add("* error (sigma(I)/I about 0.73%); cascodes 1 um/L0.5 per unit, weak inversion;")
    add("* steering switches ohmic, under 15 mV")
    for bit in range(7):
        units = 2 ** bit
        add("")
        add(f"* bit {bit}, {units} unit{'s' if units > 1 else ''}")
        for k in range(units):
            add(f"XU{bit}_{k} d{bit} VBD VDD VDD sg13_lv_pmos w=2u l=10u")
        add(cascode(f"XC{bit}", f"s{bit}", f"d{bit}", units))
        add(f"XS{bit} ICH on{bit} s{bit} VDD sg13_lv_pmos w={SWITCH_W[bit]} l=0.13u")
        add(f"XT{bit} dump off{bit} s{bit} VDD sg13_lv_pmos w={SWITCH_W[bit]} l=0.13u")
        add(f"XA{bit}P on{bit} TRIM{bit} VDD VDD sg13_lv_pmos w=0.5u l=0.13u")
        add(f"XA{bit}N on{bit} TRIM{bit} VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
        add(f"XB{bit}P off{bit} on{bit} VDD VDD sg13_lv_pmos w=0.5u l=0.13u")
        add(f"XB{bit}N off{bit} on{bit} VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    add("")
    add("* dump, a PA replica to VSS: a dumped bit's cascode stays saturated")
    add("XDP VSS VSS dump VDD sg13_lv_pmos w=4u l=0.13u")
    add("")
    add("* power-down: output, dump and every branch node to VSS")
    add("XQI ICH enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    add("XQD dump enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    add("XQDB db enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    add("XQSB sb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    for bit in range(7):
        add(f"XQD{bit} d{bit} enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
        add(f"XQS{bit} s{bit} enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    add("")
    add("* wire estimates")
    add("CWBD VBD VSS 300f")
    add("CWBC VBDC VSS 150f")
    add("CWCH ICH VSS 100f")
    add("CWDP dump VSS 100f")
    add("")
    add(".ends lasrc_dac")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "spice/lasrc_dac.spice")
