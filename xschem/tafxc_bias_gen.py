#!/usr/bin/env python3
# Bias schematic generator

"""Generates tafxc_bias.sch. Edit the sizes here and rerun, never the sheet itself."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import cap, nmos, pmos, res, wire, write_sheet  # noqa: E402

PORTS = {"VDD": "iopin", "VSS": "iopin", "IBIAS": "ipin", "IGM1": "opin", "IGM2": "opin",
         "IEA1": "opin", "IEA2": "opin", "ITIA1I": "opin", "ITIA1Q": "opin", "ITIA2I": "opin",
         "ITIA2Q": "opin"}



# IBIAS mirrors for the TIAs and the error amplifiers
mirrors = [
    wire("Cw1", "IBIAS", "10f"),
    nmos("Nref", "IBIAS", "IBIAS", "VSS", 16, 4, 4, "50 uA reference, long for matching"),
    nmos("Nt0", "ITIA1I", "IBIAS", "VSS", 16, 4, 4, "TIA sinks, long for low output conductance"),
    nmos("Nt1", "ITIA1Q", "IBIAS", "VSS", 16, 4, 4),
    nmos("Nt2", "ITIA2I", "IBIAS", "VSS", 16, 4, 4),
    nmos("Nt3", "ITIA2Q", "IBIAS", "VSS", 16, 4, 4),
    nmos("Nea", "pea", "IBIAS", "VSS", 16, 4, 4),
    wire("Cw2", "pea", "5f"),
    pmos("Pea", "pea", "pea", "VDD", 32, 2, 8, "PMOS diode"),
    res("Rfea", "pea", "pea_f", 0.5, 96, "50 kohm gate filter"),
    cap("Cfea", "pea_f", "VDD", 30, 30, "1.4 pF"),
    pmos("Pe1", "IEA1", "pea_f", "VDD", 32, 2, 8, "IEA1 source"),
    pmos("Pe2", "IEA2", "pea_f", "VDD", 32, 2, 8, "IEA2 source"),
]

# constant-gm loop and its start-up
loop = [
    nmos("Ng1", "vn", "vn", "VSS", 5, 0.13, 1, "unit, same as the LNTA CG finger"),
    wire("Cw3", "vn", "5f"),
    nmos("Ng2", "vpg", "vn", "vr", 80, 0.13, 16, "16 units, the large IR drop keeps its DIBL error small"),
    res("Rgm", "vr", "VSS", 2, 20.3, "2.6 kohm sets 50 uA"),
    wire("Cw4", "vr", "3f"),
    pmos("Pg1", "vn", "vpg", "VDD", 64, 4, 16, "long PMOS mirror, large for matching"),
    pmos("Pg2", "vpg", "vpg", "VDD", 64, 4, 16, "PMOS diode"),
    wire("Cw5", "vpg", "10f"),
    pmos("Ps1", "su", "VSS", "VDD", 0.5, 10, 1, "weak pull-up"),
    nmos("Ns2", "su", "vn", "VSS", 1, 0.5, 1, "senses a running loop"),
    nmos("Ns3", "vpg", "su", "VSS", 1, 0.5, 1, "kick, off once running"),
    wire("Cw6", "su", "2f"),
]

# filtered IGM sources, four units each for 200 uA
sources = [
    res("Rfg1", "vpg", "pg1", 0.5, 96, "50 kohm, pole near 2 MHz"),
    cap("Cfg1", "pg1", "VDD", 30, 30, "1.4 pF"),
    pmos("Pgo1", "IGM1", "pg1", "VDD", 256, 4, 64, "IGM1, four times Pg2, 1024 um2 for matching"),
    res("Rfg2", "vpg", "pg2", 0.5, 96, "50 kohm, pole near 2 MHz"),
    cap("Cfg2", "pg2", "VDD", 30, 30, "1.4 pF"),
    pmos("Pgo2", "IGM2", "pg2", "VDD", 256, 4, 64, "IGM2, four times Pg2"),
]

ROWS = [
    [("IBIAS mirrors", mirrors)],
    [("Constant-gm loop", loop), ("Filtered IGM sources", sources)],
]

if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    write_sheet(os.path.join(here, "tafxc_bias.sch"), ROWS, PORTS)
