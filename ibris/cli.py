"""`python -m ibris <command>`: a thin dispatcher; the work lives in the library modules.

Add a command by registering its run function:
    @command("name", "one-line help", configure=add_my_arguments)
    def _name(args: argparse.Namespace) -> int: ...
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from typing import Callable

from ibris.errors import IbrisError

Run = Callable[[argparse.Namespace], int]
Configure = Callable[[argparse.ArgumentParser], None]


@dataclass(frozen=True)
class Command:
    help: str
    configure: Configure
    run: Run


COMMANDS: dict[str, Command] = {}


def command(name: str, help: str, configure: Configure = lambda p: None) -> Callable[[Run], Run]:
    def register(run: Run) -> Run:
        COMMANDS[name] = Command(help, configure, run)
        return run
    return register


# ------------------------------------------------------------------ check

def _configure_check(p: argparse.ArgumentParser) -> None:
    p.add_argument("--spec", default=None, help="spec file (default: spec/spec.yaml)")
    p.add_argument("--results", default=None, help="results directory, searched recursively (default: build/results)")
    p.add_argument("--json", default=None, metavar="PATH", help="also write the report as JSON, e.g. build/check.json")
    p.add_argument("--rows", default=None, help="comma-separated row ids to check (default: all)")
    p.add_argument("--unmet", default=None, help="the unmet list (default: spec/unmet.yaml)")


@command("check", "hold measured results against the specification table, then against the unmet list",
         _configure_check)
def _check(args: argparse.Namespace) -> int:
    """Exit 0 when every figure that fails is on the unmet list and every listed one still fails (the list
    equals the measurements), 1 otherwise; the list is printed last, whatever the verdict."""
    from ibris import check, spec, unmet

    sp = spec.load(args.spec)
    rows = [r.strip() for r in args.rows.split(",") if r.strip()] if args.rows else None
    um = unmet.load(args.unmet, sp)
    report = check.check(sp, args.results, rows=rows)
    print(check.format_table(report))
    if args.json:
        check.write_json(report, args.json)
    verdict = unmet.compare(um, report, sp)
    print()
    print(unmet.format_list(um, sp, verdict))
    return 0 if verdict.ok else 1


@command("unmet", "print the unmet list (spec/unmet.yaml) as it stands, without holding it against results")
def _unmet(args: argparse.Namespace) -> int:
    from ibris import spec, unmet

    sp = spec.load()
    print(unmet.format_list(unmet.load(spec=sp), sp))
    print("(not held against measurements here: `make check` does that)")
    return 0


# ------------------------------------------------------------------ bench-engine

def _configure_bench_engine(p: argparse.ArgumentParser) -> None:
    p.add_argument("--n", type=int, default=20, help="simulations per mode (default: 20)")
    p.add_argument("--json", default=None, metavar="PATH", help="result file (default: build/bench_engine.json)")


@command("bench-engine", "sims/s of the batch engine vs one ngspice process per sim", _configure_bench_engine)
def _bench_engine(args: argparse.Namespace) -> int:
    from pathlib import Path

    from ibris import bench_engine

    result = bench_engine.bench(args.n)
    print(bench_engine.format_result(result))
    path = bench_engine.write_json(result, Path(args.json) if args.json else None)
    print(f"wrote {path}")
    return 0 if result.agree else 1


# ------------------------------------------------------------------ pdk

@command("pdk", "check that the process kit is where $PDK_ROOT/$PDK say")
def _pdk(args: argparse.Namespace) -> int:
    from ibris import paths

    print(f"kit: {paths.pdk_lib()}")
    return 0


# ------------------------------------------------------------------ tools

TOOLS = ("ngspice", "xschem", "magic", "netgen", "klayout", "openvaf")


@command("tools", "check that every tool the flow runs is on PATH (one line naming the missing ones)")
def _tools(args: argparse.Namespace) -> int:
    import shutil

    missing = [t for t in TOOLS if not shutil.which(t)]
    if missing:
        raise IbrisError(f"missing tool(s) on PATH: {', '.join(missing)} (the flow runs each of "
                         f"{', '.join(TOOLS)}; install them where the project's README says)")
    print("tools: " + ", ".join(TOOLS))
    return 0


# ------------------------------------------------------------------ hand

@command("hand", "operating points -> hand equations -> docs/hand_analysis.md")
def _hand(args: argparse.Namespace) -> int:
    from ibris import hand

    numbers = hand.run()
    ss = numbers[hand.HEADROOM_CORNER]
    print(f"wrote {hand.DOC.relative_to(hand.ROOT)} and {hand.RESULT}")
    print(f"headroom corner {hand.HEADROOM_CORNER}: both pairs need {ss['vdd_min_both']:.3f} V, "
          f"dead zone {ss['dead_lo']:.3f}..{ss['dead_hi']:.3f} V without dividers; with dividers "
          f"p pair to {ss['p_in_max']:.3f} V, n pair from {ss['n_in_min']:.3f} V")
    print(f"offset 3-sigma estimate {numbers['offset']['three_sigma'] * 1e3:.1f} mV, "
          f"area estimate {numbers['area']['total_mm2']:.4f} mm2")
    return 0


# ------------------------------------------------------------------ channel

def _configure_channel(p: argparse.ArgumentParser) -> None:
    p.add_argument("channel_cmd", choices=["fit", "verify"], help="fit: refit and rewrite; verify: ngspice check")


@command("channel", "fit or verify the lumped RLGC bench channel (4 dB at 400 MHz)", _configure_channel)
def _channel(args: argparse.Namespace) -> int:
    from ibris import channel

    return channel.main_channel(args)


# ------------------------------------------------------------------ size

def _configure_size(p: argparse.ArgumentParser) -> None:
    p.add_argument("--trials", type=int, default=None, help="TPE trials (default: ibris.size.N_TRIALS)")
    p.add_argument("--local", type=int, default=None, help="Nelder-Mead evaluations (default: N_LOCAL)")


@command("size", "optimise the lane sizes: optuna + scipy + Monte Carlo -> design/params.spice", _configure_size)
def _size(args: argparse.Namespace) -> int:
    from ibris import size

    result = size.run(args.trials or size.N_TRIALS, args.local or size.N_LOCAL)
    print(f"wrote design/params.spice and {size.RESULT} ({result['seconds']:.0f} s)")
    return 0


# ------------------------------------------------------------------ report

@command("report", "reports/sizing.md from the optimiser's result, the hand model and the checker's table")
def _report(args: argparse.Namespace) -> int:
    from ibris import report

    report.write()
    print(f"wrote {report.REPORT.relative_to(report.ROOT)}")
    return 0


# ------------------------------------------------------------------ datasheet

@command("datasheet", "docs/datasheet.md from spec/datasheet.yaml, the symbol, the spec and the checker's JSON")
def _datasheet(args: argparse.Namespace) -> int:
    from ibris import datasheet

    datasheet.write()
    print(f"wrote {datasheet.OUT.relative_to(datasheet.ROOT)}")
    return 0


# ------------------------------------------------------------------ faults

def _configure_faults(p: argparse.ArgumentParser) -> None:
    p.add_argument("names", nargs="*", help="faults (default: all)")


@command("faults", "planted schematic faults: each must make its named row fail", _configure_faults)
def _faults(args: argparse.Namespace) -> int:
    from ibris import faults

    bad = 0
    for r in faults.run(args.names or None):
        bad += not r["caught"]
        what = faults.FAULTS[r["fault"]][1]
        if r["caught"]:
            print(f"fault {r['fault']} ({what}): caught by row {r['row']}: {r['worst']} = "
                  f"{r['values'][r['worst']]:.4g} against {r['limit']} (margin {r['margin']:+.4g})")
        else:
            print(f"fault {r['fault']} ({what}): NOT caught by row {r['row']}: {r.get('why', r['values'])}")
    return 1 if bad else 0


# ------------------------------------------------------------------ loops

@command("loops", "loop gain and phase margin of the CTLE's and the latch's CMFB, per corner")
def _loops(args: argparse.Namespace) -> int:
    from ibris import bench_loops

    bad = 0
    for which in ("ctle_cmfb", "latch_cmfb"):
        for p, m in bench_loops.run(which).items():
            ok = m["pm_deg"] >= bench_loops.PM_MIN
            bad += not ok
            print(f"{which} {p}: DC loop gain {m['dc_gain']:.0f}, unity at {m['ugf_hz'] / 1e6:.1f} MHz, "
                  f"phase margin {m['pm_deg']:.1f} deg{'' if ok else '  < ' + str(bench_loops.PM_MIN)}")
    return 1 if bad else 0


# ------------------------------------------------------------------ sim

def _configure_sim(p: argparse.ArgumentParser) -> None:
    p.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: nproc)")
    p.add_argument("--only", default=None, help="comma-separated bench names (default: all)")


@command("sim", "run the benches, write build/results", _configure_sim)
def _sim(args: argparse.Namespace) -> int:
    from ibris import benches

    only = [b.strip() for b in args.only.split(",") if b.strip()] if args.only else None
    for line in benches.run_all(args.jobs, only):
        print(line, flush=True)
    return 0


# ------------------------------------------------------------------ Monte Carlo, 1.6 Gb/s, PVT, release report

def _configure_mc(p: argparse.ArgumentParser) -> None:
    p.add_argument("--n", type=int, default=None, help="samples at ss/1.62 V/-40 C (default: 500)")
    p.add_argument("--jobs", type=int, default=None, help="parallel ngspice batches (default: nproc)")
    p.add_argument("--calibrated", action="store_true",
                   help="the bench's trim search before each eye (the comparison; no PNG, no row)")


@command("mc", "eye-yield Monte Carlo at ss/1.62 V/-40 C (resumable): histogram PNG and a yield line", _configure_mc)
def _mc(args: argparse.Namespace) -> int:
    from ibris import bench_mc

    doc = bench_mc.large(args.n or bench_mc.N_LARGE, args.jobs, calibrate=args.calibrated)
    print(doc["yield_line"])
    if "png" in doc:
        print(f"histogram: {doc['png']}")
    return 0


def _configure_jobs(p: argparse.ArgumentParser) -> None:
    p.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: nproc)")


@command("eye-1g6", "the lane's eye at 1.6 Gb/s through the same channel, typ and ss (report only)", _configure_jobs)
def _eye_1g6(args: argparse.Namespace) -> int:
    from ibris import bench_mc

    for p, d in bench_mc.eye_fast(workers=args.jobs).items():
        print(f"{bench_mc.FAST_BENCH} {p}: latch eye {d['eye_lat_mv']:.0f} mV, out width {d['width_out_ui']:.2f} UI, "
              f"{d['errors']} errors / {d['nbits'] - 20} bits at {d['rate_gbps']:.1f} Gb/s (report only)")
    return 0


def _configure_pvt(p: argparse.ArgumentParser) -> None:
    p.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: nproc)")
    p.add_argument("--only", default=None, help="comma-separated benches (default: every corner bench)")
    p.add_argument("--points", default=None, help="comma-separated corner points (default: all 45)")
    p.add_argument("--form", default="full", choices=["short", "full"], help="bench form (default: full)")
    p.add_argument("--table-only", action="store_true", help="only the worst-case table of what was run")


@command("pvt", "every bench at the full 45-point corner set (own build folder), worst case per row", _configure_pvt)
def _pvt(args: argparse.Namespace) -> int:
    from ibris import pvt

    if not args.table_only:
        only = [b.strip() for b in args.only.split(",") if b.strip()] if args.only else None
        pts = [b.strip() for b in args.points.split(",") if b.strip()] if args.points else None
        for line in pvt.run(only, pts, args.form, args.jobs):
            print(line, flush=True)
    table = pvt.table()
    print(pvt.format_table(table))
    return 1 if any(r["status"] == "FAIL" for r in table["rows"]) else 0


@command("release-report", "reports/schematic_release.md and its PNGs from the build's results")
def _release_report(args: argparse.Namespace) -> int:
    from ibris import release

    for path in release.write():
        print(f"wrote {path}")
    return 0


# ------------------------------------------------------------------ netlist

def _configure_netlist(p: argparse.ArgumentParser) -> None:
    p.add_argument("cells", nargs="*", help="cells (default: every design/<cell>/<cell>.sch)")


@command("netlist", "xschem schematics -> build/netlist/{sim,lvs}/<cell>.spice, checked", _configure_netlist)
def _netlist(args: argparse.Namespace) -> int:
    from ibris import netlist

    bad = 0
    for cell in args.cells or netlist.cells():
        for fmt in netlist.FORMATS:
            netlist.netlist(cell, fmt)
        errs = netlist.check_cell(cell)
        bad += bool(errs)
        print(f"{cell}: " + ("ok" if not errs else "; ".join(errs)))
    return 1 if bad else 0


# ------------------------------------------------------------------ entry

def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="ibris", description="Ibris receiver design flow")
    sub = parser.add_subparsers(dest="command", required=True, metavar="command")
    for name, cmd in COMMANDS.items():
        cmd.configure(sub.add_parser(name, help=cmd.help, description=cmd.help))
    return parser


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return COMMANDS[args.command].run(args)
    except IbrisError as e:
        print(f"ibris: error: {e}", file=sys.stderr)
        return 2
