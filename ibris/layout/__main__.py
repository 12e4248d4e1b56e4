"""python -m ibris.layout <verb> <cell...>  (verbs: layout drc lvs pex check all area list)

`area` prints where each cell's area goes (blocks, devices, rings, MIMs, channels, empty space), from
the breakdown the layout flow writes into build/layout/<cell>/layout.json (ibris/layout/area.py).

Each verb prints one line per cell and exits 0 when every cell passes, 1 when one fails, 2 on an
error (bad input, missing kit, tool crash: a one-line message)."""
from __future__ import annotations

import argparse
import sys

from ..errors import IbrisError
from . import area, cells, flows


def _line(verb: str, v: dict) -> str:
    c = v["cell"]
    cached = " (up to date)" if v.get("cached") else ""
    if verb == "layout":
        return (f"layout {c}: {v['width_um']:.2f} x {v['height_um']:.2f} um = {v['area_um2']:.1f} um2, "
                f"{len(v['pins'])} pins, {v['seconds']:.1f} s -> {v['gds']}{cached}")
    if verb == "drc":
        k = "not run" if v.get("klayout") is None else v["klayout"]
        s = f"drc {c}: {'PASS' if v['ok'] else 'FAIL'} magic drc(full) {v['magic_errors']}, klayout {k}"
        rules = (v.get("magic_rules") or []) + (v.get("klayout_rules") or [])
        return s + (f" [{'; '.join(rules[:4])}]" if rules else "") + cached
    if verb == "lvs":
        s = (f"lvs {c}: {'PASS' if v['ok'] else 'FAIL'} devices {v['devices'][0]}/{v['devices'][1]}, "
             f"nets {v['nets'][0]}/{v['nets'][1]}")
        return s + (f" [{'; '.join(v['errors'][:3])}]" if v["errors"] else "") + cached
    if verb == "check":
        s = f"check {c}: {'PASS' if v['ok'] else 'FAIL'} rings around every gate, shields on {v['shielded'] or 'none'}"
        return s + (f" [{'; '.join(v['errors'][:3])}]" if v["errors"] else "") + cached
    if verb == "pex":
        return (f"pex {c}: {v['devices']} devices, {v['resistors']} R, {v['capacitors']} C -> {v['netlist']}"
                f"{cached}")
    return str(v)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ibris.layout", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("verb", choices=["layout", "drc", "lvs", "pex", "check", "all", "area", "list"])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--force", action="store_true", help="rerun even if the result is up to date")
    ap.add_argument("--no-klayout", action="store_true", help="drc: Magic only")
    ap.add_argument("--sizes", action="store_true", help="area: also the device area the sizes ask for")
    a = ap.parse_args(argv)
    if a.verb == "list":
        print("\n".join(cells.known()))
        return 0
    if not a.cells:
        ap.error("name at least one cell (python -m ibris.layout list)")
    ok = True
    if a.verb == "area":
        try:
            for c in a.cells:
                v = flows.layout(c, force=a.force)
                a_ = v.get("area") or area.of(flows.generate(cells.find(c)))   # an older verdict: the cached cell
                print(area.table(c, a_), flush=True)
            if a.sizes:
                leaf = [c for c in a.cells if c != "rx_lane"] or ["ctle_r2r", "latch_gain", "cml2cmos", "dcc_cp", "bias_cgm"]
                print(area.sizes_table(leaf), flush=True)
        except IbrisError as e:
            print(f"ibris.layout: error: {e}", file=sys.stderr)
            return 2
        return 0
    try:
        for c in a.cells:
            verbs = ["layout", "drc", "lvs", "pex", "check"] if a.verb == "all" else [a.verb]
            for verb in verbs:
                if verb == "layout":
                    v = flows.layout(c, force=a.force)
                elif verb == "drc":
                    flows.layout(c)
                    v = flows.drc(c, force=a.force, klayout=not a.no_klayout)
                elif verb == "lvs":
                    flows.layout(c)
                    v = flows.lvs(c, force=a.force)
                elif verb == "check":
                    flows.layout(c)
                    v = flows.layout_check(c, force=a.force)
                else:
                    flows.layout(c)
                    v = flows.pex(c, force=a.force)
                print(_line(verb, v), flush=True)
                ok = ok and v.get("ok", True)
    except IbrisError as e:
        print(f"ibris.layout: error: {e}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
