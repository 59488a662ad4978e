"""`make pex CELL=pad33|ref8`: the signed-off cell's wrapped extraction as build/pex/CELL_pex.spice,
with the block's own ports and subckt name: the very file the sign-off simulates, for anyone to
run their own bench on. The extraction is redone only when the layout or the driver changed."""
import sys

import olguard_sim

CELLS = ("pad33", "ref8")


def main(argv):
    if len(argv) != 1 or argv[0] not in CELLS:
        print(f"usage: make pex CELL={'|'.join(CELLS)}", file=sys.stderr)
        return 2
    net = __import__(argv[0]).extracted_dut()
    head = next(l for l in net.read_text().splitlines() if l.startswith(f".subckt {argv[0]} "))
    print(f"{net}: {head}")
    return 0 if net == olguard_sim.BUILD / "pex" / f"{argv[0]}_pex.spice" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
