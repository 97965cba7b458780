import os
from sch import Sheet
s = Sheet()
s.port("io", "vctrl")
s.port("io", "vss")
s.res("R1", -200, 0, "1e-6", "53.8e-6", "vctrl", "zero")
s.text(-180, -60, "13.9k, zero 0.29 MHz")
for i in range(6):
    s.cap(f"C1{chr(97 + i)}", 0 + 120 * i, 0, "66.6e-6", "66.6e-6", "zero", "vss")
s.text(0, -80, "C1 40p, six 66.6u squares")
s.cap("C2", 0, 200, "33.6e-6", "33.6e-6", "vctrl", "vss")
s.text(40, 180, "C2 1.7p")
s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells", "lpf.sch"))
