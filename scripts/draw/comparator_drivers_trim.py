#!/usr/bin/env python3
# Comparator, driver and trim drawings
# Writes their xschem schematics and symbols as text. The schematics are generated: edit this file and run it.
from pathlib import Path

from cell_text import schematic, symbol

ROOT = str(Path(__file__).resolve().parents[2] / "xschem") + "/"


def nmos(name, d, g, s, w, l, note="", b="vss", nf=1):
    return ("n", name, [d, g, s, b], w, l, note, nf)


def pmos(name, s, g, d, w, l, note="", b="vdd"):
    return ("p", name, [s, g, d, b], w, l, note)


def inv(name, a, y, wn=0.42, wp=1, l=0.25, note="", vdd="vdd", vss="vss"):
    return [pmos(name + "p", vdd, a, y, wp, l, note, b=vdd), nmos(name + "n", y, a, vss, wn, l, b=vss)]


def nand2(name, a, b, y, wn=0.84, wp=1, l=0.25, note=""):
    mid = name.lower() + "_x"
    return [pmos(name + "pa", "vdd", a, y, wp, l, note), pmos(name + "pb", "vdd", b, y, wp, l),
            nmos(name + "na", y, a, mid, wn, l), nmos(name + "nb", mid, b, "vss", wn, l)]


def nor2(name, a, b, y, wn=0.42, wp=2, l=0.25, note=""):
    mid = name.lower() + "_x"
    return [pmos(name + "pa", "vdd", a, mid, wp, l, note), pmos(name + "pb", mid, b, y, wp, l),
            nmos(name + "na", y, a, "vss", wn, l), nmos(name + "nb", y, b, "vss", wn, l)]


def oai21(name, a1, a2, b, y, wn=0.84, wp=2, l=0.25, note=""):
    """y = not((a1 or a2) and b)"""
    pmid = name.lower() + "_p"
    nmid = name.lower() + "_n"
    return [pmos(name + "pa1", "vdd", a1, pmid, wp, l, note), pmos(name + "pa2", pmid, a2, y, wp, l),
            pmos(name + "pb", "vdd", b, y, wp / 2, l),
            nmos(name + "na1", y, a1, nmid, wn, l), nmos(name + "na2", y, a2, nmid, wn, l),
            nmos(name + "nb", nmid, b, "vss", wn, l)]


def res(name, p, m, length, note="", width=0.35):
    return ("r", name, [p, m, "vss"], width, length, note)


def cap(name, top, bottom, side, note=""):
    return ("c", name, [top, bottom], side, side, note)


# delay buffer
ports = [("i", "a"), ("o", "y"), ("o", "y_b"), ("io", "vdd"), ("io", "vss")]
devices = (inv("MI", "a", "a_b", note="small, drives only the RC")
           + [res("R1", "a_b", "slow", "'res_length'", note="sets the delay with XC1"),
              cap("C1", "slow", "vss", "'cap_side'")]
           + inv("MS", "slow", "y_late", wn=0.42, wp=0.42, l=2, note="long L, low crowbar on the slow ramp")
           + inv("MB", "y_late", "y_b", wn=0.42, wp=1, note="drives 30 fF")
           + inv("MO", "y_b", "y", wn=0.42, wp=1, note="drives 30 fF"))
schematic(ROOT + "delay_buffer.sch", "RC delay buffer", ports, devices)
symbol(ROOT + "delay_buffer.sym", ports, template="name=x1 res_length=100 cap_side=5",
       params=("res_length", "cap_side"))


# stage driver
ports = [("i", n) for n in ("frz", "rst", "pre", "rel", "sh")] + [("o", n) for n in (
    "reset", "reset_b", "hold", "hold_b", "release", "release_b", "freeze", "freeze_b", "short", "short_b")] + [
    ("io", "vdd"), ("io", "vss")]
devices = (
    inv("MF1", "frz", "freeze_b", wn=0.84, wp=2, note="L 0.25 against leakage when hot, freeze falls before hold rises")
    + inv("MF2", "freeze_b", "freeze", wn=0.84, wp=2)
    + inv("MR1", "rel", "release_b")
    + inv("MR2", "release_b", "release")
    + inv("MP1", "pre", "pre_b", wn=0.84, wp=2, note="drives the ladder")
    + inv("MP2", "pre_b", "pre_buf")
    + [res("R1", "pre_buf", "hold_start", 180, note="hold rise, about 5 ns"),
       cap("C1", "hold_start", "vss", 2.5, note="small C, long R, less switching energy")]
    + inv("MH1", "hold_start", "hold_start_b", wn=0.42, wp=0.42, l=2, note="long L, low crowbar on the slow ramp")
    + [res("R2", "pre_b", "hold_tap", 270, note="ladder, hold fall before reset release"),
       cap("C2", "hold_tap", "vss", 3.5),
       res("R3", "hold_tap", "reset_tap", 250),
       cap("C3", "reset_tap", "vss", 3.5)]
    + inv("MH2", "hold_tap", "hold_end", wn=0.42, wp=0.42, l=2)
    + nor2("MHN", "hold_start_b", "hold_end", "hold")
    + inv("MHB", "hold", "hold_b")
    + inv("MT", "reset_tap", "reset_end", wn=0.42, wp=0.42, l=2)
    + inv("MRS", "rst", "rst_b", wn=0.42, wp=0.42, l=0.5, note="slow on purpose, no gap between rst and pre")
    + oai21("MRO", "pre_b", "reset_end", "rst_b", "reset")
    + inv("MRB", "reset", "reset_b")
    + inv("MS1", "sh", "sh_b")
    + inv("MS2", "sh_b", "sh_buf")
    + [res("R4", "sh_buf", "short_start", 180, note="short rise, about 5 ns"),
       cap("C4", "short_start", "vss", 2.5)]
    + inv("MS3", "short_start", "short_start_b", wn=0.42, wp=0.42, l=2)
    + nor2("MSN", "sh_b", "short_start_b", "short")
    + inv("MSB", "short", "short_b"))
