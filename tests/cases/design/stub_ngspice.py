#!/usr/bin/env python3
# Answers a whole-netlist deck as ngspice would, with 1 nW from the rails at every solve. A deck of more
# than one point fails, and so does the deck of vector 11 at 125 C alone.
import re
import sys

if sys.argv[1:] == ["-v"]:
    print("******\n** ngspice-45 stub\n******")
    sys.exit(0)
deck = open(sys.argv[-1]).read()
keys = re.findall(r"^echo @@design (.+)$", deck, re.M)
points = {" ".join(k.split()[:2]) for k in keys}
if len(points) > 1:
    print("Error: the stub fails a deck of %d points" % len(points))
    sys.exit(1)
if "alter vin0 dc=1.8\nalter vin1 dc=1.8\noption temp=125\n" in deck:
    print("Error: the stub fails vector 11 at 125 C")
    sys.exit(1)
sources = re.findall(r"i\((\w+)\)", " ".join(re.findall(r"^print .*$", deck, re.M)))
print("@@clock load\nTotal elapsed time (seconds) = 0.100 ")
for n, key in enumerate(keys):
    print("@@design " + key)
    for s in sources:
        i = -1e-9 / 1.8 if s == "vpg_vpwr" else 1e-9 / 1.8 if s == "vpg_vgnd" else 0.0
        print("%s = %.12e" % ("i(%s)" % s, i))
    print("@@end\n@@clock %s\nTotal elapsed time (seconds) = %.3f " % (key, 0.2 + 0.1 * n))
print("@@memory\nMaximum ngspice program size =   16.801 MB.")
