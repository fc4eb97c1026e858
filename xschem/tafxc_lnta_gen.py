#!/usr/bin/env python3
# LNTA schematic generator

"""Generates tafxc_lnta.sch. Edit the sizes here and rerun, never the sheet itself."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import cap, nmos, pmos, res, wire, write_sheet  # noqa: E402

PORTS = {"VDD": "iopin", "VSS": "iopin", "RFIN": "iopin", "OUTP": "opin", "OUTN": "opin",
         "MODE": "ipin", "IGM": "iopin", "IEA": "iopin"}



# input, common gate and its tail
input_stage = [
    wire("C20", "RFIN", "40f"),
    res("R2", "RFIN", "vhold", 0.5, 48.38, "holds RFIN above 20k when the CG is off"),
    nmos("M2", "RFIN", "vtail", "tail_s", 20, 1.0, 4, "tail 0.6 mA, narrow for low gm"),
    res("R1", "tail_s", "VSS", 9, 10.2, "0.18 V, tail noise near 1/R"),
    wire("C30", "vtail", "10f"),
    nmos("M43", "RFP", "vcgc", "cg_d", 150, 0.13, 30, "CG cascode, cuts the reverse transfer from RF+"),
    wire("C31", "cg_d", "10f"),
    nmos("M1", "cg_d", "gcg", "RFIN", 150, 0.2, 30, "CG 10 mS near weak inversion, L 0.2 so that 2 nm of length spread moves its threshold little"),
    wire("C27", "gcg", "15f"),
    cap("C4", "RFIN", "csn_g", 51.56, 51.56, "bottom plate on the gate side, with R7 the RF- loop's dominant pole"),
    cap("C5", "RFIN", "csp_g", 44.0, 44.0, "bottom plate on the gate side"),
    wire("C25", "csn_g", "25f"),
    wire("C26", "csp_g", "30f"),
]

# inverter common source with cascodes
cs_stage = [
    nmos("M14", "csn_d", "csn_g", "VSS", 200, 0.13, 40, "CS NMOS carries most of gm"),
    wire("C28", "csn_d", "10f"),
    nmos("M15", "RFN", "vcasn", "csn_d", 200, 0.13, 40, "cascode keeps Miller off RFIN"),
    pmos("M16", "RFN", "vcasp", "csp_d", 300, 0.13, 60, "cascode"),
    wire("C29", "csp_d", "15f"),
    *[pmos(f"M17{unit}", "csp_d", "csp_g", "VDD", 22.5, 0.2, 4,
           "CS PMOS sets the CS current, eight units so that their length spread averages" if unit == "A" else "")
      for unit in "ABCDEFGH"],
]

# loads and output coupling
output_stage = [
    wire("C21", "RFP", "30f"),
    pmos("M25", "RFP", "eap_g", "load_s", 120, 0.3, 24, "RF+ load, degenerated for low noise"),
    res("R13", "VDD", "load_s", 4, 2.812),
    res("R14", "RFP", "vretp", 0.5, 9.458, "DC path sets loop pole at RF+"),
    cap("C11", "RFP", "OUTP", 81.6, 81.6, "10 pF to the mixer"),
    wire("C23", "OUTP", "60f"),
    wire("C22", "RFN", "30f"),
    res("R18", "RFN", "vretn", 0.5, 3.62, "DC path sets loop pole at RF-"),
    cap("C12", "RFN", "OUTN", 81.6, 81.6, "10 pF to the mixer"),
    wire("C24", "OUTN", "60f"),
]

# currents from the constant-gm reference
current_bias = [
    nmos("M7", "IGM", "IGM", "igm_s", 15, 1.0, 2, "IGM diode, degenerated for matching"),
    res("R3", "igm_s", "VSS", 3, 10.2),
    res("R4", "vtail_r", "vtail", 0.5, 194.3, "tail gate filter"),
    cap("C1", "vtail", "VSS", 57.68, 57.68),
    nmos("M3", "pb", "IGM", "sink_s", 60, 1.0, 8, "4x IGM into the PMOS replica"),
    res("R24", "sink_s", "VSS", 12, 10.2, "quarter of the IGM degeneration"),
    pmos("M5A", "pb_c", "pb", "VDD", 22.5, 0.2, 4, "CS PMOS replica 1:4, two of the same units"),
    pmos("M5B", "pb_c", "pb", "VDD", 22.5, 0.2, 4),
    pmos("M42", "pb", "vcasp", "pb_c", 75, 0.13, 16, "replica cascode, same drain voltage as M17"),
    res("R8", "pb", "csp_g", 0.5, 1946, "gate bias, high R for low shared noise"),
    pmos("M6", "vtail_r", "pb", "VDD", 5.6, 0.2, 1, "0.1 mA for the tail replica"),
    nmos("M4", "vtail_r", "vtail_r", "tail_rs", 3.33, 1.0, 1, "tail replica 1:6, its match does not matter"),
    res("R27", "tail_rs", "VSS", 1.5, 10.2, "6x tail degeneration"),
]

# CG gate replica and the high-impedance mode
cg_gate = [
    res("R25", "VDD", "gcg_r", 2, 25, "wide resistor feeds the CG replica, matched far better than a small mirror"),
    res("R29", "VDD", "vcgc", 0.5, 194.3, "cascode gate at the filtered supply"),
    cap("C16", "vcgc", "VSS", 57.68, 57.68, "cascode gate AC ground"),
    nmos("M9", "gcg_r", "gcg_r", "vhold", 40, 2.0, 8, "CG gate replica, 80 um2 for matching"),
    res("R5", "vhold", "VSS", 2, 60, "sets RFIN near 0.49 V"),
    cap("C2", "vhold", "VSS", 36.46, 36.46),
    res("R6", "gcg_r", "gcg", 0.5, 194.3, "CG gate filter"),
    cap("C3", "gcg", "VSS", 57.68, 57.68, "CG gate AC ground"),
    pmos("M10", "modeb", "MODE", "VDD", 1, 0.13),
    nmos("M11", "modeb", "MODE", "VSS", 0.5, 0.13),
    nmos("M12", "gcg", "modeb", "VSS", 2, 0.13, 1, "CG off in high-Z mode"),
    nmos("M13", "vtail", "modeb", "VSS", 2, 0.13, 1, "tail off in high-Z mode"),
]

# RF- loop: the error amplifier steers the CS NMOS replica
# Each current error in this chain moves RF- by about 1.2 mV per percent, because the diode-loaded pair turns its
# input into current at I/gm of about 0.12 V, so every device that carries the replica current is sized for matching.
rfn_loop = [
    nmos("M31", "ean_a", "RFN", "ean_sa", 80, 0.5, 16, "wide for weak inversion at 37 uA, 40 um2 against offset"),
    res("R19", "ean_sa", "ean_t", 0.5, 1.0, "the shortest rppd, about the old gm degeneration at four times the current"),
    nmos("M32", "ean_out", "vrefn", "ean_sb", 80, 0.5, 16),
    res("R20", "ean_sb", "ean_t", 0.5, 1.0),
    nmos("M33", "ean_t", "eab", "VSS", 16, 2.0, 4, "EA tail 74 uA, 32 um2 so that its copy error stays near 1%"),
    pmos("M45", "eab_c", "pb", "VDD", 5.6, 0.2, 1, "copy of the CS PMOS at its density, so the EA tail tracks the CS current"),
    pmos("M46", "eab", "vcasp", "eab_c", 10, 0.13, 2, "cascode, puts M45 at the M17 drain voltage"),
    nmos("M47", "eab", "eab", "VSS", 20, 2.0, 5, "tail diode, M33 takes 4/5 of the copy"),
    pmos("M34", "ean_a", "ean_a", "VDD", 10.32, 0.5, 4, "L 0.5 so that the copy in M41 barely moves with its drain voltage"),
    pmos("M35", "ean_out", "ean_out", "VDD", 10.32, 0.5, 4),
    pmos("M41", "vbn_r", "ean_a", "VDD", 170.28, 0.5, 66, "16.5 times M34, centres RF- over the corners and the mismatch samples"),
    nmos("M44", "vbn_r", "vcasn", "rep_d", 40, 0.13, 8, "replica cascode, M15 current density"),
    *[nmos(f"M19{unit}", "rep_d", "vbn_r", "VSS", 5, 0.13, 1,
           "CS NMOS replica in eight separate 5 um fingers like M14's, so that their length spread averages" if unit == "A" else "")
      for unit in "ABCDEFGH"],
    res("R7", "vbn_r", "csn_g", 0.5, 972.8, "0.5M, short so that its body capacitance adds little phase to the RF- loop"),
]

# RF+ loop
rfp_loop = [
    nmos("M26", "eap_a", "RFP", "eap_t", 2, 1.0, 1, "W/L 2 so that the pair stays saturated with eap_b near 0.5 V"),
    nmos("M27", "eap_b", "vref", "eap_t", 2, 1.0, 1),
    nmos("M28", "eap_t", "IEA", "VSS", 4, 0.5, 1, "EA tail 20 uA"),
    pmos("M29", "eap_a", "eap_a", "eap_as", 2.15, 0.3),
    res("R15", "VDD", "eap_as", 0.5, 19.19),
    pmos("M30", "eap_b", "eap_a", "eap_bs", 2.15, 0.3, 1, "mirror of M29, so eap_b is a high-gain output"),
    res("R16", "VDD", "eap_bs", 0.5, 19.19),
    res("R17", "eap_b", "eap_g", 0.5, 973, "short so that its body capacitance adds little phase to the RF+ loop"),
    cap("C10", "eap_g", "VDD", 81.57, 81.57, "10 pF sets the RF+ loop's dominant pole"),
]

# cascode gates and references from IEA
references = [
    nmos("M20", "IEA", "IEA", "VSS", 10, 0.5, 2, "IEA diode"),
    nmos("M21", "vcasp", "IEA", "VSS", 4, 0.5, 1),
    pmos("M38", "vcasp", "vcasp", "casp_s", 3.5, 0.13, 1, "PMOS cascode replica"),
    res("R10", "VDD", "casp_s", 0.5, 50, "CS PMOS drop"),
    cap("C7", "vcasp", "VDD", 57.68, 57.68),
    nmos("M22", "pe", "IEA", "VSS", 4, 0.5, 1),
    pmos("M23", "pe", "pe", "VDD", 10, 1.0, 2),
    pmos("M24", "vcasn", "pe", "VDD", 10, 1.0, 2),
    nmos("M39", "vcasn", "vcasn", "casn_s", 1.75, 0.13, 1, "NMOS cascode replica"),
    res("R11", "casn_s", "VSS", 0.5, 26.97, "CS NMOS drain"),
    cap("C8", "vcasn", "VSS", 57.68, 57.68),
    res("R26", "VDD", "vref", 2, 135, "RF+ reference from a wide divider, matched to 0.1%"),
    res("R12", "vref", "vrefn", 2, 83),
    res("R22", "vrefn", "VSS", 2, 218, "0.83 V and 0.60 V at 1.2 V, RF+ high enough for the CG cascode"),
    cap("C9", "vref", "VSS", 57.68, 57.68),
    cap("C14", "vrefn", "VSS", 57.68, 57.68),
    pmos("M36", "vretp", "pe", "VDD", 10, 1.0, 2),
    res("R21", "vretp", "VSS", 0.5, 58.11, "return for the output DC paths"),
    cap("C13", "vretp", "VSS", 57.68, 57.68),
    pmos("M37", "vretn", "pe", "VDD", 100, 1.0, 20, "0.2 mA into a low R23, so that RF- sees a low DC load and the RF- loop less gain"),
    res("R23", "vretn", "VSS", 0.5, 5.325),
    cap("C15", "vretn", "VSS", 57.68, 57.68),
]

ROWS = [
    [("Input and common gate", input_stage), ("Common source", cs_stage), ("Loads and outputs", output_stage)],
    [("Currents from IGM", current_bias), ("CG gate and mode", cg_gate)],
    [("RF- loop", rfn_loop), ("RF+ loop", rfp_loop)],
    [("Cascode gates and references", references)],
]

if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    write_sheet(os.path.join(here, "tafxc_lnta.sch"), ROWS, PORTS)
