#!/usr/bin/env python3
"""Write an xschem leaf schematic from its device list."""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
MOS_MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
DIFFUSION_LENGTH = 0.34e-6
DEVICES_PER_ROW = 6
COLUMN_PITCH = 420
ROW_PITCH = 320
INSTANCE_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"


def provenance(list_path):
    return f"Placed by xschem/placement/place.py from {list_path.name}; edit the list, not this file"


def metres(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]?)", text.strip().lower())
    if not match or match.group(2) not in SCALE:
        raise SystemExit(f"cannot read the length {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def microns(value):
    return f"{value * 1e6:.4g}u"


def square_microns(value):
    return f"{value * 1e12:.4g}p"


def junctions(width, fingers):
    """Drain and source areas and perimeters, with the outer diffusions on the source."""
    finger_width = width / fingers
    drains = (fingers + 1) // 2 if fingers % 2 else fingers // 2
    sources = (fingers + 1) // 2 if fingers % 2 else fingers // 2 + 1
    return (
        drains * finger_width * DIFFUSION_LENGTH,
        sources * finger_width * DIFFUSION_LENGTH,
        drains * 2 * (finger_width + DIFFUSION_LENGTH),
        sources * 2 * (finger_width + DIFFUSION_LENGTH),
    )


def read_list(list_path):
    ports, texts, devices = [], [], []
    for line in list_path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "text":
            texts.append(" ".join(words[1:]))
            continue
        body, _, reason = line.partition("|")
        words = body.split()
        if words[0] == "port":
            ports.append((words[1], words[2]))
        else:
            devices.append((words[0], words[1], words[2:], reason.strip()))
    return ports, texts, devices


def place(list_path):
    ports, texts, devices = read_list(list_path)
    if not texts or texts[0] != provenance(list_path):
        raise SystemExit(f"{list_path}: the first text line must read: {provenance(list_path)}")

    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (name, direction) in enumerate(ports):
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")
    for index, text in enumerate(texts):
        lines.append(f"T {{{text}}} -400 {-100 - index * 30} 0 0 0.3 0.3 {{}}")

    labels = 0

    def label(x, y, net, right=True):
        nonlocal labels
        labels += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{labels} sig_type=std_logic lab={net}}}")

    for index, (kind, name, fields, reason) in enumerate(devices):
        x = 100 + (index % DEVICES_PER_ROW) * COLUMN_PITCH
        y = (index // DEVICES_PER_ROW) * ROW_PITCH
        nets = [field for field in fields if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)

        if kind in MOS_MODELS:
            drain, gate, source, bulk = nets
            width = metres(parameters["w"])
            fingers = int(parameters.get("ng", 1))
            drain_area, source_area, drain_perimeter, source_perimeter = junctions(width, fingers)
            model = MOS_MODELS[kind]
            lines.append(
                f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={parameters['l']} w={microns(width)} "
                f"ng={fingers} m=1 model={model} spiceprefix=X\n"
                f'format="{INSTANCE_FORMAT}" ad={square_microns(drain_area)} as={square_microns(source_area)} '
                f"pd={microns(drain_perimeter)} ps={microns(source_perimeter)}}}"
            )
            # the drain is above the symbol's centre for NMOS and below it for PMOS
            drain_offset = -30 if kind == "n" else 30
            label(x + 20, y + drain_offset, drain)
            label(x + 20, y - drain_offset, source)
            label(x - 20, y, gate, right=False)
            label(x + 20, y, bulk)
        elif kind in ("r", "c"):
            top, bottom = nets
            if kind == "r":
                lines.append(
                    f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={parameters['w']} l={parameters['l']} "
                    f"model=rppd body=VSS spiceprefix=X b=0 m=1}}"
                )
            else:
                lines.append(
                    f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                    f"w={parameters['w']} l={parameters['l']} m=1 spiceprefix=X}}"
                )
            label(x, y - 30, top)
            label(x, y + 30, bottom)
        else:
            raise SystemExit(f"{list_path}: unknown device kind {kind} for {name}")

        if reason:
            lines.append(f"T {{{reason}}} {x - 40} {y + 60} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: place.py LIST SCHEMATIC")
    Path(sys.argv[2]).write_text(place(Path(sys.argv[1])))
