#!/usr/bin/env python3
"""Sheets of comparator and bias"""

import sys
from pathlib import Path

from sheet import Sheet

SIZES = {
    # bias and preamp
    "bias_w": 8, "bias_l": 2, "tail_w": 32, "tail_l": 2,
    "pair_w": 24, "pair_l": 1.5, "pair_fingers": 4,
    "load_w": 1.2, "load_l": 4,
    # latch
    "strobe_w": 0.84, "strobe_l": 0.15,
    "latch_in_w": 16, "latch_in_l": 1,
    "cross_p_w": 5, "cross_p_l": 0.15, "cross_n_w": 0.5, "cross_n_l": 0.15, "reset_w": 0.42,
    # inverters and SR latch
    "inv_p_w": 0.84, "inv_n_w": 0.42, "nand_p_w": 0.84, "nand_n_w": 0.84,
    # wire loads
    "pre_wire": "3f", "latch_wire": "2f",
    # bias filter
    "filter_l": 40, "filter_cap": 15,
}


def comparator(path, size):
    sheet = Sheet("comparator", "cells/draw_comparator.py")
    sheet.ports([("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("ipin", "vbn"),
                 ("opin", "comp"), ("iopin", "vdd"), ("iopin", "vss")])
    area = size["pair_w"] * size["pair_l"]

    # Preamp
    sheet.mos("M1", "nfet_01v8", size["pair_w"], size["pair_l"], 0, 0, "pre_n", "inp", "tail", "vss",
              f"input pair, {area:g} um2 for 0.56 mV of offset sigma, under 45 um2 so the top plate settles before the strobe",
              fingers=size["pair_fingers"])
    sheet.mos("M2", "nfet_01v8", size["pair_w"], size["pair_l"], 400, 0, "pre_p", "inn", "tail", "vss",
              "input pair, matched to M1", fingers=size["pair_fingers"])
    sheet.mos("M3", "nfet_01v8", size["tail_w"], size["tail_l"], 200, 200, "tail", "vbn", "vss", "vss",
              f"tail, {size['tail_w'] / size['bias_w']:g} x the bias diode for 20 uA, 36 uW at 1.8 V")
    sheet.mos("M4", "nfet_01v8", size["load_w"], size["load_l"], 0, -200, "vdd", "vdd", "pre_n", "vss",
              f"diode load from vdd, W/L 0.3 sets a gain of about 5 and keeps the output near 0.5 V at the slow corner, "
              f"{size['load_w'] * size['load_l']:g} um2 for 0.25 mV of offset sigma")
    sheet.mos("M5", "nfet_01v8", size["load_w"], size["load_l"], 400, -200, "vdd", "vdd", "pre_p", "vss",
              "diode load, matched to M4")

    # StrongARM latch
    x = 1000
    sheet.mos("M6", "pfet_01v8", size["strobe_w"], size["strobe_l"], x + 200, -400, "latch_tail", "clk", "vdd", "vdd",
              "strobe switch, on while clk is low, narrow so the latch tail rises slowly and kicks the top plate less")
    sheet.mos("M7", "pfet_01v8_lvt", size["latch_in_w"], size["latch_in_l"], x, -200, "mid_p", "pre_n", "latch_tail", "vdd",
              f"latch input, LVT PMOS because the preamp output sits near 0.5 V (pfet_01v8 gives 7 ns at the slow corner), "
              f"{size['latch_in_w'] * size['latch_in_l']:g} um2 for 0.53 mV, larger loads the preamp too slowly to recover from 200 mV")
    sheet.mos("M8", "pfet_01v8_lvt", size["latch_in_w"], size["latch_in_l"], x + 400, -200, "mid_n", "pre_p", "latch_tail", "vdd",
              "latch input, matched to M7")
    sheet.mos("M9", "pfet_01v8", size["cross_p_w"], size["cross_p_l"], x, 0, "out_p", "out_n", "mid_p", "vdd",
              "cross-coupled PMOS, wide to cut its offset share, minimum length for speed, 8 um costs 0.5 ns at the slow corner")
    sheet.mos("M10", "pfet_01v8", size["cross_p_w"], size["cross_p_l"], x + 400, 0, "out_n", "out_p", "mid_n", "vdd",
              "cross-coupled PMOS")
    sheet.mos("M11", "nfet_01v8", size["cross_n_w"], size["cross_n_l"], x, 200, "out_p", "out_n", "vss", "vss",
              "cross-coupled NMOS")
    sheet.mos("M12", "nfet_01v8", size["cross_n_w"], size["cross_n_l"], x + 400, 200, "out_n", "out_p", "vss", "vss",
              "cross-coupled NMOS")
    sheet.mos("M13", "nfet_01v8", size["reset_w"], 0.15, x, 400, "out_p", "clk", "vss", "vss", "reset to vss while clk is high")
    sheet.mos("M14", "nfet_01v8", size["reset_w"], 0.15, x + 400, 400, "out_n", "clk", "vss", "vss", "reset to vss while clk is high")
    sheet.mos("M15", "nfet_01v8", size["reset_w"], 0.15, x, 600, "mid_p", "clk", "vss", "vss",
              "inner node reset, clears the last decision")
    sheet.mos("M16", "nfet_01v8", size["reset_w"], 0.15, x + 400, 600, "mid_n", "clk", "vss", "vss", "reset of the inner node")

    # Output inverters
    x = 2000
    sheet.mos("M17", "pfet_01v8", size["inv_p_w"], 0.15, x, -200, "set_b", "out_p", "vdd", "vdd",
              "inverter, gives both latch outputs the same load whatever the held state")
    sheet.mos("M18", "nfet_01v8", size["inv_n_w"], 0.15, x, 0, "set_b", "out_p", "vss", "vss", "inverter")
    sheet.mos("M19", "pfet_01v8", size["inv_p_w"], 0.15, x + 400, -200, "reset_b", "out_n", "vdd", "vdd", "inverter")
    sheet.mos("M20", "nfet_01v8", size["inv_n_w"], 0.15, x + 400, 0, "reset_b", "out_n", "vss", "vss", "inverter")

    # SR latch of two NAND gates
    x = 3000
    sheet.mos("M21", "pfet_01v8", size["nand_p_w"], 0.15, x, -200, "comp", "set_b", "vdd", "vdd", "NAND, comp = NAND(set_b, comp_b)")
    sheet.mos("M22", "pfet_01v8", size["nand_p_w"], 0.15, x, 0, "comp", "comp_b", "vdd", "vdd", "NAND pull-up")
    sheet.mos("M23", "nfet_01v8", size["nand_n_w"], 0.15, x, 200, "comp", "set_b", "nand_q", "vss", "NAND series NMOS")
    sheet.mos("M24", "nfet_01v8", size["nand_n_w"], 0.15, x, 400, "nand_q", "comp_b", "vss", "vss", "NAND series NMOS")
    sheet.mos("M25", "pfet_01v8", size["nand_p_w"], 0.15, x + 400, -200, "comp_b", "reset_b", "vdd", "vdd",
              "NAND, comp_b = NAND(reset_b, comp)")
    sheet.mos("M26", "pfet_01v8", size["nand_p_w"], 0.15, x + 400, 0, "comp_b", "comp", "vdd", "vdd", "NAND pull-up")
    sheet.mos("M27", "nfet_01v8", size["nand_n_w"], 0.15, x + 400, 200, "comp_b", "reset_b", "nand_qb", "vss", "NAND series NMOS")
    sheet.mos("M28", "nfet_01v8", size["nand_n_w"], 0.15, x + 400, 400, "nand_qb", "comp", "vss", "vss", "NAND series NMOS")

    # Estimated wire loads
    for index, net in enumerate(["pre_p", "pre_n"]):
        sheet.wire_load(f"C{index + 1}", size["pre_wire"], 200 * index, 900, net)
    for index, net in enumerate(["out_p", "out_n"]):
        sheet.wire_load(f"C{index + 3}", size["latch_wire"], 400 + 200 * index, 900, net)

    sheet.write(path)


def bias(path, size):
    sheet = Sheet("bias", "cells/draw_comparator.py")
    sheet.ports([("ipin", "ibias"), ("opin", "vbn"), ("iopin", "vdd"), ("iopin", "vss")])
    sheet.text(-400, -500, "vdd is not used inside and is kept for the port order")
    sheet.mos("M1", "nfet_01v8", size["bias_w"], size["bias_l"], 0, 0, "ibias", "ibias", "vss", "vss",
              "diode for the 5 uA bench current, W/L 4 keeps vbn low so the tail has 0.2 V of headroom")
    sheet.resistor("R1", size["filter_l"], 300, -100, "ibias", "vbn", "vss",
                   "filter resistor, about 19 kohm, keeps latch kicks on the tail off the diode")
    sheet.mim("C1", 300, 150, "vbn", "vss", "filter capacitor, about 0.5 pF on vbn", side=size["filter_cap"])
    sheet.write(path)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
    comparator(folder / "comparator.sch", SIZES)
    bias(folder / "bias.sch", SIZES)
