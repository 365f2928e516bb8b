import argparse
import sys
from pathlib import Path

from gimfo.blocks import block, offering

BUILD = Path("build")


def written(paths):
    for path in paths:
        print(f"wrote {path}")


def render(args):
    written(block(args.block).render(args.design or block(args.block).DESIGN, BUILD))


def layout(args):
    written(block(args.block).layout(args.design or block(args.block).DESIGN, BUILD))


def lut(args):
    from gimfo import lut as tables, tables as planes

    tables.build(args.device, args.L, args.corners, args.temps, args.out, kit_name=args.kit, workers=args.jobs)
    if args.plot:
        written(planes.plot(args.out, args.device, args.L))


def size(args):
    written(block(args.block).size(args.spec or block(args.block).SPEC, args.minimise, BUILD, args.tables))


def check(args):
    if args.block == "sky130-follower":
        from gimfo.check import check_sky130_follower

        check_sky130_follower(BUILD / "sky130_follower")
        return
    package = block(args.block)
    written(package.check(args.design or package.DESIGN, args.spec or package.SPEC, BUILD, args.tables,
                          args.samples, args.jobs, args.seed, crossings=args.crossings))


def datasheet(args):
    block(args.block).datasheet(args.spec or block(args.block).SPEC, BUILD)


def views(args):
    package = block(args.block)
    written(package.views(args.design or package.DESIGN, args.spec or package.SPEC, BUILD))


def listed(kind):
    def parse(text):
        items = [item.strip() for item in text.split(",")]
        if not all(items):
            raise argparse.ArgumentTypeError(f"empty item in {text!r}")
        if kind is str:
            return items
        try:
            return [float(item) for item in items]
        except ValueError:
            raise argparse.ArgumentTypeError(f"expected numbers separated by commas, found {text!r}") from None
    return parse


class Parser(argparse.ArgumentParser):
    """Stops a bad command line with one line on stderr and exit status 2, as every other bad input does."""

    def error(self, message):
        print(f"{self.prog}: {message} (see {self.prog} --help)", file=sys.stderr)
        sys.exit(2)


def whole(low):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"expected a whole number, found {text!r}") from None
        if value < low:
            raise argparse.ArgumentTypeError(f"expected a whole number of at least {low}, found {value}")
        return value
    return parse


def kit_corners():
    from gimfo import kit, lut as tables

    try:
        return ", ".join(tables.corners())
    except (OSError, kit.KitError):
        return f"those of the kit's cornerMOSlv.lib, which can't be read under PDK_ROOT={kit.pdk_root()}"


def defaults(names, attribute):
    return ", ".join(f"{getattr(block(name), attribute)} for {name}" for name in names)


def main(argv=None):
    from gimfo import __version__, kit, lut as tables
    from gimfo.errors import Stop

    coldest, hottest = tables.TEMPERATURE_RANGE_C
    parser = Parser(prog="gimfo")
    parser.add_argument("--version", action="version", version=f"gimfo {__version__}")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    names = offering("render")
    command = commands.add_parser("render", help="render the netlist of a design point")
    command.add_argument("block", choices=names)
    command.add_argument("--design", type=Path, help=f"design point (default: {defaults(names, 'DESIGN')})")
    command.set_defaults(handler=render)

    names = offering("layout")
    command = commands.add_parser("layout", help="draw the layout of a design point")
    command.add_argument("block", choices=names)
    command.add_argument("--design", type=Path, help=f"design point (default: {defaults(names, 'DESIGN')})")
    command.set_defaults(handler=layout)

    names = offering("size")
    command = commands.add_parser("size", help="size a block from its specification")
    command.add_argument("block", choices=names)
    command.add_argument("--spec", type=Path, help=f"specification (default: {defaults(names, 'SPEC')})")
    command.add_argument("--minimise", choices=["noise", "current", "area"],
                         help="the objective (default: the specification's objective)")
    command.add_argument("--tables", type=Path, default=BUILD / "lut",
                         help="folder of the device tables, built by gimfo lut --out (default: %(default)s)")
    command.set_defaults(handler=size)

    names = offering("check")
    command = commands.add_parser("check", help="simulate a block's schematic against its predictions")
    command.add_argument("block", choices=names + ["sky130-follower"])
    command.add_argument("--design", type=Path, help=f"design point (default: {defaults(names, 'DESIGN')})")
    command.add_argument("--spec", type=Path, help=f"specification (default: {defaults(names, 'SPEC')})")
    command.add_argument("--tables", type=Path, default=BUILD / "lut",
                         help="folder of the device tables (default: %(default)s)")
    command.add_argument("--samples", type=whole(2), default=30,
                         help="mismatch samples, at least 2 (default: %(default)s)")
    command.add_argument("--seed", type=whole(1), default=1,
                         help="first mismatch seed, so the samples use seeds SEED to SEED+SAMPLES-1 "
                              "(default: %(default)s)")
    command.add_argument("--jobs", type=whole(1), default=None,
                         help="workers, one ngspice thread each (default: the cores this process may use)")
    command.add_argument("--crossings", action="store_true",
                         help="run at the crossing points and sample both ends of the v(vcm) window instead "
                              "(default: off)")
    command.set_defaults(handler=check)

    names = offering("datasheet")
    command = commands.add_parser("datasheet", help="write a block's datasheet after sign-off")
    command.add_argument("block", choices=names)
    command.add_argument("--spec", type=Path, help=f"specification (default: {defaults(names, 'SPEC')})")
    command.set_defaults(handler=datasheet)

    names = offering("views")
    command = commands.add_parser("views", help="write a block's symbol, LEF abstract and Verilog-A model")
    command.add_argument("block", choices=names)
    command.add_argument("--design", type=Path, help=f"design point (default: {defaults(names, 'DESIGN')})")
    command.add_argument("--spec", type=Path, help=f"specification (default: {defaults(names, 'SPEC')})")
    command.set_defaults(handler=views)

    command = commands.add_parser("lut", help="build the device tables")
    command.add_argument("--device", type=listed(str), default=list(tables.DEVICES),
                         help=f"devices separated by commas, from {', '.join(tables.DEVICES)} (default: all)")
    command.add_argument("--L", type=listed(float), default=list(tables.DEFAULT_LENGTHS),
                         help="lengths in um on the kit's 5 nm grid, separated by commas (default: "
                              f"{','.join(f'{length:g}' for length in tables.DEFAULT_LENGTHS)})")
    command.add_argument("--corners", type=listed(str), default=list(tables.DEFAULT_CORNERS),
                         help=f"corners separated by commas, from {kit_corners()} "
                              f"(default: {','.join(tables.DEFAULT_CORNERS)})")
    command.add_argument("--temps", type=listed(float), default=list(tables.DEFAULT_TEMPS),
                         help=f"temperatures in degC from {coldest:g} to {hottest:g}, separated by commas "
                              f"(default: {','.join(f'{temp:g}' for temp in tables.DEFAULT_TEMPS)})")
    command.add_argument("--kit", default=kit.KIT, help="kit under PDK_ROOT (default: %(default)s)")
    command.add_argument("--out", type=Path, default=BUILD / "lut", help="folder of the tables (default: %(default)s)")
    command.add_argument("--jobs", type=whole(1), default=None,
                         help="workers, one ngspice thread each (default: the cores this process may use)")
    command.add_argument("--plot", action="store_true", help="also write plots to OUT/plots (default: off)")
    command.set_defaults(handler=lut)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except Stop as error:
        print(f"gimfo {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
