from gen import CELLS

def symbol(path, left, right, top, bottom, height):
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    h = height / 2
    lines += ["L 4 -60 %g 60 %g {}" % (-h, -h), "L 4 -60 %g 60 %g {}" % (h, h),
              "L 4 -60 %g -60 %g {}" % (-h, h), "L 4 60 %g 60 %g {}" % (-h, h)]
    boxes, texts = [], []
    for i, (name, d) in enumerate(left):
        y = -h + 20 + 20 * i
        lines.append("L 4 -80 %g -60 %g {}" % (y, y))
        boxes.append("B 5 -82.5 %g -77.5 %g {name=%s dir=%s}" % (y - 2.5, y + 2.5, name, d))
        texts.append("T {%s} -55 %g 0 0 0.15 0.15 {}" % (name, y - 6))
    for i, (name, d) in enumerate(right):
        y = -h + 20 + 20 * i
        lines.append("L 4 60 %g 80 %g {}" % (y, y))
        boxes.append("B 5 77.5 %g 82.5 %g {name=%s dir=%s}" % (y - 2.5, y + 2.5, name, d))
        texts.append("T {%s} 55 %g 0 1 0.15 0.15 {}" % (name, y - 6))
    for name, d in top:
        lines.append("L 4 0 %g 0 %g {}" % (-h - 20, -h))
        boxes.append("B 5 -2.5 %g 2.5 %g {name=%s dir=%s}" % (-h - 22.5, -h - 17.5, name, d))
        texts.append("T {%s} 5 %g 0 0 0.15 0.15 {}" % (name, -h + 2))
    for name, d in bottom:
        lines.append("L 4 0 %g 0 %g {}" % (h, h + 20))
        boxes.append("B 5 -2.5 %g 2.5 %g {name=%s dir=%s}" % (h + 17.5, h + 22.5, name, d))
        texts.append("T {%s} 5 %g 0 0 0.15 0.15 {}" % (name, h - 14))
    lines += boxes + texts
    lines.append("T {typed out by cells/gen/sym.py} -60 %g 0 0 0.1 0.1 {}" % (h + 45))
    lines += ["T {@symname} -30 %g 0 0 0.2 0.2 {}" % (h + 25), "T {@name} 65 %g 0 0 0.2 0.2 {}" % (-h - 20)]
    open(path, "w").write("\n".join(lines) + "\n")
    return h

symbol(CELLS / "detector.sym",
       [("rf_out", "inout"), ("det_en", "in"), ("track_a", "in"), ("track_b", "in")],
       [("hold_a", "out"), ("hold_b", "out")], [("vdd", "inout")], [("vss", "inout")], 100)
symbol(CELLS / "strongarm.sym",
       [("in_p", "in"), ("in_n", "in"), ("clk", "in")],
       [("out", "out")], [("vdd", "inout")], [("vss", "inout")], 80)
symbol(CELLS / "mixer.sym",
       [("in", "inout"), ("lo0", "in"), ("lo1", "in"), ("lo2", "in"), ("lo3", "in")],
       [("bb_ip", "inout"), ("bb_qp", "inout"), ("bb_in", "inout"), ("bb_qn", "inout")],
       [("vdd", "inout")], [("vss", "inout")], 120)