schematic(ROOT + "stage_driver.sch", "CTA stage driver", ports, devices)
symbol(ROOT + "stage_driver.sym", ports)

# comparator
ports = [("i", "inp"), ("i", "inn"), ("i", "strobe"), ("o", "dout"), ("io", "vdd"), ("io", "vss")]
devices = [
    nmos("MT", "tail", "strobe", "vss", 4, 0.15, note="tail, off while strobe is low", nf=1),
    nmos("M1", "left_src", "inp", "tail", 8, 0.15, note="short L for subthreshold speed, narrow to limit kickback into stage 4", nf=2),
    nmos("M2", "right_src", "inn", "tail", 8, 0.15, nf=2),
    nmos("M3", "left", "right", "left_src", 1, 0.15, note="regenerative pair"),
    nmos("M4", "right", "left", "right_src", 1, 0.15),
    pmos("M5", "vdd", "right", "left", 1, 0.15),
    pmos("M6", "vdd", "left", "right", 1, 0.15),
    pmos("M7", "vdd", "strobe", "left", 0.5, 0.15, note="precharge, no static current"),
    pmos("M8", "vdd", "strobe", "right", 0.5, 0.15),
    pmos("M9", "vdd", "strobe", "left_src", 0.5, 0.15),
    pmos("M10", "vdd", "strobe", "right_src", 0.5, 0.15),
] + (nand2("ML1", "left", "q_b", "q", wn=0.42, wp=0.42, l=0.15, note="set-reset latch, light load on the latch nodes")
     + nand2("ML2", "right", "q", "q_b", wn=0.42, wp=0.42, l=0.15)
     + inv("MO", "q_b", "dout"))
schematic(ROOT + "comparator.sch", "Clocked latch comparator", ports, devices)
symbol(ROOT + "comparator.sym", ports)

# trim array
bits = ["code5", "code4", "code3", "code2", "code1", "code0", "half", "step"]
ports = [("io", "inp"), ("io", "inn"), ("io", "vtrim_lo"), ("io", "vtrim_hi")] + [("i", b) for b in bits] + [
    ("io", "vdd"), ("io", "vss")]
devices = inv("MST", "step", "step_b", wn=1, wp=2.5, note="drives the bank switch gates")


def plate_switches(name, enable, disable, plate_p, plate_n, width, note=""):
    """Enabled: inp plate at vtrim_hi and inn plate at vtrim_lo."""
    return [nmos(name + "ph", plate_p, enable, "vtrim_hi", width, 0.15, note),
            nmos(name + "pl", plate_p, disable, "vtrim_lo", width, 0.15),
            nmos(name + "nl", plate_n, enable, "vtrim_lo", width, 0.15),
            nmos(name + "nh", plate_n, disable, "vtrim_hi", width, 0.15)]


groups = [(f"code{k}", f"bit{k}", 2 ** k, 2) for k in range(6)] + [("half", "half", 1, 1)]
for control, group, units, length in groups:
    devices += nand2(f"MG{group}", control, "step", f"{group}_off", wn=0.42, wp=0.42)
    devices += inv(f"MI{group}", f"{group}_off", f"{group}_on", wn=max(0.42, units / 32), wp=max(1, round(units / 13, 1)))
    width = max(1, 12 * units // 32)
    devices += plate_switches(f"MS{group}", f"{group}_on", f"{group}_off", f"{group}_p", f"{group}_n", width,
                              note="NMOS only, a PMOS at mid-rail is off at ss, W scales with the units"
                              if group == "bit5" else "")
    for unit in range(units):
        side = 1.27 if group == "half" else 1.85
        note = "" if unit else ("4 fF with its rim" if group == "half" else "8 fF with its rim, 100 uV LSB")
        devices.append(cap(f"C{group}p{unit}", "inp", f"{group}_p", side, note=note))
        devices.append(cap(f"C{group}n{unit}", "inn", f"{group}_n", side))

# the bank steps the other way: its inn plate is the one driven to vtrim_hi
devices += plate_switches("MSbank", "step_b", "step", "bank_p", "bank_n", 12)
for unit in range(32):
    devices.append(cap(f"Cbankp{unit}", "inp", "bank_p", 1.85, note="bank, 32 units" if unit == 0 else ""))
    devices.append(cap(f"Cbankn{unit}", "inn", "bank_n", 1.85))
schematic(ROOT + "trim.sch", "Differential trim array", ports, devices, columns=16)
symbol(ROOT + "trim.sym", ports)
