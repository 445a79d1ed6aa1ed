import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oramp import blocks

BENCHES = Path(__file__).resolve().parent
CELL = "oramp_cout"


class ShareError(Exception):
    pass


def without_wiring(text, cell=CELL):
    """The netlist with the C elements of cell left out, so that only its MIMs remain, and their count."""
    kept, inside, found, dropped, dropping = [], False, False, 0, False
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if dropping and keyword.startswith("+"):
            continue
        dropping = False
        if keyword == ".subckt":
            if inside:
                raise ShareError(f"a subcircuit opens inside {cell}")
            inside = len(fields) > 1 and fields[1].lower() == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            dropped += 1
            dropping = True
            continue
        kept.append(line)
    if not found:
        raise ShareError(f"the netlist has no subcircuit {cell}")
    if not dropped:
        raise ShareError(f"{cell} holds no C element, so the netlist has no wiring capacitance")
    return "\n".join(kept) + "\n", dropped


def wiring_share(total, mims):
    """Percentage of the total capacitance that is not in the MIMs."""
    if not (total > 0 and mims > 0):
        raise ShareError(f"capacitances must be positive: {total:g} pF in all, {mims:g} pF of MIMs")
    if mims > total:
        raise ShareError(f"the MIMs alone hold {mims:g} pF, more than the {total:g} pF in all")
    return (total - mims) / total * 100


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise ShareError(f"the environment variable SIGNOFF_{name} is not set")
    return value


def main():
    try:
        folder, header, netlist = Path(setting("DIR")), setting("HEADER"), Path(setting("NETLIST"))
        if not netlist.is_file():
            raise ShareError(f"{netlist}: no such netlist")
        text, dropped = without_wiring(netlist.read_text())
        mim_netlist = folder / "cout_mims.spice"
        mim_netlist.write_text(text)

        runs = {}
        for name, path in (("total", netlist), ("mims", mim_netlist)):
            output = blocks.simulate(BENCHES / "cout.sp", folder, header, path, f"cout_{name}")
            runs[name] = blocks.printed(output, ["cout_pf"])["cout_pf"]
        share = wiring_share(runs["total"], runs["mims"])
    except (ShareError, blocks.BlockError) as error:
        sys.exit(f"cout_share: {error}")

    print(f"wiring capacitors left out: {dropped}")
    print(f"cout_pf = {runs['total']:.6g}")
    print(f"mim_pf = {runs['mims']:.6g}")
    print(f"wiring_pf = {runs['total'] - runs['mims']:.6g}")
    print(f"wiring_pct = {share:.6g}")


if __name__ == "__main__":
    main()
