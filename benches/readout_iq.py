# ---------------------------------------------------------------------------
# readout_iq.py   Runs the output-current readout deck on any core netlist
# ---------------------------------------------------------------------------
# The deck compares the copy with the drain current of xcore.xmsrc. In the
# extracted core the output source is 100 devices, numbered anew at each
# extraction, so the one probe is replaced by the sum over every device
# with the output source's terminals.

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path("benches/readout_iq.sp")
MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
PROBE = f"@m.xdut.xcore.xmsrc.m{MODEL}[id]"
CELL = "hacor_core"

# drain, gate, source and body of the output source
GATE = "vbp"
BODY = "vddh"
CHANNEL = {"out", "vddh"}


def cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def source_devices(netlist):
    """Instance names, in the core, of every device of the output source."""
    names, inside = [], False
    for line in cards(netlist):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5] == MODEL.lower():
            drain, gate, source, body = words[1:5]
            if gate == GATE and body == BODY and {drain, source} == CHANNEL:
                names.append(words[0])
    return names


def deck_for(text, devices, header, netlist, root):
    """The deck with its probe summed over the devices and the corner's files included."""
    if text.count(PROBE) != 2 or text.count(f"abs({PROBE})") != 1:
        raise ValueError(f"{DECK} no longer saves and reads {PROBE} once each")
    probes = [f"@m.xdut.xcore.{name}.m{MODEL}[id]" for name in devices]
    text = text.replace(f"abs({PROBE})", "(" + " + ".join(f"abs({probe})" for probe in probes) + ")")
    text = text.replace(PROBE, " ".join(probes))
    text = re.sub(r"(?m)^\.include \.\./", f".include {root}/", text)

    # The corner's .param lines come after the deck's defaults, so they win.
    # ngspice can lose a parameter defined twice unless others follow it.
    head, control = text.split("\n.control\n", 1)
    corner = [f'.include "{header}"', f'.include "{netlist}"',
              ".param " + " ".join(f"spare{n}=0" for n in range(100))]
    return "\n".join([head, *corner, ".control", control])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    devices = source_devices(Path(netlist).read_text())
    if not devices:
        sys.exit(f"no device of the output source found in {CELL}")
    print(f"* output source: {len(devices)} devices")

    deck = deck_for(DECK.read_text(), devices, os.environ["SIGNOFF_HEADER"], netlist, Path.cwd())
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    print(done.stdout)
    print(done.stderr, file=sys.stderr)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
