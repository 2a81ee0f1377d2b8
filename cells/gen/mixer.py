from gen import CELLS, Sheet
ports = {"in": "iopin", "lo0": "ipin", "lo1": "ipin", "lo2": "ipin", "lo3": "ipin",
         "bb_ip": "iopin", "bb_qp": "iopin", "bb_in": "iopin", "bb_qn": "iopin", "vdd": "iopin", "vss": "iopin"}
s = Sheet(ports)
X = lambda c: c * 260
Y = lambda r: r * 180
PATHS = [("lo0", "bb_ip"), ("lo1", "bb_qp"), ("lo2", "bb_in"), ("lo3", "bb_qn")]

# coupling to vss common mode
for k in range(6):
    s.cap("C%d" % (k + 1), X(k), Y(0), "in", "mix_in", "68u", "68u",
          why="42 pF in six, six times c_bb so tau counts it little" if k == 0 else "")
s.note(X(0), Y(0) + 60, "bottom plate on mix_in, the substrate load stays off rf_out")
s.res("R1", X(6), Y(0), "mix_in", "vss", "0.5u", "80u", why="41 kohm, mix_in at vss for full switch drive")

# four paths, each switch in halves for the common centroid
for k, (lo, bb) in enumerate(PATHS):
    gate = "gate%d" % k
    mid = "lo%d_b" % k
    s.mos("pmos", "M%d" % (10 * k + 1), X(2 * k), Y(1), mid, lo, "vdd", "vdd", "2u", "0.13u",
          why="input inverter, light on the lo pin" if k == 0 else "")
    s.mos("nmos", "M%d" % (10 * k + 2), X(2 * k), Y(2), mid, lo, "vss", "vss", "1u", "0.13u")
    s.mos("pmos", "M%d" % (10 * k + 3), X(2 * k + 1), Y(1), gate, mid, "vdd", "vdd", "8u", "0.13u", ng=2,
          why="gate driver, 20 ps edges into 40 fF" if k == 0 else "")
    s.mos("nmos", "M%d" % (10 * k + 4), X(2 * k + 1), Y(2), gate, mid, "vss", "vss", "4u", "0.13u")
    s.mos("nmos", "M%d" % (10 * k + 5), X(2 * k), Y(3), bb, gate, "mix_in", "vss", "5u", "0.13u", ng=2,
          why="switch half, 66 ohm with its twin at tt, 80 at ss_cold" if k == 0 else "")
    s.mos("nmos", "M%d" % (10 * k + 6), X(2 * k + 1), Y(3), bb, gate, "mix_in", "vss", "5u", "0.13u", ng=2)
    s.cap("C%d" % (10 * k + 11), X(2 * k), Y(4), bb, "vss", "48u", "48u",
          why="c_bb 6.9 pF in two units, tau 0.46 to 0.73 ns with the follower" if k == 0 else "")
    s.cap("C%d" % (10 * k + 12), X(2 * k + 1), Y(4), bb, "vss", "48u", "48u")

s.note(-300, -200, "typed out by cells/gen/mixer.py")
open(CELLS / "mixer.sch", "w").write(s.text())
