from pathlib import Path

from core_table import (CASCODE_DEVICE, CP_FIXED, CP_LINES, DC_BLOCK, FEED, FINE, FINE_LINES, GATE_FIXED,
                        GATE_LINES, LOAD, STAGE_DEVICE, UNIT_UM)

CELLS = Path(__file__).resolve().parent.parent


def control(line, element):
    return f"fine_base{element}" if line == "base" else f"fine_{line}_{element}"


fine_ports = [control(line, e) for line in FINE_LINES for e in range(1, 8)]
ports = ["rf_in", "lg", "out", "bias", "band_line1", "band_line2", "band_line3", *fine_ports, "vdd", "vss", "vss_rf", "vss_in"]
lines = ["* drawn core: cascode stage, both banks and their switches",
         "* typed out by cells/gen/core.py from cells/gen/core_table.py", ""]
lines.append(".subckt core " + " ".join(ports))


# every body on the substrate, vss_rf
def switch(name, drain, gate, w, fingers, source="vss_rf"):
    lines.append(f"XM{name} {drain} {gate} {source} vss_rf sg13_lv_nmos w={w}u l=0.13u ng={fingers} m=1")


def band_bank(name, top, fixed, band_lines, ground):
    for i, (w, l) in enumerate(fixed):
        lines.append(f"XC{name}_fixed{i} {top} {ground} cap_cmim w={w}u l={l}u m=1")
    for n, ((w, l), (sw, fingers)) in enumerate(band_lines, 1):
        lines.append(f"XC{name}_line{n} {top} {name}_d{n} cap_cmim w={w}u l={l}u m=1")
        switch(f"{name}_line{n}", f"{name}_d{n}", f"band_line{n}", sw, fingers, ground)


# the source's own current at 3 f0 returns through vss_in, clear of the gate's reference
lines.append("* cp bank")
band_bank("cp", "rf_in", CP_FIXED, CP_LINES, "vss_in")

lines.append("* gate bank, band lines")
band_bank("gate", "lg", GATE_FIXED, GATE_LINES, "vss_rf")

lines.append("* gate bank, fine elements of unit arrays, a half unit is two units in series")
for e, element in enumerate(FINE, 1):
    for line, (whole, half, sw, fingers) in zip(FINE_LINES, element):
        tag = f"{line}_{e}"
        if whole:
            lines.append(f"XCf_{tag} lg fd_{tag} cap_cmim w={UNIT_UM}u l={UNIT_UM}u m={whole}")
        if half:
            lines.append(f"XCfh_{tag}a lg fm_{tag} cap_cmim w={UNIT_UM}u l={UNIT_UM}u m=1")
            lines.append(f"XCfh_{tag}b fm_{tag} fd_{tag} cap_cmim w={UNIT_UM}u l={UNIT_UM}u m=1")
        switch(f"f_{tag}", f"fd_{tag}", control(line, e), sw, fingers)

lines.append("* cascode stage")
lines.append(f"XCdc lg gate cap_cmim w={DC_BLOCK[0]}u l={DC_BLOCK[1]}u m=1")
lines.append(f"XRfeed bias gate vss_rf rppd w={FEED[0]}u l={FEED[1]}u m=1 b=0")
lines.append(f"XMstage casc gate vss vss_rf sg13_lv_nmos w={STAGE_DEVICE[0]}u l=0.13u ng={STAGE_DEVICE[1]} m=1")
lines.append(f"XMcascode out vdd casc vss_rf sg13_lv_nmos w={CASCODE_DEVICE[0]}u l=0.13u ng={CASCODE_DEVICE[1]} m=1")
lines.append(f"XRload vdd out vss_rf rppd w={LOAD[0]}u l={LOAD[1]}u m=1 b=0")
lines.append(".ends core")
(CELLS / "core.spice").write_text("\n".join(lines) + "\n")
