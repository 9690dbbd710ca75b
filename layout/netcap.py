import re
import sys

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
USAGE = "usage: python3 layout/netcap.py NETLIST NET [NET ...]"


def value(word: str) -> float:
    found = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)f?", word)
    if not found:
        raise ValueError(f"not a capacitance: {word}")
    return float(found[1]) * UNITS.get(found[2], 1.0)


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    path, nets = argv[0], [net.lower() for net in argv[1:]]
    total = dict.fromkeys(nets, 0.0)
    with open(path) as netlist:
        lines = [line.split() for line in netlist if line[:1] in "Cc"]
    if not lines:
        print(f"netcap: {path} holds no capacitor", file=sys.stderr)
        return 1
    # every capacitor on the net, to any other net
    for words in lines:
        a, b = words[1].lower(), words[2].lower()
        for net in nets:
            if net in (a, b) and a != b:
                total[net] += value(words[3])
    for net in nets:
        print(f"{net} = {total[net] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
