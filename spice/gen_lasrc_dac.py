#!/usr/bin/env python3
"""Lay out the trim DAC netlist"""
import sys

# one unit: about 114 nA at the DAC master's density
UNIT_W, UNIT_L = 4.0, 12.0
# base and master fingers, at the unit's density
FINGER_W, FINGER_L = 2.0, 4.0
BASE_UNITS = 180
# steering switches, um of width per unit: 15 to 20 mV across a switch at slow_cold, whose
# gate drive is the ICH node, one PA Vsg over the plate (the cascodes keep the margin)
SWITCH_W_PER_UNIT = 0.5
BASE_SWITCH_W = 64.0


def um(value):
    return f"{value:g}u"


def fingers(width, most):
    count = max(1, -(-int(round(width * 1000)) // int(most * 1000)))
    return f" ng={count}" if count > 1 else ""


def cascode(name, drain, source, units):
    width = 2.0 * units                       # 2 um of W per unit: weak inversion, Vdsat near 4 kT/q
    return f"{name} {drain} VBDC {source} VDD sg13_lv_pmos w={um(width)} l=0.5u{fingers(width, 9)}"


def switch(name, drain, gate, source, units):
    width = max(0.5, SWITCH_W_PER_UNIT * units)
    return f"{name} {drain} {gate} {source} VDD sg13_lv_pmos w={um(width)} l=0.13u{fingers(width, 8)}"


def main(path):
    finger_units = (FINGER_W / FINGER_L) / (UNIT_W / UNIT_L)
    base_fingers = round(BASE_UNITS / finger_units)
    if abs(base_fingers * finger_units - BASE_UNITS) > 1e-6:
        raise SystemExit(f"{BASE_UNITS} units do not fill whole fingers of {finger_units:g} units")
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
    add(f"* base, {BASE_UNITS} units")
    gate_share = round(UNIT_W * UNIT_L * finger_units / (FINGER_W * FINGER_L))
    add(f"* {base_fingers} fingers of W{FINGER_W:g}/L{FINGER_L:g}, as in the DAC master: {finger_units:g} units a finger")
    add(f"* at the units' density with 1/{gate_share} of their gate. Fingers, not m=, so that the")
    add("* width error is not one draw shared by the whole base.")
    add(f"XB db VBD VDD VDD sg13_lv_pmos w={um(FINGER_W * base_fingers)} l={um(FINGER_L)} ng={base_fingers}")
    add(cascode("XBC", "sb", "db", BASE_UNITS))
    add("* always-on steering switch, so the base stack sees about the drop of a bit")
    add(f"XBS ICH enb sb VDD sg13_lv_pmos w={um(BASE_SWITCH_W)} l=0.13u{fingers(BASE_SWITCH_W, 8)}")
    add("")
    add(f"* bits: one W{UNIT_W:g}/L{UNIT_L:g} instance per unit, so each draws its own width and")
    add("* threshold error (sigma(I)/I about 0.56%); cascodes 2 um/L0.5 per unit;")
    add(f"* steering switches {SWITCH_W_PER_UNIT:g} um per unit, ohmic")
    for bit in range(7):
        units = 2 ** bit
        add("")
        add(f"* bit {bit}, {units} unit{'s' if units > 1 else ''}")
        for k in range(units):
            add(f"XU{bit}_{k} d{bit} VBD VDD VDD sg13_lv_pmos w={um(UNIT_W)} l={um(UNIT_L)}")
        add(cascode(f"XC{bit}", f"s{bit}", f"d{bit}", units))
        add(switch(f"XS{bit}", "ICH", f"on{bit}", f"s{bit}", units))
        add(switch(f"XT{bit}", "dump", f"off{bit}", f"s{bit}", units))
        add(f"XA{bit}P on{bit} TRIM{bit} VDD VDD sg13_lv_pmos w=0.5u l=0.13u")
        add(f"XA{bit}N on{bit} TRIM{bit} VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
        add(f"XB{bit}P off{bit} on{bit} VDD VDD sg13_lv_pmos w=0.5u l=0.13u")
        add(f"XB{bit}N off{bit} on{bit} VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    add("")
    add("* dump, a PA replica to VSS, its bulk on its source as the loop's PA: a dumped bit's")
    add("* cascode stays saturated and sees the drain voltage of a steered one")
    add("XDP VSS VSS dump dump sg13_lv_pmos w=4u l=0.13u")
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
