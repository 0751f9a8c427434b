# ------------------------------------------------------------------------
# report.py : types out the tables of the sizing report
# ------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "doc" / "sizing"
SPEC = ("tt", "ss_hot", "ff_cold", "ff_hot")
STRETCH = ("tt_85", "ss_85", "ff_85")
ROW_S21_DB = 12.0
ROW_NF_DB = 5.0
ROW_S11_DB = -10.0
JUNCTION_TERMS = ("area", "perimeter", "edge")
JUNCTION_SHOWN = ("nfet_01v8_lvt", "pfet_01v8_lvt")
JUNCTION_CHECKS = ("on_inner", "on_strip", "off_plain", "off_inner", "off_strip")
JUNCTION_VOLT = 0.5


def read(name):
    path = ROOT / "sizing" / name
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"report: cannot read {path}: {error}")


def table(header, rows):
    """A reStructuredText list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def number(value, digits=2):
    return f"{value:.{digits}f}"


def residuals():
    text = (ROOT / "sizing" / "ekv_residuals.txt").read_text().splitlines()
    rows = []
    for line in text:
        words = line.split()
        if len(words) == 14 and words[0].endswith(("fet_01v8_lvt")):
            rows.append([words[0], words[1]] + [f"{words[i]} / {words[i + 1]}"
                                                for i in range(2, 14, 2)])
    if not rows:
        raise SystemExit("report: no residual rows in sizing/ekv_residuals.txt")
    return table(["Device", "Corner", "Vgs (as gm/Id times error)", "gm/Id", "gds", "cgg",
                  "gamma", "bare formula"], rows)


def candidates(result, reference):
    rows = []
    for key, entry in result["candidates"].items():
        name, mode = key.split("_")
        if "error" in entry:
            rows.append([name, mode] + ["out of the model's range"] + [""] * 6)
            continue
        ref = reference[name]
        rows.append([
            f"{name} ({entry['kind']})", "held code" if mode == "held" else "untrimmed",
            ref["bits"] if mode == "held" else "none",
            " / ".join(number(entry["ids_ma"][c]) for c in SPEC),
            number(entry["ratio"], 3),
            number(ref["supply_change"] * 100, 1),
            number(entry["startup_worst_ns"], 1),
            number(entry["nf_max_db"]["ss_hot"]),
            number(max(entry["nf_max_db"][c] for c in SPEC)),
        ])
    return table(["Reference", "Trim", "Bits", "Branch mA, tt / ss_hot / ff_cold / ff_hot",
                  "ff_hot over ss_hot", "Supply change, %", "Worst start-up, ns",
                  "NF at ss_hot, dB", "Worst NF, dB"], rows)


def sizes(result):
    s = result["sizes"]
    rows = [
        ["M1", "nfet_01v8_lvt", f"{s['nf1']} x {s['wf1']:g}", f"{s['l1']:g}",
         f"{s['nf1'] * s['wf1']:.0f}"],
        ["M2", "nfet_01v8_lvt", f"{s['nf2']} x {s['wf2']:g}", f"{s['l2']:g}",
         f"{s['nf2'] * s['wf2']:.0f}"],
        ["M3", "pfet_01v8_lvt", f"{s['nf3']} x {s['wf3']:g}", f"{s['l3']:g}",
         f"{s['nf3'] * s['wf3']:.0f}"],
        ["mirror input", "pfet_01v8_lvt", f"{s['nin']} x {s['wf3']:g}",
         f"{s['l3']:g}", f"{s['nin'] * s['wf3']:.0f}"],
        ["RF", "res_high_po", f"{s['rf_ohm']:.0f} ohm at tt", "", ""],
        ["Cc", "cap_mim_m3_1", f"{s['cc_pf']:.2f} pF at tt", "", ""],
        ["shunt at M1's gate", "cap_mim_m3_1", f"{s.get('cshunt_pf', 0.0):.2f} pF at tt", "", ""],
        ["VCAS replica", "drop", f"M1's drain at {s['vdrop'] * 1e3:.0f} mV at tt", "", ""],
        ["reference output", "units", f"{s['units']} of about 10 uA", "", ""],
        ["trim target", "", f"{result['itarget_ma']:.3f} mA at 27 C, 1.20 V", "", ""],
    ]
    return table(["Device", "Kind", "Fingers x um, or value", "L, um", "W, um"], rows)


def corners(result):
    rows = []
    for name in SPEC + STRETCH:
        p = result["predicted"][name]
        if "error" in p:
            rows.append([name, p["error"]] + [""] * 10)
            continue
        rows.append([name, number(p["ids_ma"]), number(p["idd_ma"]), number(p["s11_max_db"], 1),
                     number(p["s21_min_db"], 1), number(p["nf_max_db"]), number(p["vout"], 3),
                     number(p["vx"], 3), number(p["vcas"], 3),
                     " / ".join(number(p[f"margin_m{i}"] * 1e3, 0) for i in (1, 2, 3)),
                     number(p["sink_v"], 3)])
    return table(["Corner", "Branch, mA", "Supply, mA", "S11 max, dB", "S21 min, dB",
                  "NF max, dB", "RFOUT, V", "cascode node, V", "VCAS, V",
                  "headroom past Vdsat + 50 mV, M1 / M2 / M3, mV", "mirror gate, V"],
                 rows)


def budgets(result):
    b = result["budget"]
    def verdict(ok):
        return "met" if ok else "not met"
    rows = [
        ["NF at ss_hot, schematic", "4.5 dB or less", number(b["nf_ss_hot_db"]),
         verdict(b["nf_ss_hot_db"] <= 4.5)],
        ["worst NF of the four corners", "5 dB or less (the row)",
         f"{number(b['nf_worst_db'])} at {b['nf_worst_corner']}", verdict(b["nf_worst_db"] <= 5)],
        ["supply current at the highest corner, half a step and 2 sigma of drift high",
         "2.45 mA or less",
         f"{number(b['idd_high_ma'], 3)} at {b['idd_high_corner']}",
         verdict(b["idd_high_ma"] <= 2.45)],
        ["S21 at the lowest corner", "14 dB or more", number(b["s21_low_db"], 1),
         verdict(b["s21_low_db"] >= 14)],
        ["S11 at the highest corner", "-12 dB or less", number(b["s11_high_db"], 1),
         verdict(b["s11_high_db"] <= -12)],
        ["S11 at the highest corner", "-10 dB or less (the row)", number(b["s11_high_db"], 1),
         verdict(b["s11_high_db"] <= -10)],
        ["ff_hot over ss_hot branch current, code held, a step apart", "1.05 or less",
         number(b["ratio"], 3), verdict(b["ratio"] <= 1.05)],
        ["mirror current mismatch, one sigma before the trim", "4 % or less",
         number(b["mirror_sigma"] * 100, 2), verdict(b["mirror_sigma"] <= 0.04)],
        ["mirror gate (amplifier output), lowest corner", "0.25 V or more",
         f"{number(b['sink_v'], 3)} at {b['sink_corner']}", verdict(b["sink_v"] >= 0.25)],
        ["VCAS below VDDI (replica feed), lowest corner", "0.15 V or more",
         f"{number(b['vcas_room_v'], 3)} at {b['vcas_room_corner']}",
         verdict(b["vcas_room_v"] >= 0.15)],
    ]
    for process, (below, above) in b["room"].items():
        rows.append([f"trim room at {process}, below / above",
                     f"{b['room_needed'] * 100:.1f} % or more (3 sigma and a step)",
                     f"{below * 100:.1f} / {above * 100:.1f} %",
                     verdict(min(below, above) >= b["room_needed"])])
    return table(["Budget", "Target", "Predicted", "Verdict"], rows)


def sweep(result):
    rows = []
    for current, entry in result["sweep"].items():
        if "error" in entry:
            rows.append([current, "no point inside the model's range"] + [""] * 6)
            continue
        rows.append([current, number(entry["nf_max_db"]), number(entry["nf_worst_db"]),
                     number(entry["idd_high_ma"], 3), number(entry["ratio"], 3),
                     number(entry["s11_high_db"], 1), number(entry["s21_low_db"], 1),
                     "yes" if entry["penalty"] < 1e-3 else f"no ({entry['penalty']:.2g})"])
    return table(["Branch at ss_hot, mA", "NF at ss_hot, dB", "Worst NF, dB",
                  "Highest supply, mA", "ff_hot over ss_hot", "S11 max, dB", "S21 min, dB",
                  "Every other budget held"], rows)


def check(data):
    rows = []
    for corner, entries in data["corners"].items():
        for key, entry in entries.items():
            if key == "temp_c":
                continue
            if "error" in entry:
                diff = f"{entry['error'] * 100:+.1f} %"
            else:
                diff = f"{entry['difference_db']:+.2f} dB"
            missed = "miss" if key in data["misses"][corner] else ""
            rows.append([corner, key, f"{entry['model']:.4g}", f"{entry['ngspice']:.4g}", diff,
                         missed])
    return table(["Corner", "Figure", "Model", "ngspice", "Difference", ""], rows)


def halved(result):
    rows = []
    for name in SPEC:
        p = result["halved_input"].get(name)
        full = result["predicted"][name]
        if p is None or "error" in p:
            rows.append([name, "out of the model's range", "", "", "", ""])
            continue
        def broken(entry):
            return [row for row, bad in (("s21", entry["s21_min_db"] < ROW_S21_DB),
                                         ("s11", entry["s11_max_db"] > ROW_S11_DB),
                                         ("nf", entry["nf_max_db"] > ROW_NF_DB)) if bad]
        rows.append([name, number(full["s21_min_db"], 1), number(p["s21_min_db"], 1),
                     number(full["s11_max_db"], 1), number(p["s11_max_db"], 1),
                     number(full["nf_max_db"]), number(p["nf_max_db"]),
                     ", ".join(broken(full)) or "none", ", ".join(broken(p)) or "none"])
    return table(["Corner", "S21, dB", "S21 halved, dB", "S11, dB", "S11 halved, dB", "NF, dB",
                  "NF halved, dB", "Rows missed", "Rows missed, halved"], rows)


def capacitance(estimate):
    """RFOUT's, the cascode node's, M1's gate's and RFIN's capacitance by source."""
    rows = []
    for name, n in estimate["nodes"].items():
        out = n["rfout_junction_ff"] + n["rfout_wiring_ff"] + n["rfout_route_ff"] + \
            n["rfout_load_ff"]
        rows.append([name, number(n["rfout_junction_ff"], 0), number(n["rfout_wiring_ff"], 0),
                     number(n["rfout_route_ff"], 0), number(n["rfout_load_ff"], 0),
                     number(out, 0), number(n["x_junction_ff"] + n["x_wiring_ff"], 0),
                     number(n["gate_wiring_ff"] + n["gate_route_ff"], 0),
                     number(n["rfin_plate_ff"], 0)])
    return table(["Corner", "RFOUT junction", "RFOUT row wiring", "RFOUT route", "RFOUT load",
                  "RFOUT total", "cascode node", "M1's gate", "RFIN plate"], rows)


