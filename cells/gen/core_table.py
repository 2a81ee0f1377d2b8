# 8.3 fF unit
UNIT_UM = 2.3

# large capacitors as (w, l) in um, switches as (w in um, fingers)
# cp of 6.8, 9.0, 11.0 and 12.6 pF at tt puts r_st near 1.3 times the loop loss at bare pads and
# near 0.9 in the package, whose rf_in and vss_in bonds in series with cp raise it
CP_FIXED = [(63.3, 63.3)]
CP_LINES = [((39.7, 39.7), (257, 51)), ((38.4, 38.4), (240, 48)), ((34.7, 34.7), (196, 39))]
# trims band 0 to code 3.5, the rest of lg is pad, device and off segments
GATE_FIXED = [(4.2, 4.2)]
# line switches near 0.12 um per fF, their channel noise is the largest on-chip share of nf
GATE_LINES = [((22.9, 22.9), (95, 24)), ((22.3, 22.3), (90, 22)), ((20.9, 20.9), (79, 20))]

# fine elements 1 to 7: base and band lines 1 to 3 as (whole units, half units, switch w in um, fingers),
# sized per band on the extracted core for steps near 1.8% at tt. The base switches are doubled, because
# their channel noise was the largest on-chip share of nf at band 0. The band-line switches stay narrow,
# since all of them are off at band 0 and their off capacitance at lg would pull it low.
FINE = [
    [(4, 1, 6, 2), (4, 0, 3, 1), (4, 0, 3, 1), (5, 0, 4, 1)],
    [(4, 0, 6, 2), (4, 0, 3, 1), (5, 0, 4, 1), (4, 1, 3, 1)],
    [(4, 1, 6, 2), (4, 0, 3, 1), (5, 0, 4, 1), (5, 1, 4, 1)],
    [(5, 0, 8, 2), (4, 1, 3, 1), (5, 0, 4, 1), (6, 0, 4, 1)],
    [(5, 0, 8, 2), (4, 1, 3, 1), (6, 0, 4, 1), (6, 0, 4, 1)],
    [(5, 1, 8, 2), (5, 0, 4, 1), (6, 0, 4, 1), (7, 0, 4, 1)],
    [(6, 0, 8, 2), (5, 1, 4, 1), (7, 0, 4, 1), (7, 0, 4, 1)],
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
