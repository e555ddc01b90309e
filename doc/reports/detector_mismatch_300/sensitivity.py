# ==============================================================================
# sensitivity.py    Gate-shift sensitivities of a detector schematic
# ==============================================================================
# Run as: python3 sensitivity.py CELL.spice HEADER.sp
# HEADER.sp holds the model lines of one corner with MC_MM_SWITCH=0, such as
# the first 22 lines of a bias run deck of signoff sim. Each MOS device's
# gate is moved by 1 mV in turn, and the change of the supply current and of
# OUT - REF is printed with each device's current and gm/ID.

import pathlib
import re
import subprocess
import sys

cell = pathlib.Path(sys.argv[1]).read_text()
models = pathlib.Path(sys.argv[2]).read_text()

# Gate sources
devices, lines = [], []
for line in cell.splitlines():
    match = re.match(r"^(X(M\w+)) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$", line)
    if match and "fet" in match.group(7):
        name, gate = match.group(2), match.group(4)
        devices.append((name, match.group(7)))
        line = (f"{match.group(1)} {match.group(3)} {gate}_{name} {match.group(5)} {match.group(6)} "
                f"{match.group(7)} {match.group(8)}\nVS{name} {gate}_{name} {gate} {{d{name}}}")
    lines.append(line)

# Operating point and one run a device
control = ["op"]
for name, model in devices:
    vector = f"@m.xdut.x{name.lower()}.m{model}"
    control += [f"let gmid = {vector}[gm] / abs({vector}[id])",
                f'echo "device {name} $&{vector}[id] $&gmid"']
control += ['echo "base $&i(VDD) $&v(OUT) $&v(REF)"']
for name, _ in devices:
    control += [f"alterparam d{name} = 1e-3", "reset", "op",
                f'echo "shift {name} $&i(VDD) $&v(OUT) $&v(REF)"', f"alterparam d{name} = 0"]

deck = "\n".join(["* gate-shift sensitivities", models,
                  ".param " + " ".join(f"d{name}=0" for name, _ in devices), "\n".join(lines),
                  "Xdut RFDET OUT REF IBIAS VDD 0 envelope_detector", "VDD VDD 0 1.8",
                  "VBG BG 0 1.8", "IBIAS BG IBIAS 1e-08", "CLO OUT 0 1e-13", "CLR REF 0 1e-13",
                  ".control", "set num_threads=1", *control, ".endc", ".end", ""])
pathlib.Path("sensitivity.sp").write_text(deck)
output = subprocess.run(["ngspice", "-b", "sensitivity.sp"], capture_output=True, text=True).stdout

# Table
base = None
for line in output.splitlines():
    words = line.split()
    if line.startswith("device"):
        print(f"{words[1]:4s} id {float(words[2]) * 1e9:7.3f} nA  gm/ID {float(words[3]):6.2f}")
    elif line.startswith("base"):
        base = [float(word) for word in words[1:]]
    elif line.startswith("shift"):
        idd, out, ref = (float(word) for word in words[2:])
        print(f"{words[1]:4s} supply {-(idd - base[0]) * 1e9:8.4f} nA/mV  "
              f"offset {((out - ref) - (base[1] - base[2])) * 1e3:8.4f} mV/mV")
