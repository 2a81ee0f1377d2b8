# 8.3 fF unit
UNIT_UM = 2.3

# large capacitors as (w, l) in um, switches as (w in um, fingers)
# cp of 7.1, 9.3, 11.6 and 13.2 pF at tt, so r_st sits near 1.1 times the loop loss
CP_FIXED = [(63.9, 63.9)]
CP_LINES = [((40.8, 40.8), (250, 50)), ((40.8, 40.8), (250, 50)), ((35.2, 35.2), (187, 37))]
# trims band 0 to code 3.5, the rest of lg is pad, device and off segments
GATE_FIXED = [(3.7, 3.7)]
# line switches near 0.12 um per fF, their channel noise is the largest on-chip share of nf
GATE_LINES = [((22.0, 22.0), (88, 22)), ((21.3, 21.3), (82, 20)), ((20.0, 20.0), (72, 18))]

# fine elements 1 to 7: base and band lines 1 to 3 as (whole units, half units, switch w in um, fingers),
# sized per band for steps near 1.8% at tt, narrow switches to keep the off capacitance at lg low
FINE = [
    [(5, 0, 4, 1), (4, 0, 3, 1), (4, 0, 3, 1), (3, 1, 3, 1)],
    [(5, 0, 4, 1), (4, 0, 3, 1), (4, 0, 3, 1), (3, 1, 3, 1)],
    [(5, 1, 4, 1), (4, 1, 3, 1), (4, 0, 3, 1), (4, 0, 3, 1)],
    [(6, 0, 4, 1), (4, 1, 3, 1), (4, 1, 3, 1), (4, 1, 3, 1)],
    [(6, 0, 4, 1), (5, 0, 4, 1), (5, 0, 4, 1), (4, 1, 3, 1)],
    [(6, 1, 4, 1), (5, 1, 4, 1), (5, 0, 4, 1), (4, 1, 3, 1)],
    [(7, 0, 4, 1), (5, 1, 4, 1), (5, 1, 4, 1), (5, 0, 4, 1)],
]
FINE_LINES = ["base", "band1", "band2", "band3"]

# cascode stage
# 2 pF, divides the 0.33 pF gate node by 0.86
DC_BLOCK = (36.5, 36.5)
# 60 kohm
FEED = (0.5, 115)
# 51 ohm, drop held to 0.25 V
LOAD = (10, 1.7)
# 3.8 mA from the 1:38 mirror; narrower than the plan to keep lg within budget
STAGE_DEVICE = (152, 38)
# gate at vdd
CASCODE_DEVICE = (200, 50)
