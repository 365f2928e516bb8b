import argparse
import sys
from pathlib import Path

from gimfo.design import DesignError, load_fvf
from gimfo.kit import KitError

DEFAULT_DESIGN = Path("specs/fvf_start.toml")
BUILD = Path("build")


def render(args):
    from gimfo.render import render_fvf

    design = load_fvf(args.design)
    path = render_fvf(design, BUILD / "fvf" / "gimfo_fvf.spice")
    print(f"wrote {path}")


def layout(args):
    from gimfo.layout import build_fvf

    design = load_fvf(args.design)
    for path in build_fvf(design, BUILD / "fvf"):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gimfo")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler, about in (
        ("render", render, "render the netlist of a design point"),
        ("layout", layout, "draw the layout of a design point"),
    ):
        command = commands.add_parser(name, help=about)
        command.add_argument("block", choices=["fvf"])
        command.add_argument("--design", type=Path, default=DEFAULT_DESIGN)
        command.set_defaults(handler=handler)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (DesignError, KitError) as error:
        print(f"gimfo {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
