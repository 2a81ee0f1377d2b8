UNIT_UM = 2.3

# large capacitors as (w, l) in um, switches as (w in um, fingers)
CP_FIXED = [(56.6, 56.6)]
CP_LINES = [((36.4, 36.4), (200, 40)), ((34.8, 34.8), (160, 32)), ((33.2, 33.2), (130, 26))]
GATE_FIXED = [(5.2, 5.2)]
GATE_LINES = [((18.9, 18.9), (60, 15)), ((18.3, 18.3), (50, 13)), ((16.9, 16.9), (40, 10))]

# fine elements 1 to 7: base and band lines 1 to 3 as (whole units, half units, switch w in um, fingers)
FINE = [
    [(3, 1, 4, 1), (3, 0, 4, 1), (3, 0, 4, 1), (2, 1, 4, 1)],
    [(4, 0, 6, 2), (3, 0, 4, 1), (3, 0, 4, 1), (2, 1, 4, 1)],
    [(4, 0, 6, 2), (3, 1, 4, 1), (3, 0, 4, 1), (3, 0, 4, 1)],
    [(4, 1, 6, 2), (3, 1, 4, 1), (3, 0, 4, 1), (3, 0, 4, 1)],
    [(4, 1, 6, 2), (4, 0, 4, 1), (3, 1, 4, 1), (3, 0, 4, 1)],
    [(5, 0, 6, 2), (4, 0, 4, 1), (3, 1, 4, 1), (3, 1, 4, 1)],
    [(5, 0, 6, 2), (4, 1, 4, 1), (4, 0, 4, 1), (3, 1, 4, 1)],
]
FINE_LINES = ["base", "band1", "band2", "band3"]

# cascode stage
DC_BLOCK = (36.5, 36.5)
FEED = (0.5, 115)
LOAD = (10, 1.7)
STAGE_DEVICE = (200, 50)
CASCODE_DEVICE = (200, 50)

# estimated loads until the core is extracted, in fF
PLATE_SHARE = 0.06
ROUTE_FINE_FF = 3
ROUTE_LINE_FF = 5
WIRE_FF = {"rf_in": 40, "lg": 30, "out": 20, "casc": 10, "gate": 15}
