from gen import CELLS, Sheet
ports = {"in_p": "ipin", "in_n": "ipin", "clk": "ipin", "out": "opin", "vdd": "iopin", "vss": "iopin"}
s = Sheet(ports)
X = lambda c: c * 260
Y = lambda r: r * 180

# input pair and tail
s.mos("nmos", "M1", X(0), Y(3), "drain_p", "in_p", "tail", "vss", "32u", "2u", ng=8, why="64 um2, 0.7 mV offset for the pair")
s.mos("nmos", "M2", X(1), Y(3), "drain_n", "in_n", "tail", "vss", "32u", "2u", ng=8)
s.mos("nmos", "M3", X(2), Y(4), "tail", "clk", "vss", "vss", "0.5u", "0.5u", why="weak tail, low overdrive, more gain before the latch fires")

# regenerative pairs
s.mos("nmos", "M4", X(0), Y(2), "latch_p", "latch_n", "drain_p", "vss", "8u", "1u", why="cross-coupled pairs, 8 um2 so their offset stays small")
s.mos("nmos", "M5", X(1), Y(2), "latch_n", "latch_p", "drain_n", "vss", "8u", "1u")
s.mos("pmos", "M6", X(0), Y(1), "latch_p", "latch_n", "vdd", "vdd", "8u", "1u")
s.mos("pmos", "M7", X(1), Y(1), "latch_n", "latch_p", "vdd", "vdd", "8u", "1u")

# reset
s.mos("pmos", "M8", X(2), Y(0), "latch_p", "clk", "vdd", "vdd", "2u", "0.5u", why="precharge while clk is low, long so their release is matched")
s.mos("pmos", "M9", X(3), Y(0), "latch_n", "clk", "vdd", "vdd", "2u", "0.5u")
s.mos("pmos", "M10", X(2), Y(1), "drain_p", "clk", "vdd", "vdd", "2u", "0.5u")
s.mos("pmos", "M11", X(3), Y(1), "drain_n", "clk", "vdd", "vdd", "2u", "0.5u")
s.mos("pmos", "M12", X(3), Y(3), "tail", "clk", "vdd", "vdd", "1u", "0.13u",
      why="tail precharged so the pair is off and the held levels return after every strobe")

# latch buffers, so the latch nodes see the same load whatever the stored state
s.mos("pmos", "M13", X(4), Y(0), "win_p", "latch_p", "vdd", "vdd", "1u", "0.13u", why="equal loads on the latch nodes")
s.mos("nmos", "M14", X(4), Y(1), "win_p", "latch_p", "vss", "vss", "0.5u", "0.13u")
s.mos("pmos", "M15", X(4), Y(2), "win_n", "latch_n", "vdd", "vdd", "1u", "0.13u")
s.mos("nmos", "M16", X(4), Y(3), "win_n", "latch_n", "vss", "vss", "0.5u", "0.13u")

# nor set-reset latch, high when in_p wins
s.mos("pmos", "M17", X(5), Y(0), "set_mid", "win_n", "vdd", "vdd", "2u", "0.13u", why="nor set-reset latch")
s.mos("pmos", "M18", X(5), Y(1), "held", "held_b", "set_mid", "vdd", "2u", "0.13u")
s.mos("nmos", "M19", X(5), Y(2), "held", "win_n", "vss", "vss", "0.5u", "0.13u")
s.mos("nmos", "M20", X(5), Y(3), "held", "held_b", "vss", "vss", "0.5u", "0.13u")
s.mos("pmos", "M21", X(6), Y(0), "reset_mid", "win_p", "vdd", "vdd", "2u", "0.13u")
s.mos("pmos", "M22", X(6), Y(1), "held_b", "held", "reset_mid", "vdd", "2u", "0.13u")
s.mos("nmos", "M23", X(6), Y(2), "held_b", "win_p", "vss", "vss", "0.5u", "0.13u")
s.mos("nmos", "M24", X(6), Y(3), "held_b", "held", "vss", "vss", "0.5u", "0.13u")

# output and balancing load
s.mos("pmos", "M25", X(7), Y(0), "out_b", "held", "vdd", "vdd", "1u", "0.13u", why="two inverters to out, dummy on held_b")
s.mos("nmos", "M26", X(7), Y(1), "out_b", "held", "vss", "vss", "0.5u", "0.13u")
s.mos("pmos", "M27", X(7), Y(2), "out", "out_b", "vdd", "vdd", "1u", "0.13u")
s.mos("nmos", "M28", X(7), Y(3), "out", "out_b", "vss", "vss", "0.5u", "0.13u")
s.mos("pmos", "M29", X(8), Y(0), "dummy", "held_b", "vdd", "vdd", "1u", "0.13u")
s.mos("nmos", "M30", X(8), Y(1), "dummy", "held_b", "vss", "vss", "0.5u", "0.13u")

s.note(-300, -200, "typed out by cells/gen/strongarm.py")
open(CELLS / "strongarm.sch", "w").write(s.text())
