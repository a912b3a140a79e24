#!/usr/bin/env python3
"""Write cells/rimcalamp_trimdac.spice.

Plain ngspice picks a binned model by the total width of an instance, and
ngspice in HSPICE mode, which signoff runs, by the width of one finger.
Every current-source bit, and every group of units on a quiet line, is
built from repeated instances of at most sixteen unit fingers, so that a
bit ratios to its LSB in HSPICE mode, and the array followers are
instances of many fingers. The kit scales an instance's mismatch by its
whole area, so a bit's current spreads as it would from separate units.
Every other device keeps its finger and total width in one bin.

The devices sit in rimcalamp_trimdac_inner, whose reference loops are open
between each gain node and the gate of its loop follower, with both ends as
ports. rimcalamp_trimdac closes them, and the stability bench probes there.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells" / "rimcalamp_trimdac.spice"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
BITS = 10

# Unit sources (W, L) at 15/37 of the width of the 4 by 14 and 5 by 12 um
# units that they replace, so that 37 reference units at 20 uA give an LSB
# of 0.54 uA at the same overdrive: Vdsat near 0.4 V (n) and 0.55 V (p) at
# ff_hot, and about 1 % current sigma from the kit's Vt mismatch.
N_UNIT = (1.62, 14)
P_UNIT = (2.03, 12)
REFERENCE_UNITS = 37
# steering switch of 256 LSB (W, L, fingers, copies); long enough for a
# gm/gds of 100 to 300, fingers shared at the drain to spare Z. The sizes
# are those drawn for the 1.33 uA LSB, so Z's capacitance is unchanged.
N_SWITCH = (14.4, 0.9, 2, 1)
P_SWITCH = (14.4, 1.05, 2, 2)

# Fingers of the array follower on each gate line, each a loop follower's
# size. The holding fingers drive the line during calibration and after it.
# The helpers join them only while the line recovers from the end of
# calibration, so that the line settles in use where calibration saw it,
# whatever the fingers' mismatch. The diodes are long for matching. The
# followers keep 1.2 um: at 2.4 um their gate capacitance coupled the
# lines' kicks into the reference loops, and out drifted 0.8 mV across the
# idle window at fs_hot.
ARRAY_FOLLOWERS = 18
HOLDING_FOLLOWERS = 9
# follower and diode fingers (W, L), n and p
N_FOLLOWER = (6, 1.2)
N_DIODE = (4, 4.4)
P_FOLLOWER = (12, 1.2)
P_DIODE = (4, 2.4)

# model bins of the kit (um); a size on an edge picks either side
W_EDGES = {"n": [0.42, 0.75, 1, 3, 5, 7, 15, 20, 1010],
           "p": [0.42, 0.75, 1, 3, 7, 15, 20, 1010]}
L_EDGES = [0.5, 0.6, 0.8, 1, 2, 4, 8, 20.2]


def fmt(x):
    return f"{x:.4g}"


def bin_of(x, edges):
    for i in range(len(edges) - 1):
        if edges[i] < x < edges[i + 1] or (i == 0 and x == edges[0]):
            return i
    raise ValueError(f"size {x} on a bin edge or out of range")


class Netlist:
    def __init__(self):
        self.lines = []

    def mos(self, name, d, g, s, b, kind, w, l, nf=1, group=False):
        finger = w / nf
        if not group and bin_of(finger, W_EDGES[kind]) != bin_of(w, W_EDGES[kind]):
            raise ValueError(f"{name}: finger and total width in different bins")
        bin_of(l, L_EDGES)
        if nf == 1:
            drains, sources = 1, 1
        elif nf % 2 == 0:
            drains, sources = nf // 2, nf // 2 + 1
        else:
            drains = sources = (nf + 1) // 2
        area = 0.29 * finger
        perimeter = 2 * (finger + 0.29)
        model = NFET if kind == "n" else PFET
        text = f"x{name} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)}"
        if nf > 1:
            text += f" nf={nf}"
        text += (f" ad={fmt(drains * area)} as={fmt(sources * area)}"
                 f" pd={fmt(drains * perimeter)} ps={fmt(sources * perimeter)}")
        self.lines.append(text)

    def comment(self, text):
        self.lines.append(f"* {text}")

    def raw(self, text):
        self.lines.append(text)

    def blank(self):
        self.lines.append("")

    def units(self, prefix, d, g, s, b, kind, count):
        """count unit fingers, in instances of at most sixteen."""
        w, l = N_UNIT if kind == "n" else P_UNIT
        for i, start in enumerate(range(0, count, 16)):
            fingers = min(16, count - start)
            self.mos(f"{prefix}_{i}", d, g, s, b, kind, fingers * w, l, fingers, group=True)

    def nand(self, name, out, a, b):
        self.mos(f"{name}_pa", out, a, "vdda", "vdda", "p", 1.2, 0.5)
        self.mos(f"{name}_pb", out, b, "vdda", "vdda", "p", 1.2, 0.5)
        self.mos(f"{name}_na", out, a, f"{name}_mid", "vss", "n", 0.6, 0.5)
        self.mos(f"{name}_nb", f"{name}_mid", b, "vss", "vss", "n", 0.6, 0.5)

    def nor(self, name, out, a, b):
        self.mos(f"{name}_pa", f"{name}_mid", a, "vdda", "vdda", "p", 1.2, 0.5)
        self.mos(f"{name}_pb", out, b, f"{name}_mid", "vdda", "p", 1.2, 0.5)
        self.mos(f"{name}_na", out, a, "vss", "vss", "n", 0.6, 0.5)
        self.mos(f"{name}_nb", out, b, "vss", "vss", "n", 0.6, 0.5)

    def ndriver(self, name, gate, inp):
        # low input puts vcasn on the switch gate
        self.mos(f"{name}_p", gate, inp, "vcasn", "vcasn", "p", 1.2, 0.5)
        self.mos(f"{name}_n", gate, inp, "vss", "vss", "n", 0.6, 1.5)

    def pdriver(self, name, gate, inp):
        # high input puts vcasp on the switch gate
        self.mos(f"{name}_n", gate, inp, "vcasp", "vss", "n", 1.2, 0.5)
        self.mos(f"{name}_p", gate, inp, "vdda", "vdda", "p", 1.2, 2.5)


def switch_shapes(kind, lsb):
    """(width, length, fingers, copies) of a switch for lsb LSB, at the density of the 256 LSB switch."""
    width, length, fingers, copies = N_SWITCH if kind == "n" else P_SWITCH
    share = copies * lsb / 256
    if share >= 1:
        return width, length, fingers, int(share)
    width = round(width * share, 3)
    if width >= 1.1:
        return width, length, 1, 1
    return 1.1, round(length * 1.1 / width, 3), 1, 1


def build():
    net = Netlist()
    ports = "z ibias cal cal_b sign sign_b " + " ".join(f"m{k} m{k}_b" for k in range(BITS)) + " vdda vss"
    net.raw("* rimcalamp trim DAC, written by scripts/write_trimdac.py")
    net.raw(f".subckt rimcalamp_trimdac_inner {ports} ndrive nfollow pdrive pfollow")
    net.blank()

    net.comment("reference input")
    net.comment("four 5 uA units; l = 5 for output conductance")
    for i in range(4):
        net.mos(f"mib_{i}", "ibias", "ibias", "vdda", "vdda", "p", 4, 5)
    net.comment("20 uA into the nmos reference")
    for i in range(4):
        net.mos(f"mpn_{i}", "ndrive", "ibias", "vdda", "vdda", "p", 4, 5)
    net.comment("10 uA for the vcasn chain")
    for i in range(2):
        net.mos(f"mpc_{i}", "vcasnhigh", "ibias", "vdda", "vdda", "p", 4, 5)
    net.comment("5 uA for the dump bias, on only during calibration")
    net.mos("mpd", "dumpfeed", "ibias", "vdda", "vdda", "p", 4, 5)
    net.blank()

    lsb = 20 / REFERENCE_UNITS
    net.comment("nmos common-node level")
    net.comment("nfloor sits a weakly inverted gate-source voltage under the units',")
    net.comment("about their overdrive plus 0.1 V, so it tracks their Vdsat")
    net.comment("isolated p-well with body at source, 2 uA")
    net.mos("mwn", "vdda", "nquiet", "nfloor", "nfloor", "n", 100, 2.2)
    net.comment("12 uA sink, 22 nmos units")
    net.units("mfs", "nfloor", "nquiet", "vss", "vss", "n", 22)
    replica = round(10 / lsb)
    net.comment(f"a switch for {replica} LSB carries 10 uA, so that vcasn less a switch's Vgs is nfloor")
    net.mos("mcn", "cn", "cn", "nfloor", "vss", "n", *switch_shapes("n", replica)[:2])
    net.comment("level shift matched to the follower")
    net.mos("mln", "vcasnhigh", "vcasnhigh", "cn", "vss", "n", 2.4, 0.5, 2)
    net.comment("follower supplies the gate charge of the switches, 10.8 uA")
    net.mos("mfcn", "vdda", "vcasnhigh", "vcasn", "vss", "n", 2.4, 0.5, 2)
    net.units("mvn", "vcasn", "nquiet", "vss", "vss", "n", 20)
    net.comment("Each switch that turns on takes its gate charge from vcasn. An 80 um")
    net.comment("MIM holds the dip near 4 mV, so that the common nodes and the gate")
    net.comment("line have settled by the strobe. With 40 um the search dropped bits.")
    net.raw("xcvn vcasn vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80")
    net.blank()

    net.comment("pmos common-node level, mirror of the nmos one")
    net.comment("own n-well at the source, 1.3 uA")
    net.mos("mwp", "vss", "pquiet", "pfloor", "pfloor", "p", 60, 2.2)
    net.comment("12 uA source, 22 pmos units")
    net.units("mfsp", "pfloor", "pquiet", "vdda", "vdda", "p", 22)
    net.comment("a switch for 20 LSB, the chain's current")
    net.mos("mcp", "cp", "cp", "pfloor", "vdda", "p", *switch_shapes("p", 20)[:2])
    net.mos("mlp", "vcasplow", "vcasplow", "cp", "cp", "p", 4.8, 0.5)
    net.comment("10.8 uA chain sink, 20 nmos units")
    net.units("mcs", "vcasplow", "nquiet", "vss", "vss", "n", 20)
    net.comment("follower takes the gate charge that the drivers dump, 10.8 uA")
    net.mos("mfcp", "vss", "vcasplow", "vcasp", "vcasp", "p", 4.8, 0.5)
    net.units("mvp", "vcasp", "pquiet", "vdda", "vdda", "p", 20)
    net.raw("xcvp vcasp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40")
    net.blank()

    helpers = ARRAY_FOLLOWERS - HOLDING_FOLLOWERS
    net.comment("nmos gate line")
    net.comment("The loop regulates a quiet copy of the gate line that carries only")
    net.comment("the reference and bias units. The array's line is driven open loop by")
    net.comment("followers of the loop follower's size, so that the array's channel")
    net.comment("charge, which jumps when cells switch off or Z overloads, never")
    net.comment("reaches the loop's integrator.")
    net.comment(f"{REFERENCE_UNITS} units at 20 uA set the LSB")
    net.mos("mcrn", "ndrive", "vcasn", "nrefcommon", "vss", "n", *switch_shapes("n", REFERENCE_UNITS)[:2])
    net.units("mrn", "nrefcommon", "nquiet", "vss", "vss", "n", REFERENCE_UNITS)
    net.comment("loop follower and its diode loads, three copies, so that the pole")
    net.comment("of the quiet line's 146 units sits well above the loop's crossover")
    for i in range(3):
        net.mos(f"mfnq_{i}", "vdda", "nfollow", "nquiet", "vss", "n", *N_FOLLOWER)
        net.mos(f"mdnq_{i}", "nquiet", "nquiet", "vss", "vss", "n", *N_DIODE)
    net.comment(f"array followers, {ARRAY_FOLLOWERS} fingers, about 80 uA at tt in calibration")
    net.comment("They pull the 70 pF line back after an overload of Z")
    net.comment("has pushed the cells into triode and kicked the line through Cgd.")
    net.comment(f"{HOLDING_FOLLOWERS} fingers hold the line after calibration")
    net.mos("mfna", "vdda", "ndrive", "ngate", "vss", "n", N_FOLLOWER[0] * HOLDING_FOLLOWERS, N_FOLLOWER[1], HOLDING_FOLLOWERS, group=True)
    net.mos("mdna", "ngate", "ngate", "vss", "vss", "n", N_DIODE[0] * HOLDING_FOLLOWERS, N_DIODE[1], HOLDING_FOLLOWERS, group=True)
    net.comment(f"{helpers} more for a while after calibration")
    net.comment("The helpers run at their own node during calibration and join the line")
    net.comment("when cal falls.")
    net.mos("mfnh", "vdda", "nhelpgate", "nhelp", "vss", "n", N_FOLLOWER[0] * helpers, N_FOLLOWER[1], helpers, group=True)
    net.mos("mdnh", "nhelp", "nhelp", "vss", "vss", "n", N_DIODE[0] * helpers, N_DIODE[1], helpers, group=True)
    net.comment("wide, as the helpers' recovery current passes it")
    net.mos("mnhj", "ngate", "nhelpon", "njoin", "vss", "n", 14, 0.5)
    net.mos("mnhk", "njoin", "cal_b", "nhelp", "vss", "n", 14, 0.5)
    net.comment("The helpers' gates leave ndrive through a small switch and are then")
    net.comment("pulled off. Cutting their drains instead put them in triode, and")
    net.comment("their channel charge kicked ndrive and every line by 16 mV.")
    net.mos("mnhg", "ndrive", "nhelpon", "nhelpgate", "vss", "n", 1.2, 0.5)
    net.comment("pulled to their own source, so that the gate switch stays off")
    net.mos("mnho", "nhelpgate", "nhelpon_b", "nhelp", "vss", "n", 0.6, 0.5)
    net.comment("When cal falls, the cells that leave the dump fall into triode and")
    net.comment("take channel charge from the line, about 0.1 V of it. The helpers")
    net.comment("join while the line recovers, and leave as nhelpon ramps down")
    net.comment("over about 0.3 us: their gates first, then the join, then the pull-off.")
    net.comment("The ramp runs through long devices off cal_b. Units on the quiet")
    net.comment("line fell into triode at its end and kicked the reference loop.")
    net.mos("mnru", "nhelpon", "cal_b", "vdda", "vdda", "p", 1.2, 0.5)
    net.mos("mnrd_0", "nhelpon", "cal_b", "nramp_0", "vss", "n", 0.5, 20)
    net.mos("mnrd_1", "nramp_0", "cal_b", "nramp_1", "vss", "n", 0.5, 20)
    net.mos("mnrd_2", "nramp_1", "cal_b", "vss", "vss", "n", 0.5, 20)
    net.raw("xcnr nhelpon vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12")
    net.comment("inverter with a low threshold, so the pull-off comes last")
    net.mos("mnip", "nhelpon_b", "nhelpon", "vdda", "vdda", "p", 1.1, 3.5)
    net.mos("mnin", "nhelpon_b", "nhelpon", "vss", "vss", "n", 4, 0.5)
    net.comment("loop compensation")
    net.raw("xccn ndrive vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50")
    net.blank()

    net.comment("pmos gate line, as the nmos one")
    net.comment(f"{REFERENCE_UNITS} nmos units on the quiet line sink the pmos reference")
    net.units("mnm", "nsinkcommon", "nquiet", "vss", "vss", "n", REFERENCE_UNITS)
    net.mos("mcsn", "pdrive", "vcasn", "nsinkcommon", "vss", "n", *switch_shapes("n", REFERENCE_UNITS)[:2])
    net.mos("mcrp", "pdrive", "vcasp", "prefcommon", "vdda", "p", *switch_shapes("p", REFERENCE_UNITS)[:2])
    net.units("mrp", "prefcommon", "pquiet", "vdda", "vdda", "p", REFERENCE_UNITS)
    net.mos("mfpq", "vss", "pfollow", "pquiet", "pquiet", "p", *P_FOLLOWER)
    net.mos("mdpq", "pquiet", "pquiet", "vdda", "vdda", "p", *P_DIODE)
    net.mos("mfpa", "vss", "pdrive", "pgate", "pgate", "p", P_FOLLOWER[0] * HOLDING_FOLLOWERS, P_FOLLOWER[1], HOLDING_FOLLOWERS, group=True)
    net.mos("mdpa", "pgate", "pgate", "vdda", "vdda", "p", P_DIODE[0] * HOLDING_FOLLOWERS, P_DIODE[1], HOLDING_FOLLOWERS, group=True)
    net.mos("mfph", "vss", "phelpgate", "phelp", "phelp", "p", P_FOLLOWER[0] * helpers, P_FOLLOWER[1], helpers, group=True)
    net.mos("mdph", "phelp", "phelp", "vdda", "vdda", "p", P_DIODE[0] * helpers, P_DIODE[1], helpers, group=True)
    net.mos("mphj", "pgate", "phelpon", "pjoin", "vdda", "p", 36, 0.5, 3, group=True)
    net.mos("mphk", "pjoin", "cal", "phelp", "vdda", "p", 36, 0.5, 3, group=True)
    net.mos("mphg", "pdrive", "phelpon", "phelpgate", "vdda", "p", 2.4, 0.5)
    net.mos("mpho", "phelpgate", "phelpon_b", "phelp", "vdda", "p", 0.6, 0.5)
    net.comment("phelpon ramps up after calibration, as nhelpon ramps down")
    net.mos("mprd", "phelpon", "cal", "vss", "vss", "n", 0.6, 0.5)
    net.mos("mpru", "phelpon", "cal", "vdda", "vdda", "p", 0.5, 20)
    net.raw("xcpr phelpon vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12")
    net.comment("inverter with a high threshold")
    net.mos("mpip", "phelpon_b", "phelpon", "vdda", "vdda", "p", 4, 0.5)
    net.mos("mpin", "phelpon_b", "phelpon", "vss", "vss", "n", 0.6, 3.5)
    net.comment("to vdda, so that the pmos line starts off and settles from above")
    net.raw("xccp vdda pdrive sky130_fd_pr__cap_mim_m3_1 w=50 l=50")
    net.blank()

    net.comment("Z clamps")
    net.comment("Held off in use. When out overloads they stop Z short of the")
    net.comment("level where the selected cells fall into triode, whose channel")
    net.comment("charge would kick the gate line and the reference loop.")
    net.comment("5 uA into two nmos diodes, two gate-source drops")
    net.mos("mpz", "zlowbias", "ibias", "vdda", "vdda", "p", 4, 5)
    net.mos("mzl1", "zlowbias", "zlowbias", "zlowmid", "vss", "n", 2, 0.5)
    net.mos("mzl2", "zlowmid", "zlowmid", "vss", "vss", "n", 2, 0.5)
    net.mos("kzl", "vdda", "zlowbias", "z", "vss", "n", 14, 0.5)
    net.comment("5.4 uA out of two pmos diodes")
    net.units("mzs", "zhighbias", "nquiet", "vss", "vss", "n", 10)
    net.mos("mzh1", "zhighmid", "zhighmid", "vdda", "vdda", "p", 4, 0.5)
    net.comment("Bodies at vdda: a well at Z would hang a gate-body capacitance")
    net.comment("on Z that changes with its swing, which read as HD2 of -71 dBc at tt.")
    net.mos("mzh2", "zhighbias", "zhighbias", "zhighmid", "vdda", "p", 4, 0.5)
    net.mos("kzh", "vss", "zhighbias", "z", "vdda", "p", 42, 0.5, 2)
    net.blank()

    net.comment("dump node held near z during calibration")
    net.mos("mdsw", "gdn", "cal_b", "dumpfeed", "vdda", "p", 1.2, 0.5)
    net.mos("mdoff", "gdn", "cal_b", "vss", "vss", "n", 0.6, 0.5)
    net.comment("bias chain, dumpmid near 2 V")
    net.mos("mbn", "gdn", "gdn", "dumpmid", "vss", "n", 6, 0.5)
    net.mos("mbp", "gdp", "gdp", "dumpmid", "dumpmid", "p", 12, 0.5)
    net.mos("mbl", "gdp", "gdp", "vss", "vss", "n", 6, 0.5)
    net.comment("push-pull followers, ten times the chain, for 1.8 mA either way")
    net.mos("mdfn", "vdda", "gdn", "dump", "vss", "n", 60, 0.5, 2)
    net.mos("mdfp", "vss", "gdp", "dump", "dump", "p", 120, 0.5, 4)
    net.blank()

    for k in reversed(range(BITS)):
        count = 2 ** k
        first = k == BITS - 1
        net.comment(f"bit {k}, {count} units")
        net.comment("select logic, minimum size" if first else "select logic")
        net.nand(f"gns{k}", f"nsel{k}_b", "sign", f"m{k}")
        net.nand(f"gnd{k}", f"ndump{k}_b", "cal", f"nsel{k}_b")
        net.nor(f"gps{k}", f"psel{k}", "sign", f"m{k}_b")
        net.nor(f"gpd{k}", f"pdump{k}", "cal_b", f"psel{k}")
        net.comment("drivers; the weak pull-off makes the switches overlap" if first else "drivers")
        net.ndriver(f"dnz{k}", f"nzgate{k}", f"nsel{k}_b")
        net.ndriver(f"dnd{k}", f"ndumpgate{k}", f"ndump{k}_b")
        net.pdriver(f"dpz{k}", f"pzgate{k}", f"psel{k}")
        net.pdriver(f"dpd{k}", f"pdumpgate{k}", f"pdump{k}")
        net.comment("switches, drawn for 2.5 times the LSB, which lowers their Vdsat and Z's swing limit" if first else "switches")
        nw, nl, nfingers, ncopies = switch_shapes("n", count)
        pw, pl, pfingers, pcopies = switch_shapes("p", count)
        for i in range(ncopies):
            net.mos(f"snz{k}_{i}", "z", f"nzgate{k}", f"ncommon{k}", "vss", "n", nw, nl, nfingers)
            net.mos(f"snd{k}_{i}", "dump", f"ndumpgate{k}", f"ncommon{k}", "vss", "n", nw, nl, nfingers)
        for i in range(pcopies):
            net.mos(f"spz{k}_{i}", "z", f"pzgate{k}", f"pcommon{k}", "vdda", "p", pw, pl, pfingers)
            net.mos(f"spd{k}_{i}", "dump", f"pdumpgate{k}", f"pcommon{k}", "vdda", "p", pw, pl, pfingers)
        net.comment("clamps, off in use; a rising gate line pumps a floating common node" if first else "clamps")
        clamp = {9: 8, 8: 4, 7: 2}.get(k, 1.2)
        net.mos(f"kn{k}", "vss", "vcasn", f"ncommon{k}", "vdda", "p", clamp, 0.5)
        net.mos(f"kp{k}", "vdda", "vcasp", f"pcommon{k}", "vss", "n", clamp, 0.5)
        net.comment("sources" if not first else "sources, in instances of sixteen unit fingers")
        net.units(f"csn{k}", f"ncommon{k}", "ngate", "vss", "vss", "n", count)
        net.units(f"csp{k}", f"pcommon{k}", "pgate", "vdda", "vdda", "p", count)
        net.blank()

    net.comment("half LSB, two units in series, to z only after calibration")
    net.mos("knh", "vss", "vcasn", "nhalfcommon", "vdda", "p", 1.2, 0.5)
    net.mos("kph", "vdda", "vcasp", "phalfcommon", "vss", "n", 1.2, 0.5)
    net.nand("gnh", "nhalf_b", "cal_b", "sign")
    net.ndriver("dnh", "nhalfgate", "nhalf_b")
    net.mos("snh", "z", "nhalfgate", "nhalfcommon", "vss", "n", 0.6, 4.8)
    net.mos("csnh_0", "nhalfcommon", "ngate", "nhalfmid", "vss", "n", *N_UNIT)
    net.mos("csnh_1", "nhalfmid", "ngate", "vss", "vss", "n", *N_UNIT)
    net.nor("gph", "phalf", "cal", "sign")
    net.pdriver("dph", "phalfgate", "phalf")
    net.mos("sph", "z", "phalfgate", "phalfcommon", "vdda", "p", 0.6, 2.7)
    net.mos("csph_0", "phalfcommon", "pgate", "phalfmid", "vdda", "p", *P_UNIT)
    net.mos("csph_1", "phalfmid", "pgate", "vdda", "vdda", "p", *P_UNIT)
    net.blank()

    net.comment("wiring")
    net.raw("* wire, 200 um along the switch row")
    net.raw("cwz z vss 30f")
    net.raw("* wire, 200 um")
    net.raw("cwd dump vss 30f")
    net.raw("* wire, 3.5 mm through each array")
    net.raw("cwng ngate vss 525f")
    net.raw("cwpg pgate vss 525f")
    net.raw("* wire, 400 um along the drivers")
    net.raw("cwvn vcasn vss 60f")
    net.raw("cwvp vcasp vss 60f")
    net.raw("cwsg sign vss 60f")
    net.raw("cwcl cal vss 60f")
    net.raw("cwcb cal_b vss 60f")
    net.raw("* wire, 200 um, and the isolated p-well's junction")
    net.raw("cwnf nfloor vss 60f")
    net.raw("cwpf pfloor vss 30f")
    for k in range(5, BITS):
        um = 2 ** (k - 5) * 90
        net.raw(f"* wire, {um} um through the array")
        net.raw(f"cwnc{k} ncommon{k} vss {um * 0.15:g}f")
        net.raw(f"cwpc{k} pcommon{k} vss {um * 0.15:g}f")
    net.raw(".ends rimcalamp_trimdac_inner")
    net.blank()
    net.comment("the cell, with its reference loops closed")
    net.raw(f".subckt rimcalamp_trimdac {ports}")
    net.raw(f"xinner {ports} nrefdrain nrefdrain prefdrain prefdrain rimcalamp_trimdac_inner")
    net.raw(".ends rimcalamp_trimdac")
    return "\n".join(net.lines) + "\n"


if len(sys.argv) > 2 or CELL.name.startswith("-"):
    sys.exit("usage: write_trimdac.py [NETLIST]")
CELL.write_text(build())