def room(estimate):
    rows = [[process, f"{entry['below'] * 100:.1f}", f"{entry['below_codes']:.1f}",
             f"{entry['above'] * 100:.1f}", f"{entry['above_codes']:.1f}"]
            for process, entry in estimate["trim_room"].items()]
    return table(["Process", "Below, %", "Below, steps", "Above, %", "Above, steps"], rows)


def headroom(estimate):
    rows = [[name, *(number(entry[device], 1) for device in ("m1", "m2", "m3")),
             *(number(estimate["headroom_high_mv"][name][device], 1)
               for device in ("m1", "m2", "m3"))]
            for name, entry in estimate["headroom_mv"].items()]
    return table(["Corner", "M1, mV", "M2, mV", "M3, mV", "M1 high, mV", "M2 high, mV",
                  "M3 high, mV"], rows)


def levers(result):
    rows = []
    for name, entry in result["levers"].items():
        if "error" in entry:
            rows.append([name, entry["error"]] + [""] * 5)
            continue
        rows.append([name, number(entry["nf_max_db_ss_hot"]), number(entry["nf_max_db_ff_hot"]),
                     number(entry["s11_max_db_ss_hot"], 1), number(entry["s11_max_db_ff_hot"], 1),
                     number(entry["idd_high_ma"], 3),
                     "yes" if entry["penalty"] < 1e-3 else f"no ({entry['penalty']:.2g})"])
    return table(["Change from the first attempt", "NF ss_hot, dB", "NF ff_hot, dB",
                  "S11 ss_hot, dB", "S11 ff_hot, dB", "Highest supply, mA",
                  "Every budget held"], rows)


