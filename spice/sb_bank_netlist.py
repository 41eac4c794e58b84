#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sb_bank_netlist.py   types out the sb_bank subcircuit
# ----------------------------------------------------------------------------

import sys

RULE = "* " + "-" * 76

SINK_W, SINK_L = 8, 8
CASCODE_W, CASCODE_L = 4, 2
SHIELD_W, SHIELD_L = 4, 2
COMMENT_COLUMN = 118

NOTES = {
    "cascode": "W/L 2 for a low knee, 55 pA off at fast_hot",
    "top":     "192 um2 a unit for 0.57 % a pair",
    "middle":  "L 24 um in three, model limit 10 um",
    "bottom":  "W/L 1/3, about 200 mV overdrive at 1 uA",
}


def geometry(w, l):
    junction = f"{w * 0.34:g}p"
    perimeter = f"{2 * (w + 0.34):g}u"
    fields = [f"w={w:g}u", f"l={l:g}u", f"as={junction}", f"ad={junction}", f"ps={perimeter}", f"pd={perimeter}"]
    widths = (4, 5, 8, 8, 9, 9)
    return " ".join(f"{field:<{width}}" for field, width in zip(fields, widths)).rstrip()


def device(name, drain, gate, source, w, l, note):
    line = f"{name:<17} {drain:<13} {gate:<6} {source:<13} vss sg13_hv_nmos {geometry(w, l)}"
    return f"{line:<{COMMENT_COLUMN}} ; {note}" if note else line


def unit(base, drain, gate, notes):
    return [
        device(f"X{base}_cascode", drain, gate, f"{base}_drain", CASCODE_W, CASCODE_L, notes.get("cascode")),
        device(f"X{base}_top", f"{base}_drain", "iref", f"{base}_upper", SINK_W, SINK_L, notes.get("top")),
        device(f"X{base}_middle", f"{base}_upper", "iref", f"{base}_lower", SINK_W, SINK_L, notes.get("middle")),
        device(f"X{base}_bottom", f"{base}_lower", "iref", "vss", SINK_W, SINK_L, notes.get("bottom")),
        "",
    ]


def section(title):
    return [RULE, f"* {title}", RULE, ""]


def netlist():
    lines = [RULE, "* sb_bank.spice   sink bank, typed out by sb_bank_netlist.py", RULE, ""]
    lines += [".subckt sb_bank vdd vss iref vcn vcn_sw out0 out1 out2 out3", ""]

    lines += section("Reference diode, ten units")
    lines += [
        "* The sink gates (line vbn) sit on iref, the drain of the reference",
        "* cascodes, which is the wide-swing connection.",
        "",
    ]
    for u in range(10):
        lines += unit(f"ref{u}", "iref", "vcn", NOTES if u == 0 else {})

    lines += section("Output shields, one an output")
    lines += [
        "* Each output reaches its ten cascodes through a shield with its gate on",
        "* vdd. The shield holds the top of the stack 1.1 to 1.5 V below vdd and",
        "* takes the rest of the output voltage, so no cascode stands more than",
        "* about 2.2 V drain to source and its impact ionisation stays small.",
        "* Below that the shield is a switch in triode.",
        "",
    ]
    for k in range(4):
        note = "the cascode's cell; 20 mV across it at 0.8 V out, slow_cold" if k == 0 else None
        lines.append(device(f"Xout{k}_shield", f"out{k}", "vdd", f"out{k}_stack", SHIELD_W, SHIELD_L, note))
    lines.append("")

    for k in range(4):
        lines += section(f"Output {k}, one unit on vcn and nine on vcn_sw")
        for u in range(10):
            lines += unit(f"out{k}_{u}", f"out{k}_stack", "vcn" if u == 0 else "vcn_sw", {})

    lines.append(".ends sb_bank")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1], "w") as handle:
        handle.write(netlist())
