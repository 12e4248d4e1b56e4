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


@command("check", "hold measured results against the specification table", _configure_check)
def _check(args: argparse.Namespace) -> int:
    from ibris import check, spec

    rows = [r.strip() for r in args.rows.split(",") if r.strip()] if args.rows else None
    report = check.check(spec.load(args.spec), args.results, rows=rows)
    print(check.format_table(report))
    if args.json:
        check.write_json(report, args.json)
    return 0 if report.passed else 1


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
    size.write_report(result)
    print(f"wrote design/params.spice and {size.REPORT.relative_to(size.ROOT)}")
    return 0


# ------------------------------------------------------------------ sim

def _configure_sim(p: argparse.ArgumentParser) -> None:
    p.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: nproc)")


@command("sim", "run the benches that exist, write build/results", _configure_sim)
def _sim(args: argparse.Namespace) -> int:
    from ibris import benches

    for line in benches.run_all(args.jobs):
        print(line)
    return 0


# ------------------------------------------------------------------ netlist

def _configure_netlist(p: argparse.ArgumentParser) -> None:
    p.add_argument("cell", help="cell name: design/<cell>/<cell>.sch, checked against design/<cell>/<cell>.spice")


@command("netlist", "xschem schematic -> build/netlist/<cell>.spice, LVS against the cell's SPICE", _configure_netlist)
def _netlist(args: argparse.Namespace) -> int:
    from ibris import netlist

    result = netlist.compare(args.cell)
    print(f"wrote {result.schematic_netlist}")
    print(result.summary())
    return 0 if result.passed else 1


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
