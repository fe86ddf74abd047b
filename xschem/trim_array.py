#!/usr/bin/env python3
"""Trim array schematic writer"""
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else "xschem/trim_array.sch"
BITS = 6
SERIES = 2
UNIT_UM = 1.12
FIXED_UM = 3.0

KIT = "sky130_fd_pr/"
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
             'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
             'sa=0 sb=0 sd=0')
lines = []
labels = [0]


def label(x, y, net, right):
    labels[0] += 1
    lines.append("C {devices/lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}"
                 % (x, y, 1 if right else 0, labels[0], net))


def wire(x1, y1, x2, y2, net):
    lines.append("N %g %g %g %g {lab=%s}" % (x1, y1, x2, y2, net))


def text(x, y, words, size=0.2):
    lines.append("T {%s} %g %g 0 0 %g %g {}" % (words, x, y, size, size))


def fet(name, model, x, y, drain, gate, source, body, width, length, mult=1):
    """Place a kit MOSFET; pfets have the source on top, nfets the drain."""
    lines.append("C {%s%s.sym} %g %g 0 0 {name=%s\nW=%g\nL=%g\nnf=1\nmult=%d\n%s\nmodel=%s\nspiceprefix=X\n}"
                 % (KIT, model, x, y, name, width, length, mult, JUNCTIONS, model))
    top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
    if top:
        label(x + 20, y - 30, top, True)
    if bottom:
        label(x + 20, y + 30, bottom, True)
    label(x - 20, y, gate, False)
    label(x + 20, y, body, True)


def mim(name, x, y, copies, side=UNIT_UM):
    lines.append("C {%scap_mim_m3_1.sym} %g %g 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=%d spiceprefix=X}"
                 % (KIT, x, y, name, side, side, copies))


# chains: (name, units, gate); bit 5 is two chains of bit 4, so the carry
# from code 31 to 32 compares like with like, and H switches one unit alone
CHAINS = [("%d" % bit, 2 ** bit, "Q%d" % bit) for bit in range(BITS - 1)] + \
         [("5a", 2 ** (BITS - 2), "Q5"), ("5b", 2 ** (BITS - 2), "Q5"), ("h", 1, "H")]

# cells of one or two units carry the fixed wiring of their bars, vias and
# switch on Y over fewer units, so their MIMs are larger (extracted core)
UNIT_OF = {"0": 1.31, "1": 1.22, "2": 1.15, "3": 1.13, "h": 1.31}

# fixed MIM from X to VSS: the same on both nodes, it adds to every
# node's total and so scales every bit's weight alike
def fixed(x):
    wire(x - 400, -300, x, -300, "X")
    wire(x, -300, x, -260, "X")
    mim("CF", x, -230, 1, FIXED_UM)
    wire(x, -200, x, -170, "VSS")
    label(x, -170, "VSS", True)
    text(x + 10, -360, "fixed, %g um" % FIXED_UM, 0.25)


# title and notes
text(-600, -900, "trim_array: 6-bit binary-weighted capacitive trim on one integration node", 0.5)
text(-600, -840, "Written by xschem/trim_array.py; change the script and run it again.", 0.25)
text(-600, -790, "Bit i grounds 2^i units on X while Di is low. Qi is the complement of Di; it drives this"
     " array's switches and the inputs of the array on the other node.", 0.2)
text(-600, -765, "In the core the XP array takes TRIM[5:0] and the XN array takes the XP array's Q, so code c"
     " puts c units on XN and 63 - c on XP (offset binary).", 0.2)
text(-600, -740, "The difference is 2c - 63 units: one code moves it by two units, and mid-scale code 32 leaves"
     " one unit on XN, a fixed half step.", 0.2)
text(-600, -715, "Unit: %d %g um square MIMs in series from X to Y, Y grounded by an lvt nfet when the bit"
     " selects it." % (SERIES, UNIT_UM), 0.2)
