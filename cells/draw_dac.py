#!/usr/bin/env python3
"""Sheets of cap_dac and rdac"""

import sys
from pathlib import Path

from sheet import Sheet

UNIT_GATE = 0.84
STRING_LENGTH = 25.4


def cap_dac(path):
    sheet = Sheet("capacitor DAC", "cells/draw_dac.py")

    # Ports in instance order
    ports = [("iopin", "top"), ("iopin", "vin"), ("iopin", "vref"), ("iopin", "vcm"), ("iopin", "sub"),
             ("ipin", "sample"), ("ipin", "top_en")]
    ports += [("ipin", f"ref_en[{bit}]") for bit in range(4, -1, -1)]
    ports += [("ipin", f"gnd_en[{bit}]") for bit in range(4, -1, -1)]
    ports += [("ipin", "sub_en"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet.ports(ports)

    # Capacitor array
    sheet.text(0, -260, "c0 is the capm plate (first terminal in the PDK's Magic extraction), so every c0 goes on top")
    sheet.text(0, -220, "4 um x 4 um unit, 34.4 fF, sigma(C)/C 0.11 %")
    for bit in range(4, -1, -1):
        units = 2 ** bit
        sheet.mim(f"C{bit}", (4 - bit) * 120, -150, "top", f"bottom{bit}", f"{units} unit{'s' * (units > 1)}, bit {bit}", units)
    sheet.mim("C_sub", 600, -150, "top", "bottom_sub", "sub-DAC unit")
    sheet.mim("C_dummy", 720, -150, "vss", "vss", "dummy ring, 6 x 10 around 4 x 8", 28)

    # Top-plate gate
    sheet.gate("top", 1000, -150, "top", "vcm", "top_en", "top_en_b", 10, length=0.35,
               nmodel="nfet_01v8_lvt", pmodel="pfet_01v8_lvt")
    sheet.text(1000, -250, "LVT 10/0.35: restore tau 2.2 to 2.4 ns at ss_1v71_m40C, where 6/0.5 gave 4.2 ns")

    # Top-gate charge cancellation
    sheet.mos("MN_top_dummy", "nfet_01v8_lvt", 5.4, 0.35, 1000, -400, "top", "top_en_b", "top", "vss")
    sheet.mos("MP_top_dummy", "pfet_01v8_lvt", 5, 0.35, 1120, -400, "top", "top_en", "top", "vdd")
    sheet.text(1000, -500, "dummies of about half size take back the gate's channel charge, NMOS width trimmed in "
                           "simulation, top plate 3 to 4.5 mV low without them")
    sheet.inverter("top_en", 1300, -150, "top_en", "top_en_b")

    # Input gates, one per group
    sheet.text(0, 0, "unit gate 0.84/0.15 for both devices, times the capacitor weight, so every group tracks with one time constant")
    sheet.text(0, 20, "local inverters 1/0.15 over 2/0.15 drive the 13.4 um PMOS of the 16-unit gates")
    for bit in range(4, -1, -1):
        sheet.gate(f"vin{bit}", (4 - bit) * 300, 100, "vin", f"bottom{bit}", "sample", "sample_b", UNIT_GATE, 2 ** bit)
    sheet.gate("vin_sub", 1500, 100, "vin", "bottom_sub", "sample", "sample_b", UNIT_GATE)
    sheet.inverter("sample", 1800, 100, "sample", "sample_b")

    # Reference gates
    for bit in range(4, -1, -1):
        x = (4 - bit) * 300
        sheet.gate(f"ref{bit}", x, 300, "vref", f"bottom{bit}", f"ref_en[{bit}]", f"ref_en_b{bit}", UNIT_GATE, 2 ** bit)
        sheet.inverter(f"ref{bit}", x, 500, f"ref_en[{bit}]", f"ref_en_b{bit}")

    # Ground gates
    for bit in range(4, -1, -1):
        x = (4 - bit) * 300
        sheet.gate(f"gnd{bit}", x, 700, f"bottom{bit}", "vss", f"gnd_en[{bit}]", f"gnd_en_b{bit}", UNIT_GATE, 2 ** bit)
        sheet.inverter(f"gnd{bit}", x, 900, f"gnd_en[{bit}]", f"gnd_en_b{bit}")

    # Sub-DAC gate
    sheet.gate("sub", 1500, 300, "sub", "bottom_sub", "sub_en", "sub_en_b", UNIT_GATE)
    sheet.inverter("sub", 1500, 500, "sub_en", "sub_en_b")

    # Wire loads
    sheet.wire_load("C_wire_top", "20f", 0, 1100, "top")
    for bit in range(4, -1, -1):
        sheet.wire_load(f"C_wire_bottom{bit}", f"{2 + 2 ** bit}f", (5 - bit) * 200, 1100, f"bottom{bit}")
    sheet.wire_load("C_wire_sub", "3f", 1200, 1100, "bottom_sub")

    sheet.write(path)


def rdac(path):
    sheet = Sheet("resistor sub-DAC", "cells/draw_dac.py")

    # Ports in instance order
    ports = [("iopin", "vref")] + [("ipin", f"tap_en[{tap}]") for tap in range(7, -1, -1)]
    ports += [("iopin", "sub"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet.ports(ports)

    # Resistor string
    sheet.text(0, -120, "res_high_po 0.69 x 25.4 um, 12.5 kohm at tt and 13.6 kohm at ss_1v71_m40C, under the 15 kohm settling limit")
    taps = ["vss"] + [f"tap{tap}" for tap in range(1, 8)] + ["vref"]
    for tap in range(8):
        sheet.resistor(f"R{tap}", STRING_LENGTH, tap * 120, 0, taps[tap + 1], taps[tap], "vss")

    # Tap multiplexer
    sheet.text(0, 120, "0.84/0.15 gates, a few kohm against the 25 kohm source resistance of tap 4")
    for tap in range(8):
        sheet.gate(f"tap{tap}", tap * 300, 200, taps[tap], "sub", f"tap_en[{tap}]", f"tap_en_b{tap}", UNIT_GATE)
        sheet.inverter(f"tap{tap}", tap * 300, 400, f"tap_en[{tap}]", f"tap_en_b{tap}")

    # Wire load
    sheet.wire_load("C_wire_sub", "5f", 0, 600, "sub")

    sheet.write(path)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
    cap_dac(folder / "cap_dac.sch")
    rdac(folder / "rdac.sch")
