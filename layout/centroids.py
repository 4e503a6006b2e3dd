"""Centroids of the core's matched groups from its GDS: python3 layout/centroids.py [GDS]."""

import collections
import os
import subprocess
import sys
import tempfile

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
UNIT = 0.005


def extract(gds, folder):
    """Flattens the core and extracts it, so that every device carries its drawn position."""
    script = os.path.join(folder, "flat.tcl")
    with open(script, "w") as handle:
        handle.write(f"gds read {os.path.abspath(gds)}\nload furdrv_core\nflatten flat_core\nload flat_core\n"
                     "select top cell\nextract all\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return os.path.join(folder, "flat_core.ext")


def devices(ext):
    """Each device as (model, x, y, parameters, gate, terminals), positions in um."""
    found = []
    for line in open(ext):
        if not line.startswith("device "):
            continue
        words = line.split()
        model, x, y = words[2], int(words[3]) * UNIT, int(words[4]) * UNIT
        parameters = dict(word.split("=") for word in words[7:] if "=" in word and not word.startswith('"'))
        nets = [word.strip('"') for word in words if word.startswith('"')]
        found.append((model, x, y, parameters, nets[1], nets[2:]))
    return found


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def main(arguments):
    gds = arguments[0] if arguments else "build/gds/furdrv_core.gds"
    with tempfile.TemporaryDirectory() as folder:
        found = devices(extract(gds, folder))

    def having(model, **match):
        return [d for d in found if d[0] == model and all(d[3].get(k) == str(v) for k, v in match.items())]

    # the nets that carry no label, named through the devices around them
    pair = [d for d in having("sky130_fd_pr__pfet_01v8_lvt", l=170) if d[4] in ("VIP", "VIN")]
    tail = set.intersection(*(set(d[5]) for d in pair))
    fold = {gate: next(n for n in d[5] if n not in tail) for d in pair for gate in [d[4]]}
    net = {"foldp": fold["VIP"], "foldn": fold["VIN"]}
    cascodes = [d for d in having("sky130_fd_pr__nfet_01v8", l=200) if d[4] == "VCN"]
    for side in ("p", "n"):
        d = next(d for d in cascodes if net["fold" + side] in d[5])
        net["out" + side] = next(n for n in d[5] if n != net["fold" + side])
    upper = [d for d in having("sky130_fd_pr__pfet_01v8", l=200, w=2000) if d[4] == "VCP"]
    for side in ("p", "n"):
        d = next(d for d in upper if net["out" + side] in d[5])
        net["load" + side] = next(n for n in d[5] if n != net["out" + side])

    groups = collections.OrderedDict()

    def split(name, chosen, first, second):
        a = [(d[1], d[2]) for d in chosen if first in d[5] or d[4] == first]
        b = [(d[1], d[2]) for d in chosen if second in d[5] or d[4] == second]
        groups[name] = (a, b)

    split("input pair (VIP, VIN)", pair, "VIP", "VIN")
    split("fixed sinks (FOLDP, FOLDN)", [d for d in having("sky130_fd_pr__nfet_01v8", l=580) if d[4] == "VBN"],
          net["foldp"], net["foldn"])
    split("CMFB sinks (FOLDP, FOLDN)", [d for d in having("sky130_fd_pr__nfet_01v8", l=320) if d[4] == "CMCX"],
          net["foldp"], net["foldn"])
    split("NMOS cascodes (outp1, outn1)", cascodes, net["outp"], net["outn"])
    rows = sorted({round(d[2], 1) for d in upper})
    for row, y in zip(("lower", "upper"), rows):
        split(f"PMOS cascodes, {row} row (outp1, outn1)", [d for d in upper if round(d[2], 1) == y],
              net["outp"], net["outn"])
    split("PMOS cascodes, both rows (outp1, outn1)", upper, net["outp"], net["outn"])
    split("PMOS loads (ploadp, ploadn)", [d for d in having("sky130_fd_pr__pfet_01v8", l=400) if d[4] == "VBP"],
          net["loadp"], net["loadn"])

    mirror = [d for d in having("sky130_fd_pr__pfet_01v8_lvt", l=300, w=500) if d[4] != "VDD"]
    diode = [(d[1], d[2]) for d in mirror if d[4] in d[5]]
    other = [(d[1], d[2]) for d in mirror if d[4] not in d[5]]
    groups["CMFB mirror (drns, drnr)"] = (diode, other)

    amplifier = [d for d in having("sky130_fd_pr__nfet_01v8_lvt", l=400) if d[4] != "VSS"]
    sense = next(d[4] for d in amplifier if d[4] != "VOCM")
    groups["CMFB pair (cms, VOCM)"] = ([(d[1], d[2]) for d in amplifier if d[4] == sense],
                                      [(d[1], d[2]) for d in amplifier if d[4] == "VOCM"])

    # sense resistors: follow each chain of segments from its output to the shared node
    segments = [d for d in found if d[0] == "sky130_fd_pr__res_high_po_0p35"]
    chains = []
    for start in ("VOP", "VON"):
        chain, here, left = [], start, list(segments)
        while here != sense:
            step = next((d for d in left if here in d[5]), None)
            if step is None:
                break
            left.remove(step)
            chain.append((step[1], step[2]))
            here = next(n for n in step[5] if n != here)
        chains.append(chain)
    groups["sense resistors (VOP, VON)"] = tuple(chains)

    print("| group | units | A centroid x, y (um) | B centroid x, y (um) | offset x, y (um) |")
    print("|---|---|---|---|---|")
    for name, (a, b) in groups.items():
        (ax, ay), (bx, by) = centroid(a), centroid(b)
        print(f"| {name} | {len(a)} + {len(b)} | {ax:.2f}, {ay:.2f} | {bx:.2f}, {by:.2f} | {ax - bx:+.2f}, {ay - by:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
