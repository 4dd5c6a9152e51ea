#!/usr/bin/env python3
import argparse
from dataclasses import dataclass, field
from pathlib import Path

SCHEMATIC = Path(__file__).resolve().parent / "ff_mixer.sch"
SCRIPT = "xschem/ff_mixer_sch.py"

# the .subckt line follows the order of the pin symbols in the file
PORTS = [
    ("VCC", "iopin"),
    ("GND", "iopin"),
    ("RFP", "ipin"),
    ("RFN", "ipin"),
    ("LOP", "ipin"),
    ("LON", "ipin"),
    ("IFP", "opin"),
    ("IFN", "opin"),
    ("IREF", "ipin"),
]

SYMBOLS = {
    "npn13G2": "sg13g2_pr/npn13G2.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
}

# pin positions of the kit symbols placed at (0, 0), in netlist order, with the side the wire leaves on
PINS = {
    "npn13G2": [(20, -30, "up"), (-20, 0, "left"), (20, 30, "down"), (20, 0, "right")],
    "rppd": [(0, -30, "up"), (0, 30, "down")],
    "cap_cmim": [(0, -30, "up"), (0, 30, "down")],
}

STEPS = {"up": (0, -60), "down": (0, 60), "left": (-50, 0), "right": (50, 0)}
LABEL_ORIENTATION = {"up": (1, 0), "down": (3, 0), "left": (0, 0), "right": (0, 1)}
PITCH = {"npn13G2": 240, "rppd": 160, "cap_cmim": 160}

UNIT_WIDTH = "2e-6"
CAP_5P = "57.74e-6"


@dataclass
class Device:
    model: str
    name: str
    nets: tuple
    parameters: dict = field(default_factory=dict)


def npn(name, collector, base, emitter, nx, substrate="GND"):
    return Device("npn13G2", name, (collector, base, emitter, substrate), {"Nx": nx})


def rppd(name, plus, minus, length="1e-6", body="GND"):
    return Device("rppd", name, (plus, minus), {"w": UNIT_WIDTH, "l": length, "body": body})


def cap(name, plus, minus, side):
    return Device("cap_cmim", name, (plus, minus), {"w": side, "l": side})


def groups():
    """(title, x, y, devices) for every group, placed left to right from (x, y)."""
    rf_coupling = [cap(f"CA{index}", "RFP", "XAP", CAP_5P) for index in range(1, 5)]
    rf_coupling += [cap(f"CA{index}", "RFN", "XAN", CAP_5P) for index in range(5, 9)]
    rf_coupling += [cap("CB1", "RFP", "XBP", "31.62e-6"), cap("CB2", "RFN", "XBN", "31.62e-6")]

    emitter_array = [rppd("RD1", "GND", "GND")]
    emitter_array += [rppd(f"RA{index}", "XAP", "EAP") for index in range(1, 5)]
    emitter_array += [rppd(f"RA{index}", "XAN", "EAN") for index in range(5, 9)]
    emitter_array += [
        rppd("RB1", "XBP", "MBP"),
        rppd("RB2", "MBP", "EBP"),
        rppd("RB3", "XBN", "MBN"),
        rppd("RB4", "MBN", "EBN"),
        rppd("RD2", "GND", "GND"),
    ]

    quad_a = [
        npn("QA1", "IFP", "BP", "EAP", 4),
        npn("QA2", "IFN", "BN", "EAP", 4),
        npn("QA3", "IFP", "BN", "EAN", 4),
        npn("QA4", "IFN", "BP", "EAN", 4),
    ]

    # the IF labels are swapped against quad A, so B's IF current is subtracted from A's
    quad_b = [
        npn("QB1", "IFN", "BP", "EBP", 1),
        npn("QB2", "IFP", "BN", "EBP", 1),
        npn("QB3", "IFN", "BN", "EBN", 1),
        npn("QB4", "IFP", "BP", "EBN", 1),
    ]

    # thirteen Nx 1 units per node of quad A, one per node of quad B, repeated rather than multiplied
    tail = [npn("QR", "IREF", "IREF", "GND", 1)]
    tail += [npn(f"TA{index}", "EAP", "IREF", "GND", 1) for index in range(1, 14)]
    tail += [npn(f"TA{index}", "EAN", "IREF", "GND", 1) for index in range(14, 27)]
    tail += [npn("TB1", "EBP", "IREF", "GND", 1), npn("TB2", "EBN", "IREF", "GND", 1)]
    base_hold = [cap(f"CH{index}", "IREF", "GND", CAP_5P) for index in range(1, 5)]

    replica = [
        rppd("RF", "VCC", "VB", "2.43e-6"),
        npn("QV", "VB", "VB", "EV", 1),
        rppd("RD3", "GND", "GND", "12.85e-6"),
        rppd("RV", "EV", "GND", "12.85e-6"),
        rppd("RD4", "GND", "GND", "12.85e-6"),
        cap("CV1", "VB", "GND", CAP_5P),
    ]

    lo = [
        cap("CL1", "LOP", "BP", "36.51e-6"),
        cap("CL2", "LON", "BN", "36.51e-6"),
        rppd("RD5", "GND", "GND", "15.16e-6"),
        rppd("RL1", "VB", "BP", "15.16e-6"),
        rppd("RL2", "VB", "BN", "15.16e-6"),
        rppd("RD6", "GND", "GND", "15.16e-6"),
    ]

    if_caps = [cap("CI1", "IFP", "GND", "18.26e-6"), cap("CI2", "IFN", "GND", "18.26e-6")]

    return [
        ("RF coupling, C_A 4 x 5 pF and C_B 1.5 pF per side", 0, 0, rf_coupling),
        ("LO coupling and switch-base bias from V_B", 1900, 0, lo),
        ("IF capacitors", 3000, 0, if_caps),
        ("quad A, npn13G2 Nx=4", 0, 500, quad_a),
        ("quad B, npn13G2 Nx=1, collectors crossed at the IF", 1200, 500, quad_b),
        ("R_E array, rppd w=2u l=1u units, R_EA 4 in parallel, R_EB 2 in series, dummy at each end",
         0, 1000, emitter_array),
        ("tail mirror, reference QR on IREF, A tails 13 units and B tails 1 unit of Nx 1 per node",
         0, 1500, tail),
        ("base hold, 4 x 5 pF from IREF to GND", 7200, 1500, base_hold),
        ("V_B replica, decoupled", 0, 2000, replica),
    ]


