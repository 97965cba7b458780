from sch import Sheet

s = Sheet()
for kind, net in [("io", "vdd"), ("io", "vss"), ("in", "iref"), ("in", "vmid"), ("in", "up"), ("in", "upb"),
                  ("in", "dn"), ("in", "dnb"), ("in", "trim0"), ("in", "trim1"), ("in", "trim2"), ("in", "en"),
                  ("in", "hold"), ("io", "vctrl")]:
    s.port(kind, net)

LN = "1u"      # mirror length
LC = "0.5u"    # cascode length
WPF = 2        # um of PMOS per finger, NMOS fingers are 1 um


import os
CWN = float(os.environ.get("CWN", "0.3"))
CWP = float(os.environ.get("CWP", "0.6"))


def ncf(fingers):
    return f"{fingers * CWN:.2f}u"


def pcf(fingers):
    return f"{fingers * CWP:.2f}u"


def nf(fingers):
    return f"{fingers}u"


def pf(fingers):
    return f"{fingers * WPF}u"


def inverter(name, x, y, a, yout, wn="0.5u", wp="1u"):
    s.pmos(f"M{name}p", x, y - 60, wp, "0.13u", yout, a, "vdd", "vdd")
    s.nmos(f"M{name}n", x, y + 60, wn, "0.13u", yout, a, "vss", "vss")


# CONTROL INVERTERS
inverter("enb", -600, -800, "en", "enb")
inverter("holdb", -450, -800, "hold", "holdb")
for i in range(3):
    inverter(f"trimb{i}", -300 + 150 * i, -800, f"trim{i}", f"trimb{i}")

# NMOS REFERENCE
s.res("Rn", -600, -400, "1e-6", "38e-6", "iref", "nbias")
s.text(-580, -460, "cascode gate 0.2 V above nbias")
s.nmos("Mcr", -450, -400, ncf(25), LC, "nbias", "iref", "nref", "vss", ng=2)
s.nmos("Mr", -450, -280, nf(25), LN, "nref", "nbias", "vss", "vss", ng=25)
s.text(-420, -330, "20 uA, 0.8 uA a finger")
s.nmos("Moff", -600, -250, "1u", "0.13u", "nbias", "enb", "vss", "vss")

# PMOS REFERENCE
s.pmos("Mp", -300, -560, pf(25), LN, "pref", "pbias", "vdd", "vdd", ng=25)
s.pmos("Mpc", -300, -440, pcf(25), LC, "pbias", "pcas", "pref", "vdd", ng=2)
s.res("Rp", -180, -340, "1e-6", "38e-6", "pbias", "pcas")
s.nmos("Mnpc", -300, -280, ncf(25), LC, "pcas", "iref", "npx", "vss", ng=2)
s.nmos("Mnp", -300, -160, nf(25), LN, "npx", "nbias", "vss", "vss", ng=25)
s.pmos("Mpoff", -180, -560, "2u", "0.13u", "pbias", "en", "vdd", "vdd")

# SOURCE ARRAY
groups = [("fix", 65, None), ("b0", 13, 0), ("b1", 26, 1), ("b2", 52, 2)]
x = 0
for tag, fingers, bit in groups:
    gate = "pbias" if bit is None else f"pgate{bit}"
    s.pmos(f"Ms{tag}", x, -560, pf(fingers), LN, f"px{tag}", gate, "vdd", "vdd", ng=fingers)
    s.pmos(f"Msc{tag}", x, -440, pcf(fingers), LC, "sp", "pcas", f"px{tag}", "vdd", ng=fingers // 13)
    if bit is not None:
        s.pmos(f"Mpp{bit}", x + 100, -680, "1u", "0.13u", gate, f"trimb{bit}", "pbias", "vdd")
        s.pmos(f"Mpu{bit}", x + 100, -560, "1u", "0.13u", gate, f"trim{bit}", "vdd", "vdd")
    x += 200
s.text(0, -620, "13 fingers a unit, 10.4 uA")

# SINK ARRAY
x = 0
for tag, fingers, bit in groups:
    gate = "nbias" if bit is None else f"ngate{bit}"
    s.nmos(f"Mkc{tag}", x, 160, ncf(fingers), LC, "sn", "iref", f"nx{tag}", "vss", ng=fingers // 13)
    s.nmos(f"Mk{tag}", x, 280, nf(fingers), LN, f"nx{tag}", gate, "vss", "vss", ng=fingers)
    if bit is not None:
        s.nmos(f"Mnp{bit}", x + 100, 400, "0.5u", "0.13u", "nbias", f"trim{bit}", gate, "vss")
        s.nmos(f"Mnd{bit}", x + 100, 280, "0.5u", "0.13u", gate, f"trimb{bit}", "vss", "vss")
    x += 200
s.text(0, 340, "fixed 5 units, trim 1 2 4")
s.text(0, 40, "narrow cascodes keep sp and sn light")

# STEERING SWITCHES
s.pmos("Mup", 200, -200, "8u", "0.13u", "vctrl", "upb", "sp", "vdd", ng=4)
s.pmos("Mupd", 400, -200, "8u", "0.13u", "dump", "up", "sp", "vdd", ng=4)
s.nmos("Mdn", 200, 0, "8u", "0.13u", "vctrl", "dn", "sn", "vss", ng=4)
s.nmos("Mdnd", 400, 0, "8u", "0.13u", "dump", "dnb", "sn", "vss", ng=4)

# DUMP BUFFER
s.nmos("Mbt", 900, 100, nf(50), LN, "ntail", "nbias", "vss", "vss", ng=50)
s.nmos("Mb1", 800, -20, "4u", LC, "nload", "vctrl", "ntail", "vss", ng=2)
s.nmos("Mb2", 1000, -20, "4u", LC, "dump", "dump", "ntail", "vss", ng=2)
s.pmos("Mb3", 800, -140, "4u", LC, "nload", "nload", "vdd", "vdd", ng=2)
s.pmos("Mb4", 1000, -140, "4u", LC, "dump", "nload", "vdd", "vdd", ng=2)
s.text(1050, -80, "NMOS half for high vctrl")
s.pmos("Mbpt", 1300, -260, pf(50), LN, "ptail", "pbias", "vdd", "vdd", ng=50)
s.pmos("Mb5", 1200, -140, "8u", LC, "pload", "vctrl", "ptail", "vdd", ng=2)
s.pmos("Mb6", 1400, -140, "8u", LC, "dump", "dump", "ptail", "vdd", ng=2)
s.nmos("Mb7", 1200, -20, "2u", LC, "pload", "pload", "vss", "vss")
s.nmos("Mb8", 1400, -20, "2u", LC, "dump", "pload", "vss", "vss")
s.text(1450, -80, "PMOS half for low vctrl")
s.cap("Cdump", 600, 0, "36e-6", "36e-6", "dump", "vss")
s.text(620, -40, "2p on dump")

# HOLD SWITCH
s.nmos("Mhn", 600, 300, "2u", "0.13u", "vctrl", "hold", "vmid", "vss")
s.pmos("Mhp", 600, 180, "4u", "0.13u", "vmid", "holdb", "vctrl", "vdd")

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells", "cp.sch"))
