# ---------------------------------------------------------------------------
# branch.py   Finds a current branch's devices in a netlist
# ---------------------------------------------------------------------------
# A drawn block comes back from extraction with each transistor split into
# fingers under generated names, so a probe by the schematic's instance
# name would read nothing or one finger. The benches therefore ask for the
# devices whose terminals are the branch's and sum their drain currents.
#
# In a deck's .control section:
#   set reference = ( `python3 $ROOT/benches/branch.py reference xdut.xbias cells.spice` )
#   save ... $reference
#   tran ...
#   let iref = 0*time
#   foreach device $reference
#     let iref = iref + abs($device)
#   end
#
# cells.spice is the file of cells that signoff writes into each run's
# folder. Where nothing is found the script prints an error line, which
# voids the run, and no probe, which leaves the current at zero.

import sys
from pathlib import Path

PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# branch: cell, model, gate, body and the two channel terminals
BRANCHES = {
    "reference": ("hacor_bias", PFET, "pref", "vddh", {"pref", "p2m"}),
    "output":    ("hacor_core", PFET, "vbp",  "vddh", {"out", "vddh"}),
}


def cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def devices(netlist, branch):
    """Instance names of the branch's devices in the first definition of its cell."""
    cell, model, gate, body, channel = BRANCHES[branch]
    names, inside, seen = [], False, False
    for line in cards(netlist):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell and not seen
            seen = seen or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5] == model:
            drain, gate_net, source, body_net = words[1:5]
            if gate_net == gate and body_net == body and {drain, source} == channel:
                names.append(words[0])
    return names


def probes(names, path, model=PFET):
    """Drain-current vectors of the devices under the instance path."""
    return [f"@m.{path}.{name}.m{model}[id]" for name in names]


def main(arguments):
    if len(arguments) < 3 or arguments[0] not in BRANCHES:
        sys.exit(f"usage: branch.py {{{','.join(BRANCHES)}}} INSTANCE_PATH NETLIST...")
    branch, path, files = arguments[0], arguments[1].lower(), arguments[2:]
    missing = [name for name in files if not Path(name).is_file()]
    if missing:
        print(f"Error: no netlist {' '.join(missing)}", file=sys.stderr)
        return 1
    text = "\n".join(Path(name).read_text() for name in files)
    names = devices(text, branch)
    if not names:
        print(f"Error: no device of the {branch} branch in {' '.join(files)}", file=sys.stderr)
        return 1
    print(" ".join(probes(names, path)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
