# Scratch netlists of the mixer with the IF common-mode loop, on the netlist of dd61591.
# usage: python3 variants/make_loop.py OUT [name=value ...]
import subprocess
import sys

settings = {
    "pmos_units": "20", "pmos_length": "0.5", "load_length": "5.58",
    "input_width": "1", "mirror_width": "3", "tails": "1", "cap_side": "40",
    "sense_length": "12.5", "sense_strips": "4", "divider_length": "14",
    "reference_units": "4",
}
for argument in sys.argv[2:]:
    key, value = argument.split("=")
    if key not in settings:
        sys.exit(f"unknown setting {key}")
    settings[key] = value

netlist = subprocess.run(
    ["git", "show", "dd61591:design/gilbert_mixer/gilbert_mixer.spice"],
    capture_output=True, text=True, check=True).stdout
letters = "abcdefghijklmnopqrstuvwxyz"


def suffix(index):
    return letters[index] if index < 26 else letters[index // 26 - 1] + letters[index % 26]


def resistor_string(label, start, end, count, length):
    nodes = [start] + [f"{label}_{index}" for index in range(1, count)] + [end]
    return [f"X{label}{suffix(index)} {nodes[index]} {nodes[index + 1]} VSS "
            f"sky130_fd_pr__res_high_po_0p35 L={length}" for index in range(count)]


# loads
for side, net in ((1, "IFP"), (2, "IFN")):
    netlist = netlist.replace(
        f"XRD{side} VDD {net} VSS sky130_fd_pr__res_high_po_1p41 L=2.23\n",
        f"XRD{side} VDD {net} VSS sky130_fd_pr__res_high_po_1p41 L={settings['load_length']}\n")

# RF bias current, through more replica mirror units
mirror = "XMB5d VBRF VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1\n"
extra = "".join(f"XMB5{suffix(index)} VBRF VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1\n"
                for index in range(4, int(settings["reference_units"])))
netlist = netlist.replace(mirror, mirror + extra)

# current sources
lines = []
for side, net in ((1, "IFP"), (2, "IFN")):
    for index in range(int(settings["pmos_units"])):
        lines.append(f"XMP{side}{suffix(index)} {net} CMG VDD VDD sky130_fd_pr__pfet_01v8 "
                     f"W=5 L={settings['pmos_length']}")

# CM amplifier
width = settings["input_width"]
mirror_width = settings["mirror_width"]
lines += [
    f"XMA1 CMD CMS CMT VSS sky130_fd_pr__nfet_01v8 W={width} L=1",
    f"XMA2 CMG CMR CMT VSS sky130_fd_pr__nfet_01v8 W={width} L=1",
    f"XMA3 CMD CMD VDD VDD sky130_fd_pr__pfet_01v8 W={mirror_width} L=1",
    f"XMA4 CMG CMD VDD VDD sky130_fd_pr__pfet_01v8 W={mirror_width} L=1",
]
tails = int(settings["tails"])
if tails == 1:
    lines.append("XMA5 CMT VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1")
else:
    lines += [f"XMA5{suffix(index)} CMT VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1"
              for index in range(tails)]

# sense, reference and compensation
strips = int(settings["sense_strips"])
lines += resistor_string("RC1", "IFP", "CMS", strips, settings["sense_length"])
lines += resistor_string("RC2", "IFN", "CMS", strips, settings["sense_length"])
lines += resistor_string("RM1", "VDD", "CMR", 2, settings["divider_length"])
lines += resistor_string("RM2", "CMR", "VSS", 3, settings["divider_length"])
side = settings["cap_side"]
lines.append(f"XCC CMG VDD sky130_fd_pr__cap_mim_m3_1 W={side} L={side}")

netlist = netlist.replace(".ends gilbert_mixer", "\n".join(lines) + "\n.ends gilbert_mixer")
with open(sys.argv[1], "w") as output:
    output.write(netlist)
