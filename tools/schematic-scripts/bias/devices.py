P4 = dict(w="20u", l="2u", ng=4)
UNIT = dict(w="0.5e-6", l="64.6e-6")
RREF = dict(w="1e-6", l="51.7e-6")
DEVICES = [
    # mirror and reference
    ("pmos", "M1", 0, 0, P4, dict(S="vdd", G="pbias", D="fb", B="vdd")),
    ("pmos", "M2", 300, 0, P4, dict(S="vdd", G="pbias", D="iref_cp", B="vdd")),
    ("pmos", "M3", 560, 0, P4, dict(S="vdd", G="pbias", D="iref_vco", B="vdd")),
    ("pmos", "M4", 820, 0, P4, dict(S="vdd", G="pbias", D="iref_div", B="vdd")),
    ("pmos", "M5", 1080, 0, P4, dict(S="vdd", G="pbias", D="iref_out", B="vdd")),
    ("cap", "C1", 1380, 0, dict(w="36.5e-6", l="36.5e-6"), dict(c0="pbias", c1="vdd")),
    ("res", "R1", 20, 180, RREF, dict(P="fb", M="rref")),
    ("res", "R2", 20, 300, RREF, dict(P="rref", M="vss")),
    # amplifier
    ("pmos", "M6", 300, 600, dict(w="2.5u", l="2u"), dict(S="vdd", G="load", D="load", B="vdd")),
    ("pmos", "M7", 560, 600, dict(w="2.5u", l="2u"), dict(S="vdd", G="load", D="pbias", B="vdd")),
    ("nmos", "M8", 300, 800, dict(w="8u", l="2u", ng=2), dict(D="load", G="fb", S="tail", B="vss")),
    ("nmos", "M9", 560, 800, dict(w="8u", l="2u", ng=2), dict(D="pbias", G="vref", S="tail", B="vss")),
    ("nmos", "M10", 560, 1000, dict(w="4u", l="4u"), dict(D="tail", G="nbias", S="vss", B="vss")),
    ("pmos", "M11", 820, 600, dict(w="5u", l="2u"), dict(S="vdd", G="pbias", D="nbias", B="vdd")),
    ("nmos", "M12", 820, 1000, dict(w="4u", l="4u"), dict(D="nbias", G="nbias", S="vss", B="vss")),
    # start-up
    ("pmos", "M13", 1200, 600, dict(w="5u", l="2u"), dict(S="vdd", G="pbias", D="sense", B="vdd")),
    ("nmos", "M14", 1200, 800, dict(w="0.15u", l="10u"), dict(D="sense", G="en", S="vss", B="vss")),
    ("pmos", "M15", 1460, 600, dict(w="0.3u", l="0.13u"), dict(S="vdd", G="en", D="sense", B="vdd")),
    ("pmos", "M16", 1720, 600, dict(w="0.5u", l="1u"), dict(S="vdd", G="sense", D="nbias", B="vdd")),
    # enable
    ("pmos", "M17", 1800, 0, dict(w="1u", l="0.13u"), dict(S="vdd", G="en", D="enb", B="vdd")),
    ("nmos", "M18", 1800, 160, dict(w="0.5u", l="0.13u"), dict(D="enb", G="en", S="vss", B="vss")),
    ("pmos", "M19", 2060, 0, dict(w="1u", l="0.13u"), dict(S="vdd", G="en", D="pbias", B="vdd")),
    ("nmos", "M20", 2060, 160, dict(w="0.5u", l="0.13u"), dict(D="nbias", G="enb", S="vss", B="vss")),
    ("nmos", "M21", 2320, 160, dict(w="2u", l="0.13u"), dict(D="divbot", G="en", S="vss", B="vss")),
]

# reference divider, 5 units over 4
chain = ["vdd", "vref1", "vref2", "vref3", "vref4", "vref", "vref6", "vref7", "vref8", "divbot"]
for i in range(9):
    DEVICES.append(("res", f"R{3 + i}", 2700 + 160 * i, 40, UNIT, dict(P=chain[i], M=chain[i + 1])))

# vmid divider, 4 units over 4
chain = ["vdd", "vmid1", "vmid2", "vmid3", "vmid", "vmid5", "vmid6", "vmid7", "vss"]
for i in range(8):
    DEVICES.append(("res", f"R{12 + i}", 2700 + 160 * i, 640, UNIT, dict(P=chain[i], M=chain[i + 1])))

TEXTS = [
    (-60, -160, "MIRROR AND REFERENCE", 0.4),
    (60, -60, "master, fb held at 4/9 vdd", 0.2),
    (320, -60, "20 uA outputs, within 1.6 % from 0.3 to 0.8 V", 0.2),
    (1420, -60, "2 pF, dominant pole", 0.2),
    (60, 240, "26.7k, same width as the lpf resistor", 0.2),
    (240, 460, "AMPLIFIER", 0.4),
    (620, 560, "loads at 1/8 of the mirror W/L, no systematic offset", 0.2),
    (300, 880, "2.5 uA a side", 0.2),
    (620, 1070, "tail 5 uA, copied from the reference", 0.2),
    (1140, 460, "START-UP", 0.4),
    (1160, 880, "sense 5 uA against a 1 uA pull-down", 0.2),
    (1760, 680, "kick into nbias", 0.2),
    (1740, -160, "ENABLE", 0.4),
    (2080, 240, "en low: mirror gates to vdd, tail and divider off", 0.2),
    (2640, -160, "DIVIDERS", 0.4),
    (2700, 120, "vref = 4/9 vdd, 33.3k units, 4 uA", 0.2),
    (2700, 720, "vmid = vdd/2, always on, 67k source", 0.2),
]