def held(result):
    rows = [[name, number(value, 3)] for name, value in result["held_ratio"].items()]
    return table(["Mirror input", "ff_hot over ss_hot branch current, code held"], rows)


def junction_value(row, term, volt):
    return row[f"{term}_cj0"] / (1 + volt / row[f"{term}_pb"]) ** row[f"{term}_m"]


def junction_form(data):
    rows = []
    for device in data["meta"]["devices"]:
        row = data[device]["tt"]["drain"]
        cells = [f"{row[f'{term}_cj0']:.4f}, {row[f'{term}_pb']:.3f}, {row[f'{term}_m']:.3f}"
                 for term in JUNCTION_TERMS]
        rows.append([device] + cells + [f"{row['loss']:.3f}"])
    return table(["Device", "Area: Cj0 fF/um2, PB V, M", "Perimeter: Cj0 fF/um, PB V, M",
                  "Edge: Cj0 fF/um, PB V, M", "Width loss, um"], rows)


def junction_corners(data):
    rows = []
    for corner in data["meta"]["corners"]:
        cells = [corner]
        for device in JUNCTION_SHOWN:
            row = data[device][corner]["drain"]
            cells += [f"{junction_value(row, term, JUNCTION_VOLT):.4f}" for term in JUNCTION_TERMS]
        rows.append(cells)
    heads = [f"{device} {term}, {'fF/um2' if term == 'area' else 'fF/um'}"
             for device in JUNCTION_SHOWN for term in JUNCTION_TERMS]
    return table(["Corner"] + heads, rows)