def properties(device):
    lines = [f"name={device.name}"]
    if device.model == "npn13G2":
        lines += ["model=npn13G2", "spiceprefix=X", f"Nx={device.parameters['Nx']}"]
    elif device.model == "rppd":
        lines += [f"w={device.parameters['w']}", f"l={device.parameters['l']}", "model=rppd",
                  f"body={device.parameters['body']}", "spiceprefix=X", "b=0", "m=1"]
    else:
        # the kit format adds m=@m, and every capacitor unit here is its own instance, so the
        # instance format leaves the multiplier out
        lines += ["model=cap_cmim", f"w={device.parameters['w']}", f"l={device.parameters['l']}",
                  "spiceprefix=X", 'format="@spiceprefix@name @pinlist @model w=@w l=@l"']
    return "\n".join(lines) + "\n"


def schematic():
    texts = [f"T {{generated by {SCRIPT}, edit the script and rerun it}} -700 -420 0 0 0.4 0.4 {{}}",
             "T {ports} -700 -220 0 0 0.4 0.4 {}"]
    wires = []
    instances = []
    labels = []

    # ports
    for row, (net, kind) in enumerate(PORTS):
        x = -640 if kind == "ipin" else -700
        instances.append(f"C {{devices/{kind}.sym}} {x} {-140 + 40 * row} 0 0 {{name=p{row + 1} lab={net}}}")

    # every pin wire ends on a lab_pin, because xschem names nets from label symbols, not from lab= on wires
    for title, origin_x, origin_y, devices in groups():
        texts.append(f"T {{{title}}} {origin_x - 100} {origin_y - 220} 0 0 0.4 0.4 {{}}")
        x = origin_x
        for device in devices:
            instances.append(f"C {{{SYMBOLS[device.model]}}} {x} {origin_y} 0 0 {{{properties(device)}}}")
            for (pin_x, pin_y, side), net in zip(PINS[device.model], device.nets):
                start_x, start_y = x + pin_x, origin_y + pin_y
                step_x, step_y = STEPS[side]
                end_x, end_y = start_x + step_x, start_y + step_y
                rotation, flip = LABEL_ORIENTATION[side]
                wires.append(f"N {start_x} {start_y} {end_x} {end_y} {{lab={net}}}")
                labels.append((end_x, end_y, rotation, flip, net))
            x += PITCH[device.model]

    for number, (x, y, rotation, flip, net) in enumerate(labels, 1):
        instances.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} {flip} "
                         f"{{name=l{number} sig_type=std_logic lab={net}}}")

    head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + texts + wires + instances) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the ff_mixer xschem schematic")
    parser.add_argument("--out", type=Path, default=SCHEMATIC)
    arguments = parser.parse_args()
    arguments.out.write_text(schematic())


if __name__ == "__main__":
    main()
