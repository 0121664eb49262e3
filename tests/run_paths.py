#!/usr/bin/env python3
"""Path resistance script tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from run_measures import run_cases

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "pass_paths.py"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# The kit's figures, which the cases are worked out from
MET1_OHM_SQ = 0.125
LI1_OHM_SQ = 12.8
MCON_OHM = 9.3
MET1_MA_UM = 2.8
MET2_MA_UM = 2.8
VIA_MA = 0.29
LIMIT_MA = 80.0

DIFF, POLY, LICON = (65, 20), (66, 20), (66, 44)
LI1, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
MET1_LABEL, MET2_LABEL = (68, 5), (69, 5)

SOURCE_DRAIN = 0.75
GATE = 0.5
PITCH = SOURCE_DRAIN + GATE


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("pass_stage")

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def row(self, nets, width, x=0.0):
        """Draw one row of fingers, a contact column for each net, and return the columns' centres."""
        gates = len(nets) - 1
        self.box(DIFF, x, 0, x + len(nets) * SOURCE_DRAIN + gates * GATE, width)
        centres = []
        for index, net in enumerate(nets):
            left = x + index * PITCH
            centre = left + SOURCE_DRAIN / 2
            centres.append(centre)
            if index < gates:
                self.box(POLY, left + SOURCE_DRAIN, -0.3, left + PITCH, width + 0.3)
            rows = contact_rows(width)
            for y in rows:
                self.box(LICON, centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
                self.box(MCON, centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
            self.box(LI1, centre - 0.125, rows[0] - 0.085, centre + 0.125, rows[-1] + 0.085)
        return centres

    def vias(self, x, y, columns, rows):
        """Draw a via array on a met1 pad centred at (x, y) and return its count."""
        pitch = 0.32
        half_x, half_y = (columns - 1) * pitch / 2, (rows - 1) * pitch / 2
        self.box(MET1, x - half_x - 0.16, y - half_y - 0.16, x + half_x + 0.16, y + half_y + 0.16)
        for i in range(columns):
            for j in range(rows):
                cx, cy = x - half_x + i * pitch, y - half_y + j * pitch
                self.box(VIA, cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
        return columns * rows

    def write(self, path):
        self.layout.write(str(path))
        return path


def contact_rows(width):
    rows, y = [], 0.25
    while y + 0.085 <= width - 0.165:
        rows.append(round(y, 3))
        y += 0.34
    return rows


def run(gds, lef=None):
    """Run the script and return its exit code, figures and error lines."""
    command = [sys.executable, str(SCRIPT), str(gds)]
    if lef is not None:
        command += ["--lef", str(lef)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    errors = [line for line in result.stderr.splitlines() if line.strip()]
    return result.returncode, figures, errors


def near(figures, name, value, tolerance):
    """Return a fault unless figures[name] is within tolerance (a fraction) of value."""
    if name not in figures:
        return [f"{name} not printed"]
    if abs(figures[name] - value) > tolerance * abs(value):
        return [f"{name} = {figures[name]:.6g}, expected {value:.6g} within {tolerance:.0%}"]
    return []


def exact(figures, name, value):
    if name not in figures:
        return [f"{name} not printed"]
    if figures[name] != value:
        return [f"{name} = {figures[name]:g}, expected exactly {value:g}"]
    return []


def refused(result, words):
    """Return faults unless the run exited non-zero with one error line that holds words."""
    code, figures, errors = result
    faults = []
    if code == 0:
        faults.append(f"expected a refusal, got exit 0 and {len(figures)} figures")
    if len(errors) != 1:
        faults.append(f"expected one line on stderr, got {len(errors)}: {errors}")
    elif words not in errors[0]:
        faults.append(f"refusal does not say '{words}': {errors[0]}")
    return faults


def succeeded(result):
    code, figures, errors = result
    if code != 0:
        return [f"exit {code}: {' '.join(errors)}"]
    return []


# Layouts

def strap_stage(folder, length, vout_label=True):
    """One finger 1 um wide, whose vin column runs into a met1 strap 1 um wide with length squares
    between its label and the centre of the column's two mcons."""
    drawing = Drawing()
    vin, vout = drawing.row(["vin", "vout"], 1.0)
    drawing.box(MET1, vin - length - 0.5, 0, vin + 0.25, 1.0)
    drawing.label(MET1_LABEL, "vin", vin - length, 0.5)
    drawing.box(MET1, vout - 0.15, -1.0, vout + 0.15, 1.0)
    if vout_label:
        drawing.label(MET1_LABEL, "vout", vout, -0.5)
    return drawing.write(folder / f"strap_{length:g}.gds")


def column_stage(folder):
    """One finger 10 um wide, each column strapped in met1 0.3 um wide and labelled below the row."""
    drawing = Drawing()
    centres = drawing.row(["vin", "vout"], 10.0)
    for net, centre in zip(["vin", "vout"], centres):
        drawing.box(MET1, centre - 0.15, -1.0, centre + 0.15, 10.0)
        drawing.label(MET1_LABEL, net, centre, -0.5)
    return drawing.write(folder / "column.gds")


def li1_stage(folder):
    """One finger 10 um wide whose vin column is strapped in li1 alone, with one mcon below the row."""
    drawing = Drawing()
    vin, vout = drawing.row(["vin", "vout"], 10.0)
    drawing.box(LI1, vin - 0.125, -0.6, vin + 0.125, 0.5)
    drawing.box(MCON, vin - 0.085, -0.485, vin + 0.085, -0.315)
    drawing.box(MET1, vin - 0.2, -1.5, vin + 0.2, -0.2)
    drawing.label(MET1_LABEL, "vin", vin, -1.0)
    drawing.box(MET1, vout - 0.15, -1.0, vout + 0.15, 10.0)
    drawing.label(MET1_LABEL, "vout", vout, -0.5)
    return drawing.write(folder / "li1.gds")


def array_stage(folder, vin_array, vout_array, unreached=False):
    """One finger 10 um wide, vin taken up and vout down through via arrays onto met2 straps, and
    an idle via array on vin's strap."""
    drawing = Drawing()
    vin, vout = drawing.row(["vin", "vout"], 10.0)
    drawing.box(MET1, vin - 0.15, 0, vin + 0.15, 12.0)
    count_in = drawing.vias(vin, 12.0, *vin_array)
    drawing.box(MET2, -6.0, 11.0, 6.0, 13.5)

    # add an idle array on a met1 stub past the column, which carries nothing and is not counted
    drawing.vias(4.0, 12.0, 2, 2)
    drawing.box(MET1, vout - 0.15, -2.0, vout + 0.15, 10.0)
    count_out = drawing.vias(vout, -2.0, *vout_array)
    drawing.box(MET2, -6.0, -3.5, 6.0, -0.5)
    if unreached:
        drawing.box(MET2, -6.0, 15.0, 6.0, 17.0)
        drawing.label(MET2_LABEL, "vin", -5.0, 16.0)
    else:
        drawing.label(MET2_LABEL, "vin", -5.0, 12.0)
    drawing.label(MET2_LABEL, "vout", -5.0, -2.0)
    return drawing.write(folder / "array.gds"), count_in, count_out


def wide_strap_stage(folder, vin_width):
    """One finger whose vin runs through a via array into a met2 strap vin_width wide and 60 um long."""
    drawing = Drawing()
    vin, vout = drawing.row(["vin", "vout"], 10.0)
    drawing.box(MET1, vin - 0.15, 0, vin + 0.15, 12.0)
    drawing.vias(vin, 12.0, 4, 4)
    drawing.box(MET2, vin - 1.0, 11.0, vin + 60.0, 11.0 + vin_width)
    drawing.label(MET2_LABEL, "vin", vin + 59.0, 11.0 + vin_width / 2)
    drawing.box(MET1, vout - 0.15, -1.0, vout + 0.15, 10.0)
    drawing.label(MET1_LABEL, "vout", vout, -0.5)
    return drawing.write(folder / f"wide_strap_{vin_width:g}.gds")


def unequal_stage(folder, mirrored):
    """Three fingers, so one column of each net serves two fingers and the other one."""
    nets = ["vin", "vout", "vin", "vout"]
    if mirrored:
        nets.reverse()
    drawing = Drawing()
    centres = drawing.row(nets, 10.0)
    for net, centre in zip(nets, centres):
        if net == "vin":
            drawing.box(MET1, centre - 0.15, 0, centre + 0.15, 12.0)
            drawing.vias(centre, 12.0, 2, 2)
        else:
            drawing.box(MET1, centre - 0.15, -2.0, centre + 0.15, 10.0)
            drawing.vias(centre, -2.0, 2, 2)
    drawing.box(MET2, -2.0, 11.5, 7.0, 14.0)
    drawing.box(MET2, -2.0, -4.0, 7.0, -1.5)
    drawing.label(MET2_LABEL, "vin", -1.5, 12.5)
    drawing.label(MET2_LABEL, "vout", -1.5, -2.5)
    return drawing.write(folder / f"unequal_{'mirrored' if mirrored else 'plain'}.gds")


def widths_stage(folder, widths):
    """Two islands of one finger each, of the given widths, side by side."""
    drawing = Drawing()
    for number, width in enumerate(widths):
        vin, vout = drawing.row(["vin", "vout"], width, x=number * 4.0)
        drawing.box(MET1, vin - 0.15, 0, vin + 0.15, 12.0)
        drawing.vias(vin, 12.0, 2, 2)
        drawing.box(MET1, vout - 0.15, -2.0, vout + 0.15, width)
        drawing.vias(vout, -2.0, 2, 2)
    drawing.box(MET2, -2.0, 11.5, 7.0, 14.0)
    drawing.box(MET2, -2.0, -4.0, 7.0, -1.5)
    drawing.label(MET2_LABEL, "vin", -1.5, 12.5)
    drawing.label(MET2_LABEL, "vout", -1.5, -2.5)
    return drawing.write(folder / f"widths_{widths[0]:g}_{widths[1]:g}.gds")


def edited_lef(folder, name, edit):
    text = KIT_LEF.read_text()
    changed = edit(text)
    if changed == text:
        raise ValueError(f"the edit for {name} changed nothing in the kit's LEF")
    path = folder / f"{name}.lef"
    path.write_text(changed)
    return path


# Cases

def case_strap_squares(folder):
    """10 and 20 squares of met1 in series with two mcons in parallel."""
    faults = []
    values = {}
    for length in (10.0, 20.0):
        result = run(strap_stage(folder, length))
        faults += succeeded(result)
        expected = (length * MET1_OHM_SQ + MCON_OHM / 2) * 1e3
        faults += near(result[1], "vin_resistance_mohm", expected, 0.01)
        values[length] = result[1].get("vin_resistance_mohm")
    if None not in values.values():
        strap = values[20.0] - values[10.0]
        if abs(strap - 10 * MET1_OHM_SQ * 1e3) > 0.02 * 10 * MET1_OHM_SQ * 1e3:
            faults.append(f"ten more squares added {strap:.4g} mOhm, expected {10 * MET1_OHM_SQ * 1e3:g}")
    return faults


def case_column_half(folder):
    """A column fed evenly along its length: its strap drops half of I R at the far end."""
    result = run(column_stage(folder))
    faults = succeeded(result)
    rows = contact_rows(10.0)
    label = -0.5
    squares = (rows[0] - label) / 0.3 + sum((rows[k] - rows[k - 1]) * (len(rows) - k) / len(rows) for k in range(1, len(rows))) / 0.3
    expected = (squares * MET1_OHM_SQ + MCON_OHM / len(rows)) * 1e3
    faults += near(result[1], "vin_resistance_mohm", expected, 0.03)
    faults += near(result[1], "vout_resistance_mohm", expected, 0.03)
    faults += near(result[1], "drop_10ma_mv", 2 * expected * 10 / 1e3, 0.03)
    faults += near(result[1], "vin_drop_80ma_mv", expected * 80 / 1e3, 0.03)
    faults += exact(result[1], "vin_mcon_count", len(rows))
    faults += near(result[1], "vin_met1_narrowest_um", 0.3, 0.001)
    return faults


def case_li1_column(folder):
    """A column strapped in li1 alone drops hundreds of mV at 10 mA through li1's 12.8 Ohm/sq."""
    result = run(li1_stage(folder))
    faults = succeeded(result)
    rows = contact_rows(10.0)
    mcon = -0.4
    squares = (rows[0] - mcon) / 0.25 + sum((rows[k] - rows[k - 1]) * (len(rows) - k) / len(rows) for k in range(1, len(rows))) / 0.25
    expected = (squares * LI1_OHM_SQ + MCON_OHM + (mcon + 1.0) / 0.4 * MET1_OHM_SQ) * 1e3
    faults += near(result[1], "vin_resistance_mohm", expected, 0.03)
    faults += exact(result[1], "vin_mcon_count", 1)
    return faults


def case_via_count(folder):
    """Via arrays of 12 and 35 cuts, counted exactly."""
    gds, count_in, count_out = array_stage(folder, (3, 4), (5, 7))
    result = run(gds)
    faults = succeeded(result)
    faults += exact(result[1], "vin_via_count", count_in)
    faults += exact(result[1], "vout_via_count", count_out)
    faults += near(result[1], "vin_via_em_use", LIMIT_MA / (count_in * VIA_MA), 0.02)
    faults += near(result[1], "vout_via_em_use", LIMIT_MA / (count_out * VIA_MA), 0.02)
    return faults


def case_narrow_strap(folder):
    """A met2 strap wide enough for 80 mA at 0.8 of its limit, and one narrower at 1.25."""
    faults = []
    for use in (0.8, 1.25):
        width = round(LIMIT_MA / (MET2_MA_UM * use), 2)
        result = run(wide_strap_stage(folder, width))
        faults += succeeded(result)
        faults += near(result[1], "vin_met2_em_use", LIMIT_MA / (MET2_MA_UM * width), 0.02)
        flagged = result[1].get("strap_em_use", 0) > 1
        if flagged != (use > 1):
            faults.append(f"a met2 strap {width} um wide at {use} of its limit gave strap_em_use = {result[1].get('strap_em_use')}")
    return faults


def case_unequal_columns(folder):
    """Columns serving two fingers and one, in both orders: the worst is the one serving two."""
    faults = []
    for mirrored in (False, True):
        result = run(unequal_stage(folder, mirrored))
        faults += succeeded(result)
        heavy = LIMIT_MA * 2 / 3
        for path in ("vin", "vout"):
            faults += near(result[1], f"{path}_column_em_use", heavy / (0.3 * MET1_MA_UM), 0.02)
            faults += near(result[1], f"{path}_via_em_use", heavy / (4 * VIA_MA), 0.02)
        faults += near(result[1], "column_em_use", heavy / (0.3 * MET1_MA_UM), 0.02)
        faults += exact(result[1], "fingers", 3)
    return faults


def case_unequal_widths(folder):
    """Fingers 10 um and 5 um wide, in both orders: the wider one's columns carry two thirds."""
    faults = []
    for widths in ((10.0, 5.0), (5.0, 10.0)):
        result = run(widths_stage(folder, widths))
        faults += succeeded(result)
        for path in ("vin", "vout"):
            faults += near(result[1], f"{path}_column_em_use", LIMIT_MA * 2 / 3 / (0.3 * MET1_MA_UM), 0.02)
        faults += exact(result[1], "fingers", 2)
    return faults


def case_missing_label(folder):
    return refused(run(strap_stage(folder, 10.0, vout_label=False)), "no vout label")


def case_missing_gds(folder):
    return refused(run(folder / "absent.gds"), "no GDS")


def case_garbled_gds(folder):
    path = folder / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    return refused(run(path), "cannot read the GDS")


def case_missing_lef(folder):
    return refused(run(strap_stage(folder, 10.0), folder / "absent.lef"), "cannot read the LEF")


def case_garbled_lef(folder):
    lef = edited_lef(folder, "garbled", lambda text: text.replace("RESISTANCE RPERSQ 0.125 ;", "RESISTANCE RPERSQ 0.1 25 ;", 1))
    return refused(run(strap_stage(folder, 10.0), lef), "cannot read")


def case_truncated_lef(folder):
    lef = edited_lef(folder, "truncated", lambda text: text[:text.index("END met1")])
    return refused(run(strap_stage(folder, 10.0), lef), "ends inside layer")


def case_no_sheet_resistance(folder):
    lef = edited_lef(folder, "no_sheet", lambda text: text.replace("RESISTANCE RPERSQ 0.125 ;", "", 1))
    return refused(run(strap_stage(folder, 10.0), lef), "met1 carries vin and has no RESISTANCE RPERSQ")


def case_unreached_label(folder):
    gds, _, _ = array_stage(folder, (3, 4), (5, 7), unreached=True)
    return refused(run(gds), "reaches no finger")


CASES = {
    "paths_strap_squares": case_strap_squares,
    "paths_column_half": case_column_half,
    "paths_li1_column": case_li1_column,
    "paths_via_count": case_via_count,
    "paths_narrow_strap": case_narrow_strap,
    "paths_unequal_columns": case_unequal_columns,
    "paths_unequal_widths": case_unequal_widths,
    "paths_missing_label": case_missing_label,
    "paths_missing_gds": case_missing_gds,
    "paths_garbled_gds": case_garbled_gds,
    "paths_missing_lef": case_missing_lef,
    "paths_garbled_lef": case_garbled_lef,
    "paths_truncated_lef": case_truncated_lef,
    "paths_no_sheet_resistance": case_no_sheet_resistance,
    "paths_unreached_label": case_unreached_label,
}


def judge(case, folder):
    print(f"run   {case.stem}", flush=True)
    return CASES[case.stem](folder)


def main():
    if not KIT_LEF.exists():
        print(f"missing the kit's technology LEF at {KIT_LEF}")
        return 1
    return run_cases([Path(name) for name in CASES], judge, "path resistance")


if __name__ == "__main__":
    sys.exit(main())