def junction_check(data):
    rows = []
    for device in data["meta"]["devices"]:
        checks = data["check"][device]
        cells = [device]
        for key in JUNCTION_CHECKS:
            corner = max(checks, key=lambda name: abs(checks[name][key]))
            cells.append(f"{checks[corner][key] * 100:+.2f} at {corner}")
        rows.append(cells)
    return table(["Device"] + [f"{key}, %" for key in JUNCTION_CHECKS], rows)


def main():
    result, check_data, reference = read("result.toml"), read("check.toml"), \
        read("reference_results.toml")
    junction = read("junction_results.toml")
    estimate = read("estimate.toml")
    TABLES.mkdir(parents=True, exist_ok=True)
    for title, lines in (("fit", residuals()), ("candidates", candidates(result, reference)),
                         ("sizes", sizes(result)), ("corners", corners(result)),
                         ("budgets", budgets(result)), ("sweep", sweep(result)),
                         ("levers", levers(result)), ("held", held(result)),
                         ("check", check(check_data)), ("halved", halved(result)),
                         ("junction_form", junction_form(junction)),
                         ("junction_corners", junction_corners(junction)),
                         ("junction_check", junction_check(junction)),
                         ("capacitance", capacitance(estimate)), ("room", room(estimate)),
                         ("headroom", headroom(estimate))):
        head = [f".. {title}.rst : a table of the sizing report",
                ".. Generated by sizing/report.py from the study's records in sizing/;"
                " do not edit.", ""]
        (TABLES / f"{title}.rst").write_text("\n".join(head + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
