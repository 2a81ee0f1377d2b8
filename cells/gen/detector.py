from gen import CELLS, Sheet
ports = {"rf_out": "iopin", "det_en": "ipin", "track_a": "ipin", "track_b": "ipin",
         "hold_a": "opin", "hold_b": "opin", "vdd": "iopin", "vss": "iopin"}
s = Sheet(ports)
X = lambda c: c * 260
Y = lambda r: r * 180

# enable
s.mos("pmos", "M1", X(0), Y(0), "en_b", "det_en", "vdd", "vdd", "1u", "0.13u", why="enable inverter")
s.mos("nmos", "M2", X(0), Y(1), "en_b", "det_en", "vss", "vss", "0.5u", "0.13u")

# bias replica
s.mos("pmos", "M3", X(1), Y(0), "rep_top", "en_b", "vdd", "vdd", "1u", "0.13u", why="replica off in receive mode")
s.res("R1", X(1) + 20, Y(1), "rep_top", "vb", "0.5u", "540u", why="3 uA at tt, tracks r3")
s.mos("nmos", "M4", X(1), Y(2), "vb", "vb", "vss", "vss", "8u", "0.13u", why="replica of m5, 2:3")
s.mos("nmos", "M6", X(1), Y(3), "vb", "en_b", "vss", "vss", "0.5u", "0.13u", why="grounds the bias when off")
s.cap("C11", X(2), Y(3), "vb", "vss", "10u", "10u", why="keeps the tone that leaks through r2 off the replica, small so vb is up in 50 ns")

# coupling and rectifier
s.cap("C1", X(2), Y(0), "gate", "rf_out", "20u", "20u", why="0.6 pF, 0.95 of the tone reaches the gate, bottom plate on the driven side")
s.res("R2", X(2), Y(1), "gate", "vb", "0.5u", "50u", why="26 kohm, 16 ns with c1, so a step of the dc at rf_out is gone within a track")
s.mos("nmos", "M5", X(3), Y(2), "out", "gate", "vss", "vss", "12u", "0.13u", ng=2,
      why="moderate inversion, near square law over the trim levels")
s.mos("pmos", "M7", X(3), Y(0), "load_top", "en_b", "vdd", "vdd", "4u", "0.13u", why="no load current when off, small drop at 30 uA")
s.res("R3", X(3) + 20, Y(1), "load_top", "out", "0.5u", "54u", why="28 kohm, hold settles in 160 ns")
s.cap("C2", X(4), Y(2), "out", "vss", "8u", "8u", why="first ripple pole")
s.mos("nmos", "M8", X(4), Y(3), "out", "en_b", "vss", "vss", "0.5u", "0.13u", why="holds out low when off")
s.res("R4", X(5), Y(1), "out", "filt", "0.5u", "10u", why="5 kohm, second ripple pole with the hold capacitor")
s.cap("C3", X(5), Y(2), "filt", "vss", "8u", "8u")

# sample a
s.mos("pmos", "M9", X(6), Y(0), "track_a_b", "track_a", "vdd", "vdd", "1u", "0.13u", why="gate of the pmos half")
s.mos("nmos", "M10", X(6), Y(1), "track_a_b", "track_a", "vss", "vss", "0.5u", "0.13u")
s.mos("nmos", "M11", X(7), Y(0), "filt", "track_a", "hold_a", "vss", "4u", "0.13u", ng=2, why="transmission gate, wide for the middle of a 1.08 V supply at -40 C with mismatch")
s.mos("pmos", "M12", X(7), Y(1), "hold_a", "track_a_b", "filt", "vdd", "8u", "0.13u", ng=2)
s.cap("C4", X(8), Y(0), "hold_a", "vss", "10u", "20u", why="0.6 pF in two halves, twice the comparator's input in evaluation")
s.cap("C12", X(9), Y(0), "hold_a", "vss", "10u", "20u", why="halves of c4 and c5 drawn a b b a")

# sample b
s.mos("pmos", "M14", X(6), Y(2), "track_b_b", "track_b", "vdd", "vdd", "1u", "0.13u")
s.mos("nmos", "M15", X(6), Y(3), "track_b_b", "track_b", "vss", "vss", "0.5u", "0.13u")
s.mos("nmos", "M16", X(7), Y(2), "filt", "track_b", "hold_b", "vss", "4u", "0.13u", ng=2)
s.mos("pmos", "M17", X(7), Y(3), "hold_b", "track_b_b", "filt", "vdd", "8u", "0.13u", ng=2)
s.cap("C5", X(8), Y(2), "hold_b", "vss", "10u", "20u")
s.cap("C13", X(9), Y(2), "hold_b", "vss", "10u", "20u")
s.note(X(8), Y(4), "no clamp on the hold nodes, which would leak the best level away during a search")

s.note(-300, -200, "typed out by cells/gen/detector.py")
open(CELLS / "detector.sch", "w").write(s.text())