text(-600, -690, "Bit 5 is two bit-4 chains and H grounds one more unit, half a code step. Chains of one to"
     " eight units have larger MIMs, which make up for the bars, vias and switch that each cell", 0.2)
text(-600, -678, "carries on Y whatever its size (1.3 fF in a one-unit cell against 0.4 fF a unit in a"
     " 16-unit cell, in the C-only extraction of commit 9775f6b).", 0.2)
text(-600, -665, "Units within a chain are MF copies, not separate instances: the kit's MIM scales its mismatch"
     " by 1/sqrt(MF), so each chain draws the spread of its own total,", 0.2)
text(-600, -640, "and the inner nodes are shared within a chain in the layout too, so LVS sees one chain a cell.", 0.2)
text(-600, -615, "CF, the same on both nodes, adds to each node's total and scales every bit's weight alike: without"
     " it the step ran 1.05 to 1.09 mV a code at slow on the extracted core (CI run of cabe350).", 0.2)

# ports
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "X"), ("ipin", "H")] + \
        [("ipin", "D%d" % i) for i in range(BITS)] + [("opin", "Q%d" % i) for i in range(BITS)]
for number, (kind, net) in enumerate(ports):
    lines.append("C {devices/%s.sym} -560 %g 0 0 {name=p%d lab=%s}" % (kind, -560 + 30 * number, number + 1, net))

# integration node bus
for column in range(len(CHAINS) - 1):
    wire(400 * column, -300, 400 * (column + 1), -300, "X")
label(0, -300, "X", False)

# one column a chain
for column, (tag, copies, gate) in enumerate(CHAINS):
    x = 400 * column
    text(x + 10, -360, "chain %s, %d unit%s" % (tag, copies, "" if copies == 1 else "s"), 0.25)

    # series MIMs from X down to Y
    chain = ["X"] + ["Z%s_%d" % (tag, k) for k in range(1, SERIES)] + ["Y%s" % tag]
    top = -300
    for k in range(SERIES):
        y = -230 + 100 * k
        mim("C%d_%s" % (k, tag), x, y, copies, UNIT_OF.get(tag, UNIT_UM))
        if k > 0:
            wire(x, top, x, y - 50, chain[k])
            wire(x, y - 50, x, y - 30, chain[k])
            wire(x, y - 50, x + 100, y - 50, chain[k])
            fet("MB%d_%s" % (k, tag), "nfet_01v8", x + 80, y - 20, None, "VSS", "VSS", "VSS", 0.42, 0.15, copies)
        else:
            wire(x, top, x, y - 30, chain[k])
        top = y + 30
    y_switch = -230 + 100 * SERIES + 40
    wire(x, top, x, y_switch - 30, chain[-1])
    wire(x, y_switch - 30, x + 20, y_switch - 30, chain[-1])
    fet("MS%s" % tag, "nfet_01v8_lvt", x, y_switch, None, gate, "VSS", "VSS", 0.42, 0.35, copies)

fixed(400 * len(CHAINS))

# bit drivers, wider for the larger bits so that the gates hold during evaluation
for bit in range(BITS):
    x = 400 * bit
    width = 0.42 * max(1, 2 ** bit // 2)
    y_inv = -230 + 100 * SERIES + 240
    fet("MPI%d" % bit, "pfet_01v8_hvt", x, y_inv, None, "D%d" % bit, "VDD", "VDD", round(2 * width, 2), 0.15)
    fet("MNI%d" % bit, "nfet_01v8", x, y_inv + 100, None, "D%d" % bit, "VSS", "VSS", round(width, 2), 0.15)
    wire(x + 20, y_inv + 30, x + 20, y_inv + 50, "Q%d" % bit)
    wire(x + 20, y_inv + 50, x + 20, y_inv + 70, "Q%d" % bit)
    label(x + 20, y_inv + 50, "Q%d" % bit, True)

text(0, 620, "Bit drivers: hvt pfets keep the leakage low at fast.")

head = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
with open(OUT, "w") as sch:
    sch.write(head + "\n".join(lines) + "\n")
print("wrote", OUT)
