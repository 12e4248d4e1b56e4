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
