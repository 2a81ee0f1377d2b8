from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent
HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PR = "sg13g2_pr/"

class Sheet:
    def __init__(s, ports):
        s.lines = []; s.n = 0; s.ports = ports; s.seen = set()
    def lab(s, x, y, net):
        s.n += 1
        if net in s.ports and net not in s.seen:
            s.seen.add(net)
            sym = s.ports[net]
            s.lines.append("C {%s.sym} %g %g 0 0 {name=p%d lab=%s}" % (sym, x, y, s.n, net))
        else:
            s.lines.append("C {lab_pin.sym} %g %g 0 0 {name=l%d lab=%s}" % (x, y, s.n, net))
    def note(s, x, y, text):
        s.lines.append("T {%s} %g %g 0 0 0.2 0.2 {}" % (text, x, y))
    def mos(s, kind, name, x, y, d, g, src, b, w, l, ng=1, m=1, why=""):
        model = "sg13_lv_" + kind
        s.lines.append("C {%s%s.sym} %g %g 0 0 {name=%s l=%s w=%s ng=%d m=%d model=%s spiceprefix=X}" % (PR, model, x, y, name, l, w, ng, m, model))
        if kind == "nmos":
            s.lab(x + 20, y - 30, d); s.lab(x + 20, y + 30, src)
        else:
            s.lab(x + 20, y - 30, src); s.lab(x + 20, y + 30, d)
        s.lab(x - 20, y, g); s.lab(x + 20, y, b)
        if why: s.note(x + 40, y - 10, why)
    def cap(s, name, x, y, top, bot, w, l, why=""):
        s.lines.append("C {%scap_cmim.sym} %g %g 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}" % (PR, x, y, name, w, l))
        s.lab(x, y - 30, top); s.lab(x, y + 30, bot)
        if why: s.note(x + 30, y - 10, why)
    def res(s, name, x, y, p, mnet, w, l, why=""):
        s.lines.append("C {%srppd.sym} %g %g 0 0 {name=%s w=%s l=%s model=rppd body=vss spiceprefix=X b=0 m=1}" % (PR, x, y, name, w, l))
        s.lab(x, y - 30, p); s.lab(x, y + 30, mnet)
        if why: s.note(x + 30, y - 10, why)
    def wire(s, name, x, y, net, c, why=""):
        s.lines.append("C {%scap_cpara.sym} %g %g 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}" % (PR, x, y, name, c))
        s.lab(x, y - 30, net); s.lab(x, y + 30, "vss")
        if why: s.note(x + 30, y - 10, why)
    def text(s):
        return HEAD + "\n".join(s.lines) + "\n"
